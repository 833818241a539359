* garbled, a capacitor with no value it can read
.subckt garbled a vss
Rw0 a a__w_1_1t0 2
Cw0 a__w_1_1t0 vss 1.5q
.ends garbled
