* gps_lna: current-reuse inverter LNA, {{ kit.name }} at {{ kit.vdd }} V
* Rendered by front-match from frontmatch/templates/gps_lna.spice.j2 and designs/{{ kit.name }}.toml; do not edit.
{%- macro mos(name, d, g, s, b) -%}
{%- set m = design.mos[name] -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ kit.devices[m.kind] }} L={{ m.length_um }} W={{ m.finger_width_um }} nf=1 m={{ m.fingers }}
{%- endmacro -%}
{%- macro mim(name, top, bottom) -%}
{%- set c = design.cap[name] -%}
X{{ name }} {{ top }} {{ bottom }} {{ kit.devices.mim }} W={{ c.width_um }} L={{ c.length_um }} m={{ c.units }}
{%- endmacro -%}
{%- macro spiral(name, a, b) -%}
{%- set l = design.spiral[name] -%}
{%- set u = kit.devices.size_suffix %}
X{{ name }} {{ a }} {{ b }} VSS inductor w={{ l.width_um }}{{ u }} s={{ l.spacing_um }}{{ u }} d={{ l.outer_um }}{{ u }} nr_r={{ l.turns }}
{%- endmacro -%}
{%- macro res(name, a, b) -%}
{%- set r = design.res[name] -%}
X{{ name }} {{ a }} {{ b }} VSS {{ kit.devices.resistor }} L={{ r.length_um }} m={{ r.units }}
{%- endmacro %}

.subckt gps_lna RFIN RFOUT IBIAS VDD VSS

* bias reference and cascode gate
{{ res('Rc', 'IBIAS', 'VB') }}
{{ res('Rcas', 'IBIAS', 'CG') }}
{{ mos('MB2', 'VB', 'CG', 'NB', 'VSS') }}
{{ mos('MB1', 'NB', 'VB', 'VSS', 'VSS') }}
{{ mim('Cvb', 'VB', 'VSS') }}
{{ mim('Ccas', 'CG', 'VSS') }}

* input network
{{ spiral('Lg', 'RFIN', 'G') }}
{{ mim('C1', 'G1', 'G') }}
{{ mim('C3', 'G3', 'G') }}
{{ res('Rb', 'VB', 'G1') }}
{{ mim('Cex', 'G1', 'S') }}

* transconductors and cascode
{{ mos('M1', 'A', 'G1', 'S', 'VSS') }}
{{ spiral('Ls', 'S', 'VSS') }}
{{ mos('M2', 'OUT', 'CG', 'A', 'VSS') }}
{{ mos('M3', 'OUT', 'G3', 'VDD', 'VDD') }}
{{ res('Rf', 'OUT', 'G3') }}

* tank and output
{{ spiral('Ld', 'OUT', 'T') }}
{{ mim('Cb', 'T', 'VSS') }}
{{ mim('Ct', 'OUT', 'VSS') }}
{{ mim('Co', 'OUT', 'RFOUT') }}

.ends gps_lna
