* as start.spice with the probe node's upper resistor missing, so p stays at zero
.subckt lna_top in out cf0 cf1 cf2 vdd vss
rin in vss 1k
rb vdd vss 1k
r2 p vss 1k
r3 vdd out 10k
r4 out vss 10k
.ends
