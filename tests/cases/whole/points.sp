* lna_top at 0.3, 1 and 3 GHz: supply current, input impedance, gain and noise factor
xdut in out cf0 cf1 cf2 vdd 0 lna_top
vsupply vdd 0 {vdd}
vcf0 cf0 0 {bit0 * vdd}
vcf1 cf1 0 {bit1 * vdd}
vcf2 cf2 0 {bit2 * vdd}
cload out 0 200e-15
vsource src 0 dc 0 ac 1
rsource src feed 50 noisy=0
cblock feed in 1
.control
set num_threads=1
op
let idd_ma = -1000 * i(vsupply)
print idd_ma

* 10 MHz steps, so that 1 GHz is point 70 and 3 GHz point 270
ac lin 271 300e6 3e9
let zin = 50 * v(in) / (v(src) - v(in))
let gain = v(out) / v(in)
let zre = real(zin)
let zim = imag(zin)
let gre = real(gain)
let gim = imag(gain)
let zre_0 = zre[0]
let zim_0 = zim[0]
let gre_0 = gre[0]
let gim_0 = gim[0]
let zre_1 = zre[70]
let zim_1 = zim[70]
let gre_1 = gre[70]
let gim_1 = gim[70]
let zre_2 = zre[270]
let zim_2 = zim[270]
let gre_2 = gre[270]
let gim_2 = gim[270]
print zre_0
print zim_0
print gre_0
print gim_0
print zre_1
print zim_1
print gre_1
print gim_1
print zre_2
print zim_2
print gre_2
print gim_2

noise v(out) vsource lin 271 300e6 3e9
setplot previous
let factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let f_0 = factor[0]
let f_1 = factor[70]
let f_2 = factor[270]
print f_0
print f_1
print f_2
.endc
.end
