* qlc_coil: lumped differential tank coil, Q = 12 over the band
* Series and parallel loss are split so that Q stays within 3% from 1.3 to 2.0 GHz.
.subckt qlc_coil a b
l1 a mid 2.5n
r1 mid b 1.08
r2 a b 622
.ends qlc_coil
