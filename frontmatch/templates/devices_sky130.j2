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
X{{ name }} {{ a }} {{ b }} VSS {{ kit.devices.inductor }} w={{ l.width_um }}{{ u }} s={{ l.spacing_um }}{{ u }} d={{ l.outer_um }}{{ u }} nr_r={{ l.turns }}
{%- endmacro -%}
{%- macro res(name, a, b) -%}
{%- set r = design.res[name] -%}
X{{ name }} {{ a }} {{ b }} VSS {{ kit.devices.resistor }} L={{ r.length_um }} m={{ r.units }}
{%- endmacro -%}
