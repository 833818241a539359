* an npn13G2 with a terminal missing, written by hand
.subckt small in out vss
X1 out in vss npn13g2 nx=1
.ends small
