# {{ cell }} stand-in read back from its GDS for the LVS, rendered by front-match
drc off
gds read {{ cell }}.gds
load {{ cell }}

# labels and ports of the plan
# Magic reads a text as a port only when its pin box follows it in the stream, and a GDS that
# KLayout has written back (the marker layers) holds them in another order. The texts are
# therefore replaced by the plan's labels, which land on whatever metal the GDS holds under them.
box values -100000um -100000um 100000um 100000um
erase labels
{%- for label in top.labels %}
box values {{ label.box.x1 }}um {{ label.box.y1 }}um {{ label.box.x2 }}um {{ label.box.y2 }}um
label {{ label.text }} c {{ label.layer }}
{%- if label.port is not none %}
port make {{ label.port }}
port use {{ label.use }}
{%- endif %}
{%- endfor %}
select top cell

# connectivity and devices only
# A piece of a net cut off by a missing via keeps its label, and ext2spice would join it to the
# rest of the net by name. Unique names leave it a net of its own, so the LVS sees the open.
extract unique
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no length
extract all
ext2spice lvs
# The dummy fingers sit inside the transistor cells, so the LVS netlist is flat to let them be
# found and dropped.
ext2spice hierarchy off
ext2spice subcircuits top on
ext2spice -o {{ cell }}_lvs.spice
quit -noprompt
