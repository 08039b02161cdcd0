* two 2 ohm wires in parallel, then 1 ohm, to one gate and one resistor head
.subckt cell in out vss
Rw0 in in__a 2.0
Rw1 in in__a 2.0
Rw2 in__a in__b 1.0
X1 out in__b vss vss sg13_lv_nmos w=1u l=0.13u
X2 in__a out vss rppd w=1u l=2u
.ends cell
