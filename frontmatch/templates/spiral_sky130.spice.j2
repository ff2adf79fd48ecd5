* Spiral inductor model on {{ kit.name }}: lumped pi model on {{ kit.spiral.metal }}
* Rendered by front-match from frontmatch/templates/spiral_sky130.spice.j2; do not edit.
{%- set metal = kit.spiral %}
* Parameters are the drawn geometry: width w, spacing s, outer diameter d and turns nr_r. Lengths are in
* microns, as for every device of this kit, whose library sets scale=1u.
* The name inductor is the one sign-off takes as a device whose model the project gives.

* Modified Wheeler inductance for a square spiral, with the centre-line length of frontmatch/spiral.py
.subckt inductor p1 p2 sub w={{ metal.min_width_um }} s={{ metal.min_spacing_um }} d=100 nr_r=1
.param mu0 = 1.25663706143592e-6
.param wm = {w*1e-6}
.param sm = {s*1e-6}
.param dm = {d*1e-6}
.param din = {dm - 2*(nr_r*wm + (nr_r - 1)*sm)}
.param davg = {(dm + din)/2}
.param rho = {(dm - din)/(dm + din)}
.param lcentre = {4*nr_r*davg}
.param carea = {8.8541878128e-12*{{ metal.oxide_er }}/{{ metal.oxide_height_um }}e-6*wm*lcentre}
L1 p1 mid {2.34*mu0*nr_r*nr_r*davg/(1 + 2.75*rho)}
R1 mid p2 {{ metal.kit_resistor }} w={w} l={lcentre*1e6}
C1 p1 sub {carea/2}
C2 p2 sub {carea/2}
.ends inductor
