* Extraction cut short in a resistor card
.subckt gps_lna RFIN RFOUT IBIAS VDD VSS
R0 G G.n0 1.5
R1 G.n0 G.t1
