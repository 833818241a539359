* LNA noise figure to the differential output from 0.3 to 2.4 GHz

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
* Rs is noiseless, so the whole input noise is the block's and F follows from the 290 K source below at any corner.
Vs src 0 dc 0 ac 1
Rs src s 50 noisy=0
Cdc s in 10n

.control
op
let v_in = v(in)
print v_in

noise v(outp, outn) vs lin 22 0.3g 2.4g
setplot noise1
let source_density = 4 * 1.380649e-23 * 290 * 50
let nf_max_db = vecmax(10 * log10(1 + inoise_spectrum ^ 2 / source_density))
print nf_max_db
.endc

.end
