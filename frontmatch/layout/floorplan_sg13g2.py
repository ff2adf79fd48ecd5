from .floorplan import Core, Placed, pad_bottom_contact
from .geometry import Box, CellPlan


class Sg13g2Core(Core):
    # The kit's generator contacts every finger at both ends, so each row device has a gate bar above
    # and below it. A bar passes over the dummy's tie at the row's end to reach a connector there.
    contacts = 2
    bar_height = 0.64
    connector_width = 0.5
    connector_gap = 0.4
    row_gap = 2.4
    segment_gap = 1.6
    rail_gap = 0.5
    source_via_inset = 0.1
    replica_offset = 1.0
    exit_side = 1.64
    exit_metal = "metal6"
    local = None
    replica_strips = {"MB1": ("VSS", "NB"), "MB2": ("NB", "VB")}
    strip_end_gap = (0.7, 1.0)

    def __init__(self, plan: CellPlan):
        super().__init__(plan)
        # a bar passes 20 nm further from a dummy's tie than the least space
        self.spacing = self.rules.spacing["metal1"] + 0.02
        self.contact_inset = self.rules.value("contact_diffusion_um")

    def wire_strip(self, sub: Placed, columns: list[Box], own: list[Box], side: str, net: str) -> Box:
        """The strip runs from the first to the last column of its net."""
        y1, y2 = sub.track(side)
        strip = self.plan.add("metal2", Box(own[0].x1 - 0.05, y1, own[-1].x2 + 0.05, y2), net)
        for column in own:
            self.plan.add("via1", Box(column.x1, y1 + 0.05, column.x2, y2 - 0.05), net)
        return strip

    def tie_dummy(self, sub: Placed, finger: int, net: str) -> dict[str, Box]:
        """Both gate contacts of the dummy are joined to the column on its outer side. Returns the
        ties by side."""
        columns = sub.columns()
        column = columns[0] if finger == 0 else columns[-1]
        ties = {}
        for side, pad in self.finger_pads(sub)[finger].items():
            x1, x2 = min(column.x1, pad.x1), max(column.x2, pad.x2)
            if side == "top":
                self.plan.add("metal1", Box(column.x1, column.y2 - 0.1, column.x2, pad.y2), net)
            else:
                self.plan.add("metal1", Box(column.x1, pad.y1, column.x2, column.y1 + 0.1), net)
            ties[side] = self.plan.add("metal1", Box(x1, pad.y1, x2, pad.y2), net)
        return ties

    def tie_drop(self, ties: dict[str, Box]) -> Box:
        bottom = ties["bottom"]
        return Box(bottom.x1, bottom.y1, bottom.x1 + 0.3, bottom.y2)

    def gate_bars(self, sub: Placed, dummies: set[int], net: str, reach: dict[str, list[float]]) -> dict[str, Box]:
        """Where `reach` gives an x for a side, the bar goes on out to it, above (below) the
        dummies' ties."""
        pads = self.finger_pads(sub)
        bars = {}
        for side in ("top", "bottom"):
            real = [p[side] for i, p in enumerate(pads) if i not in dummies]
            x1, x2 = min(p.x1 for p in real), max(p.x2 for p in real)
            if side == "top":
                y1 = min(p.y1 for p in real)
                bar = self.plan.add("metal1", Box(x1, y1, x2, y1 + self.bar_height), net)
                over = (max(p.y2 for p in real) + self.spacing, bar.y2)
            else:
                y2 = max(p.y2 for p in real)
                bar = self.plan.add("metal1", Box(x1, y2 - self.bar_height, x2, y2), net)
                over = (bar.y1, min(p.y1 for p in real) - self.spacing)
            for x in reach.get(side, ()):
                self.plan.add("metal1", Box(min(x, x1), over[0], max(x, x2), over[1]), net)
            bars[side] = bar
        return bars

    def connector(self, x: float, bars: dict[str, Box], net: str) -> Box:
        """A metal1 connector at x from the bottom bar to the top bar."""
        return self.plan.add("metal1", Box(x, bars["bottom"].y1, x + self.connector_width, bars["top"].y2), net)

    def nmos_row(self, row: dict[str, Placed], names: tuple[str, str, str], fingers: int, nets: tuple[str, str],
                 replica_nets: list[str], replica_strips: tuple[str | None, str | None], gate: str) -> dict:
        """The row's gate bars go out to connectors at its two ends along with the strips."""
        wired = super().nmos_row(row, names, fingers, nets, replica_nets, replica_strips, gate)
        first, second, _ = names
        left = row[first].bbox.x1 - self.connector_gap - self.connector_width
        right = row[second].bbox.x2 + self.connector_gap
        dummies = {name: {0, len(row[name].columns()) - 2} for name in (first, second)}
        end = right + self.connector_width
        bars = {first: self.gate_bars(row[first], dummies[first], gate, {"top": [left], "bottom": [left]}),
                second: self.gate_bars(row[second], dummies[second], gate, {"top": [end], "bottom": [end]})}
        self.connector(left, bars[first], gate)
        self.connector(right, bars[second], gate)
        return wired | {"bars": bars, "left": left, "right": right}

    def well_span(self, first: Placed, last: Placed, left: float, right: float) -> tuple[float, float]:
        """The connectors at the row's ends sit inside the well."""
        return min(first.bbox.x1, left), max(last.bbox.x2, right)

    def pmos_reach(self, part: Placed, at_left: bool, at_right: bool, left: float, right: float) -> dict:
        reach = {}
        if at_left:
            reach = {"top": [left], "bottom": [left]}
        if at_right:
            reach = {side: reach.get(side, []) + [right] for side in ("top", "bottom")}
        return reach

    def join_bars(self, bars: dict[str, Box], left: float, right: float, net: str) -> None:
        for x in (left, right - self.connector_width):
            self.connector(x, bars, net)

    def g1_exit(self, row: dict[str, Placed], wired: dict) -> Box:
        """A metal3 rail over the bottom bars, on both connectors, with a via array to TopMetal1 at
        its left end."""
        plan = self.plan
        bottom = wired["bars"]["M1a"]["bottom"]
        rail_y = bottom.center[1]
        g1_rail = plan.add("metal3", Box(wired["left"] - 3.6, bottom.y1, wired["right"] + self.connector_width,
                                         bottom.y2), "G1")
        for x in (wired["left"], wired["right"]):
            plan.stack(x + self.connector_width / 2, rail_y, "metal1", "metal3", "G1")
        # The gate exit is a via array, since single cuts put several ohms in series with M1's gate.
        g1_exit = Box(g1_rail.x1, g1_rail.y1 - 1.4, g1_rail.x1 + 2.4, g1_rail.y2)
        plan.patch(g1_exit.grown(-0.55), "metal3", "metal6", "G1")
        plan.add("metal3", g1_exit, "G1")
        return g1_exit

    def cg_exit(self, row: dict[str, Placed], wired: dict, rail_y: tuple[float, float]) -> Box:
        """The rail above row 2, to the connectors and the replica cascode's gate, exit at the right."""
        plan = self.plan
        top = wired["bars"]["M2a"]["top"]
        cg_rail = plan.add("metal3", Box(wired["left"], rail_y[0], wired["right"] + self.connector_width + 3.0,
                                         rail_y[1]), "CG")
        rail_y = cg_rail.center[1]
        for x in (wired["left"], wired["right"]):
            plan.add("metal1", Box(x, top.y2 - 0.1, x + self.connector_width, cg_rail.y2), "CG")
            plan.stack(x + self.connector_width / 2, rail_y, "metal1", "metal3", "CG")
        pads = self.finger_pads(row["MB2"])[1]
        plan.add("metal1", Box(pads["top"].x1, pads["top"].y1, pads["top"].x2, cg_rail.y2), "CG")
        plan.stack(pads["top"].center[0], rail_y, "metal1", "metal3", "CG")
        pad_bottom_contact(plan, pads, "metal1", "CG")
        cg_x = cg_rail.x2 - 1.2
        cg_exit = Box.around(cg_x, rail_y, 2.4)
        plan.add("metal3", cg_exit, "CG")
        plan.patch(cg_exit.grown(-0.55), "metal3", "metal6", "CG")
        return cg_exit

    def g3_exit(self, bars: dict[str, Box], left: float, right: float, well_top: float) -> Box:
        """Beside the top of the left connector, up to the top metal inside the well."""
        g3_x, g3_y = left - 1.0, bars["top"].center[1]
        self.plan.add("metal1", Box(g3_x - 0.45, g3_y - 0.3, left + self.connector_width, g3_y + 0.3), "G3")
        self.plan.patch(Box.around(g3_x, g3_y, 0.7), "metal1", "metal6", "G3")
        return Box.around(g3_x, g3_y, 1.64)

    def via_row(self, via: str, box: Box, net: str) -> None:
        self.plan.add(via, box.grown(-0.1), net)

