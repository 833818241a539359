* LNA operating point and headroom

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
* ngspice starts every MOS off, so the ideal reference would drive iref far past vdd on the first Newton step
* and only gmin stepping found the operating point (scripts/op_orders.py). The reference diode sits at 0.66,
* 0.76 and 0.87 V at fast_cold, tt and slow_hot, so the first step starts it there.
.nodeset v(iref)=0.8

* DEVICE UNDER TEST
Xdut in outp outn iref vdd 0 lna
Cpad in 0 {cpad}
Cl1 outp 0 {cload}
Cl2 outn 0 {cload}

* SOURCE
Cdc in s 10n
Rs s 0 50

.control
op

* supply, which also feeds iref
let idd_ma = -i(vdd) * 1e3
print idd_ma

* signal nodes
let v_in = v(in)
let v_outp = v(outp)
let v_outn = v(outn)
let v_m = v(xdut.m)
print v_in v_outp v_outn v_m

* bias lines
let v_b1 = v(xdut.b1)
let v_vb1 = v(xdut.vb1)
let v_b2 = v(xdut.b2)
let v_vb2 = v(xdut.vb2)
let v_g3 = v(xdut.g3)
let v_mr = v(xdut.mr)
let v_g4 = v(xdut.g4)
let v_vb4 = v(xdut.vb4)
let v_pg = v(xdut.pg)
print v_b1 v_vb1 v_b2 v_vb2 v_g3 v_mr v_g4 v_vb4 v_pg

* room of the pMOS sources to vdd
let room_vb1 = v(vdd) - v(xdut.vb1)
let room_vb2 = v(vdd) - v(xdut.vb2)
let room_g3 = v(vdd) - v(xdut.g3)
print room_vb1 room_vb2 room_g3
.endc

.end
