from dataclasses import dataclass, field

GRID_UM = 0.005

VIA_SIZE_UM = {"mcon": 0.17, "via1": 0.32, "via2": 0.34, "via3": 0.40, "via4": 1.30}
VIA_MARGIN_UM = {"mcon": 0.06, "via1": 0.1, "via2": 0.1, "via3": 0.1, "via4": 0.2}
STACK = [("m1", "via1"), ("m2", "via2"), ("m3", "via3"), ("m4", "via4"), ("m5", None)]
METALS = [metal for metal, _ in STACK]


def snap(value: float) -> float:
    return round(round(value / GRID_UM) * GRID_UM, 3)


@dataclass(frozen=True)
class Box:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        x1, x2 = sorted((snap(self.x1), snap(self.x2)))
        y1, y2 = sorted((snap(self.y1), snap(self.y2)))
        object.__setattr__(self, "x1", x1)
        object.__setattr__(self, "x2", x2)
        object.__setattr__(self, "y1", y1)
        object.__setattr__(self, "y2", y2)

    @classmethod
    def around(cls, x: float, y: float, width: float, height: float | None = None) -> "Box":
        height = width if height is None else height
        return cls(x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    @property
    def width(self) -> float:
        return self.x2 - self.x1

    @property
    def height(self) -> float:
        return self.y2 - self.y1

    @property
    def center(self) -> tuple[float, float]:
        return ((self.x1 + self.x2) / 2, (self.y1 + self.y2) / 2)

    def moved(self, dx: float, dy: float) -> "Box":
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, margin: float) -> "Box":
        return Box(self.x1 - margin, self.y1 - margin, self.x2 + margin, self.y2 + margin)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    def overlaps(self, other: "Box", spacing: float = 0.0) -> bool:
        return (self.x1 < other.x2 + spacing and other.x1 < self.x2 + spacing
                and self.y1 < other.y2 + spacing and other.y1 < self.y2 + spacing)

    def as_list(self) -> list[float]:
        return [self.x1, self.y1, self.x2, self.y2]


@dataclass
class Label:
    text: str
    layer: str
    box: Box
    port: int | None = None
    use: str = "signal"


@dataclass
class Instance:
    name: str
    cell: str
    x: float
    y: float
    orient: str = "0"


@dataclass
class CellPlan:
    name: str
    paint: list[tuple[str, Box]] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)
    nets: dict[str, list[tuple[str, Box]]] = field(default_factory=dict)

    def add(self, layer: str, box: Box, net: str | None = None) -> Box:
        self.paint.append((layer, box))
        if net is not None:
            self.nets.setdefault(net, []).append((layer, box))
        return box

    def wire(self, layer: str, x1: float, y1: float, x2: float, y2: float, width: float,
             net: str | None = None) -> Box:
        """Straight wire between two points, horizontal or vertical, with square ends."""
        if abs(y1 - y2) < 1e-9:
            box = Box(min(x1, x2) - width / 2, y1 - width / 2, max(x1, x2) + width / 2, y1 + width / 2)
        elif abs(x1 - x2) < 1e-9:
            box = Box(x1 - width / 2, min(y1, y2) - width / 2, x1 + width / 2, max(y1, y2) + width / 2)
        else:
            raise ValueError(f"wire ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        return self.add(layer, box, net)

    def stack(self, x: float, y: float, bottom: str, top: str, net: str | None = None,
              size: float | None = None) -> None:
        """Vias from metal `bottom` up to metal `top`, centred on one point."""
        start, stop = METALS.index(bottom), METALS.index(top)
        for (metal, via), (upper, _) in zip(STACK[start:stop], STACK[start + 1:stop + 1]):
            side = max(VIA_SIZE_UM[via], size or 0.0)
            # Magic draws a via as its smallest metal cover, so each metal gets a margin around it.
            margin = VIA_MARGIN_UM[via]
            self.add(metal, Box.around(x, y, side + 2 * margin), net)
            self.add(upper, Box.around(x, y, side + 2 * margin), net)
            self.add(via, Box.around(x, y, side), net)

    def patch(self, box: Box, bottom: str, top: str, net: str | None = None) -> None:
        """Via arrays over one area from metal `bottom` up to metal `top`, each metal with a margin."""
        start, stop = METALS.index(bottom), METALS.index(top)
        for (metal, via), (upper, _) in zip(STACK[start:stop], STACK[start + 1:stop + 1]):
            margin = VIA_MARGIN_UM[via]
            self.add(metal, box.grown(margin), net)
            self.add(upper, box.grown(margin), net)
            self.add(via, box, net)

    def label(self, text: str, layer: str, box: Box, port: int | None = None, use: str = "signal") -> None:
        self.labels.append(Label(text, layer, box, port, use))


def shorts(plan: CellPlan) -> list[str]:
    """Pairs of shapes of different nets that touch, or come closer than the layer's spacing."""
    found = []
    layers: dict[str, list[tuple[str, Box]]] = {}
    for net, shapes in plan.nets.items():
        for layer, box in shapes:
            for name in CONDUCTS.get(layer, (layer,)):
                layers.setdefault(name, []).append((net, box))
    for layer, shapes in layers.items():
        shapes.sort(key=lambda item: item[1].x1)
        for i, (net, box) in enumerate(shapes):
            spacing = SPACING_UM.get(layer, 0.0)
            for other, other_box in shapes[i + 1:]:
                if other_box.x1 > box.x2 + spacing:
                    break
                if other != net and box.overlaps(other_box, spacing=spacing - 1e-6):
                    found.append(f"{layer}: {net} {box.as_list()} is within {spacing} um of {other} {other_box.as_list()}")
    return found


SPACING_UM = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3, "m5": 1.6}
CONDUCTS = {
    "mcon": ("li", "m1"), "via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"),
    "via4": ("m4", "m5"), "psc": ("li",), "nsc": ("li",),
}
