# Small spiral layouts for the spiral connectivity check, written as: klayout -b -r THIS -rd case=NAME -rd out=FILE
import pya

WIDTH, SPACING, OUTER, TURNS = 2.0, 2.0, 40.0, 2
layout = pya.Layout()
layout.dbu = 0.001
metal, label, via, underpass, below = (layout.layer(*pair) for pair in [(72, 20), (72, 5), (71, 44), (71, 20), (70, 44)])
top = layout.create_cell("gps_lna")


def half(ring):
    return OUTER / 2 - WIDTH / 2 - ring * (WIDTH + SPACING)


def box(cell, layer_index, x1, y1, x2, y2):
    cell.shapes(layer_index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


points = [pya.DPoint(-half(0), half(0))]
for ring in range(TURNS):
    a, inner = half(ring), half(ring + 1)
    points += [pya.DPoint(a, a), pya.DPoint(a, -a), pya.DPoint(-a, -a), pya.DPoint(-a, inner)]
end = half(TURNS)
points.append(pya.DPoint(-end, end))
pad_y = OUTER / 2 + 6

if case != "missing":
    spiral = layout.create_cell("gps_lna_lg")
    spiral.shapes(metal).insert(pya.DPath(points, WIDTH, WIDTH / 2, WIDTH / 2))
    box(spiral, metal, -half(0) - 1, half(0), -half(0) + 1, pad_y + 1)
    box(spiral, metal, -end - 1, pad_y - 1, -end + 1, pad_y + 1)
    box(spiral, underpass, -end - 1, end - 1, -end + 1, pad_y + 1)
    if case != "no_via":
        box(spiral, via, -end - 0.4, end - 0.4, -end + 0.4, end + 0.4)
    box(spiral, via, -end - 0.4, pad_y - 0.4, -end + 0.4, pad_y + 0.4)
    spiral.shapes(label).insert(pya.DText("p1", -half(0), pad_y))
    if case != "no_label":
        spiral.shapes(label).insert(pya.DText("p2", -end, pad_y))
    if case == "bridge":
        box(spiral, metal, half(1), -2, half(0), 2)
    top.insert(pya.DCellInstArray(spiral.cell_index(), pya.DTrans(100.0, 50.0)))
    if case == "twice":
        top.insert(pya.DCellInstArray(spiral.cell_index(), pya.DTrans(300.0, 50.0)))

# routes to both pads from the top cell, as the real layout has them
box(top, metal, 100 - half(0) - 1, 50 + pad_y, 100 - half(0) + 1, 50 + pad_y + 20)
box(top, metal, 100 - end - 1, 50 + pad_y, 100 - end + 1, 50 + pad_y + 20)
if case == "crossing":
    box(top, underpass, 100 - end - 10, 50 + 10, 100 - end + 10, 50 + 12)
if case == "below":
    box(top, below, 100 - end - 0.4, 50 + 14, 100 - end + 0.4, 50 + 14.8)
if case == "touching":
    box(top, metal, 100 + half(0), 50 - 3, 100 + half(0) + 10, 50 + 3)
if case == "via_on_turn":
    box(top, via, 100 + half(0) - 0.4, 50 - 0.4, 100 + half(0) + 0.4, 50 + 0.4)
if case == "via_on_underpass":
    box(top, via, 100 - end - 0.4, 50 + 12.5, 100 - end + 0.4, 50 + 13.3)

# A stub from the left onto the p1 lead: its lower edge 10 nm inside the pad (the pad is the spiral
# width square around the label), or 10 nm below it on the lead
if case in ("reach_inside", "reach_outside"):
    edge = pad_y - WIDTH / 2 + (0.01 if case == "reach_inside" else -0.01)
    box(top, metal, 100 - half(0) - 1 - 5, 50 + edge, 100 - half(0) - 1, 50 + edge + 0.5)

layout.write(out)
