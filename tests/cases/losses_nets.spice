* Nets whose names are prefixes of others, with unequal resistor groups both ways round
.subckt gps_lna RFIN RFOUT IBIAS VDD VSS
R0 G G.n0 1
R1 G.n0 G.t1 2
R2 G.n0 G.t2 3
R3 G1 G1.n0 4
R4 VB VB.n0 5
R5 VB2 VB2.n0 6
R6 VB2.n0 VB2.t1 7
R7 VB2.n0
+ VB2.t2 8
R8 G.n1 G1.n2 9
R9 G1.n2 G.n1 10
C0 G VSS 1f
.ends gps_lna
