* 50 ohm in series between the ports, for the noise figure of the sp bench
.subckt gps_lna RFIN RFOUT IBIAS VDD VSS
R0 RFIN RFOUT 50
Rbias IBIAS VSS 10k
.ends gps_lna
