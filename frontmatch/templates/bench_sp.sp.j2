gps_lna sp bench: S-parameters over the GPS L1 band and supply current
{% include "bench_header.j2" %}
{% include "bench_dut.j2" %}
Vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
Vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

.control
op
let idd_ma = -Vsupply#branch * 1000
print idd_ma
sp lin {{ band.points }} {{ band.low_hz }} {{ band.high_hz }} 1
let s11_db = vecmax(db(s_1_1))
let s21_db = vecmin(db(s_2_1))
let s22_db = vecmax(db(s_2_2))
let s12_db = vecmax(db(s_1_2))
print s11_db
print s21_db
print s22_db
print s12_db
let nf_sp_db = real(NF[{{ (band.points - 1) // 2 }}])
print nf_sp_db
.endc
.end
