* {{ design.cell }} spirals on {{ kit.name }}: lumped pi model on {{ kit.spiral.metal }}
* Rendered by front-match from frontmatch/templates/spiral_ihp-sg13g2.spice.j2 and designs/{{ kit.name }}.toml; do not edit.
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
.subckt spiral_oct p1 p2 sub turns=1 width={{ metal.min_width_um }}u spacing={{ metal.min_spacing_um }}u dout=100u
.param mu0 = 1.25663706143592e-6
.param din = {dout - 2*(turns*width + (turns - 1)*spacing)}
.param davg = {(dout + din)/2}
.param rho = {(dout - din)/(dout + din)}
.param lcentre = {8*(sqrt(2) - 1)*turns*davg}
.param carea = {8.8541878128e-12*{{ metal.oxide_er }}/{{ metal.oxide_height_um }}e-6*width*lcentre}
L1 p1 mid {2.25*mu0*turns*turns*davg/(1 + 3.55*rho)}
R1 mid p2 spiral_tm2 w={width} l={lcentre}
C1 p1 sub {carea/2}
C2 p2 sub {carea/2}
.ends spiral_oct
{%- for name, entry in design.spiral.items() %}

.subckt {{ design.cell }}_{{ name | lower }} p1 p2 sub
X1 p1 p2 sub spiral_oct turns={{ entry.turns }} width={{ entry.width_um }}u spacing={{ entry.spacing_um }}u dout={{ entry.outer_um }}u
.ends {{ design.cell }}_{{ name | lower }}
{%- endfor %}
