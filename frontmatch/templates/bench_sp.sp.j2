gps_lna sp bench: S-parameters over the GPS L1 band and supply current
{% include "bench_header.j2" %}
{% include "bench_dut.j2" %}
Vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
Vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

* circuit temperature in kelvin
Bkelvin KELVIN 0 v = temper + 273.15

.control
op
let idd_ma = -Vsupply#branch * 1000
print idd_ma
let kelvin = v(KELVIN)
set kelvin = "$&kelvin"
sp lin {{ band.points }} {{ band.low_hz }} {{ band.high_hz }} 1
let s11_db = vecmax(db(s_1_1))
let s21_db = vecmin(db(s_2_1))
let s22_db = vecmax(db(s_2_2))
let s12_db = vecmax(db(s_1_2))
print s11_db
print s21_db
print s22_db
print s12_db

* The sp analysis takes the port 1 source at the circuit temperature T, so its NF is referred
* to T (a series 50 ohm reads 3.01 dB at any T). We refer it to 290 K as the noise bench does,
* with F290 = 1 + (F_T - 1) T / 290. NF is read at the middle point of the sweep, which is f0,
* and not as the worst of the band like the S-parameters.
let factor_t = 10^(real(NF[{{ (band.points - 1) // 2 }}]) / 10)
let nf_sp_db = 10 * log10(1 + (factor_t - 1) * $kelvin / 290)
print nf_sp_db
.endc
.end
