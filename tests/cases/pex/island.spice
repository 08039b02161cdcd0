* a gate on a piece of in that no wire joins to the port
.subckt cell in out vss
Rw0 in in__a 1.0
Rw1 in__b in__c 1.0
X1 out in__a vss vss sg13_lv_nmos w=1u l=0.13u
X2 out in__b vss vss sg13_lv_nmos w=1u l=0.13u
.ends cell
