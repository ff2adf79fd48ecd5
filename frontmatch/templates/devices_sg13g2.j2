{%- macro mos(name, d, g, s, b) -%}
{%- set m = design.mos[name] -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ kit.devices[m.kind] }} w={{ m.finger_width_um }}u l={{ m.length_um }}u ng=1 m={{ m.fingers }}
{%- endmacro -%}
{%- macro mim(name, top, bottom) -%}
{%- set c = design.cap[name] -%}
X{{ name }} {{ top }} {{ bottom }} {{ kit.devices.mim }} w={{ c.width_um }}u l={{ c.length_um }}u m={{ c.units }}
{%- endmacro -%}
{%- macro spiral(name, a, b) -%}
{%- set l = design.spiral[name] -%}
X{{ name }} {{ a }} {{ b }} VSS {{ kit.devices.inductor }} w={{ l.width_um }}u s={{ l.spacing_um }}u d={{ l.outer_um }}u nr_r={{ l.turns }}
{%- endmacro -%}
{%- macro res(name, a, b) -%}
{%- set r = design.res[name] -%}
X{{ name }} {{ a }} {{ b }} VSS {{ kit.devices.resistor }} w={{ kit.devices.resistor_width_um }}u l={{ r.length_um }}u b=0 m={{ r.units }}
{%- endmacro -%}
