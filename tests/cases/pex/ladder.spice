* two gates on a resistor ladder, X2 the farther
.subckt cell in out vss
Rw0 in in__a 1.0
Rw1 in__a in__b 2.0
X1 out in__a vss vss sg13_lv_nmos w=1u l=0.13u
X2 out in__b vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 in__a vss 1e-15
Cw1 in__b vss 0.5e-15
Cw2 in__b out 2e-15
Cw3 out vss 4e-15
.ends cell
