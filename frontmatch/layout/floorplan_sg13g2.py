from . import devices
from .floorplan import Floorplan, Placed, place_row, row_nets
from .geometry import Box, CellPlan

# The kit's generator contacts every finger at both ends, so each row device has a gate bar above
# and below it. A bar passes over the dummy's tie at the row's end to reach a connector there.
BAR_HEIGHT = 0.64
CONNECTOR_WIDTH = 0.5
CONNECTOR_GAP = 0.4
MIDDLE_GAP = 3.0
ROW_GAP = 2.4
RING_MARGIN = 2.0
WELL_MARGIN = 2.5
TAP_WIDTH = 0.5
TRACK_LOW = 0.3
SEGMENT_GAP = 1.6
RAIL_WIDTH = 0.6


def finger_pads(sub: Placed) -> list[dict[str, Box]]:
    """The gate contacts of each finger, left to right, as {"top": pad, "bottom": pad}."""
    columns = sub.columns()
    found = []
    for left, right in zip(columns, columns[1:]):
        middle = (left.center[0] + right.center[0]) / 2
        pads = {}
        for side in ("top", "bottom"):
            near = [p for p in sub.pads(side) if abs(p.center[0] - middle) < 0.1]
            if len(near) != 1:
                raise ValueError(f"{sub.name}: no single {side} gate contact between columns at x = {middle:.3f}")
            pads[side] = near[0]
        found.append(pads)
    return found


def wire_columns(plan: CellPlan, sub: Placed, nets: list[str], lower: str | None, upper: str | None) -> dict[str, Box]:
    """Metal2 strips over the lower and upper halves, each from the first to the last column of its
    net, with via1 on the columns of that net."""
    columns = sub.columns()
    if len(columns) != len(nets):
        raise ValueError(f"{sub.name}: {len(columns)} columns for {len(nets)} nets")
    strips = {}
    for net, side in ((lower, "lower"), (upper, "upper")):
        if net is None:
            continue
        y1, y2 = track(sub, side)
        own = [column for column, column_net in zip(columns, nets) if column_net == net]
        strips[side] = plan.add("metal2", Box(own[0].x1 - 0.05, y1, own[-1].x2 + 0.05, y2), net)
        for column in own:
            plan.add("via1", Box(column.x1, y1 + 0.05, column.x2, y2 - 0.05), net)
    return strips


def track(sub: Placed, side: str) -> tuple[float, float]:
    h = sub.mos.half_height
    if side == "upper":
        return (sub.y + TRACK_LOW, sub.y + h - TRACK_LOW)
    return (sub.y - h + TRACK_LOW, sub.y - TRACK_LOW)


def tie_dummy(plan: CellPlan, sub: Placed, finger: int, net: str) -> dict[str, Box]:
    """Joins both gate contacts of a dummy finger to the column on its outer side, so that every
    terminal of the dummy is on one net. Returns the ties, by side."""
    columns = sub.columns()
    column = columns[0] if finger == 0 else columns[-1]
    ties = {}
    for side, pad in finger_pads(sub)[finger].items():
        x1, x2 = min(column.x1, pad.x1), max(column.x2, pad.x2)
        if side == "top":
            plan.add("metal1", Box(column.x1, column.y2 - 0.1, column.x2, pad.y2), net)
            ties[side] = plan.add("metal1", Box(x1, pad.y1, x2, pad.y2), net)
        else:
            plan.add("metal1", Box(column.x1, pad.y1, column.x2, column.y1 + 0.1), net)
            ties[side] = plan.add("metal1", Box(x1, pad.y1, x2, pad.y2), net)
    return ties


def gate_bars(plan: CellPlan, sub: Placed, dummies: set[int], net: str, reach: dict[str, float],
              spacing: float) -> dict[str, Box]:
    """A metal1 bar over the gate contacts of the real fingers on each side. Where `reach` gives an
    x for the side, the bar goes on out to it, above (below) the dummies' ties."""
    pads = finger_pads(sub)
    bars = {}
    for side in ("top", "bottom"):
        real = [p[side] for i, p in enumerate(pads) if i not in dummies]
        x1, x2 = min(p.x1 for p in real), max(p.x2 for p in real)
        if side == "top":
            y1 = min(p.y1 for p in real)
            bar = plan.add("metal1", Box(x1, y1, x2, y1 + BAR_HEIGHT), net)
            over = (max(p.y2 for p in real) + spacing, bar.y2)
        else:
            y2 = max(p.y2 for p in real)
            bar = plan.add("metal1", Box(x1, y2 - BAR_HEIGHT, x2, y2), net)
            over = (bar.y1, min(p.y1 for p in real) - spacing)
        for x in reach.get(side, ()):
            plan.add("metal1", Box(min(x, x1), over[0], max(x, x2), over[1]), net)
        bars[side] = bar
    return bars


def connector(plan: CellPlan, x: float, bars: dict[str, Box], net: str) -> Box:
    """A metal1 connector at x from the bottom bar to the top bar."""
    return plan.add("metal1", Box(x, bars["bottom"].y1, x + CONNECTOR_WIDTH, bars["top"].y2), net)


def tap_strip(plan: CellPlan, line: Box, contact: str, diffusion: str, net: str, inset: float,
              gaps: list[tuple[float, float]] = ()) -> None:
    """Tap diffusion under a row of contacts at the kit's pitch, strapped in metal1, except
    across the gaps."""
    plan.add(diffusion, line, net)
    if line.width > line.height:
        pieces = [(line.x1 + 0.2, line.x2 - 0.2)]
        for low, high in sorted(gaps):
            pieces = [p for a, b in pieces for p in ((a, min(b, low)), (max(a, high), b)) if p[1] - p[0] > 0.6]
        for a, b in pieces:
            plan.add(contact, Box(a, line.y1 + inset, b, line.y2 - inset), net)
            plan.add("metal1", Box(a - 0.1, line.y1 - 0.05, b + 0.1, line.y2 + 0.05), net)
    else:
        plan.add(contact, Box(line.x1 + inset, line.y1 + 0.2, line.x2 - inset, line.y2 - 0.2), net)
        plan.add("metal1", Box(line.x1 - 0.05, line.y1 - 0.1, line.x2 + 0.05, line.y2 + 0.1), net)


def tap_ring(plan: CellPlan, ring: Box, contact: str, diffusion: str, net: str, inset: float) -> dict[str, Box]:
    half = TAP_WIDTH / 2
    sides = {
        "top": Box(ring.x1 - half, ring.y2 - half, ring.x2 + half, ring.y2 + half),
        "bottom": Box(ring.x1 - half, ring.y1 - half, ring.x2 + half, ring.y1 + half),
        "left": Box(ring.x1 - half, ring.y1 + half, ring.x1 + half, ring.y2 - half),
        "right": Box(ring.x2 - half, ring.y1 + half, ring.x2 + half, ring.y2 - half),
    }
    for line in sides.values():
        tap_strip(plan, line, contact, diffusion, net, inset)
    return sides


def via_row(plan: CellPlan, via: str, box: Box, net: str, inset: float = 0.1) -> None:
    """A via strip inside a wire box, kept back from its ends and sides."""
    plan.add(via, box.grown(-inset), net)


def nmos_row(plan: CellPlan, row: dict[str, Placed], names: tuple[str, str, str], fingers: int,
             nets: tuple[str, str], replica_nets: list[str], replica_strips: tuple[str | None, str | None],
             gate: str, spacing: float) -> dict:
    """Source and drain strips of an NMOS row (two halves and the replica between them), every dummy
    tied, and the gate bars of the halves out to connectors at the row's two ends."""
    first, second, replica = names
    end, other = nets
    columns = row_nets(fingers // 2 + 2, end, other)
    strips = {name: wire_columns(plan, row[name], columns, end, other) for name in (first, second)}
    wire_columns(plan, row[replica], replica_nets, *replica_strips)
    for name in (first, second):
        last = len(row[name].columns()) - 2
        tie_dummy(plan, row[name], 0, end)
        tie_dummy(plan, row[name], last, end)
    ties = {0: tie_dummy(plan, row[replica], 0, replica_nets[0]), 2: tie_dummy(plan, row[replica], 2, replica_nets[-1])}

    left = row[first].bbox.x1 - CONNECTOR_GAP - CONNECTOR_WIDTH
    right = row[second].bbox.x2 + CONNECTOR_GAP
    dummies = {name: {0, len(row[name].columns()) - 2} for name in (first, second)}
    bars = {first: gate_bars(plan, row[first], dummies[first], gate, {"top": [left], "bottom": [left]}, spacing),
            second: gate_bars(plan, row[second], dummies[second], gate,
                              {"top": [right + CONNECTOR_WIDTH], "bottom": [right + CONNECTOR_WIDTH]}, spacing)}
    connector(plan, left, bars[first], gate)
    connector(plan, right, bars[second], gate)
    return {"strips": strips, "ties": ties, "bars": bars, "left": left, "right": right}


def core(cells: dict[str, devices.Mos], plan: CellPlan, fingers: dict[str, int]) -> Floorplan:
    rules = plan.kit_rules()
    # a bar passes 20 nm further from a dummy's tie than the least space
    spacing = rules.spacing["metal1"] + 0.02
    inset = rules.value("contact_diffusion_um")
    floor = Floorplan(plan)
    exits = floor.exits
    m1a, m1b, mb1 = cells["M1a"], cells["M1b"], cells["MB1"]
    m2a, m2b, mb2 = cells["M2a"], cells["M2b"], cells["MB2"]
    m3_parts = sorted((name for name in cells if name.startswith("M3_")), key=lambda name: int(name[3:]))
    if not m3_parts:
        raise ValueError("M3: no row segments among the cells")
    m3 = cells[m3_parts[0]]

    # nmos rows: half, replica between its dummies, mirrored half, each row as tall as its own fingers
    bar_1 = max(p.y1 for p in m1a.top_pads) - m1a.column_centre + BAR_HEIGHT
    bar_2 = max(p.y1 for p in m2a.top_pads) - m2a.column_centre + BAR_HEIGHT
    pitch = bar_1 + bar_2 + ROW_GAP
    row1 = place_row(plan, [("M1a", m1a, 0.0, False), ("MB1", mb1, MIDDLE_GAP, False),
                            ("M1b", m1b, MIDDLE_GAP, True)], 0.0)
    row2 = place_row(plan, [("M2a", m2a, 0.0, False), ("MB2", mb2, MIDDLE_GAP, False),
                            ("M2b", m2b, MIDDLE_GAP, True)], pitch)
    floor.rows.update(row1)
    floor.rows.update(row2)
    mid = bar_1 + ROW_GAP / 2

    # pmos row above the output bus and the cascode gate rail
    cg_rail_y = (pitch + bar_2 + 0.5, pitch + bar_2 + 0.5 + RAIL_WIDTH)
    out_bus_y = (cg_rail_y[1] + 0.8, cg_rail_y[1] + 2.8)
    well_bottom = out_bus_y[1] + 1.2
    bar_p = max(p.y1 for p in m3.top_pads) - m3.column_centre + BAR_HEIGHT
    y3 = well_bottom + 1.5 + bar_p
    row3 = place_row(plan, [(name, cells[name], SEGMENT_GAP if i else 0.0, False)
                            for i, name in enumerate(m3_parts)], y3)
    floor.rows.update(row3)
    parts = [row3[name] for name in m3_parts]
    first, last = parts[0], parts[-1]
    left3 = first.bbox.x1 - CONNECTOR_GAP - CONNECTOR_WIDTH
    right3 = last.bbox.x2 + CONNECTOR_GAP
    well_top = y3 + bar_p + 1.5
    well_ring = Box(min(first.bbox.x1, left3) - WELL_MARGIN, well_bottom,
                    max(last.bbox.x2, right3 + CONNECTOR_WIDTH) + WELL_MARGIN, well_top)

    nmos_left = row1["M1a"].bbox.x1 - 2.0
    nmos_right = row1["M1b"].bbox.x2 + 2.0
    guard = Box(min(nmos_left - RING_MARGIN, well_ring.x1 - 2.5), -bar_1 - 2.0 - RING_MARGIN,
                max(nmos_right + RING_MARGIN, well_ring.x2 + 2.5), well_top + 3.5)
    floor.guard_ring, floor.well_ring = guard, well_ring

    # row 1: source and drain strips, gate bars and the G1 rail below
    wired1 = nmos_row(plan, row1, ("M1a", "M1b", "MB1"), int(fingers["M1"]), ("S", "A"),
                      ["VSS", "VSS", "NB", "NB"], ("VSS", "NB"), "G1", spacing)
    strips1 = wired1["strips"]
    s_bar = plan.add("metal3", Box(strips1["M1a"]["lower"].x1, strips1["M1a"]["lower"].y1,
                                   strips1["M1b"]["lower"].x2, strips1["M1a"]["lower"].y2), "S")
    a_bar = plan.add("metal3", Box(strips1["M1a"]["upper"].x1, strips1["M1a"]["upper"].y1,
                                   strips1["M1b"]["upper"].x2, strips1["M1a"]["upper"].y2), "A")
    plan.label("A", "metal3", a_bar)
    for name in ("M1a", "M1b"):
        plan.add("via2", strips1[name]["lower"].grown(-0.1), "S")
        plan.add("via2", strips1[name]["upper"].grown(-0.1), "A")
    exits["S"] = s_bar

    bottom = wired1["bars"]["M1a"]["bottom"]
    rail_y = bottom.center[1]
    g1_rail = plan.add("metal3", Box(wired1["left"] - 3.6, bottom.y1, wired1["right"] + CONNECTOR_WIDTH,
                                     bottom.y2), "G1")
    for x in (wired1["left"], wired1["right"]):
        plan.stack(x + CONNECTOR_WIDTH / 2, rail_y, "metal1", "metal3", "G1")
    # The gate exit is a via array, since single cuts put several ohms in series with M1's gate.
    g1_exit = Box(g1_rail.x1, g1_rail.y1 - 1.4, g1_rail.x1 + 2.4, g1_rail.y2)
    plan.patch(g1_exit.grown(-0.55), "metal3", "metal6", "G1")
    plan.add("metal3", g1_exit, "G1")
    exits["G1"] = g1_exit

    # replica source straight down to the guard ring
    mb1_vss = wired1["ties"][0]["bottom"]
    plan.add("metal1", Box(mb1_vss.x1, guard.y1, mb1_vss.x1 + 0.3, mb1_vss.y2), "VSS")

    # replica gate pad below the row, to the least metal1 area
    pads = finger_pads(row1["MB1"])[1]
    plan.add("metal1", Box(pads["bottom"].x1, pads["bottom"].y1 - 0.3, pads["bottom"].x2, pads["bottom"].y2), "VB")

    # row 2: source and drain strips, gate bars and the CG rail above
    wired2 = nmos_row(plan, row2, ("M2a", "M2b", "MB2"), int(fingers["M2"]), ("A", "OUT"),
                      ["VB", "VB", "NB", "NB"], ("NB", "VB"), "CG", spacing)
    strips2 = wired2["strips"]

    # bridges between the rows
    for lower, upper in (("M1a", "M2a"), ("M1b", "M2b")):
        a, b = strips1[lower]["upper"], strips2[upper]["lower"]
        plan.add("metal2", Box(max(a.x1, b.x1), a.y1, min(a.x2, b.x2), b.y2), "A")
    nb_low = row1["MB1"].columns()[2:]
    nb_high = row2["MB2"].columns()[2:]
    nb = plan.add("metal2", Box(max(nb_low[0].x1, nb_high[0].x1) - 0.05, track(row1["MB1"], "upper")[0],
                                min(nb_low[1].x2, nb_high[1].x2) + 0.05, track(row2["MB2"], "lower")[1]), "NB")
    plan.label("NB", "metal2", nb)

    # replica gate (VB) up to the replica cascode's drain, with its exit beside the replica
    pad = finger_pads(row1["MB1"])[1]["top"]
    mb2_vb = wired2["ties"][0]["bottom"]
    vb_x = row1["MB1"].bbox.x1 - 1.0
    plan.add("metal1", Box(pad.x1, pad.y1, pad.x2, mid + 0.25), "VB")
    plan.add("metal1", Box(vb_x - 0.3, mid - 0.25, pad.x2, mid + 0.25), "VB")
    plan.add("metal1", Box(mb2_vb.x1, mid - 0.25, mb2_vb.x1 + 0.3, mb2_vb.y2), "VB")
    plan.stack(vb_x, mid, "metal1", "metal6", "VB")
    exits["VB"] = Box.around(vb_x, mid, 1.64)
    plan.label("VB", "metal1", Box(vb_x - 0.3, mid - 0.25, vb_x + 0.3, mid + 0.25))

    # CG: the rail above row 2, to the connectors and the replica cascode's gate, exit at the right
    top = wired2["bars"]["M2a"]["top"]
    cg_rail = plan.add("metal3", Box(wired2["left"], cg_rail_y[0], wired2["right"] + CONNECTOR_WIDTH + 3.0,
                                     cg_rail_y[1]), "CG")
    rail_y = cg_rail.center[1]
    for x in (wired2["left"], wired2["right"]):
        plan.add("metal1", Box(x, top.y2 - 0.1, x + CONNECTOR_WIDTH, cg_rail.y2), "CG")
        plan.stack(x + CONNECTOR_WIDTH / 2, rail_y, "metal1", "metal3", "CG")
    pad = finger_pads(row2["MB2"])[1]["top"]
    plan.add("metal1", Box(pad.x1, pad.y1, pad.x2, cg_rail.y2), "CG")
    plan.stack(pad.center[0], rail_y, "metal1", "metal3", "CG")
    pad = finger_pads(row2["MB2"])[1]["bottom"]
    plan.add("metal1", Box(pad.x1, pad.y1 - 0.3, pad.x2, pad.y2), "CG")
    cg_x = cg_rail.x2 - 1.2
    cg_exit = Box.around(cg_x, rail_y, 2.4)
    plan.add("metal3", cg_exit, "CG")
    plan.patch(cg_exit.grown(-0.55), "metal3", "metal6", "CG")
    exits["CG"] = cg_exit

    # cascode and pmos drains to the output bus
    bus = plan.add("metal2", Box(row2["M2a"].bbox.x1, out_bus_y[0], well_ring.x2 - 1.0, out_bus_y[1]), "OUT")
    for name in ("M2a", "M2b"):
        strip = strips2[name]["upper"]
        plan.add("metal2", Box(strip.x1, strip.y1, strip.x2, bus.y2), "OUT")
    exits["OUT"] = bus

    # pmos row: segments cut on drain columns, dummies at the two ends of the row only
    n3 = row_nets(int(fingers["M3"]) + 2, "VDD", "OUT")
    offset = 0
    strips3 = {"lower": [], "upper": []}
    bars3 = {"top": [], "bottom": []}
    for part in parts:
        count = len(part.columns()) - 1
        nets = n3[offset:offset + count + 1]
        offset += count
        for side, box in wire_columns(plan, part, nets, "OUT", "VDD").items():
            strips3[side].append(box)
        dummies = ({0} if part is first else set()) | ({count - 1} if part is last else set())
        for finger in sorted(dummies):
            tie_dummy(plan, part, finger, "VDD")
        reach = {}
        if part is first:
            reach = {"top": [left3], "bottom": [left3]}
        if part is last:
            reach = {side: reach.get(side, []) + [right3 + CONNECTOR_WIDTH] for side in ("top", "bottom")}
        for side, bar in gate_bars(plan, part, dummies, "G3", reach, spacing).items():
            bars3[side].append(bar)
    if offset != len(n3) - 1:
        raise ValueError(f"M3: segments hold {offset} fingers, the row {len(n3) - 1}")
    for side in ("top", "bottom"):
        for left_bar, right_bar in zip(bars3[side], bars3[side][1:]):
            plan.add("metal1", Box(left_bar.x2, left_bar.y1, right_bar.x1, left_bar.y2), "G3")
        bars3[side] = Box(bars3[side][0].x1, bars3[side][0].y1, bars3[side][-1].x2, bars3[side][0].y2)
    for x in (left3, right3):
        connector(plan, x, bars3, "G3")
    for side in ("lower", "upper"):
        boxes = strips3[side]
        strips3[side] = plan.add("metal2", Box(boxes[0].x1, boxes[0].y1, boxes[-1].x2, boxes[0].y2),
                                 "OUT" if side == "lower" else "VDD")
    # n-tap columns in the cuts, each joined to the VDD strip over it
    y_low, y_high = first.columns()[0].y1 + 0.2, first.columns()[0].y2 - 0.2
    upper_track = track(first, "upper")
    for left_part, right_part in zip(parts, parts[1:]):
        x = (left_part.bbox.x2 + right_part.bbox.x1) / 2
        tap_strip(plan, Box(x - TAP_WIDTH / 2, y_low, x + TAP_WIDTH / 2, y_high), "nsc", "nsd", "VDD", inset)
        plan.add("via1", Box(x - 0.13, upper_track[0] + 0.05, x + 0.13, upper_track[1] - 0.05), "VDD")
    lower = strips3["lower"]
    plan.add("metal2", Box(max(bus.x1, lower.x1), bus.y1, min(bus.x2, lower.x2), lower.y2), "OUT")

    # G3 exit beside the top of the left connector, up to the top metal inside the well
    g3_x, g3_y = left3 - 1.0, bars3["top"].center[1]
    plan.add("metal1", Box(g3_x - 0.45, g3_y - 0.3, left3 + CONNECTOR_WIDTH, g3_y + 0.3), "G3")
    plan.patch(Box.around(g3_x, g3_y, 0.7), "metal1", "metal6", "G3")
    exits["G3"] = Box.around(g3_x, g3_y, 1.64)

    # supply rail over the well ring's top side, and the well ties
    vdd = plan.add("metal2", Box(well_ring.x1 + 0.5, well_top - 1.1, well_ring.x2 - 0.5, well_top + 0.2), "VDD")
    upper = strips3["upper"]
    plan.add("metal2", Box(upper.x1, upper.y1, upper.x2, vdd.y2), "VDD")
    exits["VDD"] = vdd

    # rings, the tap strip between the nmos rows and the well
    # no contacts where the strip meets the ring's sides, whose own contacts are too near
    gap = [(row1["MB1"].bbox.x1 - 1.8, row1["MB1"].bbox.x2 + 1.2), (guard.x1 - 1.0, guard.x1 + 0.7),
           (guard.x2 - 0.7, guard.x2 + 1.0)]
    strip = Box(guard.x1, mid - TAP_WIDTH / 2, guard.x2, mid + TAP_WIDTH / 2)
    tap_strip(plan, strip, "psc", "psd", "VSS", inset, gap)
    tap_ring(plan, guard, "psc", "psd", "VSS", inset)
    well_sides = tap_ring(plan, well_ring, "nsc", "nsd", "VDD", inset)
    # well ring to the supply rail, in metal1 over the width of the rail
    top_side = well_sides["top"]
    plan.add("metal1", Box(vdd.x1, vdd.y1, vdd.x2, top_side.y2), "VDD")
    via_row(plan, "via1", vdd, "VDD")
    plan.add("nwell", well_ring.grown(TAP_WIDTH / 2 + 0.4))
    exits["VSS"] = guard
    return floor
