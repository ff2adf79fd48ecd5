XDUT RFIN RFOUT IBIAS VDD VSS gps_lna
Vsupply VDD 0 {vdd}
Vground VSS 0 0
Ireference VDD IBIAS {{ (design.ibias_ua * 1e-6) | round(9) }}
