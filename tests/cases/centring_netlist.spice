* gps_lna-like netlist for the centring tests: three spirals and the five tuning capacitors
.subckt gps_lna RFIN RFOUT IBIAS VDD VSS
XLg RFIN G VSS inductor w=13.0 s=2.0 d=387.5 nr_r=4
XLs S VSS VSS inductor w=10.0 s=2.0 d=171.0 nr_r=2
XLd OUT T VSS inductor w=12.8 s=2.0 d=339.9 nr_r=4
X1 G1.t1 G.t2 sky130_fd_pr__cap_mim_m3_1 l=29.7 w=29.7
X2 G1.t3 G.t4 sky130_fd_pr__cap_mim_m3_1 l=29.7 w=29.7
X3 G3 G sky130_fd_pr__cap_mim_m3_1 l=9 w=9
X4 G1 S sky130_fd_pr__cap_mim_m3_1 l=4.1 w=4.1
X5 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=4.8
+ w=4.8
X6 OUT RFOUT sky130_fd_pr__cap_mim_m3_1 l=26.8 w=26.8
X7 T VSS sky130_fd_pr__cap_mim_m3_1 l=25 w=25
R1 G G.t2 0.5
.ends gps_lna
