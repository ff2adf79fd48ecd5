# Copies a GDS with its layers renumbered, run as: klayout -b -r THIS -rd source=FILE -rd out=FILE -rd pairs=L/D=L/D;...
import pya

layout = pya.Layout()
layout.read(source)
for pair in pairs.split(";"):
    old, new = ((int(value) for value in side.split("/")) for side in pair.split("="))
    old_index, new_index = layout.layer(*old), layout.layer(*new)
    for cell in layout.each_cell():
        cell.shapes(new_index).insert(cell.shapes(old_index))
        cell.shapes(old_index).clear()
layout.write(out)
