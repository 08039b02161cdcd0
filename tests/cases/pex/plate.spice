* g2 without a port: a plate at 0.5 ohm from the near gate, 1 ohm pairs in parallel, and 2 ohm on to the far gate, whose node Magic names g2
.subckt cell in out vdd
Rw0 g2__p g2__a 0.5
Rw1 g2__a g2__b 1.0
Rw2 g2__a g2__b 1.0
Rw3 g2__b g2 2.0
X1 in g2__p cap_cmim w=10u l=10u
X2 out g2__a vdd vdd sg13_lv_pmos w=1u l=0.13u
X3 out g2 vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends cell
