* LNA differential gain, balance and phase from 0.3 to 2.4 GHz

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
Vs src 0 dc 0 ac 1
Rs src s 50
Cdc s in 10n

.control
op
let v_in = v(in)
print v_in

ac lin 22 0.3g 2.4g
let gain_min_db = vecmin(db((v(outp) - v(outn)) / v(in)))
let imbalance_max_db = vecmax(abs(db(v(outp)) - db(v(outn))))

* The phase of the ratio is wrapped to +-180 degrees, so its distance from 180 is the error either way round.
let phase_error_max_deg = vecmax(180 - abs(ph(v(outp) / v(outn))) * 180 / pi)
print gain_min_db imbalance_max_db phase_error_max_deg
.endc

.end
