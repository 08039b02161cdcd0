* two capacitors with a plate on g2, so no one plate to measure from
.subckt cell in out vdd
Rw0 g2__p g2__a 0.5
Rw1 g2__q g2__a 0.5
X1 in g2__p cap_cmim w=10u l=10u
X2 out g2__q cap_cmim w=10u l=10u
X3 out g2__a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends cell
