* {{ design.cell }} spirals on {{ kit.name }}: lumped pi model on {{ kit.spiral.metal }}
* Rendered by front-match from frontmatch/templates/spiral_sky130.spice.j2 and designs/{{ kit.name }}.toml; do not edit.
{%- set metal = kit.spiral %}

* Modified Wheeler inductance for a square spiral, with the centre-line length of frontmatch/spiral.py
.subckt spiral_sq p1 p2 sub turns=1 width={{ metal.min_width_um }}u spacing={{ metal.min_spacing_um }}u dout=100u
.param mu0 = 1.25663706143592e-6
.param din = {dout - 2*(turns*width + (turns - 1)*spacing)}
.param davg = {(dout + din)/2}
.param rho = {(dout - din)/(dout + din)}
.param lcentre = {4*turns*davg}
.param carea = {8.8541878128e-12*{{ metal.oxide_er }}/{{ metal.oxide_height_um }}e-6*width*lcentre}
L1 p1 mid {2.34*mu0*turns*turns*davg/(1 + 2.75*rho)}
* sky130.lib.spice sets scale=1u, so the kit resistor takes w and l in microns
R1 mid p2 {{ metal.kit_resistor }} w={width*1e6} l={lcentre*1e6}
C1 p1 sub {carea/2}
C2 p2 sub {carea/2}
.ends spiral_sq
{%- for name, entry in design.spiral.items() %}

.subckt {{ design.cell }}_{{ name | lower }} p1 p2 sub
X1 p1 p2 sub spiral_sq turns={{ entry.turns }} width={{ entry.width_um }}u spacing={{ entry.spacing_um }}u dout={{ entry.outer_um }}u
.ends {{ design.cell }}_{{ name | lower }}
{%- endfor %}
