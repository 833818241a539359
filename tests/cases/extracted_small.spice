* small, extracted by hand in Magic's "rc" form
.subckt small in out vss
X0 in__a_1_2t0 top cap_cmim w=10u l=10u
X1 out__label0xt1 in__a_1_2t1 vss__label1xt0 vss sg13_lv_nmos w=1u l=0.13u
Rw0 in in__a_1_2t0 12.5
Rw1 in__a_1_2t0 in__a_1_2t1 3.1
Rw2 out out__label0xt1 4
Cw0 in__a_1_2t0 vss 1.5f
Cw1 in__a_1_2t1 vss 2e-15
Cw2 out__label0xt1 0 0.25fF
Cw3 in__a_1_2t0 out__label0xt1 0.4f
Cw4 out in__a_1_2t1
+ 600a
Cw5 in__a_1_2t0 in__a_1_2t1 9f
.ends small
