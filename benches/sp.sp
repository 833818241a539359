* LNA input reflection in a 50 ohm system from 0.3 to 2.4 GHz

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

* PORT
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Cdc p1 in 10n

* ngspice's sp asks for two ports, so port 2 is matched by its own resistor and joins nothing of the block.
Vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
Rport2 p2 0 50

.control
op
let v_in = v(in)
print v_in

sp lin 22 0.3g 2.4g
let s11_max_db = vecmax(db(s_1_1))
print s11_max_db
.endc

.end
