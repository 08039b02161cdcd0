* extracted with capacitance only
.subckt cell in out vss
X1 out in vss vss sg13_lv_nmos w=1u l=0.13u
C0 in vss 1e-15
.ends cell
