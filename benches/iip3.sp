* LNA input third-order intercept from two tones at 1.00 and 1.01 GHz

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
* Each tone has -40 dBm of available power, where IM3 keeps its 3 to 1 slope (2.99 from -45 to -40 dBm at tt).
.param tone_dbm = -40
.param tone = {sqrt(8 * 50 * 1e-3 * pwr(10, tone_dbm / 10))}
V1 src1 0 dc 0 sin(0 {tone} 1.00g)
V2 src src1 dc 0 sin(0 {tone} 1.01g)
Rs src s 50
Cdc s in 10n

.control
op
let v_in = v(in)
print v_in

* The last 100 ns hold whole periods of both tones and both IM3 products, so each is one exact DFT bin.
tran 10p 250n 150.01n 10p
linearize v(outp) v(outn) v(src1)
let vd = v(outp) - v(outn)
let w = 2 * pi * time

* source tone, output tones and IM3 products
let source_tone = 2 * sqrt(mean(v(src1) * cos(w * 1.00e9)) ^ 2 + mean(v(src1) * sin(w * 1.00e9)) ^ 2)
let a1 = 2 * sqrt(mean(vd * cos(w * 1.00e9)) ^ 2 + mean(vd * sin(w * 1.00e9)) ^ 2)
let a2 = 2 * sqrt(mean(vd * cos(w * 1.01e9)) ^ 2 + mean(vd * sin(w * 1.01e9)) ^ 2)
let b1 = 2 * sqrt(mean(vd * cos(w * 0.99e9)) ^ 2 + mean(vd * sin(w * 0.99e9)) ^ 2)
let b2 = 2 * sqrt(mean(vd * cos(w * 1.02e9)) ^ 2 + mean(vd * sin(w * 1.02e9)) ^ 2)

* available power of one tone, and the lower of the two sides
let source_dbm = 10 * log10(source_tone ^ 2 / (8 * 50 * 1e-3))
let lower = source_dbm + 10 * log10(a1 / b1)
let upper = source_dbm + 10 * log10(a2 / b2)
let iip3_dbm = lower
if upper < lower
  let iip3_dbm = upper
end
print iip3_dbm
.endc

.end
