from .. import kit as kits
from .. import spiral as model
from . import devices, floorplan_sg13g2
from .assembly import Layout, Pin, PlacedCap, free_spot, parts_nets, place_cap, use_of
from .floorplan import CAP_NETS, ORIENTS, PORTS, RES_NETS, STANDIN_PORTS
from .geometry import Box, CellPlan, Instance, Rules, shorts, small_vias
from .spiral import SpiralCell, draw_octagon

# Roles of the kit's metals: MIM bottom plates and the tracks on Metal5, MIM top plates and their
# straps on TopMetal1, the spirals and the RF straps on TopMetal2
TRACK, PLATE, TOP = "metal5", "metal6", "metal7"
TRACK_VIA, TOP_VIA = "via5", "via6"
# The spirals are drawn here from spiral.centre_line and not by the kit's inductor2 generator in Magic.
# With 10 um turns the generator's crossovers touch the neighbouring turns on TopMetal2, which joins the
# turns and breaks TM2.b, and its leads run off the keep-out unless Magic counts in internal units.
SPIRAL_LAYERS = {"metal": TOP, "underpass": PLATE, "via": TOP_VIA, "tap_diffusion": "psd", "tap_contact": "psc",
                 "tap_metal": "metal1", "marker": "inductor", "block": "pblock"}

PAD_GAP = 4.0
PART_GAP = 6.0
BAR_WIDTH = 3.0
TRACK_SPACING = 2.0
SIGNAL_TRACK = 2.0
WIDE_TRACK = 4.0
WIDE_NETS = {"VDD", "VSS", "OUT", "CG", "RFOUT"}
# The output port's track is the last one, next to the passives row, so that Co's bottom plate
# joins it in Metal5 across its width, with no other track in between.
LAST_TRACK = "RFOUT"
ROUTE_CLEARANCE = 3.0
STUB_UM = 20.0
DROP_WIDTH = 2.0
TOP_VIA_SIDE = 2.0
TOP_LEFT = ["Rb", "Cvb", "Rc"]
CORE_PORTS = {"VSS", "VDD"}
TOP_RIGHT = ["Rcas", "Rf", "Ct", "Co"]


def spirals_from(design: dict, kit: dict) -> dict[str, SpiralCell]:
    spirals = model.design_spirals(kit, design)
    keepout = kit["layout"]["spiral_keepout_um"]
    return {name: SpiralCell(name, f"{design['cell']}_{name.lower()}", spirals[name], ORIENTS[name], keepout)
            for name in ("Lg", "Ls", "Ld")}


def build(design: dict, cells: dict, view: str, kit: dict | None = None) -> Layout:
    """Plans the top cell. `view` is "drawn" (spirals drawn) or "standin" (spirals left out,
    their terminals labelled as ports)."""
    kit = kit or kits.load(design["kit"])
    rules = Rules.of(kit)
    top = CellPlan(design["cell"], rules=rules)
    fingers = {name: int(design["mos"][name]["fingers"]) for name in ("M1", "M2", "M3")}
    core = floorplan_sg13g2.core(cells["mos"], top, fingers)
    exits = core.exits
    guard = core.guard_ring
    spirals = spirals_from(design, kit)
    caps = cells["cap"]
    pins: list[Pin] = []
    blocked: list[tuple[float, float]] = []
    layers = SPIRAL_LAYERS | {"contact_inset": rules.value("contact_diffusion_um")}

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
    placed["Ccas"] = place_cap(top, "Ccas", ccas, guard.x2 + PART_GAP, cg_y + BAR_WIDTH + 4.0)

    # Cb right of Ccas, its T plates facing Ld
    cb = caps["Cb"]
    placed["Cb"] = place_cap(top, "Cb", cb, placed["Ccas"].bbox.x2 + PART_GAP, placed["Ccas"].bbox.y1)

    # Lg left of C1, its G terminal level with the middle of C1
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
            spiral_cells[name] = draw_octagon(spiral, layers)
            top.instances.append(Instance(name, spiral.cell, ox, oy, spiral.orient))
        for terminal, net in zip(("p1", "p2"), STANDIN_PORTS[name]):
            tx, ty = spiral.placed(*spiral.terminals[terminal])
            terminals[(name, terminal)] = (net, ox + tx, oy + ty, spiral.width)
    rings = {name: Box.around(*origins[name], 2 * s.ring_half) for name, s in spirals.items()}

    # S: the source bar straight down onto the Ls terminal, doubled in both top metals
    s_bar = exits["S"]
    _, sx, sy, sw = terminals[("Ls", "p1")]
    top.patch(Box(sx - sw / 2 + 0.8, s_bar.y1 + 0.1, sx + sw / 2 - 0.8, s_bar.y2 - 0.1), "metal3", PLATE, "S")
    top.add(PLATE, Box(sx - sw / 2, sy, sx + sw / 2, s_bar.y2), "S")
    top.add(TOP, Box(sx - sw / 2, sy - sw / 2, sx + sw / 2, guard.y1 - 1.0), "S")
    top.add(TOP_VIA, Box(sx - sw / 2 + 0.6, sy - sw / 2 + 0.6, sx + sw / 2 - 0.6, guard.y1 - 1.6), "S")

    # VSS: the Ls ground terminal up into the guard ring, multi-cut
    _, vx, vy, vw = terminals[("Ls", "p2")]
    top.add(TOP, Box(vx - vw / 2, vy - vw / 2, vx + vw / 2, guard.y1 + 0.3), "VSS")
    ring_landing = Box(vx - vw / 2 + 0.8, guard.y1 - 0.35, vx + vw / 2 - 0.8, guard.y1 + 0.35)
    top.patch(ring_landing, "metal1", PLATE, "VSS")
    # TopMetal1 keeps clear of the spiral's own underpass, which ends at the pad
    clear = vy + vw / 2 + rules.spacing[PLATE] + 0.4
    top.add(PLATE, Box(vx - vw / 2, clear, vx + vw / 2, guard.y1 + 0.8), "VSS")
    top.label("VSS", TOP, Box(vx - 2.0, guard.y1 - 2.0, vx + 2.0, guard.y1), PORTS.index("VSS") + 1, "ground")
    # The via runs down to the strap's end, because Magic writes no TopVia2 cut into a box under 1.9 um
    # while its own extraction still joins the two metals.
    top.add(TOP_VIA, Box(vx - vw / 2 + 0.6, clear, vx + vw / 2 - 0.6, guard.y1 - 1.8), "VSS")

    # Cex between the G1 exit and the S terminal
    cex = caps["Cex"]
    cex_x2 = sx - sw / 2 - 4.0
    placed["Cex"] = place_cap(top, "Cex", cex, cex_x2 - cex.bbox.width, guard.y1 - 4.0 - cex.bbox.height - 4.0)

    # G: Lg's terminal into a bus down the left of C1 and C3
    _, gx, gy, gw = terminals[("Lg", "p2")]
    bus_x2 = placed["C1"].bbox.x1 + 0.6
    bus = Box(bus_x2 - BAR_WIDTH - 0.6, placed["C3"].bbox.y1, bus_x2, max(gy + gw / 2, placed["C1"].bbox.y2))
    top.add(PLATE, bus, "G")
    top.add(TOP, Box(bus.x1, bus.y1, bus.x2 - 0.6, bus.y2), "G")
    top.add(TOP_VIA, Box(bus.x1 + 0.3, bus.y1 + 0.3, bus.x2 - 0.9, bus.y2 - 0.3), "G")
    top.add(TOP, Box(gx, gy - gw / 2 + 2.0, bus.x2 - 0.6, gy + gw / 2 - 2.0), "G")
    for name in ("C1", "C3"):
        for strip in placed[name].strips:
            top.add(PLATE, Box(bus.x2 - 0.1, strip.y1, strip.x2, strip.y2), "G")

    # G1: C1's plate, from its lower end, to the core, and Cex's plate below it
    g1 = exits["G1"]
    plate = placed["C1"].plates[0]
    g1_strap = top.add(PLATE, Box(plate.x1, g1.y1 - 0.5, g1.x2, g1.y2 + 0.5), "G1")
    top.add(PLATE, Box(plate.x1, g1_strap.y1, plate.x2, plate.y1 + 0.5), "G1")
    top.label("G1", PLATE, Box(plate.x2 - 1.0, g1_strap.y1, plate.x2, g1_strap.y2))
    cex_plate = placed["Cex"].plates[0]
    top.add(PLATE, Box(cex_plate.x1, cex_plate.y2 - 0.5, cex_plate.x2, g1_strap.y2), "G1")
    g1_drop_x = c1_x2 + 2.5
    pins.append(Pin("G1", g1_drop_x, g1_strap.center[1], DROP_WIDTH, PLATE))
    block(g1_drop_x, DROP_WIDTH)

    # S side of Cex to the S terminal's strap
    cex_strip = placed["Cex"].strips[0]
    top.add(PLATE, Box(cex_strip.x1, cex_strip.y1 - 2.5, cex_strip.x2, cex_strip.y2), "S")
    # The strap to S overlaps the S terminal's strap, so that no notch is left between the two.
    top.add(PLATE, Box(cex_strip.x1, cex_strip.y1 - 2.5, sx, max(cex_strip.y1 - 0.5, sy + 0.5)), "S")

    # G3: C3's plate, from its lower end, round to the core's left stack on TopMetal2
    g3 = exits["G3"]
    c3_plate = placed["C3"].plates[0]
    tab = top.add(PLATE, Box(c3_plate.x1, c3_plate.y1 - 4.0, c3_plate.x2 + 4.0, c3_plate.y1 + 0.5), "G3")
    g3_x = c3_plate.x2 + 2.0
    g3_y = tab.y1 + 1.5
    half = TOP_VIA_SIDE / 2
    top.add(TOP_VIA, Box.around(g3_x, g3_y, TOP_VIA_SIDE), "G3")
    top.add(TOP, Box(g3_x - half, g3_y - half, g3_x + half, g3.center[1] + half), "G3")
    top.add(TOP, Box(g3_x - half, g3.center[1] - half, g3.center[0] + half, g3.center[1] + half), "G3")
    top.stack(*g3.center, PLATE, TOP, "G3", size=TOP_VIA_SIDE)
    top.label("G3", TOP, Box(g3_x - half, g3_y - half, g3_x + half, g3_y + half))
    g3_drop_x = g1_drop_x + DROP_WIDTH + 2.0
    top.add(PLATE, Box.around(g3_drop_x, g3.center[1], TOP_VIA_SIDE), "G3")
    top.add(TOP_VIA, Box.around(g3_drop_x, g3.center[1], TOP_VIA_SIDE), "G3")
    pins.append(Pin("G3", g3_drop_x, g3.center[1], DROP_WIDTH, PLATE))
    block(g3_drop_x, DROP_WIDTH)

    # CG: the core's exit across to the plates of Ccas on TopMetal2, joined by a bar above them
    cg = exits["CG"]
    cg_bar = plates_bar(top, placed["Ccas"], "above", "CG")
    cg_x = placed["Ccas"].plates[0].center[0]
    top.stack(*cg.center, PLATE, TOP, "CG", size=TOP_VIA_SIDE)
    top.add(TOP, Box(cg.x1 - 0.5, cg.center[1] - 1.5, cg_x + 1.5, cg.center[1] + 1.5), "CG")
    top.add(TOP, Box(cg_x - 1.5, cg.center[1] - 1.5, cg_x + 1.5, cg_bar.y2), "CG")
    top.add(TOP_VIA, Box(cg_x - 1.2, cg_bar.y1 + 0.3, cg_x + 1.2, cg_bar.y2 - 0.3), "CG")
    top.label("CG", PLATE, Box(cg_bar.x2 - 2.0, cg_bar.y1, cg_bar.x2, cg_bar.y2))
    pins.append(Pin("CG", cg_bar.x2 - 4.0, cg_bar.center[1], DROP_WIDTH, PLATE))
    block(cg_bar.x2 - 4.0, DROP_WIDTH)

    # VSS: Ccas's strips below it, to the guard ring
    vss_bar = strips_bar(top, placed["Ccas"], "below", "VSS")
    top.add(PLATE, Box(guard.x2 - 1.0, vss_bar.y1, vss_bar.x1 + 1.0, vss_bar.y2), "VSS")
    top.patch(Box(guard.x2 - 0.35, vss_bar.y1 + 0.6, guard.x2 + 0.35, vss_bar.y2 - 0.6), "metal1", PLATE, "VSS")

    # T: Ld's terminal along a bar over the plates of Cb, and Cb's strips to the VSS bar of Ccas
    _, tx, ty, tw = terminals[("Ld", "p2")]
    t_bar = plates_bar(top, placed["Cb"], "above", "T")
    top.add(TOP, Box(t_bar.x1, ty - BAR_WIDTH / 2, tx, ty + BAR_WIDTH / 2), "T")
    top.add(TOP_VIA, Box(t_bar.x1 + 0.3, t_bar.y1 + 0.3, t_bar.x2 - 0.3, t_bar.y2 - 0.3), "T")
    cb_vss = strips_bar(top, placed["Cb"], "below", "VSS")
    top.add(PLATE, Box(vss_bar.x2 - 1.0, vss_bar.y1, cb_vss.x1 + 1.0, vss_bar.y2), "VSS")
    # The tank's return: from the bars of Cb and Ccas down the right of the guard ring and under it
    # to the Ls ground terminal in TopMetal1, instead of round the ring's metal1.
    ret_x1 = guard.x2 + 2.0
    ret_y1 = max(guard.y1 - 2.5 - BAR_WIDTH, clear)
    top.add(PLATE, Box(ret_x1, ret_y1, ret_x1 + BAR_WIDTH, vss_bar.y2), "VSS")
    top.add(PLATE, Box(vx - vw / 2, ret_y1, ret_x1 + BAR_WIDTH, ret_y1 + BAR_WIDTH), "VSS")

    # OUT: up from the output bus on TopMetal2 and across to Ld's terminal, above Ccas and Cb
    out = exits["OUT"]
    _, ox_, oy_, ow = terminals[("Ld", "p1")]
    # left of the CG strap, which leaves the core at the height of the output bus
    out_x = min(out.x1 + (out.x2 - out.x1) * 0.7, cg.x1 - 0.5 - rules.spacing[TOP] - 2.0)
    # The bus is too narrow for a TopVia2 cut, so the patch stops at TopMetal1 and a full TopVia2 sits on it.
    top.patch(Box(out_x - 1.0, out.y1 + 0.3, out_x + 1.0, out.y2 - 0.3), "metal2", PLATE, "OUT")
    top.stack(out_x, out.center[1], PLATE, TOP, "OUT", size=2.0)
    out_y = max(oy_, cg_bar.y2 + 4.0, t_bar.y2 + 4.0)
    top.add(TOP, Box(out_x - 1.5, out.y1, out_x + 1.5, out_y + 1.5), "OUT")
    top.add(TOP, Box(out_x - 1.5, out_y - 1.5, ox_ + ow / 2 - 2.0, out_y + 1.5), "OUT")
    top.add(TOP, Box(ox_ - ow / 2 + 2.0, oy_, ox_ + ow / 2 - 2.0, max(oy_, out_y) + 1.5), "OUT")
    pins.append(Pin("OUT", out_x, out_y, 3.0, TOP))
    block(out_x, 3.0)

    # VB, VDD and VSS up from the core
    vb = exits["VB"]
    pins.append(Pin("VB", vb.center[0], vb.center[1], DROP_WIDTH, PLATE))
    block(vb.center[0], DROP_WIDTH)
    vdd = exits["VDD"]
    vdd_x = vdd.x1 + (vdd.x2 - vdd.x1) * 0.35
    top.patch(Box(vdd_x - 2.5, vdd.y1 + 0.2, vdd_x + 2.5, vdd.y2 - 0.2), "metal2", PLATE, "VDD")
    top.add(PLATE, Box(vdd_x - 3.0, vdd.y1 - 1.2, vdd_x + 3.0, vdd.y2 + 0.5), "VDD")
    top.add(TOP_VIA, Box(vdd_x - 2.4, vdd.y1 - 0.9, vdd_x + 2.4, vdd.y2 + 0.2), "VDD")
    top.add(TOP, Box(vdd_x - 3.0, vdd.y1 - 1.2, vdd_x + 3.0, vdd.y2 + 4.8), "VDD")
    top.label("VDD", TOP, Box(vdd_x - 2.0, vdd.y2 + 1.0, vdd_x + 2.0, vdd.y2 + 3.0), PORTS.index("VDD") + 1, "power")
    vss_x = guard.x1 + 12.0
    top.patch(Box(vss_x - 2.5, guard.y2 - 0.35, vss_x + 2.5, guard.y2 + 0.35), "metal1", PLATE, "VSS")
    pins.append(Pin("VSS", vss_x, guard.y2, DROP_WIDTH, PLATE))
    block(vss_x, 2.0)

    # channel over everything, the small passives above it
    # Only OUT is on TopMetal2 up here, so its strap may cross the channel.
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
        track = top.add(TRACK, Box(span_left, y1, span_right, y2), net)
        for pin in net_pins:
            drop(top, pin, track)
        label = Box(span_right - 8.0, y1, span_right, y2)
        if net in PORTS and net not in CORE_PORTS:
            top.label(net, TRACK, label, PORTS.index(net) + 1, use_of(net))

    # spiral substrate rings to VSS, and the RFIN stub
    join_rings(top, rings, guard, ls_ring, view)
    _, rx, ry, rw = terminals[("Lg", "p1")]
    # Routes leave a pad narrower than it, so that they stay clear of the spiral's own lead.
    stub = top.add(TOP, Box(rx - rw / 2 + 2.0, ry - rw / 2, rx + rw / 2 - 2.0, ry + rw / 2 + STUB_UM), "RFIN")
    top.label("RFIN", TOP, stub, PORTS.index("RFIN") + 1)

    # stand-in ports on the spiral terminals
    standin_index = len(PORTS) + 1
    for (name, terminal), (net, x, y, width) in terminals.items():
        if net == "RFIN":
            continue
        pad = Box.around(x, y, width)
        top.add(TOP, pad, net)
        if view == "standin" and net not in PORTS:
            top.label(net, TOP, pad, standin_index)
            standin_index += 1
        else:
            top.label(net, TOP, pad)

    layout = Layout(top, spirals, spiral_cells, origins, guard, core.well_ring)
    problems = shorts(top)
    if problems:
        raise ValueError("planned shapes of different nets are too close:\n" + "\n".join(problems[:20]))
    problems = small_vias(top)
    if problems:
        raise ValueError("planned vias too small for a cut:\n" + "\n".join(problems[:20]))
    return layout


def plates_bar(top: CellPlan, cap: PlacedCap, side: str, net: str) -> Box:
    """Joins the top plates of every column with a TopMetal1 bar past the array's edge."""
    return _bar(top, cap.plates, cap.bbox, side, net)


def strips_bar(top: CellPlan, cap: PlacedCap, side: str, net: str) -> Box:
    return _bar(top, cap.strips, cap.bbox, side, net)


def _bar(top: CellPlan, shapes: list[Box], bbox: Box, side: str, net: str) -> Box:
    if side == "above":
        bar = Box(shapes[0].x1, bbox.y2 + 2.0, shapes[-1].x2, bbox.y2 + 2.0 + BAR_WIDTH)
        for shape in shapes:
            top.add(PLATE, Box(shape.x1, shape.y2 - 0.5, shape.x2, bar.y2), net)
    else:
        bar = Box(shapes[0].x1, bbox.y1 - 2.0 - BAR_WIDTH, shapes[-1].x2, bbox.y1 - 2.0)
        for shape in shapes:
            top.add(PLATE, Box(shape.x1, bar.y1, shape.x2, shape.y1 + 0.5), net)
    return top.add(PLATE, bar, net)


def join_rings(top: CellPlan, rings: dict[str, Box], guard: Box, ls_ring: Box, view: str) -> None:
    """Metal1 bridges between the spirals' substrate rings and up to the core's guard ring.
    The stand-in view has no rings, so the bridges between them are left out there."""
    half = 0.3
    for left, right in (("Lg", "Ls"), ("Ls", "Ld")) if view != "standin" else ():
        a, b = rings[left], rings[right]
        low = max(a.y1, b.y1)
        for y in (low + 10.0, low + 30.0):
            top.add("metal1", Box(a.x2 - half, y - 1.0, b.x1 + half, y + 1.0), "VSS")
    for x in (max(ls_ring.x1 + 4.0, guard.x1 + 1.5), min(ls_ring.x2 - 4.0, guard.x2 - 1.5)):
        top.add("metal1", Box(x - 1.0, ls_ring.y2 - half, x + 1.0, guard.y1 + half), "VSS")


def drop(plan: CellPlan, pin: Pin, track: Box) -> None:
    """Vertical wire from a pin across its track, with the vias down to Metal5."""
    if pin.layer == TOP:
        width = max(pin.width, DROP_WIDTH)
        plan.add(TOP, Box(pin.x - width / 2, min(pin.y, track.y1), pin.x + width / 2,
                          max(pin.y, track.y2 + 0.3)), pin.net)
        plan.add(PLATE, Box(pin.x - width / 2, track.y1, pin.x + width / 2, track.y2), pin.net)
        via = Box(pin.x - width / 2 + 0.45, track.y1 + 0.45, pin.x + width / 2 - 0.45, track.y2 - 0.45)
        plan.add(TOP_VIA, via, pin.net)
        plan.add(TRACK_VIA, via, pin.net)
        return
    if pin.layer == TRACK:
        # only a pin just above the last track may join it in its own metal
        plan.add(TRACK, Box(pin.x - pin.width / 2, track.y1, pin.x + pin.width / 2, max(pin.y, track.y2)), pin.net)
        return
    width = max(pin.width, plan.kit_rules().value("topmetal1_width_um"))
    plan.add(PLATE, Box(pin.x - width / 2, min(pin.y, track.y1), pin.x + width / 2, max(pin.y, track.y2)), pin.net)
    plan.add(TRACK_VIA, Box(pin.x - width / 2 + 0.4, track.y1 + 0.4, pin.x + width / 2 - 0.4, track.y2 - 0.4), pin.net)


def place_passives(cells: dict, top: CellPlan, y: float, x: float,
                   blocked: list[tuple[float, float]]) -> list[Pin]:
    least = top.kit_rules().value("topmetal1_width_um")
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
                    pins.append(Pin(top_net, plate.center[0], plate.y1, max(least, plate.width - 1.0), PLATE))
                for strip in placed.strips:
                    pins.append(Pin(bottom_net, strip.center[0], strip.y1, max(least, strip.width), PLATE))
                if bottom_net == LAST_TRACK:
                    for bottom in placed.bottoms:
                        pins.append(Pin(bottom_net, bottom.center[0], bottom.y1, bottom.width, TRACK))
                cursor = placed.bbox.x2 if direction > 0 else placed.bbox.x1
            else:
                res = cells["res"][name]
                turned = devices.rotate90(res.bbox)
                left = free_spot(cursor, turned.width + 4.0, direction, blocked)
                cx = left - turned.x1 + 2.0 if direction > 0 else left - turned.x2 - 2.0
                cy = y + 2.0 - turned.y1
                top.instances.append(Instance(name, res.cell, cx, cy, "90"))
                for terminal, net in zip(res.terminals, RES_NETS[name]):
                    tx, ty = devices.rotate90(terminal).moved(cx, cy).center
                    top.stack(tx, ty, "metal1", PLATE, net)
                    pins.append(Pin(net, tx, ty, DROP_WIDTH, PLATE))
                cursor = cx + (turned.x2 + 2.0 if direction > 0 else turned.x1 - 2.0)
            cursor += direction * PART_GAP
    return pins
