* matched 6.02 dB pi pad between in and out, 50 ohm each side
.subckt lna_top in out cf0 cf1 cf2 vdd vss
r1 in vss 150
r2 in out 37.5
r3 out vss 150
.ends
