* Hand extraction for the loss tests: 1 kohm across port 1, a resistor chain from RFIN to RFOUT,
* and a resistive path from VDD to VSS. R2, R7, Rshunt and Rbias join two nets and are never shorted.
* Without Rshunt the sp analysis can give NF = nan for a bare resistor chain, because the
* uncorrelated noise conductance comes out as rounding noise around zero.
.subckt gps_lna RFIN RFOUT IBIAS VDD VSS
R0 RFIN RFIN.n0 10
R1 RFIN.n0 RFIN.t0 15
R2 RFIN.t0 RFOUT.n0 50
R3 RFOUT.n0 RFOUT.n1 20
R4 RFOUT.n1 RFOUT.n2 0.01k
R5 RFOUT.n2 RFOUT 10
R6 VDD VDD.n0 800
R7 VDD.n0 VSS.n0 1k
R8 VSS.n0 VSS 200
Rshunt RFIN VSS 1k
Rbias IBIAS VSS 10k
.ends gps_lna
