* a wire resistor from in to out
.subckt cell in out vss
Rw0 in in__a 1.0
Rw1 in__a out 1.0
X1 out in__a vss vss sg13_lv_nmos w=1u l=0.13u
.ends cell
