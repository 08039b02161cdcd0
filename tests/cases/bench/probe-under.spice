* the probe node p drops to 0.51 of its 0.6 V at 2 us, drawing nothing from vdd
.subckt lna_top in out cf0 cf1 cf2 vdd vss
rin in vss 1k
rb vdd vss 1k
bp p vss v = 0.6 * (time > 2u ? 0.51 : 1)
r3 vdd out 10k
r4 out vss 10k
.ends
