from .floorplan import Core, Placed
from .geometry import Box

VIA_INSETS = {"via1": 0.09, "via2": 0.1, "via3": 0.1, "mcon": 0.06}


def free_side(name: str, pads: list[dict[str, Box]], side: str) -> str:
    """The end of the row device ('left' or 'right') with no dummy contact on the given side."""
    if side not in pads[0]:
        return "left"
    if side not in pads[-1]:
        return "right"
    raise ValueError(f"{name}: both dummies are contacted on the {side}")


def dummies_of(sub: Placed) -> set[int]:
    return {0, len(sub.columns()) - 2}


class Sky130Core(Core):
    # The kit's generator contacts each finger once, on top and at the bottom in turn, so each side
    # of a row device has a gate bar over every other finger.
    contacts = 1
    bar_height = 0.44
    connector_width = 0.8
    connector_gap = 0.5
    row_gap = 2.0
    segment_gap = 1.4
    rail_gap = 0.4
    source_via_inset = 0.05
    replica_offset = 0.9
    exit_side = 1.0
    exit_metal = "m4"
    local = ("li", "mcon")
    contact_inset = 0.0
    replica_strips = {"MB1": (None, "NB"), "MB2": ("NB", None)}
    strip_end_gap = None

    def wire_strip(self, sub: Placed, columns: list[Box], own: list[Box], side: str, net: str) -> Box:
        """The strip runs over every column of the device."""
        y1, y2 = sub.track(side)
        strip = self.plan.add("m2", Box(columns[0].x1 - 0.05, y1, columns[-1].x2 + 0.05, y2), net)
        for column in own:
            xc = column.center[0]
            # The column is narrower than the via, so metal1 is widened past both via ends.
            self.plan.add("m1", Box(xc - 0.13, y1 - 0.05, xc + 0.13, y2 + 0.05), net)
            self.plan.add("via1", Box(xc - 0.13, y1 + 0.05, xc + 0.13, y2 - 0.05), net)
        return strip

    def tie_dummy(self, sub: Placed, finger: int, net: str) -> Box:
        """The dummy's one gate contact is joined to the two columns beside it."""
        (side, pad), = self.finger_pads(sub)[finger].items()
        columns = sub.columns()
        left, right = columns[finger], columns[finger + 1]
        if side == "bottom":
            box = Box(left.x1, pad.y1, right.x2, left.y1 + 0.1)
        else:
            box = Box(left.x1, left.y2 - 0.1, right.x2, pad.y2)
        return self.plan.add("m1", box, net)

    def tie_drop(self, ties: Box) -> Box:
        return ties

    def gate_bars(self, sub: Placed, dummies: set[int], net: str, reach: dict[str, float]) -> dict[str, Box]:
        """A side with no real contact has no bar. `reach` gives the x a side's bar is drawn out to."""
        bars = {}
        for side in ("top", "bottom"):
            pads = [p[side] for i, p in enumerate(self.finger_pads(sub)) if side in p and i not in dummies]
            if not pads:
                continue
            x1, x2 = min(p.x1 for p in pads), max(p.x2 for p in pads)
            if side in reach:
                x1, x2 = min(x1, reach[side]), max(x2, reach[side])
            if side == "top":
                y1 = min(p.y1 for p in pads)
                box = Box(x1, y1, x2, y1 + self.bar_height)
            else:
                y2 = max(p.y2 for p in pads)
                box = Box(x1, y2 - self.bar_height, x2, y2)
            bars[side] = self.plan.add("m1", box, net)
        return bars

    def well_span(self, first: Placed, last: Placed, left: float, right: float) -> tuple[float, float]:
        return first.bbox.x1, last.bbox.x2

    def pmos_reach(self, part: Placed, at_left: bool, at_right: bool, left: float, right: float) -> dict:
        """The first segment's top bar runs out to the left end of the row, the last one's bottom
        bar to the right end, past the end dummies' contacts on the other side."""
        pads = self.finger_pads(part)
        if at_left and "bottom" not in pads[0] or at_right and "top" not in pads[-1]:
            raise ValueError("M3: the end dummies must be contacted at the bottom on the left and on top on the right")
        return ({"top": left} if at_left else {}) | ({"bottom": right} if at_right else {})

    def join_bars(self, bars: dict[str, Box], left: float, right: float, net: str) -> None:
        """Nothing here, since the G3 exit joins the two bars over the well on metal3."""

    def row_gates(self, row: dict[str, Placed], halves: tuple[str, str], net: str, inset: float):
        """Gate bars of the two halves: the top bars out to the row's ends, the bottom bars in
        towards the replica. Returns the four x positions they reach, then the bars of each half."""
        first, second = halves
        left = row[first].bbox.x1 - self.connector_gap - self.connector_width
        right = row[second].bbox.x2 + self.connector_gap + self.connector_width
        inner_left = row[first].bbox.x2 + inset
        inner_right = row[second].bbox.x1 - inset
        for name, expected in ((first, "left"), (second, "right")):
            if free_side(name, self.finger_pads(row[name]), "top") != expected:
                raise ValueError(f"{name}: the top gate bar cannot reach the {expected} end of the row")
        bars_a = self.gate_bars(row[first], dummies_of(row[first]), net, {"top": left, "bottom": inner_left})
        bars_b = self.gate_bars(row[second], dummies_of(row[second]), net, {"top": right, "bottom": inner_right})
        return left, right, inner_left, inner_right, bars_a, bars_b

    def g1_exit(self, row: dict[str, Placed], wired: dict) -> Box:
        """Top bars out to the row ends, bottom bars in to the replica, joined by a metal2 rail."""
        plan = self.plan
        left, right, _, _, bars_a, bars_b = self.row_gates(row, ("M1a", "M1b"), "G1", 0.8)
        bottom = bars_a["bottom"]
        plan.add("m2", Box(left - 3.4, bottom.y1, right, bottom.y2), "G1")
        for x in (left, right - self.connector_width):
            plan.add("m1", Box(x, bottom.y1, x + self.connector_width, bars_a["top"].y2), "G1")
            plan.add("via1", Box(x + 0.1, bottom.y1 + 0.09, x + self.connector_width - 0.1, bottom.y2 - 0.09), "G1")
        for bar in (bars_a["bottom"], bars_b["bottom"]):
            self.via_row("via1", bar, "G1")
        # The gate exit is a via array, since single cuts put about 14 ohm in series with M1's gate.
        g1_exit = Box(left - 3.2, bottom.y1 - 1.6, left - 0.7, bottom.y2 - 0.1)
        plan.patch(g1_exit, "m2", "m4", "G1")
        return g1_exit

    def cg_exit(self, row: dict[str, Placed], wired: dict, rail_y: tuple[float, float]) -> Box:
        """Top bars out to the row ends, bottom bars in, all joined on a metal3 rail above."""
        plan = self.plan
        left2, right2, inner_left2, inner_right2, bars_a2, _ = self.row_gates(row, ("M2a", "M2b"), "CG", 0.7)
        rail = plan.add("m3", Box(left2, rail_y[0], right2 + 2.0, rail_y[1]), "CG")
        rail_y = rail.center[1]
        half = self.connector_width / 2
        for x in (left2 + half, right2 - half):
            top_bar = bars_a2["top"]
            plan.add("m1", Box(x - half, top_bar.y1, x + half, rail_y + 0.3), "CG")
            plan.stack(x, rail_y, "m1", "m3", "CG")
        for x in (inner_left2 - 0.15, inner_right2 + 0.15):
            bar_y = bars_a2["bottom"].center[1]
            plan.add("m1", Box(x - 0.25, bars_a2["bottom"].y1, x + 0.25, bars_a2["bottom"].y2), "CG")
            plan.add("via1", Box(x - 0.13, bar_y - 0.13, x + 0.13, bar_y + 0.13), "CG")
            plan.add("m2", Box(x - 0.25, bar_y - 0.25, x + 0.25, rail_y + 0.25), "CG")
            plan.add("via2", Box(x - 0.17, rail_y - 0.17, x + 0.17, rail_y + 0.17), "CG")
        pads = self.finger_pads(row["MB2"])[1]
        if "top" not in pads:
            raise ValueError("MB2: the replica cascode's gate must be contacted on top")
        pad = pads["top"]
        plan.add("m1", Box(pad.x1, pad.y1, pad.x2, rail_y + 0.3), "CG")
        plan.stack(pad.center[0], rail_y, "m1", "m3", "CG")
        cg_x = right2 + 1.5
        plan.stack(cg_x, rail_y, "m3", "m4", "CG")
        return Box.around(cg_x, rail_y, 1.0)

    def g3_exit(self, bars: dict[str, Box], left: float, right: float, well_top: float) -> Box:
        """G3 joins its two bars over the top of the well on metal3."""
        plan = self.plan
        over = well_top + 2.0
        g3_left = (left + self.connector_width / 2, bars["top"].center[1])
        g3_right = (right - self.connector_width / 2, bars["bottom"].center[1])
        for x, y in (g3_left, g3_right):
            plan.stack(x, y, "m1", "m3", "G3")
            plan.add("m3", Box(x - 0.3, y - 0.3, x + 0.3, over + 0.3), "G3")
        plan.add("m3", Box(g3_left[0] - 0.3, over - 0.3, g3_right[0] + 0.3, over + 0.3), "G3")
        plan.stack(*g3_left, "m3", "m4", "G3")
        return Box.around(*g3_left, 1.0)

    def via_row(self, via: str, box: Box, net: str) -> None:
        inset = VIA_INSETS[via]
        self.plan.add(via, Box(box.x1 + inset + 0.05, box.y1 + inset, box.x2 - inset - 0.05, box.y2 - inset), net)

