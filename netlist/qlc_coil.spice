* qlc_coil: lumped differential tank coil, Q = 12 over the band
* 4.5 nH, the largest that the tuning plan allows, so Rp = Q w L is as high as it can be.
* Series and parallel loss are split so that Q stays within 3% from 1.3 to 2.0 GHz.
.subckt qlc_coil a b
l1 a mid 4.5n
r1 mid b 1.94
r2 a b 1.12k
.ends qlc_coil
