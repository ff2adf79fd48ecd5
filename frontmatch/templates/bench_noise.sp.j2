gps_lna noise bench: noise figure over the GPS L1 band, source referred to 290 K
{% include "bench_header.j2" %}
{% include "bench_dut.j2" %}
* The source and load resistors are noiseless, so F = 1 + inoise^2 / (4 k 290 K 50 ohm)
* holds at every corner temperature.
Vsource SOURCE 0 dc 0 ac 1
Rsource SOURCE RFIN 50 noisy=0
Rload RFOUT 0 50 noisy=0

.control
op
noise v(RFOUT) Vsource lin {{ band.points }} {{ band.low_hz }} {{ band.high_hz }}
setplot noise1
let factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf_db = vecmax(10 * log10(factor))
print nf_db
.endc
.end
