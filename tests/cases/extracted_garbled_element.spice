* garbled, an element the reader does not know
.subckt garbled a vss
Cw0 a vss 1.5f
Zq a vss 1.5f
.ends garbled
