* coupling, extracted by hand
.subckt coupling a b c d e f vss
Cw0 a b__w_1_1t0 1f
Cw1 a c 3f
Cw2 d e__w_2_2t0 3f
Cw3 d__w_3_3t1 f 1f
Cw4 a vss 2f
Cw5 d vss 2f
.ends coupling
