# Spiral connectivity on the drawn GDS, run as: klayout -b -r THIS -rd gds=... -rd cells=a,b -rd pads=w1,w2 -rd layers=... -rd report=...
import json

import pya


def layer(layout, text):
    number, datatype = (int(value) for value in text.split("/"))
    return layout.layer(number, datatype)


def components(polygons_by_layer, vias):
    nodes = [(name, polygon) for name, region in polygons_by_layer.items() for polygon in region.each()]
    parent = list(range(len(nodes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for via in vias.each():
        touched = [index for index, (name, polygon) in enumerate(nodes)
                   if not (pya.Region(polygon) & pya.Region(via)).is_empty()]
        for index in touched[1:]:
            parent[find(index)] = find(touched[0])

    return nodes, find


def node_at(nodes, name, point):
    probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    for index, (layer_name, polygon) in enumerate(nodes):
        if layer_name == name and not (pya.Region(polygon) & probe).is_empty():
            return index
    return None


def check_cell(layout, top, cell_name, layers, pad_half):
    result = {"cell": cell_name, "errors": []}
    cell = layout.cell(cell_name)
    if cell is None:
        result["errors"].append("cell not in the layout")
        return result
    placements = [inst for inst in top.each_inst() if inst.cell.name == cell_name]
    if len(placements) != 1:
        result["errors"].append(f"placed {len(placements)} times in the top cell, expected once")
        return result
    transform = placements[0].cplx_trans

    own = {}
    for name in ("metal", "via", "underpass", "via_below"):
        own[name] = pya.Region(cell.begin_shapes_rec(layers[name])).transformed(transform).merged()

    labels = {}
    iterator = cell.begin_shapes_rec(layers["label"])
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            point = (transform * iterator.trans()).trans(pya.Point(shape.text.x, shape.text.y))
            labels[shape.text.string] = point
        iterator.next()
    for terminal in ("p1", "p2"):
        if terminal not in labels:
            result["errors"].append(f"no {terminal} label on the spiral metal")
    if result["errors"]:
        return result

    # Conduction from p1 to p2, and a cut at the underpass vias
    metals = {"metal": own["metal"], "underpass": own["underpass"]}
    nodes, find = components(metals, own["via"])
    first, second = node_at(nodes, "metal", labels["p1"]), node_at(nodes, "metal", labels["p2"])
    if first is None or second is None:
        result["errors"].append("a terminal label lies on no spiral metal")
        return result
    if find(first) != find(second):
        result["errors"].append("open: p1 does not reach p2 through the turns and the underpass")
    cut_nodes, cut_find = components(metals, pya.Region())
    if cut_find(node_at(cut_nodes, "metal", labels["p1"])) == cut_find(node_at(cut_nodes, "metal", labels["p2"])):
        result["errors"].append("short: p1 still reaches p2 with the underpass vias cut")
    if own["via"].is_empty():
        result["errors"].append("no via to the underpass")

    # Nothing else may touch the spiral, except its routes at the two terminal pads
    reach = int(round(pad_half / layout.dbu))
    pads = pya.Region()
    for terminal in ("p1", "p2"):
        point = labels[terminal]
        pads.insert(pya.Box(point.x - reach, point.y - reach, point.x + reach, point.y + reach))
    body = own["metal"] - pads
    foreign = {}
    for name in ("metal", "via", "underpass", "via_below"):
        everything = pya.Region(top.begin_shapes_rec(layers[name])).merged()
        foreign[name] = everything - own[name]
    touches = []
    if not (foreign["metal"] & body.sized(1)).is_empty():
        touches.append("spiral metal")
    if not (foreign["underpass"] & own["underpass"].sized(1)).is_empty():
        touches.append("underpass metal")
    if not (foreign["via"] & (body + own["underpass"])).is_empty():
        touches.append("a via on the turns or the underpass")
    if not (pya.Region(top.begin_shapes_rec(layers["via_below"])) & own["underpass"]).is_empty():
        touches.append("a via below the underpass")
    if touches:
        result["errors"].append("short to another net through " + ", ".join(touches))
    return result


layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
wanted = {name: layer(layout, text) for name, text in (item.split("=") for item in layers.split(";"))}
halves = [float(value) for value in pads.split(",")]
results = [check_cell(layout, top, name, wanted, half) for name, half in zip(cells.split(","), halves)]
with open(report, "w") as handle:
    json.dump({"top": top.name, "spirals": results}, handle, indent=1)
