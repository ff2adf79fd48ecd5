from abc import ABC, abstractmethod
from dataclasses import dataclass

from .. import kit as kits
from . import devices, floorplan
from .floorplan import CAP_NETS, PORTS, RES_NETS, STANDIN_PORTS
from .geometry import Box, CellPlan, Instance, Rules, shorts
from .spiral import SpiralCell, draw

PAD_GAP = 4.0
PART_GAP = 6.0
BAR_WIDTH = 3.0
SIGNAL_TRACK = 2.0
WIDE_TRACK = 4.0
WIDE_NETS = {"VDD", "VSS", "OUT", "CG", "RFOUT"}
# The output port's track is the last one, next to the passives row, so that Co's bottom plate
# joins it on the track metal across its width, with no other track in between.
LAST_TRACK = "RFOUT"
ROUTE_CLEARANCE = 3.0
STUB_UM = 20.0
# side of the plate pad under a top-metal via
PAD_SIDE = 2.0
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
    """Plans the top cell on the design's kit. `view` is "drawn" (spirals drawn) or "standin"
    (spirals left out, their terminals labelled as ports)."""
    kit = kit or kits.load(design["kit"])
    return planner(kit).build(design, cells, view)


def planner(kit: dict) -> "Assembly":
    """The kit's plan of the top cell."""
    from . import assembly_sg13g2, assembly_sky130

    kinds = {"sky130": assembly_sky130.Sky130Assembly, "sg13g2": assembly_sg13g2.Sg13g2Assembly}
    if kit["name"] not in kinds:
        raise ValueError(f"no layout plan for kit {kit['name']} (kits with one: {', '.join(kinds)})")
    return kinds[kit["name"]](kit)


class Assembly(ABC):
    """The top cell on either kit: the core, the spirals round it, the MIM arrays beside it, a
    channel of tracks over everything and the small passives above the channel. A kit's subclass
    names the metal of each role and sets the widths and clearances that its rules need."""

    core: type[floorplan.Core]
    # metals and vias by role: the channel's tracks, the MIM plates and their straps, and the
    # spirals and RF straps on top
    track_metal: str
    plate_metal: str
    top_metal: str
    track_via: str
    top_via: str
    top_via_side: float
    track_spacing: float
    # bars past a MIM array's edge
    bar_gap: float
    # drops from the parts down to their tracks, and the via insets (x, y) of each kind
    drop_width: float
    vb_drop_width: float
    res_drop_width: float
    # least width of a plate pin, and of a MIM strip's pin (0 keeps the strip's own width)
    least_plate: float
    least_strip_pin: float
    top_drop_inset: tuple[float, float]
    plate_drop_inset: tuple[float, float]
    # placement of the parts and resistors
    ccas_lift: float
    cex_gap: float
    g3_drop: float
    res_margin: float
    # straps and their clearances
    source_inset: float
    cex_strap: tuple[float, float]
    ground_landing: tuple[float, float]
    ground_clearance: float
    ground_strap_top: float
    ground_via_lift: float
    ring_landing: float
    vss_bar_inset: float
    return_clearance: tuple[float, float]
    cg_via_width: float
    out_patch_half: float
    out_patch_metal: str
    out_strap_inset: float
    vdd_overlap: float
    vdd_label_lift: float
    stub_covers_pad: bool

    def __init__(self, kit: dict):
        self.kit = kit
        self.rules = Rules.of(kit)

    @abstractmethod
    def spiral_keepout(self) -> float:
        """Keep-out round each spiral, from its outer edge to its substrate ring."""

    @abstractmethod
    def spiral_layers(self) -> dict:
        """The kit's layers of a spiral cell, for spiral.draw."""

    def build(self, design: dict, cells: dict, view: str) -> Layout:
        kit, rules = self.kit, self.rules
        track_metal, plate_metal, top_metal = self.track_metal, self.plate_metal, self.top_metal
        metal1, metal2, metal3 = rules.metals[:3]
        top = CellPlan(design["cell"], rules=rules)
        fingers = {name: int(design["mos"][name]["fingers"]) for name in ("M1", "M2", "M3")}
        core = self.core(top).draw(cells["mos"], fingers)
        exits = core.exits
        guard = core.guard_ring
        spirals = floorplan.spirals_from(design, kit, self.spiral_keepout())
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
        placed["Ccas"] = place_cap(top, "Ccas", ccas, guard.x2 + PART_GAP, cg_y + BAR_WIDTH + self.ccas_lift)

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
                spiral_cells[name] = draw(spiral, self.spiral_layers())
                top.instances.append(Instance(name, spiral.cell, ox, oy, spiral.orient))
            for terminal, net in zip(("p1", "p2"), STANDIN_PORTS[name]):
                tx, ty = spiral.placed(*spiral.terminals[terminal])
                terminals[(name, terminal)] = (net, ox + tx, oy + ty, spiral.width)
        rings = {name: Box.around(*origins[name], 2 * s.ring_half) for name, s in spirals.items()}

        # S: the source bar straight down onto the Ls terminal
        s_bar = exits["S"]
        _, sx, sy, sw = terminals[("Ls", "p1")]
        inset = self.source_inset
        top.patch(Box(sx - sw / 2 + inset, s_bar.y1 + 0.1, sx + sw / 2 - inset, s_bar.y2 - 0.1),
                  metal3, plate_metal, "S")
        top.add(plate_metal, Box(sx - sw / 2, sy, sx + sw / 2, s_bar.y2), "S")
        top.add(top_metal, Box(sx - sw / 2, sy - sw / 2, sx + sw / 2, guard.y1 - 1.0), "S")
        top.add(self.top_via, Box(sx - sw / 2 + 0.6, sy - sw / 2 + 0.6, sx + sw / 2 - 0.6, guard.y1 - 1.6), "S")

        # VSS: the Ls ground terminal up into the guard ring, multi-cut
        _, vx, vy, vw = terminals[("Ls", "p2")]
        top.add(top_metal, Box(vx - vw / 2, vy - vw / 2, vx + vw / 2, guard.y1 + 0.3), "VSS")
        inset, half = self.ground_landing
        top.patch(Box(vx - vw / 2 + inset, guard.y1 - half, vx + vw / 2 - inset, guard.y1 + half),
                  metal1, plate_metal, "VSS")
        # The plate strap keeps clear of the spiral's own underpass, which ends at the pad.
        clear = vy + vw / 2 + self.ground_clearance
        top.add(plate_metal, Box(vx - vw / 2, clear, vx + vw / 2, guard.y1 + self.ground_strap_top), "VSS")
        top.label("VSS", top_metal, Box(vx - 2.0, guard.y1 - 2.0, vx + 2.0, guard.y1), PORTS.index("VSS") + 1, "ground")
        top.add(self.top_via, Box(vx - vw / 2 + 0.6, clear + self.ground_via_lift, vx + vw / 2 - 0.6, guard.y1 - 1.8),
                "VSS")

        # Cex between the G1 exit and the S terminal
        cex = caps["Cex"]
        cex_x2 = sx - sw / 2 - self.cex_gap
        placed["Cex"] = place_cap(top, "Cex", cex, cex_x2 - cex.bbox.width, guard.y1 - 4.0 - cex.bbox.height - 4.0)

        # G: Lg's terminal into a bus down the left of C1 and C3
        _, gx, gy, gw = terminals[("Lg", "p2")]
        bus_x2 = placed["C1"].bbox.x1 + 0.6
        bus = Box(bus_x2 - BAR_WIDTH - 0.6, placed["C3"].bbox.y1, bus_x2, max(gy + gw / 2, placed["C1"].bbox.y2))
        top.add(plate_metal, bus, "G")
        top.add(top_metal, Box(bus.x1, bus.y1, bus.x2 - 0.6, bus.y2), "G")
        top.add(self.top_via, Box(bus.x1 + 0.3, bus.y1 + 0.3, bus.x2 - 0.9, bus.y2 - 0.3), "G")
        top.add(top_metal, Box(gx, gy - gw / 2 + 2.0, bus.x2 - 0.6, gy + gw / 2 - 2.0), "G")
        for name in ("C1", "C3"):
            for strip in placed[name].strips:
                top.add(plate_metal, Box(bus.x2 - 0.1, strip.y1, strip.x2, strip.y2), "G")

        # G1: C1's plate, from its lower end, to the core, and Cex's plate below it
        g1 = exits["G1"]
        plate = placed["C1"].plates[0]
        g1_strap = top.add(plate_metal, Box(plate.x1, g1.y1 - 0.5, g1.x2, g1.y2 + 0.5), "G1")
        top.add(plate_metal, Box(plate.x1, g1_strap.y1, plate.x2, plate.y1 + 0.5), "G1")
        top.label("G1", plate_metal, Box(plate.x2 - 1.0, g1_strap.y1, plate.x2, g1_strap.y2))
        cex_plate = placed["Cex"].plates[0]
        top.add(plate_metal, Box(cex_plate.x1, cex_plate.y2 - 0.5, cex_plate.x2, g1_strap.y2), "G1")
        g1_drop_x = c1_x2 + 2.5
        pins.append(Pin("G1", g1_drop_x, g1_strap.center[1], self.drop_width, plate_metal))
        block(g1_drop_x, self.drop_width)

        # S side of Cex to the S terminal's strap
        cex_strip = placed["Cex"].strips[0]
        below, overlap = self.cex_strap
        top.add(plate_metal, Box(cex_strip.x1, cex_strip.y1 - below, cex_strip.x2, cex_strip.y2), "S")
        # The strap to S overlaps the S terminal's strap, so that no notch is left between the two.
        top.add(plate_metal, Box(cex_strip.x1, cex_strip.y1 - below, sx, max(cex_strip.y1 - overlap, sy + 0.5)), "S")

        # G3: C3's plate, from its lower end, round to the core's left stack on the top metal
        g3 = exits["G3"]
        c3_plate = placed["C3"].plates[0]
        tab = top.add(plate_metal, Box(c3_plate.x1, c3_plate.y1 - 4.0, c3_plate.x2 + 4.0, c3_plate.y1 + 0.5), "G3")
        g3_x = c3_plate.x2 + 2.0
        g3_y = tab.y1 + 1.5
        half = PAD_SIDE / 2
        top.add(self.top_via, Box.around(g3_x, g3_y, self.top_via_side), "G3")
        top.add(top_metal, Box(g3_x - half, g3_y - half, g3_x + half, g3.center[1] + half), "G3")
        top.add(top_metal, Box(g3_x - half, g3.center[1] - half, g3.center[0] + half, g3.center[1] + half), "G3")
        top.stack(*g3.center, plate_metal, top_metal, "G3", size=self.top_via_side)
        top.label("G3", top_metal, Box(g3_x - half, g3_y - half, g3_x + half, g3_y + half))
        g3_drop_x = c1_x2 + self.g3_drop
        top.add(plate_metal, Box.around(g3_drop_x, g3.center[1], PAD_SIDE), "G3")
        top.add(self.top_via, Box.around(g3_drop_x, g3.center[1], self.top_via_side), "G3")
        pins.append(Pin("G3", g3_drop_x, g3.center[1], self.drop_width, plate_metal))
        block(g3_drop_x, PAD_SIDE)

        # CG: the core's exit across to the plates of Ccas on the top metal, joined by a bar above them
        cg = exits["CG"]
        cg_bar = self.bar(top, placed["Ccas"].plates, placed["Ccas"].bbox, "above", "CG")
        cg_x = placed["Ccas"].plates[0].center[0]
        top.stack(*cg.center, plate_metal, top_metal, "CG", size=self.top_via_side)
        top.add(top_metal, Box(cg.x1 - 0.5, cg.center[1] - 1.5, cg_x + 1.5, cg.center[1] + 1.5), "CG")
        top.add(top_metal, Box(cg_x - 1.5, cg.center[1] - 1.5, cg_x + 1.5, cg_bar.y2), "CG")
        half = self.cg_via_width / 2
        top.add(self.top_via, Box(cg_x - half, cg_bar.y1 + 0.3, cg_x + half, cg_bar.y2 - 0.3), "CG")
        top.label("CG", plate_metal, Box(cg_bar.x2 - 2.0, cg_bar.y1, cg_bar.x2, cg_bar.y2))
        pins.append(Pin("CG", cg_bar.x2 - 4.0, cg_bar.center[1], self.drop_width, plate_metal))
        block(cg_bar.x2 - 4.0, self.drop_width)

        # VSS: Ccas's strips below it, to the guard ring
        vss_bar = self.bar(top, placed["Ccas"].strips, placed["Ccas"].bbox, "below", "VSS")
        top.add(plate_metal, Box(guard.x2 - 1.0, vss_bar.y1, vss_bar.x1 + 1.0, vss_bar.y2), "VSS")
        half, inset = self.ring_landing, self.vss_bar_inset
        top.patch(Box(guard.x2 - half, vss_bar.y1 + inset, guard.x2 + half, vss_bar.y2 - inset),
                  metal1, plate_metal, "VSS")

        # T: Ld's terminal along a bar over the plates of Cb, and Cb's strips to the VSS bar of Ccas
        _, tx, ty, tw = terminals[("Ld", "p2")]
        t_bar = self.bar(top, placed["Cb"].plates, placed["Cb"].bbox, "above", "T")
        top.add(top_metal, Box(t_bar.x1, ty - BAR_WIDTH / 2, tx, ty + BAR_WIDTH / 2), "T")
        top.add(self.top_via, Box(t_bar.x1 + 0.3, t_bar.y1 + 0.3, t_bar.x2 - 0.3, t_bar.y2 - 0.3), "T")
        cb_vss = self.bar(top, placed["Cb"].strips, placed["Cb"].bbox, "below", "VSS")
        top.add(plate_metal, Box(vss_bar.x2 - 1.0, vss_bar.y1, cb_vss.x1 + 1.0, vss_bar.y2), "VSS")
        # The tank's return: from the bars of Cb and Ccas down the right of the guard ring and under it
        # to the Ls ground terminal on the plate metal, instead of round the ring's metal1.
        aside, below = self.return_clearance
        ret_x1 = guard.x2 + aside
        ret_y1 = max(guard.y1 - below - BAR_WIDTH, clear)
        top.add(plate_metal, Box(ret_x1, ret_y1, ret_x1 + BAR_WIDTH, vss_bar.y2), "VSS")
        top.add(plate_metal, Box(vx - vw / 2, ret_y1, ret_x1 + BAR_WIDTH, ret_y1 + BAR_WIDTH), "VSS")

        # OUT: up from the output bus on the top metal and across to Ld's terminal, above Ccas and Cb
        out = exits["OUT"]
        _, ox_, oy_, ow = terminals[("Ld", "p1")]
        # left of the CG strap, which leaves the core at the height of the output bus
        out_x = min(out.x1 + (out.x2 - out.x1) * 0.7, cg.x1 - 0.5 - rules.spacing[top_metal] - 2.0)
        half = self.out_patch_half
        top.patch(Box(out_x - half, out.y1 + 0.3, out_x + half, out.y2 - 0.3), metal2, self.out_patch_metal, "OUT")
        if self.out_patch_metal != top_metal:
            top.stack(out_x, out.center[1], self.out_patch_metal, top_metal, "OUT", size=self.top_via_side)
        out_y = max(oy_, cg_bar.y2 + 4.0, t_bar.y2 + 4.0)
        top.add(top_metal, Box(out_x - 1.5, out.y1, out_x + 1.5, out_y + 1.5), "OUT")
        top.add(top_metal, Box(out_x - 1.5, out_y - 1.5, ox_ + ow / 2 - self.out_strap_inset, out_y + 1.5), "OUT")
        top.add(top_metal, Box(ox_ - ow / 2 + 2.0, oy_, ox_ + ow / 2 - 2.0, max(oy_, out_y) + 1.5), "OUT")
        pins.append(Pin("OUT", out_x, out_y, 3.0, top_metal))
        block(out_x, 3.0)

        # VB, VDD and VSS up from the core
        vb = exits["VB"]
        pins.append(Pin("VB", vb.center[0], vb.center[1], self.vb_drop_width, plate_metal))
        block(vb.center[0], self.vb_drop_width)
        vdd = exits["VDD"]
        vdd_x = vdd.x1 + (vdd.x2 - vdd.x1) * 0.35
        top.patch(Box(vdd_x - 2.5, vdd.y1 + 0.2, vdd_x + 2.5, vdd.y2 - 0.2), metal2, plate_metal, "VDD")
        vdd_top = vdd.y2 + self.vdd_overlap
        top.add(plate_metal, Box(vdd_x - 3.0, vdd.y1 - 1.2, vdd_x + 3.0, vdd_top), "VDD")
        top.add(self.top_via, Box(vdd_x - 2.4, vdd.y1 - 0.9, vdd_x + 2.4, vdd_top - 0.3), "VDD")
        top.add(top_metal, Box(vdd_x - 3.0, vdd.y1 - 1.2, vdd_x + 3.0, vdd.y2 + 4.8), "VDD")
        label_y = vdd.y2 + self.vdd_label_lift
        top.label("VDD", top_metal, Box(vdd_x - 2.0, label_y, vdd_x + 2.0, label_y + 2.0),
                  PORTS.index("VDD") + 1, "power")
        vss_x = guard.x1 + 12.0
        half = self.ring_landing
        top.patch(Box(vss_x - 2.5, guard.y2 - half, vss_x + 2.5, guard.y2 + half), metal1, plate_metal, "VSS")
        pins.append(Pin("VSS", vss_x, guard.y2, PAD_SIDE, plate_metal))
        block(vss_x, PAD_SIDE)

        # channel over everything, the small passives above it
        # Only OUT is on the top metal up here, so its strap may cross the channel.
        lowest = max(placed["C1"].bbox.y2, cg_bar.y2, guard.y2, t_bar.y2) + 6.0
        nets = sorted({p.net for p in pins} | {"IBIAS", "RFOUT"}
                      | {n for name in TOP_LEFT + TOP_RIGHT for n in parts_nets(name)},
                      key=lambda n: (n == LAST_TRACK, n))
        track_y = {}
        y = lowest
        for net in nets:
            width = WIDE_TRACK if net in WIDE_NETS else SIGNAL_TRACK
            track_y[net] = (y, y + width)
            y += width + self.track_spacing
        pins += self.place_passives(cells, top, y + PART_GAP, s_x, blocked)

        for net in nets:
            net_pins = [p for p in pins if p.net == net]
            y1, y2 = track_y[net]
            span_left = min((p.x - p.width / 2 for p in net_pins), default=0.0) - 2.0
            span_right = max((p.x + p.width / 2 for p in net_pins), default=0.0) + 2.0
            if net in PORTS and net not in CORE_PORTS:
                span_right = max(span_right, span_left + 30.0)
            track = top.add(track_metal, Box(span_left, y1, span_right, y2), net)
            for pin in net_pins:
                self.drop(top, pin, track)
            label = Box(span_right - 8.0, y1, span_right, y2)
            if net in PORTS and net not in CORE_PORTS:
                top.label(net, track_metal, label, PORTS.index(net) + 1, use_of(net))

        # spiral substrate rings to VSS, and the RFIN stub
        join_rings(top, rings, guard, ls_ring, view, metal1)
        _, rx, ry, rw = terminals[("Lg", "p1")]
        # Routes leave a pad narrower than it, so that they stay clear of the spiral's own lead.
        stub_y = ry - rw / 2 if self.stub_covers_pad else ry
        stub = top.add(top_metal, Box(rx - rw / 2 + 2.0, stub_y, rx + rw / 2 - 2.0, ry + rw / 2 + STUB_UM), "RFIN")
        top.label("RFIN", top_metal, stub, PORTS.index("RFIN") + 1)

        # stand-in ports on the spiral terminals
        standin_index = len(PORTS) + 1
        for (name, terminal), (net, x, y, width) in terminals.items():
            if net == "RFIN":
                continue
            pad = Box.around(x, y, width)
            top.add(top_metal, pad, net)
            if view == "standin" and net not in PORTS:
                top.label(net, top_metal, pad, standin_index)
                standin_index += 1
            else:
                top.label(net, top_metal, pad)

        layout = Layout(top, spirals, spiral_cells, origins, guard, core.well_ring)
        problems = shorts(top)
        if problems:
            raise ValueError("planned shapes of different nets are too close:\n" + "\n".join(problems[:20]))
        return layout

    def bar(self, top: CellPlan, shapes: list[Box], bbox: Box, side: str, net: str) -> Box:
        """Joins the top plates (or bottom-plate strips) of every column of a MIM array with a bar
        on the plate metal past the array's edge."""
        plate_metal, gap = self.plate_metal, self.bar_gap
        if side == "above":
            bar = Box(shapes[0].x1, bbox.y2 + gap, shapes[-1].x2, bbox.y2 + gap + BAR_WIDTH)
            for shape in shapes:
                top.add(plate_metal, Box(shape.x1, shape.y2 - 0.5, shape.x2, bar.y2), net)
        else:
            bar = Box(shapes[0].x1, bbox.y1 - gap - BAR_WIDTH, shapes[-1].x2, bbox.y1 - gap)
            for shape in shapes:
                top.add(plate_metal, Box(shape.x1, bar.y1, shape.x2, shape.y1 + 0.5), net)
        return top.add(plate_metal, bar, net)

    def drop(self, plan: CellPlan, pin: Pin, track: Box) -> None:
        """Vertical wire from a pin across its track, with the vias down to the track metal."""
        if pin.layer == self.top_metal:
            width = max(pin.width, PAD_SIDE)
            inset_x, inset_y = self.top_drop_inset
            plan.add(self.top_metal, Box(pin.x - width / 2, min(pin.y, track.y1), pin.x + width / 2,
                                         max(pin.y, track.y2 + 0.3)), pin.net)
            plan.add(self.plate_metal, Box(pin.x - width / 2, track.y1, pin.x + width / 2, track.y2), pin.net)
            via = Box(pin.x - width / 2 + inset_x, track.y1 + inset_y, pin.x + width / 2 - inset_x, track.y2 - inset_y)
            plan.add(self.top_via, via, pin.net)
            plan.add(self.track_via, via, pin.net)
            return
        if pin.layer == self.track_metal:
            # only a pin just above the last track may join it in its own metal
            plan.add(self.track_metal, Box(pin.x - pin.width / 2, track.y1, pin.x + pin.width / 2,
                                           max(pin.y, track.y2)), pin.net)
            return
        width = max(pin.width, self.least_plate)
        inset_x, inset_y = self.plate_drop_inset
        plan.add(self.plate_metal, Box(pin.x - width / 2, min(pin.y, track.y1), pin.x + width / 2,
                                       max(pin.y, track.y2)), pin.net)
        plan.add(self.track_via, Box(pin.x - width / 2 + inset_x, track.y1 + inset_y, pin.x + width / 2 - inset_x,
                                     track.y2 - inset_y), pin.net)

    def place_passives(self, cells: dict, top: CellPlan, y: float, x: float,
                       blocked: list[tuple[float, float]]) -> list[Pin]:
        margin = self.res_margin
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
                        pins.append(Pin(top_net, plate.center[0], plate.y1, max(self.least_plate, plate.width - 1.0),
                                        self.plate_metal))
                    for strip in placed.strips:
                        pins.append(Pin(bottom_net, strip.center[0], strip.y1, max(self.least_strip_pin, strip.width),
                                        self.plate_metal))
                    if bottom_net == LAST_TRACK:
                        for bottom in placed.bottoms:
                            pins.append(Pin(bottom_net, bottom.center[0], bottom.y1, bottom.width, self.track_metal))
                    cursor = placed.bbox.x2 if direction > 0 else placed.bbox.x1
                else:
                    res = cells["res"][name]
                    turned = devices.rotate90(res.bbox)
                    left = free_spot(cursor, turned.width + 2 * margin, direction, blocked)
                    cx = left - turned.x1 + margin if direction > 0 else left - turned.x2 - margin
                    cy = y + 2.0 - turned.y1
                    top.instances.append(Instance(name, res.cell, cx, cy, "90"))
                    for terminal, net in zip(res.terminals, RES_NETS[name]):
                        tx, ty = devices.rotate90(terminal).moved(cx, cy).center
                        top.stack(tx, ty, self.rules.metals[0], self.plate_metal, net)
                        pins.append(Pin(net, tx, ty, self.res_drop_width, self.plate_metal))
                    cursor = cx + (turned.x2 + margin if direction > 0 else turned.x1 - margin)
                cursor += direction * PART_GAP
        return pins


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


def join_rings(top: CellPlan, rings: dict[str, Box], guard: Box, ls_ring: Box, view: str, metal1: str) -> None:
    """Metal1 bridges between the spirals' substrate rings and up to the core's guard ring.
    The stand-in view has no rings, so the bridges between them are left out there."""
    half = 0.3
    for left, right in (("Lg", "Ls"), ("Ls", "Ld")) if view != "standin" else ():
        a, b = rings[left], rings[right]
        low = max(a.y1, b.y1)
        for y in (low + 10.0, low + 30.0):
            top.add(metal1, Box(a.x2 - half, y - 1.0, b.x1 + half, y + 1.0), "VSS")
    for x in (max(ls_ring.x1 + 4.0, guard.x1 + 1.5), min(ls_ring.x2 - 4.0, guard.x2 - 1.5)):
        top.add(metal1, Box(x - 1.0, ls_ring.y2 - half, x + 1.0, guard.y1 + half), "VSS")


def use_of(net: str) -> str:
    return {"VDD": "power", "VSS": "ground"}.get(net, "signal")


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
