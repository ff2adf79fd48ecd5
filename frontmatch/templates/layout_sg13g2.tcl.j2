# {{ cell }} layout ({{ view }} view), rendered by front-match
{%- macro shapes(plan) %}
{%- for layer, box in plan.paint %}
box values {{ box.x1 }}um {{ box.y1 }}um {{ box.x2 }}um {{ box.y2 }}um
paint {{ layer }}
{%- endfor %}
{%- for layer, width, points in plan.paths %}
wire segment {{ layer }} {{ width }}um{% for x, y in points %} {{ x }}um {{ y }}um{% endfor %} -noendcap
{%- endfor %}
{%- for label in plan.labels %}
box values {{ label.box.x1 }}um {{ label.box.y1 }}um {{ label.box.x2 }}um {{ label.box.y2 }}um
label {{ label.text }} c {{ label.layer }}
{%- if label.port is not none %}
port make {{ label.port }}
port use {{ label.use }}
{%- endif %}
{%- endfor %}
{%- endmacro %}
drc off
snap internal

# device cells
{% for key, generator, parameters in gencells -%}
set made [magic::gencell_makecell {{ generators }}::{{ generator }}{% for name, value in parameters.items() %} {{ name }} {{ value }}{% endfor %}]
if {$made ne "{{ names[key] }}"} { error "{{ key }}: generator made $made, expected {{ names[key] }}" }
{% endfor %}
{%- for spiral in spirals %}
# spiral {{ spiral.name }}
cellname create {{ spiral.name }}
load {{ spiral.name }}
{{- shapes(spiral) }}
save {{ spiral.name }}
{% endfor %}
# top cell
cellname create {{ cell }}
load {{ cell }}
{%- for instance in top.instances %}
getcell {{ instance.cell }} {{ instance.orient }} child 0 0 parent {{ instance.x }}um {{ instance.y }}um
identify {{ instance.name }}
{%- endfor %}
select clear
{{- shapes(top) }}
select top cell
save {{ cell }}
writeall force

# streams{% if view == "drawn" %} and abstract{% endif %}
gds write {{ cell }}.gds
{%- if view == "drawn" %}
lef write {{ cell }}
{%- endif %}

# extraction
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuits top on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge none
ext2spice -o {{ cell }}_c.spice
{%- if view == "standin" %}

# resistance extraction
# Magic attaches device terminals to the resistor network only in a flat cell, and it leaves
# a net out unless it is a port. Poly stays in, so that every gate finger reaches the node of
# its contact, and extraction.gates_on_contacts then moves each gate onto that node.
flatten {{ cell }}_flat
load {{ cell }}_flat
select top cell
{%- for net in internal_nets %}
box values 0 0 0 0
findlabel {{ net }}
if {[box values] eq "0 0 0 0"} { error "no label {{ net }} for the resistance extraction" }
port make
{%- endfor %}
extract all
ext2sim labels on
ext2sim

# one node name for each labelled place
# A net's second label of the same text is renamed NET.pINDEX (its index in the plan), and
# only after ext2sim, because an extra name on a net becomes an alias in the .ext file and
# ext2spice would fold the two places into one node again.
{%- for label in top.labels %}
{%- set twins = top.labels | selectattr("text", "equalto", label.text) | list %}
{%- set keeper = ((twins | selectattr("port") | list) + twins) | first %}
{%- if twins | length > 1 and label is not sameas keeper %}
box values {{ label.box.x1 }}um {{ label.box.y1 }}um {{ label.box.x2 }}um {{ label.box.y2 }}um
erase labels
label {{ label.text }}.p{{ loop.index0 }} c {{ label.layer }}
{%- endif %}
{%- endfor %}

extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice -o {{ cell }}_rc.spice
{%- endif %}
quit -noprompt
