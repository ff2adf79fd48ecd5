# gps_lna on SKY130, first sizing set by hand until `front-match size` exists
kit = "sky130"
cell = "gps_lna"
f0_hz = 1.575e9
ibias_ua = 100.0

[mos.M1]
kind = "nmos"
finger_width_um = 5.0
length_um = 0.1
fingers = 56

[mos.MB1]
kind = "nmos"
finger_width_um = 5.0
length_um = 0.15
fingers = 1

[mos.M2]
kind = "nmos"
finger_width_um = 5.0
length_um = 0.15
fingers = 56

[mos.MB2]
kind = "nmos"
finger_width_um = 5.0
length_um = 0.15
fingers = 1

[mos.M3]
kind = "pmos"
finger_width_um = 5.0
length_um = 0.18
fingers = 144

[cap.C1]
width_um = 20.0
length_um = 20.0
units = 4

[cap.C3]
width_um = 29.0
length_um = 29.0
units = 1

[cap.Cex]
width_um = 9.0
length_um = 9.0
units = 1

[cap.Ct]
width_um = 16.4
length_um = 16.4
units = 1

[cap.Cb]
width_um = 25.0
length_um = 25.0
units = 8

[cap.Co]
width_um = 25.0
length_um = 25.0
units = 1

[cap.Cvb]
width_um = 20.0
length_um = 20.0
units = 1

[cap.Ccas]
width_um = 20.0
length_um = 20.0
units = 1

[res.Rc]
length_um = 1.55
units = 1

[res.Rb]
length_um = 0.69
units = 1

[res.Rf]
length_um = 6.9
units = 1

[spiral.Lg]
turns = 4
width_um = 14.0
spacing_um = 2.0
outer_um = 383.0

[spiral.Ls]
turns = 2
width_um = 10.0
spacing_um = 2.0
outer_um = 340.0

[spiral.Ld]
turns = 4
width_um = 10.0
spacing_um = 2.0
outer_um = 237.0
