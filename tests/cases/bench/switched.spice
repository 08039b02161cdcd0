* cf0 high adds 300 ohm from in to ground (S11 -9.54 dB to -13.98 dB) and 2 kohm across the supply (1.2 to 1.8 mA)
.subckt lna_top in out cf0 cf1 cf2 vdd vss
r1 in vss 100
s1 in a cf0 vss switch
r2 a vss 300
rb vdd vss 1k
s2 vdd b cf0 vss switch
r3 b vss 2k
r4 out vss 1k
.model switch sw vt=0.6 vh=0.1 ron=1e-6 roff=1e15
.ends
