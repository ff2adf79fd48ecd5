* Extraction that parses but that ngspice refuses: an instance of a cell nobody defines
.subckt gps_lna RFIN RFOUT IBIAS VDD VSS
R0 RFIN RFIN.n0 10
R1 RFIN.n0 RFOUT 40
X0 RFOUT VSS no_such_cell
Rbias IBIAS VSS 10k
.ends gps_lna
