* the plate on a piece of g2 that no wire joins to the gate
.subckt cell in out vdd
Rw0 g2__p g2__q 0.5
Rw1 g2__a g2__b 1.0
X1 in g2__p cap_cmim w=10u l=10u
X2 out g2__b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends cell
