from dataclasses import dataclass

from .. import kit as kits
from . import devices, floorplan
from .floorplan import CAP_NETS, PORTS, RES_NETS, STANDIN_PORTS
from .geometry import Box, CellPlan, Instance, Rules, shorts
from .spiral import SpiralCell, draw

PAD_GAP = 4.0
PART_GAP = 6.0
BAR_WIDTH = 3.0
TRACK_SPACING = 1.5
SIGNAL_TRACK = 2.0
WIDE_TRACK = 4.0
WIDE_NETS = {"VDD", "VSS", "OUT", "CG", "RFOUT"}
# The output port's track is the last one, next to the passives row, so that Co's bottom plate
# joins it in metal3 across its width, with no other track in between.
LAST_TRACK = "RFOUT"
ROUTE_CLEARANCE = 3.0
STUB_UM = 20.0
TOP_LEFT = ["Rb", "Cvb", "Rc"]
# The ground pin is at the Ls return and the supply pin on M3's rail, where the RF currents
# leave the cell, so the reference of each sits where its bond would be.
CORE_PORTS = {"VSS", "VDD"}
TOP_RIGHT = ["Rcas", "Rf", "Ct", "Co"]


@dataclass
class Pin:
    net: str
    x: float
    y: float
    width: float
    layer: str


@dataclass
class PlacedCap:
    name: str
    bbox: Box
    plates: list[Box]
    strips: list[Box]
    bottoms: list[Box]


@dataclass
class Layout:
    top: CellPlan
    spirals: dict[str, SpiralCell]
    spiral_cells: dict[str, CellPlan]
    spiral_origins: dict[str, tuple[float, float]]
    guard_ring: Box
    well_ring: Box


def build(design: dict, cells: dict, view: str, kit: dict | None = None) -> Layout:
    """Plans the top cell. `view` is "drawn" (spirals drawn) or "standin" (spirals left out,
    their terminals labelled as ports)."""
    kit = kit or kits.load(design["kit"])
    top = CellPlan(design["cell"], rules=Rules.of(kit))
    fingers = {name: int(design["mos"][name]["fingers"]) for name in ("M1", "M2", "M3")}
    core = floorplan.core(cells["mos"], top, fingers)
    exits = core.exits
    guard = core.guard_ring
    spirals = floorplan.spirals_from(design, kit)
    caps = cells["cap"]
    pins: list[Pin] = []
    blocked: list[tuple[float, float]] = []

    def block(x: float, width: float) -> None:
        blocked.append((x - width / 2 - ROUTE_CLEARANCE, x + width / 2 + ROUTE_CLEARANCE))

    # Ls under the core, its S terminal under M1's source bar
    ls = spirals["Ls"]
    s_x = core.rows["M1a"].x
    p1 = ls.placed(*ls.terminals["p1"])
    origin_ls = (s_x - p1[0], guard.y1 - 6.0 - ls.width / 2 - p1[1])
    origins = {"Ls": origin_ls}
    ls_ring = Box.around(*origin_ls, 2 * ls.ring_half)

    # C1 above the G1 exit and C3 below it, left of the core, bottom plates (G) on the left
    c1 = caps["C1"]
    c1_x2 = min(guard.x1, ls_ring.x1) - PART_GAP - 2.0
    g1_y = exits["G1"].center[1]
    placed = {}
    placed["C1"] = place_cap(top, "C1", c1, c1_x2 - c1.bbox.width, g1_y + 3.0, mirror=True)
    c3 = caps["C3"]
    placed["C3"] = place_cap(top, "C3", c3, c1_x2 - c3.bbox.width, g1_y - 3.0 - c3.bbox.height, mirror=True)

    # Ccas right of the core, its CG plates joined above it and its VSS strips below
    ccas = caps["Ccas"]
    cg_y = exits["CG"].center[1]
    placed["Ccas"] = place_cap(top, "Ccas", ccas, guard.x2 + PART_GAP, cg_y + BAR_WIDTH + 3.0)

    # Cb right of Ccas, its T plates facing Ld
    cb = caps["Cb"]
    placed["Cb"] = place_cap(top, "Cb", cb, placed["Ccas"].bbox.x2 + PART_GAP, placed["Ccas"].bbox.y1)

    # Lg left of C1, its G terminal level with the top of the G bus
    lg = spirals["Lg"]
    g_pad = lg.placed(*lg.terminals["p2"])
    lg_x2 = placed["C1"].bbox.x1 - BAR_WIDTH - PAD_GAP - lg.width - 4.0
    g_y = placed["C1"].bbox.center[1]
    origins["Lg"] = (lg_x2 - lg.ring_half, g_y - g_pad[1])

    # Ld right of Cb, its T terminal beside the plates of Cb
    ld = spirals["Ld"]
    t_pad = ld.placed(*ld.terminals["p2"])
    ld_x1 = placed["Cb"].bbox.x2 + PAD_GAP + ld.width + 4.0
    t_y = placed["Cb"].bbox.y2 + 1.0 + BAR_WIDTH / 2
    origins["Ld"] = (ld_x1 + ld.ring_half, t_y - t_pad[1])

    spiral_cells = {}
    terminals = {}
    for name, spiral in spirals.items():
        ox, oy = origins[name]
        if view != "standin":
            spiral_cells[name] = draw(spiral)
            top.instances.append(Instance(name, spiral.cell, ox, oy, spiral.orient))
        for terminal, net in zip(("p1", "p2"), STANDIN_PORTS[name]):
            tx, ty = spiral.placed(*spiral.terminals[terminal])
            terminals[(name, terminal)] = (net, ox + tx, oy + ty, spiral.width)
    rings = {name: Box.around(*origins[name], 2 * s.ring_half) for name, s in spirals.items()}

    # S: the source bar straight down onto the Ls terminal
    s_bar = exits["S"]
    _, sx, sy, sw = terminals[("Ls", "p1")]
    top.patch(Box(sx - sw / 2 + 0.5, s_bar.y1 + 0.1, sx + sw / 2 - 0.5, s_bar.y2 - 0.1), "m3", "m4", "S")
    top.add("m4", Box(sx - sw / 2, sy, sx + sw / 2, s_bar.y2), "S")
    top.add("m5", Box(sx - sw / 2, sy - sw / 2, sx + sw / 2, guard.y1 - 1.0), "S")
    top.add("via4", Box(sx - sw / 2 + 0.6, sy - sw / 2 + 0.6, sx + sw / 2 - 0.6, guard.y1 - 1.6), "S")

    # VSS: the Ls ground terminal up into the guard ring, multi-cut
    _, vx, vy, vw = terminals[("Ls", "p2")]
    top.add("m5", Box(vx - vw / 2, vy - vw / 2, vx + vw / 2, guard.y1 + 0.3), "VSS")
    ring_landing = Box(vx - vw / 2 + 0.6, guard.y1 - 0.3, vx + vw / 2 - 0.6, guard.y1 + 0.3)
    top.patch(ring_landing.grown(-0.05), "m1", "m4", "VSS")
    top.add("m4", Box(vx - vw / 2, vy + vw / 2 + 0.5, vx + vw / 2, guard.y1 + 0.3), "VSS")
    top.label("VSS", "m5", Box(vx - 2.0, guard.y1 - 2.0, vx + 2.0, guard.y1), PORTS.index("VSS") + 1, "ground")
    top.add("via4", Box(vx - vw / 2 + 0.6, vy + vw / 2 + 1.1, vx + vw / 2 - 0.6, guard.y1 - 1.8), "VSS")

    # Cex between the G1 exit and the S terminal
    cex = caps["Cex"]
    cex_x2 = sx - sw / 2 - 3.0
    placed["Cex"] = place_cap(top, "Cex", cex, cex_x2 - cex.bbox.width, guard.y1 - 4.0 - cex.bbox.height - 4.0)

    # G: Lg's terminal into a bus down the left of C1 and C3
    _, gx, gy, gw = terminals[("Lg", "p2")]
    bus_x2 = placed["C1"].bbox.x1 + 0.6
    bus = Box(bus_x2 - BAR_WIDTH - 0.6, placed["C3"].bbox.y1, bus_x2, max(gy + gw / 2, placed["C1"].bbox.y2))
    top.add("m4", bus, "G")
    top.add("m5", Box(bus.x1, bus.y1, bus.x2 - 0.6, bus.y2), "G")
    top.add("via4", Box(bus.x1 + 0.3, bus.y1 + 0.3, bus.x2 - 0.9, bus.y2 - 0.3), "G")
    top.add("m5", Box(gx, gy - gw / 2 + 2.0, bus.x2 - 0.6, gy + gw / 2 - 2.0), "G")
    for name in ("C1", "C3"):
        for strip in placed[name].strips:
            top.add("m4", Box(bus.x2 - 0.1, strip.y1, strip.x2, strip.y2), "G")

    # G1: C1's plate, from its lower end, to the core, and Cex's plate below it
    g1 = exits["G1"]
    plate = placed["C1"].plates[0]
    g1_strap = top.add("m4", Box(plate.x1, g1.y1 - 0.5, g1.x2, g1.y2 + 0.5), "G1")
    top.add("m4", Box(plate.x1, g1_strap.y1, plate.x2, plate.y1 + 0.5), "G1")
    top.label("G1", "m4", Box(plate.x2 - 1.0, g1_strap.y1, plate.x2, g1_strap.y2))
    cex_plate = placed["Cex"].plates[0]
    top.add("m4", Box(cex_plate.x1, cex_plate.y2 - 0.5, cex_plate.x2, g1_strap.y2), "G1")
    g1_drop_x = c1_x2 + 2.5
    pins.append(Pin("G1", g1_drop_x, g1_strap.center[1], 1.0, "m4"))
    block(g1_drop_x, 1.0)

    # S side of Cex to the S terminal's strap
    cex_strip = placed["Cex"].strips[0]
    top.add("m4", Box(cex_strip.x1, cex_strip.y1 - 2.0, cex_strip.x2, cex_strip.y2), "S")
    # The strap to S overlaps the S terminal's strap, so that no notch is left between the two.
    top.add("m4", Box(cex_strip.x1, cex_strip.y1 - 2.0, sx, max(cex_strip.y1 - 0.8, sy + 0.5)), "S")

    # G3: C3's plate, from its lower end, round to the core's left stack on metal5
    g3 = exits["G3"]
    c3_plate = placed["C3"].plates[0]
    tab = top.add("m4", Box(c3_plate.x1, c3_plate.y1 - 4.0, c3_plate.x2 + 4.0, c3_plate.y1 + 0.5), "G3")
    g3_x = c3_plate.x2 + 2.0
    g3_y = tab.y1 + 1.5
    top.add("via4", Box(g3_x - 0.65, g3_y - 0.65, g3_x + 0.65, g3_y + 0.65), "G3")
    top.add("m5", Box(g3_x - 1.0, g3_y - 1.0, g3_x + 1.0, g3.center[1] + 1.0), "G3")
    top.add("m5", Box(g3_x - 1.0, g3.center[1] - 1.0, g3.center[0] + 1.0, g3.center[1] + 1.0), "G3")
    top.stack(*g3.center, "m4", "m5", "G3", size=1.3)
    top.label("G3", "m5", Box(g3_x - 1.0, g3_y - 1.0, g3_x + 1.0, g3_y + 1.0))
    g3_drop_x = c1_x2 + 5.0
    top.add("m4", Box(g3_drop_x - 1.0, g3.center[1] - 1.0, g3_drop_x + 1.0, g3.center[1] + 1.0), "G3")
    top.add("via4", Box(g3_drop_x - 0.65, g3.center[1] - 0.65, g3_drop_x + 0.65, g3.center[1] + 0.65), "G3")
    pins.append(Pin("G3", g3_drop_x, g3.center[1], 1.0, "m4"))
    block(g3_drop_x, 2.0)

    # CG: the core's exit across to the plates of Ccas on metal5, joined by a bar above them
    cg = exits["CG"]
    cg_bar = plates_bar(top, placed["Ccas"], "above", "CG")
    cg_x = placed["Ccas"].plates[0].center[0]
    top.stack(*cg.center, "m4", "m5", "CG", size=1.3)
    top.add("m5", Box(cg.x1 - 0.5, cg.center[1] - 1.5, cg_x + 1.5, cg.center[1] + 1.5), "CG")
    top.add("m5", Box(cg_x - 1.5, cg.center[1] - 1.5, cg_x + 1.5, cg_bar.y2), "CG")
    top.add("via4", Box(cg_x - 1.0, cg_bar.y1 + 0.3, cg_x + 1.0, cg_bar.y2 - 0.3), "CG")
    top.label("CG", "m4", Box(cg_bar.x2 - 2.0, cg_bar.y1, cg_bar.x2, cg_bar.y2))
    pins.append(Pin("CG", cg_bar.x2 - 4.0, cg_bar.center[1], 1.0, "m4"))
    block(cg_bar.x2 - 4.0, 1.0)

    # VSS: Ccas's strips below it, to the guard ring
    vss_bar = strips_bar(top, placed["Ccas"], "below", "VSS")
    top.add("m4", Box(guard.x2 - 1.0, vss_bar.y1, vss_bar.x1 + 1.0, vss_bar.y2), "VSS")
    top.patch(Box(guard.x2 - 0.2, vss_bar.y1 + 0.3, guard.x2 + 0.2, vss_bar.y2 - 0.3), "m1", "m4", "VSS")

    # T: Ld's terminal along a bar over the plates of Cb, and Cb's strips to the VSS bar of Ccas
    _, tx, ty, tw = terminals[("Ld", "p2")]
    t_bar = plates_bar(top, placed["Cb"], "above", "T")
    top.add("m5", Box(t_bar.x1, ty - BAR_WIDTH / 2, tx, ty + BAR_WIDTH / 2), "T")
    top.add("via4", Box(t_bar.x1 + 0.3, t_bar.y1 + 0.3, t_bar.x2 - 0.3, t_bar.y2 - 0.3), "T")
    cb_vss = strips_bar(top, placed["Cb"], "below", "VSS")
    top.add("m4", Box(vss_bar.x2 - 1.0, vss_bar.y1, cb_vss.x1 + 1.0, vss_bar.y2), "VSS")
    # The tank's return: from the bars of Cb and Ccas down the right of the guard ring and under it
    # to the Ls ground terminal in metal4, instead of round the ring's metal1.
    ret_x1 = guard.x2 + 1.0
    ret_y1 = guard.y1 - 2.0 - BAR_WIDTH
    top.add("m4", Box(ret_x1, ret_y1, ret_x1 + BAR_WIDTH, vss_bar.y2), "VSS")
    top.add("m4", Box(vx - vw / 2, ret_y1, ret_x1 + BAR_WIDTH, ret_y1 + BAR_WIDTH), "VSS")

    # OUT: up from the output bus on metal5 and across to Ld's terminal, above Ccas and Cb
    out = exits["OUT"]
    _, ox_, oy_, ow = terminals[("Ld", "p1")]
    out_x = out.x1 + (out.x2 - out.x1) * 0.7
    top.patch(Box(out_x - 1.5, out.y1 + 0.3, out_x + 1.5, out.y2 - 0.3), "m2", "m5", "OUT")
    out_y = max(oy_, cg_bar.y2 + 4.0, t_bar.y2 + 4.0)
    top.add("m5", Box(out_x - 1.5, out.y1, out_x + 1.5, out_y + 1.5), "OUT")
    top.add("m5", Box(out_x - 1.5, out_y - 1.5, ox_ + ow / 2, out_y + 1.5), "OUT")
    top.add("m5", Box(ox_ - ow / 2 + 2.0, oy_, ox_ + ow / 2 - 2.0, max(oy_, out_y) + 1.5), "OUT")
    pins.append(Pin("OUT", out_x, out_y, 3.0, "m5"))
    block(out_x, 3.0)

    # VB, VDD and VSS up from the core
    vb = exits["VB"]
    pins.append(Pin("VB", vb.center[0], vb.center[1], 0.8, "m4"))
    block(vb.center[0], 0.8)
    vdd = exits["VDD"]
    vdd_x = vdd.x1 + (vdd.x2 - vdd.x1) * 0.35
    top.patch(Box(vdd_x - 2.5, vdd.y1 + 0.2, vdd_x + 2.5, vdd.y2 - 0.2), "m2", "m4", "VDD")
    top.add("m4", Box(vdd_x - 3.0, vdd.y1 - 1.2, vdd_x + 3.0, vdd.y2), "VDD")
    top.add("via4", Box(vdd_x - 2.4, vdd.y1 - 0.9, vdd_x + 2.4, vdd.y2 - 0.3), "VDD")
    top.add("m5", Box(vdd_x - 3.0, vdd.y1 - 1.2, vdd_x + 3.0, vdd.y2 + 4.8), "VDD")
    top.label("VDD", "m5", Box(vdd_x - 2.0, vdd.y2, vdd_x + 2.0, vdd.y2 + 2.0), PORTS.index("VDD") + 1, "power")
    vss_x = guard.x1 + 12.0
    top.patch(Box(vss_x - 2.5, guard.y2 - 0.2, vss_x + 2.5, guard.y2 + 0.2), "m1", "m4", "VSS")
    pins.append(Pin("VSS", vss_x, guard.y2, 2.0, "m4"))
    block(vss_x, 2.0)

    # channel over everything, the small passives above it
    # Only OUT is on metal5 up here, so its strap may cross the channel.
    lowest = max(placed["C1"].bbox.y2, cg_bar.y2, guard.y2, t_bar.y2) + 6.0
    nets = sorted({p.net for p in pins} | {"IBIAS", "RFOUT"}
                  | {n for name in TOP_LEFT + TOP_RIGHT for n in parts_nets(name)}, key=lambda n: (n == LAST_TRACK, n))
    track_y = {}
    y = lowest
    for net in nets:
        width = WIDE_TRACK if net in WIDE_NETS else SIGNAL_TRACK
        track_y[net] = (y, y + width)
        y += width + TRACK_SPACING
    pins += place_passives(cells, top, y + PART_GAP, s_x, blocked)

    for net in nets:
        net_pins = [p for p in pins if p.net == net]
        y1, y2 = track_y[net]
        span_left = min((p.x - p.width / 2 for p in net_pins), default=0.0) - 2.0
        span_right = max((p.x + p.width / 2 for p in net_pins), default=0.0) + 2.0
        if net in PORTS and net not in CORE_PORTS:
            span_right = max(span_right, span_left + 30.0)
        track = top.add("m3", Box(span_left, y1, span_right, y2), net)
        for pin in net_pins:
            drop(top, pin, track)
        label = Box(span_right - 8.0, y1, span_right, y2)
        if net in PORTS and net not in CORE_PORTS:
            top.label(net, "m3", label, PORTS.index(net) + 1, use_of(net))

    # spiral substrate rings to VSS, and the RFIN stub
    join_rings(top, rings, guard, ls_ring, view)
    _, rx, ry, rw = terminals[("Lg", "p1")]
    # Routes leave a pad narrower than it, so that they stay clear of the spiral's own lead.
    stub = top.add("m5", Box(rx - rw / 2 + 2.0, ry, rx + rw / 2 - 2.0, ry + rw / 2 + STUB_UM), "RFIN")
    top.label("RFIN", "m5", stub, PORTS.index("RFIN") + 1)

    # stand-in ports on the spiral terminals
    standin_index = len(PORTS) + 1
    for (name, terminal), (net, x, y, width) in terminals.items():
        if net == "RFIN":
            continue
        pad = Box.around(x, y, width)
        top.add("m5", pad, net)
        if view == "standin" and net not in PORTS:
            top.label(net, "m5", pad, standin_index)
            standin_index += 1
        else:
            top.label(net, "m5", pad)

    layout = Layout(top, spirals, spiral_cells, origins, guard, core.well_ring)
    problems = shorts(top)
    if problems:
        raise ValueError("planned shapes of different nets are too close:\n" + "\n".join(problems[:20]))
    return layout


def parts_nets(name: str) -> tuple[str, str]:
    return CAP_NETS[name] if name in CAP_NETS else RES_NETS[name]


def place_cap(top: CellPlan, name: str, cap: devices.Cap, x1: float, y1: float, mirror: bool = False) -> PlacedCap:
    """Places a MIM array with its lower left corner at (x1, y1). Mirrored, each column has its
    bottom-plate strip on the left."""
    cx = x1 - (-cap.bbox.x2 if mirror else cap.bbox.x1)
    cy = y1 - cap.bbox.y1
    top.instances.append(Instance(name, cap.cell, cx, cy, "h" if mirror else "0"))

    def moved(box: Box) -> Box:
        if mirror:
            box = Box(-box.x2, box.y1, -box.x1, box.y2)
        return box.moved(cx, cy)

    return PlacedCap(name, moved(cap.bbox), sorted(map(moved, cap.plates), key=lambda b: b.x1),
                     sorted(map(moved, cap.strips), key=lambda b: b.x1),
                     sorted(map(moved, cap.bottoms), key=lambda b: b.x1))


def plates_bar(top: CellPlan, cap: PlacedCap, side: str, net: str) -> Box:
    """Joins the top plates of every column with a metal4 bar past the array's edge."""
    return _bar(top, cap.plates, cap.bbox, side, net)


def strips_bar(top: CellPlan, cap: PlacedCap, side: str, net: str) -> Box:
    return _bar(top, cap.strips, cap.bbox, side, net)


def _bar(top: CellPlan, shapes: list[Box], bbox: Box, side: str, net: str) -> Box:
    if side == "above":
        bar = Box(shapes[0].x1, bbox.y2 + 1.0, shapes[-1].x2, bbox.y2 + 1.0 + BAR_WIDTH)
        for shape in shapes:
            top.add("m4", Box(shape.x1, shape.y2 - 0.5, shape.x2, bar.y2), net)
    else:
        bar = Box(shapes[0].x1, bbox.y1 - 1.0 - BAR_WIDTH, shapes[-1].x2, bbox.y1 - 1.0)
        for shape in shapes:
            top.add("m4", Box(shape.x1, bar.y1, shape.x2, shape.y1 + 0.5), net)
    return top.add("m4", bar, net)


def join_rings(top: CellPlan, rings: dict[str, Box], guard: Box, ls_ring: Box, view: str) -> None:
    """Metal1 bridges between the spirals' substrate rings and up to the core's guard ring.
    The stand-in view has no rings, so the bridges between them are left out there."""
    half = 0.3
    for left, right in (("Lg", "Ls"), ("Ls", "Ld")) if view != "standin" else ():
        a, b = rings[left], rings[right]
        low = max(a.y1, b.y1)
        for y in (low + 10.0, low + 30.0):
            top.add("m1", Box(a.x2 - half, y - 1.0, b.x1 + half, y + 1.0), "VSS")
    for x in (max(ls_ring.x1 + 4.0, guard.x1 + 1.5), min(ls_ring.x2 - 4.0, guard.x2 - 1.5)):
        top.add("m1", Box(x - 1.0, ls_ring.y2 - half, x + 1.0, guard.y1 + half), "VSS")


def use_of(net: str) -> str:
    return {"VDD": "power", "VSS": "ground"}.get(net, "signal")


def drop(plan: CellPlan, pin: Pin, track: Box) -> None:
    """Vertical wire from a pin across its track, with the vias down to metal3."""
    if pin.layer == "m5":
        width = max(pin.width, 2.0)
        plan.add("m5", Box(pin.x - width / 2, min(pin.y, track.y1), pin.x + width / 2,
                           max(pin.y, track.y2 + 0.3)), pin.net)
        plan.add("m4", Box(pin.x - width / 2, track.y1, pin.x + width / 2, track.y2), pin.net)
        via = Box(pin.x - width / 2 + 0.3, track.y1 + 0.15, pin.x + width / 2 - 0.3, track.y2 - 0.15)
        plan.add("via4", via, pin.net)
        plan.add("via3", via, pin.net)
        return
    if pin.layer == "m3":
        # only a pin just above the last track may join it in its own metal
        plan.add("m3", Box(pin.x - pin.width / 2, track.y1, pin.x + pin.width / 2, max(pin.y, track.y2)), pin.net)
        return
    width = max(pin.width, 0.8)
    plan.add("m4", Box(pin.x - width / 2, min(pin.y, track.y1), pin.x + width / 2, max(pin.y, track.y2)), pin.net)
    plan.add("via3", Box(pin.x - width / 2 + 0.1, track.y1 + 0.15, pin.x + width / 2 - 0.1, track.y2 - 0.15), pin.net)


def place_passives(cells: dict, top: CellPlan, y: float, x: float,
                   blocked: list[tuple[float, float]]) -> list[Pin]:
    pins = []
    for names, direction in ((TOP_LEFT, -1), (TOP_RIGHT, 1)):
        cursor = x
        for name in names:
            if name in cells["cap"]:
                cap = cells["cap"][name]
                width = cap.bbox.width
                left = free_spot(cursor, width, direction, blocked)
                x1 = left if direction > 0 else left - width
                placed = place_cap(top, name, cap, x1, y)
                top_net, bottom_net = CAP_NETS[name]
                for plate in placed.plates:
                    pins.append(Pin(top_net, plate.center[0], plate.y1, max(0.8, plate.width - 1.0), "m4"))
                for strip in placed.strips:
                    pins.append(Pin(bottom_net, strip.center[0], strip.y1, strip.width, "m4"))
                if bottom_net == LAST_TRACK:
                    for bottom in placed.bottoms:
                        pins.append(Pin(bottom_net, bottom.center[0], bottom.y1, bottom.width, "m3"))
                cursor = placed.bbox.x2 if direction > 0 else placed.bbox.x1
            else:
                res = cells["res"][name]
                turned = devices.rotate90(res.bbox)
                left = free_spot(cursor, turned.width + 2.0, direction, blocked)
                cx = left - turned.x1 + 1.0 if direction > 0 else left - turned.x2 - 1.0
                cy = y + 2.0 - turned.y1
                top.instances.append(Instance(name, res.cell, cx, cy, "90"))
                for terminal, net in zip(res.terminals, RES_NETS[name]):
                    tx, ty = devices.rotate90(terminal).moved(cx, cy).center
                    top.stack(tx, ty, "m1", "m4", net)
                    pins.append(Pin(net, tx, ty, 0.6, "m4"))
                cursor = cx + (turned.x2 + 1.0 if direction > 0 else turned.x1 - 1.0)
            cursor += direction * PART_GAP
    return pins


def free_spot(cursor: float, width: float, direction: int, blocked: list[tuple[float, float]]) -> float:
    """Moves the near edge of a part of the given width until it clears every blocked interval."""
    x = cursor
    moved = True
    while moved:
        moved = False
        left, right = (x, x + width) if direction > 0 else (x - width, x)
        for low, high in blocked:
            if left < high and low < right:
                x = high if direction > 0 else low
                moved = True
    return x
