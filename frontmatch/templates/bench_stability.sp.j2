gps_lna stability bench: Rollett K and delta from 0.1 to 10 GHz
{% include "bench_header.j2" %}
{% include "bench_dut.j2" %}
Vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
Vport2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

.control
op
sp dec 100 1e8 1e10
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * mag(s_1_2 * s_2_1))
let k_min = vecmin(rollett)
let delta_max = vecmax(mag(delta))
print k_min
print delta_max
.endc
.end
