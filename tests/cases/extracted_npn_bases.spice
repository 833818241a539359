* npn13G2 terminals in Magic's "rc" form, written by hand
.subckt small in out vss
X1 out in__a_1_2t0 vss vss npn13g2 nx=1
X2 vss vss__label1xt3 vss__label1xt4 vss npn13g2 nx=1
X3 vss well_126_445_65_76 vss vss npn13g2 nx=1
X4 vss vss vss vss npn13g2 nx=1
Rw0 in in__a_1_2t0 12.5
Rw1 vss vss__label1xt3 0.1
Rw2 vss vss__label1xt4 0.1
.ends small
