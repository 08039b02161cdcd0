* cf0 at the supply adds 300 ohm from in to ground (S11 -9.54 dB to -13.98 dB) and 2 kohm across the supply (1.2 to 1.8 mA)
* the added conductances are B sources scaled by v(cf0), so they hold in .op and in the small-signal analyses alike
.subckt lna_top in out cf0 cf1 cf2 vdd vss
r1 in vss 100
badd in vss i = v(in) * v(cf0) / (1.2 * 300)
rb vdd vss 1k
bsupply vdd vss i = v(vdd) * v(cf0) / (1.2 * 2k)
r4 out vss 1k
.ends
