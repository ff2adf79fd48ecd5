from dataclasses import dataclass, field

from .. import kit as kits
from .. import spiral as model
from . import devices
from .geometry import Box, CellPlan, Instance
from .spiral import SpiralCell

TRACK_LOW = 0.3
BAR_HEIGHT = 0.44
CONNECTOR_WIDTH = 0.8
MIDDLE_GAP = 3.0
ROW_GAP = 2.0
RING_MARGIN = 2.0
WELL_MARGIN = 2.5
TAP_WIDTH = 0.5
# The PMOS row is cut into segments of at most this many fingers, with an n-tap column
# between segments. Magic's extraction ties the well under a row to the ring only at a few
# points, and the taps bring every finger's body within about a dozen fingers of one.
SEGMENT_FINGERS = 24
SEGMENT_GAP = 1.4
PORTS = ["RFIN", "RFOUT", "IBIAS", "VDD", "VSS"]
STANDIN_PORTS = {"Lg": ("RFIN", "G"), "Ls": ("S", "VSS"), "Ld": ("OUT", "T")}

# (top plate, bottom plate). The bottom plate goes on the side that drives no gate.
CAP_NETS = {
    "C1": ("G1", "G"), "C3": ("G3", "G"), "Cex": ("G1", "S"), "Cvb": ("VB", "VSS"),
    "Ccas": ("VSS", "CG"), "Ct": ("OUT", "VSS"), "Cb": ("T", "VSS"), "Co": ("OUT", "RFOUT"),
}
ORIENTS = {"Lg": "90", "Ls": "0", "Ld": "90h"}
RES_NETS = {"Rc": ("IBIAS", "VB"), "Rb": ("VB", "G1"), "Rf": ("OUT", "G3"), "Rcas": ("IBIAS", "CG")}


@dataclass
class Placed:
    name: str
    mos: devices.Mos
    x: float
    y: float
    mirror: bool = False

    def box(self, box: Box) -> Box:
        if self.mirror:
            box = Box(-box.x2, box.y1, -box.x1, box.y2)
        return box.moved(self.x, self.y - self.mos.column_centre)

    @property
    def bbox(self) -> Box:
        return self.box(self.mos.bbox)

    @property
    def instance(self) -> Instance:
        return Instance(self.name, self.mos.cell, self.x, self.y - self.mos.column_centre,
                        "h" if self.mirror else "0")

    def columns(self) -> list[Box]:
        return sorted((self.box(c) for c in self.mos.columns), key=lambda b: b.x1)

    def pads(self, side: str) -> list[Box]:
        return sorted((self.box(p) for p in (self.mos.top_pads if side == "top" else self.mos.bottom_pads)),
                      key=lambda b: b.x1)

    def fingers(self) -> list[tuple[str, Box]]:
        """The gate contact of each finger, left to right, as (side, pad)."""
        columns = self.columns()
        found = []
        for left, right in zip(columns, columns[1:]):
            middle = (left.center[0] + right.center[0]) / 2
            pads = [(side, p) for side in ("top", "bottom") for p in self.pads(side)
                    if abs(p.center[0] - middle) < 0.1]
            if len(pads) != 1:
                raise ValueError(f"{self.name}: no single gate contact between columns at x = {middle:.3f}")
            found.append(pads[0])
        return found

    def track(self, side: str) -> tuple[float, float]:
        h = self.mos.half_height
        if side == "upper":
            return (self.y + TRACK_LOW, self.y + h - TRACK_LOW)
        return (self.y - h + TRACK_LOW, self.y - TRACK_LOW)

    def strip(self, side: str) -> Box:
        columns = self.columns()
        y1, y2 = self.track(side)
        return Box(columns[0].x1 - 0.05, y1, columns[-1].x2 + 0.05, y2)


@dataclass
class Floorplan:
    top: CellPlan
    exits: dict[str, Box] = field(default_factory=dict)
    guard_ring: Box | None = None
    well_ring: Box | None = None
    rows: dict[str, "Placed"] = field(default_factory=dict)


def place_row(plan: CellPlan, subs: list[tuple[str, devices.Mos, float, bool]], y: float) -> dict[str, Placed]:
    """Places cells left to right with the given gaps between bounding boxes, centred on x = 0."""
    x = 0.0
    placed = {}
    for name, mos, gap, mirror in subs:
        x += gap - mos.bbox.x1
        placed[name] = Placed(name, mos, x, y, mirror)
        x += mos.bbox.x2
    shift = -x / 2
    for item in placed.values():
        item.x += shift
        plan.instances.append(item.instance)
    return placed


def segments(fingers: int, most: int = SEGMENT_FINGERS) -> list[int]:
    """Finger counts of the PMOS row's segments, left to right, the two end dummies included.
    Each count is even, so that each cut falls on a drain column and the gate contacts keep
    alternating across the cuts."""
    total = fingers + 2
    if fingers < 2 or fingers % 2:
        raise ValueError(f"M3: the row needs an even number of fingers, got {fingers}")
    count = -(-total // most)
    base = total // count // 2 * 2
    counts = [base] * count
    rest = total - base * count
    ends = [i for pair in zip(range(count), reversed(range(count))) for i in pair]
    for index in ends:
        if rest == 0:
            break
        counts[index] += 2
        rest -= 2
    return counts


def row_nets(fingers: int, end: str, other: str) -> list[str]:
    """Column nets of a row device whose first and last fingers are dummies on the end net."""
    inner = [end if (i - 1) % 2 == 0 else other for i in range(1, fingers)]
    return [end] + inner + [end]


def wire_columns(plan: CellPlan, sub: Placed, nets: list[str], lower: str | None, upper: str | None) -> dict[str, Box]:
    """Metal2 strips over the lower and upper halves, with via1 on the columns of each strip's net."""
    columns = sub.columns()
    if len(columns) != len(nets):
        raise ValueError(f"{sub.name}: {len(columns)} columns for {len(nets)} nets")
    strips = {}
    for net, side in ((lower, "lower"), (upper, "upper")):
        if net is None:
            continue
        strips[side] = plan.add("m2", sub.strip(side), net)
        y1, y2 = sub.track(side)
        for column, column_net in zip(columns, nets):
            if column_net != net:
                continue
            xc = column.center[0]
            # The column is narrower than the via, so metal1 is widened past both via ends.
            plan.add("m1", Box(xc - 0.13, y1 - 0.05, xc + 0.13, y2 + 0.05), net)
            plan.add("via1", Box(xc - 0.13, y1 + 0.05, xc + 0.13, y2 - 0.05), net)
    return strips


def tie_dummy(plan: CellPlan, sub: Placed, finger: int, net: str) -> Box:
    """Joins a dummy finger's gate contact to the two columns beside it, so that every
    terminal of the dummy is on one net."""
    side, pad = sub.fingers()[finger]
    columns = sub.columns()
    left, right = columns[finger], columns[finger + 1]
    if side == "bottom":
        box = Box(left.x1, pad.y1, right.x2, left.y1 + 0.1)
    else:
        box = Box(left.x1, left.y2 - 0.1, right.x2, pad.y2)
    return plan.add("m1", box, net)


def gate_bars(plan: CellPlan, sub: Placed, dummies: set[int], net: str, reach: dict[str, float]) -> dict[str, Box]:
    """A metal1 bar over the gate contacts of the real fingers on each side, drawn out to the
    x given for that side in `reach`."""
    bars = {}
    for side in ("top", "bottom"):
        pads = [p for i, (s, p) in enumerate(sub.fingers()) if s == side and i not in dummies]
        if not pads:
            continue
        x1, x2 = min(p.x1 for p in pads), max(p.x2 for p in pads)
        if side in reach:
            x1, x2 = min(x1, reach[side]), max(x2, reach[side])
        if side == "top":
            y1 = min(p.y1 for p in pads)
            box = Box(x1, y1, x2, y1 + BAR_HEIGHT)
        else:
            y2 = max(p.y2 for p in pads)
            box = Box(x1, y2 - BAR_HEIGHT, x2, y2)
        bars[side] = plan.add("m1", box, net)
    return bars


def free_side(sub: Placed, side: str) -> str:
    """The end of the row device ('left' or 'right') with no dummy contact on the given side."""
    fingers = sub.fingers()
    if fingers[0][0] != side:
        return "left"
    if fingers[-1][0] != side:
        return "right"
    raise ValueError(f"{sub.name}: both dummies are contacted on the {side}")


def tap_strip(plan: CellPlan, line: Box, contact: str, diffusion: str, net: str,
              gaps: list[tuple[float, float]] = ()) -> None:
    """Tap diffusion with local interconnect, strapped in metal1 with contacts at the kit's pitch
    along its length, except across the gaps."""
    plan.add(diffusion, line, net)
    plan.add("li", line, net)
    if line.width > line.height:
        cut = Box(line.x1 + 0.2, line.y1, line.x2 - 0.2, line.y2)
        pieces = [(cut.x1, cut.x2)]
        for low, high in sorted(gaps):
            pieces = [p for a, b in pieces for p in ((a, min(b, low)), (max(a, high), b)) if p[1] - p[0] > 0.6]
        for a, b in pieces:
            plan.add(contact, Box(a, cut.y1, b, cut.y2), net)
            plan.add("mcon", Box(a, cut.y1, b, cut.y2), net)
            plan.add("m1", Box(a - 0.1, line.y1 - 0.05, b + 0.1, line.y2 + 0.05), net)
    else:
        cut = Box(line.x1, line.y1 + 0.2, line.x2, line.y2 - 0.2)
        plan.add(contact, cut, net)
        plan.add("mcon", cut, net)
        plan.add("m1", Box(line.x1 - 0.05, line.y1 - 0.1, line.x2 + 0.05, line.y2 + 0.1), net)


def tap_ring(plan: CellPlan, ring: Box, contact: str, diffusion: str, net: str,
             gaps: dict[str, list[tuple[float, float]]] | None = None) -> dict[str, Box]:
    gaps = gaps or {}
    half = TAP_WIDTH / 2
    sides = {
        "top": Box(ring.x1 - half, ring.y2 - half, ring.x2 + half, ring.y2 + half),
        "bottom": Box(ring.x1 - half, ring.y1 - half, ring.x2 + half, ring.y1 + half),
        "left": Box(ring.x1 - half, ring.y1 + half, ring.x1 + half, ring.y2 - half),
        "right": Box(ring.x2 - half, ring.y1 + half, ring.x2 + half, ring.y2 - half),
    }
    for name, line in sides.items():
        tap_strip(plan, line, contact, diffusion, net, gaps.get(name, []))
    return sides


def core(cells: dict[str, devices.Mos], plan: CellPlan, fingers: dict[str, int]) -> Floorplan:
    floor = Floorplan(plan)
    exits = floor.exits
    m1a, m1b, mb1 = cells["M1a"], cells["M1b"], cells["MB1"]
    m2a, m2b, mb2 = cells["M2a"], cells["M2b"], cells["MB2"]
    m3_parts = sorted((name for name in cells if name.startswith("M3_")), key=lambda name: int(name[3:]))
    if not m3_parts:
        raise ValueError("M3: no row segments among the cells")
    m3 = cells[m3_parts[0]]

    # nmos rows: half, replica between its dummies, mirrored half
    bar_n = max(p.y1 for p in m1a.top_pads) - m1a.column_centre + BAR_HEIGHT
    pitch = 2 * bar_n + ROW_GAP
    row1 = place_row(plan, [("M1a", m1a, 0.0, False), ("MB1", mb1, MIDDLE_GAP, False),
                            ("M1b", m1b, MIDDLE_GAP, True)], 0.0)
    row2 = place_row(plan, [("M2a", m2a, 0.0, False), ("MB2", mb2, MIDDLE_GAP, False),
                            ("M2b", m2b, MIDDLE_GAP, True)], pitch)
    floor.rows.update(row1)
    floor.rows.update(row2)
    y1, y2 = 0.0, pitch

    # pmos row
    cg_rail_y = (y2 + bar_n + 0.4, y2 + bar_n + 1.0)
    out_bus_y = (cg_rail_y[1] + 0.8, cg_rail_y[1] + 2.8)
    well_bottom = out_bus_y[1] + 1.2
    bar_p = max(p.y1 for p in m3.top_pads) - m3.column_centre + BAR_HEIGHT
    y3 = well_bottom + 1.5 + bar_p
    row3 = place_row(plan, [(name, cells[name], SEGMENT_GAP if i else 0.0, False)
                            for i, name in enumerate(m3_parts)], y3)
    floor.rows.update(row3)
    parts = [row3[name] for name in m3_parts]
    first, last = parts[0], parts[-1]
    well_top = y3 + bar_p + 1.5
    well_ring = Box(first.bbox.x1 - WELL_MARGIN, well_bottom, last.bbox.x2 + WELL_MARGIN, well_top)

    nmos_left = row1["M1a"].bbox.x1 - 2.0
    nmos_right = row1["M1b"].bbox.x2 + 2.0
    guard = Box(min(nmos_left - RING_MARGIN, well_ring.x1 - 2.5), y1 - bar_n - 2.0 - RING_MARGIN,
                max(nmos_right + RING_MARGIN, well_ring.x2 + 2.5), well_top + 3.5)
    floor.guard_ring, floor.well_ring = guard, well_ring

    # row 1: source and drain strips
    strips1, mb1_vss = wire_row(plan, row1, ("M1a", "M1b", "MB1"), int(fingers["M1"]), ("S", "A"),
                                ["VSS", "VSS", "NB", "NB"], (None, "NB"))

    s_bar = plan.add("m3", Box(strips1["M1a"]["lower"].x1, strips1["M1a"]["lower"].y1,
                               strips1["M1b"]["lower"].x2, strips1["M1a"]["lower"].y2), "S")
    a_bar = plan.add("m3", Box(strips1["M1a"]["upper"].x1, strips1["M1a"]["upper"].y1,
                               strips1["M1b"]["upper"].x2, strips1["M1a"]["upper"].y2), "A")
    plan.label("A", "m3", a_bar)
    for name in ("M1a", "M1b"):
        plan.add("via2", strips1[name]["lower"].grown(-0.05), "S")
        plan.add("via2", strips1[name]["upper"].grown(-0.05), "A")
    exits["S"] = s_bar

    # row 1 gates: top bars out to the row ends, bottom bars in to the replica, joined by a metal2 rail
    left, right, inner_left, inner_right, bars_a, bars_b = row_gates(plan, row1, ("M1a", "M1b"), "G1", 0.8)
    bottom = bars_a["bottom"]
    plan.add("m2", Box(left - 3.4, bottom.y1, right, bottom.y2), "G1")
    for x in (left, right - CONNECTOR_WIDTH):
        plan.add("m1", Box(x, bottom.y1, x + CONNECTOR_WIDTH, bars_a["top"].y2), "G1")
        plan.add("via1", Box(x + 0.1, bottom.y1 + 0.09, x + CONNECTOR_WIDTH - 0.1, bottom.y2 - 0.09), "G1")
    for bar in (bars_a["bottom"], bars_b["bottom"]):
        via_row(plan, "via1", bar, "G1")
    # The gate exit is a via array, since single cuts put about 14 ohm in series with M1's gate.
    g1_exit = Box(left - 3.2, bottom.y1 - 1.6, left - 0.7, bottom.y2 - 0.1)
    plan.patch(g1_exit, "m2", "m4", "G1")
    exits["G1"] = g1_exit

    # replica source straight down to the guard ring
    plan.add("m1", Box(mb1_vss.x1, guard.y1, mb1_vss.x2, mb1_vss.y2), "VSS")

    # row 2: source and drain strips
    strips2, mb2_vb = wire_row(plan, row2, ("M2a", "M2b", "MB2"), int(fingers["M2"]), ("A", "OUT"),
                               ["VB", "VB", "NB", "NB"], ("NB", None))

    # bridges between the rows
    for lower, upper in (("M1a", "M2a"), ("M1b", "M2b")):
        a, b = strips1[lower]["upper"], strips2[upper]["lower"]
        plan.add("m2", Box(max(a.x1, b.x1), a.y1, min(a.x2, b.x2), b.y2), "A")
    nb_low = row1["MB1"].columns()[2:]
    nb_high = row2["MB2"].columns()[2:]
    nb = plan.add("m2", Box(max(nb_low[0].x1, nb_high[0].x1) - 0.05, row1["MB1"].track("upper")[0],
                            min(nb_low[1].x2, nb_high[1].x2) + 0.05, row2["MB2"].track("lower")[1]), "NB")
    plan.label("NB", "m2", nb)

    # replica gate (VB) up to the replica cascode's drain, with its exit beside the replica
    side, pad = row1["MB1"].fingers()[1]
    if side != "top":
        raise ValueError("MB1: the replica's gate must be contacted on top")
    mid = pitch / 2
    island_x1 = row1["MB1"].bbox.x1
    vb_x = island_x1 - 0.9
    plan.add("m1", Box(pad.x1, pad.y1, pad.x2, mid + 0.25), "VB")
    plan.add("m1", Box(vb_x - 0.3, mid - 0.25, pad.x2, mid + 0.25), "VB")
    plan.add("m1", Box(mb2_vb.x1, mid - 0.25, mb2_vb.x2, mb2_vb.y2), "VB")
    plan.stack(vb_x, mid, "m1", "m4", "VB")
    exits["VB"] = Box.around(vb_x, mid, 1.0)
    plan.label("VB", "m1", Box(vb_x - 0.3, mid - 0.25, vb_x + 0.3, mid + 0.25))

    # row 2 gates (CG): top bars out to the row ends, bottom bars in, all joined on a metal3 rail above
    left2, right2, inner_left2, inner_right2, bars_a2, _ = row_gates(plan, row2, ("M2a", "M2b"), "CG", 0.7)
    rail = plan.add("m3", Box(left2, cg_rail_y[0], right2 + 2.0, cg_rail_y[1]), "CG")
    rail_y = rail.center[1]
    for x in (left2 + CONNECTOR_WIDTH / 2, right2 - CONNECTOR_WIDTH / 2):
        top_bar = bars_a2["top"]
        plan.add("m1", Box(x - CONNECTOR_WIDTH / 2, top_bar.y1, x + CONNECTOR_WIDTH / 2, rail_y + 0.3), "CG")
        plan.stack(x, rail_y, "m1", "m3", "CG")
    for x in (inner_left2 - 0.15, inner_right2 + 0.15):
        bar_y = bars_a2["bottom"].center[1]
        plan.add("m1", Box(x - 0.25, bars_a2["bottom"].y1, x + 0.25, bars_a2["bottom"].y2), "CG")
        plan.add("via1", Box(x - 0.13, bar_y - 0.13, x + 0.13, bar_y + 0.13), "CG")
        plan.add("m2", Box(x - 0.25, bar_y - 0.25, x + 0.25, rail_y + 0.25), "CG")
        plan.add("via2", Box(x - 0.17, rail_y - 0.17, x + 0.17, rail_y + 0.17), "CG")
    side, pad = row2["MB2"].fingers()[1]
    if side != "top":
        raise ValueError("MB2: the replica cascode's gate must be contacted on top")
    plan.add("m1", Box(pad.x1, pad.y1, pad.x2, rail_y + 0.3), "CG")
    plan.stack(pad.center[0], rail_y, "m1", "m3", "CG")
    cg_x = right2 + 1.5
    plan.stack(cg_x, rail_y, "m3", "m4", "CG")
    exits["CG"] = Box.around(cg_x, rail_y, 1.0)

    # cascode and pmos drains to the output bus
    bus = plan.add("m2", Box(row2["M2a"].bbox.x1, out_bus_y[0], well_ring.x2 - 1.0, out_bus_y[1]), "OUT")
    for name in ("M2a", "M2b"):
        strip = strips2[name]["upper"]
        plan.add("m2", Box(strip.x1, strip.y1, strip.x2, bus.y2), "OUT")
    exits["OUT"] = bus

    # pmos row: segments cut on drain columns, dummies at the two ends of the row only
    n3 = row_nets(int(fingers["M3"]) + 2, "VDD", "OUT")
    offset = 0
    strips3 = {"lower": [], "upper": []}
    bars3 = {"top": [], "bottom": []}
    left3 = first.bbox.x1 - 0.5 - CONNECTOR_WIDTH
    right3 = last.bbox.x2 + 0.5 + CONNECTOR_WIDTH
    if first.fingers()[0][0] != "bottom" or last.fingers()[-1][0] != "top":
        raise ValueError("M3: the end dummies must be contacted at the bottom on the left and on top on the right")
    for part in parts:
        count = len(part.fingers())
        nets = n3[offset:offset + count + 1]
        offset += count
        for side, box in wire_columns(plan, part, nets, "OUT", "VDD").items():
            strips3[side].append(box)
        dummies = ({0} if part is first else set()) | ({count - 1} if part is last else set())
        for finger in sorted(dummies):
            tie_dummy(plan, part, finger, "VDD")
        reach = ({"top": left3} if part is first else {}) | ({"bottom": right3} if part is last else {})
        for side, bar in gate_bars(plan, part, dummies, "G3", reach).items():
            bars3[side].append(bar)
    if offset != len(n3) - 1:
        raise ValueError(f"M3: segments hold {offset} fingers, the row {len(n3) - 1}")
    for side in ("top", "bottom"):
        for left_bar, right_bar in zip(bars3[side], bars3[side][1:]):
            plan.add("m1", Box(left_bar.x2, left_bar.y1, right_bar.x1, left_bar.y2), "G3")
        bars3[side] = Box(bars3[side][0].x1, bars3[side][0].y1, bars3[side][-1].x2, bars3[side][0].y2)
    for side in ("lower", "upper"):
        boxes = strips3[side]
        strips3[side] = plan.add("m2", Box(boxes[0].x1, boxes[0].y1, boxes[-1].x2, boxes[0].y2),
                                 "OUT" if side == "lower" else "VDD")
    # n-tap columns in the cuts, each joined to the VDD strip over it
    y_low, y_high = first.columns()[0].y1 + 0.2, first.columns()[0].y2 - 0.2
    track = first.track("upper")
    for left_part, right_part in zip(parts, parts[1:]):
        x = (left_part.bbox.x2 + right_part.bbox.x1) / 2
        tap_strip(plan, Box(x - TAP_WIDTH / 2, y_low, x + TAP_WIDTH / 2, y_high), "nsc", "nsd", "VDD")
        plan.add("via1", Box(x - 0.13, track[0] + 0.05, x + 0.13, track[1] - 0.05), "VDD")
    lower = strips3["lower"]
    plan.add("m2", Box(max(bus.x1, lower.x1), bus.y1, min(bus.x2, lower.x2), lower.y2), "OUT")

    # G3 joins its two bars over the top of the well on metal3
    rail3 = Box(well_ring.x1, well_top + 0.5, well_ring.x2, well_top + 1.1)
    over = well_top + 2.0
    g3_left = (left3 + CONNECTOR_WIDTH / 2, bars3["top"].center[1])
    g3_right = (right3 - CONNECTOR_WIDTH / 2, bars3["bottom"].center[1])
    for x, y in (g3_left, g3_right):
        plan.stack(x, y, "m1", "m3", "G3")
        plan.add("m3", Box(x - 0.3, y - 0.3, x + 0.3, over + 0.3), "G3")
    plan.add("m3", Box(g3_left[0] - 0.3, over - 0.3, g3_right[0] + 0.3, over + 0.3), "G3")
    plan.stack(*g3_left, "m3", "m4", "G3")
    exits["G3"] = Box.around(*g3_left, 1.0)

    # supply rail and well ties
    vdd = plan.add("m2", Box(well_ring.x1 + 0.5, rail3.y1 - 1.6, well_ring.x2 - 0.5, rail3.y1 - 0.3), "VDD")
    upper = strips3["upper"]
    plan.add("m2", Box(upper.x1, upper.y1, upper.x2, vdd.y2), "VDD")
    exits["VDD"] = vdd

    # rings, the tap strip between the nmos rows and the well
    gap = [(row1["MB1"].bbox.x1 - 1.8, row1["MB1"].bbox.x2 + 1.2)]
    strip = Box(guard.x1, mid - TAP_WIDTH / 2, guard.x2, mid + TAP_WIDTH / 2)
    tap_strip(plan, strip, "psc", "psd", "VSS", gap)
    tap_ring(plan, guard, "psc", "psd", "VSS")
    well_sides = tap_ring(plan, well_ring, "nsc", "nsd", "VDD")
    # well ring to the supply rail, in metal1 over the width of the rail
    top_side = well_sides["top"]
    plan.add("m1", Box(vdd.x1, vdd.y1, vdd.x2, top_side.y2), "VDD")
    via_row(plan, "via1", Box(vdd.x1, vdd.y1, vdd.x2, vdd.y2), "VDD")
    plan.add("nwell", well_ring.grown(TAP_WIDTH / 2 + 0.4))
    exits["VSS"] = guard
    return floor


def wire_row(plan: CellPlan, row: dict[str, Placed], names: tuple[str, str, str], fingers: int,
             nets: tuple[str, str], replica_nets: list[str], replica_strips: tuple[str | None, str | None]
             ) -> tuple[dict[str, dict[str, Box]], Box]:
    """Source and drain strips of an NMOS row (two halves and the replica between them), with
    every dummy finger tied. Returns the halves' strips and the tie of the replica's first dummy."""
    first, second, replica = names
    end, other = nets
    columns = row_nets(fingers // 2 + 2, end, other)
    strips = {name: wire_columns(plan, row[name], columns, end, other) for name in (first, second)}
    wire_columns(plan, row[replica], replica_nets, *replica_strips)
    for name in (first, second):
        tie_dummy(plan, row[name], 0, end)
        tie_dummy(plan, row[name], len(row[name].fingers()) - 1, end)
    tie = tie_dummy(plan, row[replica], 0, replica_nets[0])
    tie_dummy(plan, row[replica], 2, replica_nets[-1])
    return strips, tie


def row_gates(plan: CellPlan, row: dict[str, Placed], halves: tuple[str, str], net: str, inset: float):
    """Gate bars of the two halves: the top bars out to the row's ends, the bottom bars in
    towards the replica. Returns the four x positions they reach, then the bars of each half."""
    first, second = halves
    left = row[first].bbox.x1 - 0.5 - CONNECTOR_WIDTH
    right = row[second].bbox.x2 + 0.5 + CONNECTOR_WIDTH
    inner_left = row[first].bbox.x2 + inset
    inner_right = row[second].bbox.x1 - inset
    for name, expected in ((first, "left"), (second, "right")):
        if free_side(row[name], "top") != expected:
            raise ValueError(f"{name}: the top gate bar cannot reach the {expected} end of the row")
    bars_a = gate_bars(plan, row[first], dummies_of(row[first]), net, {"top": left, "bottom": inner_left})
    bars_b = gate_bars(plan, row[second], dummies_of(row[second]), net, {"top": right, "bottom": inner_right})
    return left, right, inner_left, inner_right, bars_a, bars_b


def dummies_of(sub: Placed) -> set[int]:
    return {0, len(sub.fingers()) - 1}


def via_row(plan: CellPlan, via: str, box: Box, net: str) -> None:
    """A via strip inside a wire box, kept back from its ends and sides."""
    inset = {"via1": 0.09, "via2": 0.1, "via3": 0.1, "mcon": 0.06}[via]
    plan.add(via, Box(box.x1 + inset + 0.05, box.y1 + inset, box.x2 - inset - 0.05, box.y2 - inset), net)


def spirals_from(design: dict, kit: dict | None = None) -> dict[str, SpiralCell]:
    spirals = model.design_spirals(kit or kits.load(design["kit"]), design)
    return {name: SpiralCell(name, f"{design['cell']}_{name.lower()}", spirals[name], ORIENTS[name])
            for name in ("Lg", "Ls", "Ld")}
