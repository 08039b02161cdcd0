* lna_top at one point: supply current, gain, noise factor, input impedance
xdut in out cf0 cf1 cf2 vdd 0 lna_top
vsupply vdd 0 {vdd}
vcf0 cf0 0 0
vcf1 cf1 0 0
vcf2 cf2 0 0
cload out 0 200e-15
vsource src 0 dc 0 ac 1
rsource src feed 50 noisy=0
cblock feed in 1
.option threads=1
.control
op
let idd_ma = -1000 * i(vsupply)
print idd_ma
ac lin 3 1e9 3e9
let zin = 50 * v(in) / (v(src) - v(in))
let ratio = mag(v(out) / v(in))
let gain_1g = ratio[0]
let reflection = mag((zin - 50) / (zin + 50))
let s11_3g = reflection[2]
print gain_1g
print s11_3g
ac lin 3 300e6 3e9
let zin = 50 * v(in) / (v(src) - v(in))
let resistance = real(zin)
let rin_300m = resistance[0]
print rin_300m
noise v(out) vsource lin 3 1e9 3e9
setplot previous
let factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let f_1g = factor[0]
print f_1g
.endc
.end
