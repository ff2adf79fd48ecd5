from dataclasses import dataclass, field

from . import devices
from .geometry import Box, CellPlan, Instance
from .spiral import Spiral

TRACK_LOW = 0.3
TAP_INSET = 0.5
BAR_HEIGHT = 0.44
CONNECTOR_WIDTH = 0.5
END_GAP = 2.5
MIDDLE_GAP = 3.0
RING_MARGIN = 2.0
SUPPLY_WIDTH = 3.0
SIGNAL_WIDTH = 1.0
TRACK_SPACING = 1.5
WIDE_NETS = {"VDD", "VSS", "OUT", "S"}
PORTS = ["RFIN", "RFOUT", "IBIAS", "VDD", "VSS"]
STANDIN_PORTS = {"Lg": ("RFIN", "G"), "Ls": ("S", "VSS"), "Ld": ("OUT", "T")}

CAP_NETS = {
    "C1": ("G1", "G"), "C3": ("G3", "G"), "Cex": ("G1", "S"), "Cvb": ("VB", "VSS"),
    "Ccas": ("IBIAS", "VSS"), "Ct": ("OUT", "VSS"), "Cb": ("T", "VSS"), "Co": ("OUT", "RFOUT"),
}
RES_NETS = {"Rc": ("IBIAS", "VB"), "Rb": ("VB", "G1"), "Rf": ("OUT", "G3")}
LEFT_PASSIVES = ["C1", "C3", "Cex", "Cvb", "Ccas", "Rc", "Rb"]
RIGHT_PASSIVES = ["Rf", "Ct", "Co", "Cb"]


@dataclass
class Placed:
    name: str
    mos: devices.Mos
    x: float
    y: float

    def box(self, box: Box) -> Box:
        return box.moved(self.x, self.y - self.mos.column_centre)

    @property
    def bbox(self) -> Box:
        return self.box(self.mos.bbox)

    def columns(self, parity: int | None = None) -> list[Box]:
        return [self.box(c) for i, c in enumerate(self.mos.columns) if parity is None or i % 2 == parity]

    def pads(self, side: str) -> list[Box]:
        return [self.box(p) for p in (self.mos.top_pads if side == "top" else self.mos.bottom_pads)]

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
class Exit:
    net: str
    x: float
    y: float
    width: float


@dataclass
class Floorplan:
    top: CellPlan
    exits: list[Exit] = field(default_factory=list)
    guard_ring: Box | None = None
    well_ring: Box | None = None


def place_row(plan: CellPlan, subs: list[tuple[str, devices.Mos, float]], y: float) -> dict[str, Placed]:
    """Places cells left to right with the given gaps between bounding boxes, centred on x = 0."""
    x = 0.0
    placed = {}
    for name, mos, gap in subs:
        x += gap - mos.bbox.x1
        placed[name] = Placed(name, mos, x, y)
        x += mos.bbox.x2
    shift = -x / 2
    for item in placed.values():
        item.x += shift
        plan.instances.append(_instance(item))
    return placed


def _instance(item: Placed) -> Instance:
    return Instance(item.name, item.mos.cell, item.x, item.y - item.mos.column_centre)


def source_drain(plan: CellPlan, sub: Placed, even: tuple[str, str], odd: tuple[str, str]) -> dict[str, Box]:
    """Metal2 strips over the upper and lower halves, with via1 on alternate columns."""
    strips = {}
    for parity, (net, side) in ((0, even), (1, odd)):
        strip = plan.add("m2", sub.strip(side), net)
        strips[side] = strip
        y1, y2 = sub.track(side)
        for column in sub.columns(parity):
            xc = column.center[0]
            # The column is narrower than the via, so metal1 is widened past both via ends.
            plan.add("m1", Box(xc - 0.13, y1 - 0.05, xc + 0.13, y2 + 0.05), net)
            plan.add("via1", Box(xc - 0.13, y1 + 0.05, xc + 0.13, y2 - 0.05), net)
    return strips


def gate_bar(plan: CellPlan, pads: list[Box], side: str, x1: float | None = None,
             x2: float | None = None, net: str | None = None) -> Box:
    left = min(p.x1 for p in pads) if x1 is None else x1
    right = max(p.x2 for p in pads) if x2 is None else x2
    if side == "top":
        y1 = min(p.y1 for p in pads)
        box = Box(left, y1, right, y1 + BAR_HEIGHT)
    else:
        y2 = max(p.y2 for p in pads)
        box = Box(left, y2 - BAR_HEIGHT, right, y2)
    return plan.add("m1", box, net)


def tie_dummy(plan: CellPlan, dummy: Placed, ring_x: float, net: str) -> None:
    columns = dummy.columns()
    pads = dummy.pads("top") + dummy.pads("bottom")
    body = Box(columns[0].x1, min(p.y1 for p in pads), columns[-1].x2, max(p.y2 for p in pads))
    plan.add("m1", body, net)
    y = dummy.y
    inward = TAP_INSET if ring_x < dummy.x else -TAP_INSET
    plan.add("m1", Box(min(body.x1, ring_x + inward), y - 0.5, max(body.x2, ring_x + inward), y + 0.5), net)
    ring_tap(plan, ring_x, y, inward, 0.0, net)


def ring_tap(plan: CellPlan, x: float, y: float, dx: float, dy: float, net: str, up_to: str = "m1") -> None:
    """Joins a tap ring's local interconnect to metal, just inside the ring so that the
    metal1 contact does not sit on the tap contact."""
    plan.add("li", Box(min(x, x + dx) - 0.3 * (dx == 0), min(y, y + dy) - 0.3 * (dy == 0),
                       max(x, x + dx) + 0.3 * (dx == 0), max(y, y + dy) + 0.3 * (dy == 0)), net)
    x, y = x + dx, y + dy
    plan.add("li", Box.around(x, y, 0.6), net)
    plan.add("mcon", Box.around(x, y, 0.17), net)
    plan.add("m1", Box.around(x, y, 0.4), net)
    if up_to != "m1":
        plan.stack(x, y, "m1", up_to, net)


def tap_ring(plan: CellPlan, line: Box, contact: str, diffusion: str, net: str) -> None:
    sides = [
        Box(line.x1, line.y2, line.x2, line.y2), Box(line.x1, line.y1, line.x2, line.y1),
        Box(line.x1, line.y1, line.x1, line.y2), Box(line.x2, line.y1, line.x2, line.y2),
    ]
    for side in sides:
        strip = side.grown(0.085)
        plan.add("li", strip, net)
        if strip.width > strip.height:
            cut = Box(strip.x1 + 0.3, strip.y1, strip.x2 - 0.3, strip.y2)
        else:
            cut = Box(strip.x1, strip.y1 + 0.3, strip.x2, strip.y2 - 0.3)
        plan.add(contact, cut, net)
        plan.add(diffusion, strip, net)


def core(cells: dict[str, devices.Mos], plan: CellPlan) -> Floorplan:
    floor = Floorplan(plan)
    exits = floor.exits
    dn1, dn2, dp = cells["DN1"], cells["DN2"], cells["DP"]
    m1a, m1b, mb1 = cells["M1a"], cells["M1b"], cells["MB1"]
    m2a, m2b, mb2 = cells["M2a"], cells["M2b"], cells["MB2"]
    m3 = cells["M3"]

    # nmos rows
    bar_n = max(p.y1 for p in m1a.top_pads) + BAR_HEIGHT
    pitch = 2 * bar_n + 1.0
    row1 = place_row(plan, [("D1L", dn1, 0.0), ("M1a", m1a, END_GAP), ("MB1", mb1, MIDDLE_GAP),
                            ("M1b", m1b, MIDDLE_GAP), ("D1R", dn1, END_GAP)], 0.0)
    row2 = place_row(plan, [("D2L", dn2, 0.0), ("M2a", m2a, END_GAP), ("MB2", mb2, MIDDLE_GAP),
                            ("M2b", m2b, MIDDLE_GAP), ("D2R", dn2, END_GAP)], pitch)
    y1, y2 = 0.0, pitch

    # pmos row
    out_bus_y = (y2 + bar_n + 0.6, y2 + bar_n + 2.6)
    well_bottom = out_bus_y[1] + 1.2
    bar_p = max(p.y1 for p in m3.top_pads) + BAR_HEIGHT
    y3 = well_bottom + 1.2 + bar_p
    row3 = place_row(plan, [("D3L", dp, 0.0), ("M3", m3, END_GAP), ("D3R", dp, END_GAP)], y3)
    well_top = y3 + bar_p + 1.2
    well_ring = Box(row3["D3L"].bbox.x1 - 1.5, well_bottom, row3["D3R"].bbox.x2 + 1.5, well_top)

    nmos_left = min(row1["D1L"].bbox.x1, row2["D2L"].bbox.x1)
    nmos_right = max(row1["D1R"].bbox.x2, row2["D2R"].bbox.x2)
    guard = Box(min(nmos_left - RING_MARGIN, well_ring.x1 - 3.0), y1 - bar_n - RING_MARGIN,
                max(nmos_right + RING_MARGIN, well_ring.x2 + 3.0), well_top + 3.0)
    floor.guard_ring, floor.well_ring = guard, well_ring

    # row 1: M1a MB1 M1b
    for name in ("M1a", "M1b"):
        source_drain(plan, row1[name], ("S", "lower"), ("A", "upper"))
    source_drain(plan, row1["MB1"], ("VSS", "lower"), ("NB", "upper"))
    left = row1["M1a"].bbox.x1 - 0.5 - CONNECTOR_WIDTH
    right = row1["M1b"].bbox.x2 + 0.5 + CONNECTOR_WIDTH
    top = gate_bar(plan, row1["M1a"].pads("top"), "top", x1=left, net="G1")
    gate_bar(plan, row1["M1b"].pads("top"), "top", x2=right, net="G1")
    # One bottom bar runs under MB1, whose gate is contacted on top only.
    bottom = gate_bar(plan, row1["M1a"].pads("bottom") + row1["M1b"].pads("bottom"), "bottom",
                      x1=left, x2=right, net="G1")
    for x in (left, right - CONNECTOR_WIDTH):
        plan.add("m1", Box(x, bottom.y1, x + CONNECTOR_WIDTH, top.y2), "G1")
    g1_exit = (left + CONNECTOR_WIDTH / 2, y1)
    plan.stack(*g1_exit, "m1", "m4", "G1")
    exits.append(Exit("G1", *g1_exit, SIGNAL_WIDTH))

    s_bar = Box(row1["M1a"].strip("lower").x1, row1["M1a"].strip("lower").y1,
                row1["M1b"].strip("lower").x2, row1["M1a"].strip("lower").y2)
    plan.add("m3", s_bar, "S")
    a_bar = Box(row1["M1a"].strip("upper").x1, row1["M1a"].strip("upper").y1,
                row1["M1b"].strip("upper").x2, row1["M1a"].strip("upper").y2)
    plan.add("m3", a_bar, "A")
    plan.label("A", "m3", a_bar)
    for name in ("M1a", "M1b"):
        plan.add("via2", row1[name].strip("lower").grown(-0.05), "S")
        plan.add("via2", row1[name].strip("upper").grown(-0.05), "A")
    s_x = row1["M1b"].strip("lower").center[0]
    plan.patch(Box(s_x - 1.0, s_bar.y1 + 0.15, s_x + 1.0, s_bar.y2 - 0.15), "m3", "m4", "S")
    exits.append(Exit("S", s_x, s_bar.center[1], SUPPLY_WIDTH))

    # replica gate and source
    # VB climbs on metal3 beside MB1 to the drain of MB2, clear of the A bar.
    mb = row1["MB1"]
    v_x = row1["M1a"].bbox.x2 + 1.2
    pad = mb.pads("top")[0]
    v_y = a_bar.y2 + 0.3 + 0.4
    plan.add("m1", Box(v_x - 0.3, pad.y1, pad.x2, max(pad.y1 + BAR_HEIGHT, v_y + 0.3)), "VB")
    plan.stack(v_x, v_y, "m1", "m3", "VB")
    vss_strip = mb.strip("lower")
    plan.add("m2", Box(vss_strip.x1, guard.y1 + TAP_INSET - 0.3, vss_strip.x2, vss_strip.y2), "VSS")
    ring_tap(plan, vss_strip.center[0], guard.y1, 0.0, TAP_INSET, "VSS", "m2")
    # The guard ring is local interconnect only, which put over a kilohm between MB1's source
    # and the VSS port in the resistance extraction, so the replica's source gets its own exit.
    replica_vss = (vss_strip.center[0], (bottom.y1 + guard.y1 + TAP_INSET) / 2)
    plan.stack(*replica_vss, "m2", "m4", "VSS")
    exits.append(Exit("VSS", *replica_vss, SIGNAL_WIDTH))

    # row 2: M2a MB2 M2b
    for name in ("M2a", "M2b"):
        source_drain(plan, row2[name], ("A", "lower"), ("OUT", "upper"))
    source_drain(plan, row2["MB2"], ("NB", "lower"), ("VB", "upper"))
    left2 = row2["M2a"].bbox.x1 - 0.5 - CONNECTOR_WIDTH
    right2 = row2["M2b"].bbox.x2 + 0.5 + CONNECTOR_WIDTH
    all_top = row2["M2a"].pads("top") + row2["MB2"].pads("top") + row2["M2b"].pads("top")
    all_bottom = row2["M2a"].pads("bottom") + row2["MB2"].pads("bottom") + row2["M2b"].pads("bottom")
    top2 = gate_bar(plan, all_top, "top", x1=left2, x2=right2, net="IBIAS")
    bottom2 = gate_bar(plan, all_bottom, "bottom", x1=left2, x2=right2, net="IBIAS")
    for x in (left2, right2 - CONNECTOR_WIDTH):
        plan.add("m1", Box(x, bottom2.y1, x + CONNECTOR_WIDTH, top2.y2), "IBIAS")
    ibias_exit = (right2 - CONNECTOR_WIDTH / 2, y2)
    plan.stack(*ibias_exit, "m1", "m4", "IBIAS")
    exits.append(Exit("IBIAS", *ibias_exit, SIGNAL_WIDTH))

    # bridges between the rows
    for lower, upper in (("M1a", "M2a"), ("M1b", "M2b"), ("MB1", "MB2")):
        a, b = row1[lower].strip("upper"), row2[upper].strip("lower")
        x1, x2 = max(a.x1, b.x1), min(a.x2, b.x2)
        if x2 - x1 < 0.3:
            raise ValueError(f"{lower} and {upper} do not line up")
        net = "NB" if lower == "MB1" else "A"
        bridge = plan.add("m2", Box(x1, a.y1, x2, b.y2), net)
        if net == "NB":
            plan.label("NB", "m2", bridge)

    # replica drain to its gate, on metal3
    vb_strip = row2["MB2"].strip("upper")
    plan.add("m2", Box(v_x - 0.3, vb_strip.y1, vb_strip.x2, vb_strip.y2), "VB")
    vb_top = vb_strip.center[1]
    plan.add("m3", Box(v_x - 0.3, v_y - 0.3, v_x + 0.3, vb_top + 0.3), "VB")
    plan.stack(v_x, vb_top, "m2", "m4", "VB")
    exits.append(Exit("VB", v_x, vb_top, SIGNAL_WIDTH))

    # cascode drains to the output bus
    bus = Box(row2["M2a"].strip("upper").x1, out_bus_y[0], row2["M2b"].strip("upper").x2, out_bus_y[1])
    plan.add("m2", bus, "OUT")
    for name in ("M2a", "M2b"):
        strip = row2[name].strip("upper")
        plan.add("m2", Box(strip.x1, strip.y1, strip.x2, bus.y2), "OUT")
    out_x = row2["M2a"].strip("upper").center[0]
    plan.patch(Box(out_x - 1.0, bus.y1 + 0.2, out_x + 1.0, bus.y2 - 0.2), "m2", "m4", "OUT")
    exits.append(Exit("OUT", out_x, bus.center[1], SUPPLY_WIDTH))

    # pmos row
    p = row3["M3"]
    source_drain(plan, p, ("VDD", "upper"), ("OUT", "lower"))
    left3 = p.bbox.x1 - 0.5 - CONNECTOR_WIDTH
    right3 = p.bbox.x2 + 0.5 + CONNECTOR_WIDTH
    top3 = gate_bar(plan, p.pads("top"), "top", x1=left3, x2=right3, net="G3")
    bottom3 = gate_bar(plan, p.pads("bottom"), "bottom", x1=left3, x2=right3, net="G3")
    for x in (left3, right3 - CONNECTOR_WIDTH):
        plan.add("m1", Box(x, bottom3.y1, x + CONNECTOR_WIDTH, top3.y2), "G3")
    g3_exit = (left3 + CONNECTOR_WIDTH / 2, y3)
    plan.stack(*g3_exit, "m1", "m4", "G3")
    exits.append(Exit("G3", *g3_exit, SIGNAL_WIDTH))
    lower = p.strip("lower")
    x1, x2 = max(bus.x1, lower.x1), min(bus.x2, lower.x2)
    plan.add("m2", Box(x1, bus.y1, x2, lower.y2), "OUT")

    rail = Box(well_ring.x1, well_top - 0.8, well_ring.x2, well_top + 1.2)
    plan.add("m2", rail, "VDD")
    upper = p.strip("upper")
    plan.add("m2", Box(upper.x1, upper.y1, upper.x2, rail.y2), "VDD")
    for x in (well_ring.x1 + 1.0, well_ring.x2 - 1.0, well_ring.center[0]):
        ring_tap(plan, x, well_top, 0.0, -TAP_INSET, "VDD", "m2")
    vdd_x = free_x(exits, upper.x1 + SUPPLY_WIDTH, upper.x2 - SUPPLY_WIDTH, SUPPLY_WIDTH)
    plan.patch(Box(vdd_x - 1.0, rail.y1 + 0.2, vdd_x + 1.0, rail.y2 - 0.2), "m2", "m4", "VDD")
    exits.append(Exit("VDD", vdd_x, rail.center[1], SUPPLY_WIDTH))

    # dummies
    for row, left_name, right_name, ring, net in (
        (row1, "D1L", "D1R", guard, "VSS"), (row2, "D2L", "D2R", guard, "VSS"),
        (row3, "D3L", "D3R", well_ring, "VDD"),
    ):
        tie_dummy(plan, row[left_name], ring.x1, net)
        tie_dummy(plan, row[right_name], ring.x2, net)

    # rings and well
    tap_ring(plan, guard, "psc", "psd", "VSS")
    tap_ring(plan, well_ring, "nsc", "nsd", "VDD")
    plan.add("nwell", well_ring.grown(0.085 + 0.4))
    vss_x = guard.x2 - 3.0
    ring_tap(plan, vss_x, guard.y2, 0.0, -TAP_INSET, "VSS", "m4")
    exits.append(Exit("VSS", vss_x, guard.y2 - TAP_INSET, SUPPLY_WIDTH))
    return floor


def free_x(exits: list[Exit], low: float, high: float, width: float) -> float:
    """The position in [low, high] farthest from every exit already taken."""
    def clearance(x: float) -> float:
        return min((abs(x - e.x) - (width + e.width) / 2 for e in exits), default=float("inf"))

    steps = max(1, int((high - low) / 0.25))
    return max((low + (high - low) * i / steps for i in range(steps + 1)), key=clearance)


def spirals_from(design: dict) -> dict[str, Spiral]:
    found = {}
    for name in ("Lg", "Ls", "Ld"):
        values = design["spiral"][name]
        found[name] = Spiral(name, f"{design['cell']}_{name.lower()}", int(values["turns"]),
                             float(values["width_um"]), float(values["spacing_um"]), float(values["outer_um"]))
    return found
