* Spiral inductor model on {{ kit.name }}: lumped pi model on {{ kit.spiral.metal }}
* Rendered by front-match from frontmatch/templates/spiral_sg13g2.spice.j2; do not edit.
{%- set metal = kit.spiral %}
{%- set key = metal.corner_parameter %}
{%- set low, typ, high = metal.corner_parameter_low, metal.corner_parameter_typ, metal.corner_parameter_high %}
{%- set sheet_low, sheet, sheet_high = metal.sheet_low_ohm_sq, metal.sheet_ohm_sq, metal.sheet_high_ohm_sq %}

* TopMetal2 sheet resistance at the run's resistor corner
* The kit has no metal resistor model, and its res_rpara stays 1 in every corner section, so we read the corner
* from {{ key }} ({{ low }}, {{ typ }} and {{ high }} in res_bcs, res_typ and res_wcs).
* Without cornerRES the deck stops here.
.param spiral_tm2_rsh = '{{ key }} >= {{ typ }}
+ ? {{ sheet }} + ({{ sheet_high }} - {{ sheet }})*({{ key }} - {{ typ }})/({{ high }} - {{ typ }})
+ : {{ sheet }} - ({{ sheet }} - {{ sheet_low }})*({{ typ }} - {{ key }})/({{ typ }} - {{ low }})'
.model spiral_tm2 r rsh={spiral_tm2_rsh} tc1={{ metal.tc1 }} tc2={{ metal.tc2 }} tnom={{ metal.tref_c }}

* Modified Wheeler inductance for an octagonal spiral, with the centre-line length of frontmatch/spiral.py
* Parameters are the drawn geometry: width w, spacing s, outer diameter d (all in metres) and turns nr_r.
.subckt {{ kit.devices.inductor }} p1 p2 sub w={{ metal.min_width_um }}u s={{ metal.min_spacing_um }}u d=100u nr_r=1
.param mu0 = 1.25663706143592e-6
.param din = {d - 2*(nr_r*w + (nr_r - 1)*s)}
.param davg = {(d + din)/2}
.param rho = {(d - din)/(d + din)}
.param lcentre = {8*(sqrt(2) - 1)*nr_r*davg}
.param carea = {8.8541878128e-12*{{ metal.oxide_er }}/{{ metal.oxide_height_um }}e-6*w*lcentre}
L1 p1 mid {2.25*mu0*nr_r*nr_r*davg/(1 + 3.55*rho)}
R1 mid p2 spiral_tm2 w={w} l={lcentre}
C1 p1 sub {carea/2}
C2 p2 sub {carea/2}
.ends {{ kit.devices.inductor }}
