* the probe node p charges through 1 Mohm into 1 nF, so it sits at vdd in .op and near zero at 5 us
.subckt lna_top in out cf0 cf1 cf2 vdd vss
rin in vss 1k
rb vdd vss 1k
r1 vdd p 1meg
c1 p vss 1n
r3 vdd out 10k
r4 out vss 10k
.ends
