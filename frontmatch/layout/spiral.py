from dataclasses import dataclass

from .. import spiral as model
from .geometry import Box, CellPlan

KEEPOUT_UM = 20.0
# Magic's orientations as (a, b, d, e): x' = a x + b y, y' = d x + e y
TRANSFORMS = {"0": (1, 0, 0, 1), "90": (0, 1, -1, 0), "90h": (0, -1, -1, 0), "h": (-1, 0, 0, 1)}
RING_GAP_UM = 4.0


def microns(metres: float) -> float:
    # Rounded back to the design's own figure, so that 13.0 um stays 13.0 in the script and not 12.999999999999998
    return round(metres * 1e6, 6)


@dataclass(frozen=True)
class SpiralCell:
    """One spiral of the design as the layout places it: its cell, orientation and keep-out."""
    name: str
    cell: str
    spiral: model.Spiral
    orient: str = "0"
    keepout: float = KEEPOUT_UM

    @property
    def turns(self) -> int:
        return self.spiral.turns

    @property
    def width(self) -> float:
        return microns(self.spiral.width)

    @property
    def spacing(self) -> float:
        return microns(self.spiral.spacing)

    @property
    def outer(self) -> float:
        return microns(self.spiral.outer_diameter)

    def placed(self, x: float, y: float) -> tuple[float, float]:
        """A point of the cell in the parent's frame, about the cell's origin."""
        a, b, d, e = TRANSFORMS[self.orient]
        return (a * x + b * y, d * x + e * y)

    def half_side(self, ring: int) -> float:
        """Half side of the centre line of ring `ring`, counted from the outside."""
        return self.outer / 2 - self.width / 2 - ring * (self.width + self.spacing)

    @property
    def ring_half(self) -> float:
        return self.outer / 2 + self.keepout

    @property
    def pad_y(self) -> float:
        return self.ring_half + self.width / 2 + 2.0

    @property
    def terminals(self) -> dict[str, tuple[float, float]]:
        return {
            "p1": (-self.half_side(0), self.pad_y),
            "p2": (-self.half_side(self.turns), self.pad_y),
        }

    def path(self) -> list[tuple[float, float]]:
        points = [(-self.half_side(0), self.half_side(0))]
        for ring in range(self.turns):
            a, inner = self.half_side(ring), self.half_side(ring + 1)
            points += [(a, a), (a, -a), (-a, -a), (-a, inner)]
        end = self.half_side(self.turns)
        points.append((-end, end))
        return points


def draw(spiral: SpiralCell) -> CellPlan:
    plan = CellPlan(spiral.cell)
    w = spiral.width
    p1, p2 = spiral.terminals["p1"], spiral.terminals["p2"]

    # pads
    pad1 = plan.add("m5", Box.around(*p1, w))
    pad2 = plan.add("m5", Box.around(*p2, w))
    plan.label("p1", "m5", pad1, 1)
    plan.label("p2", "m5", pad2, 2)

    # substrate ring at the edge of the keep-out
    ring_top = tap_ring(plan, spiral.ring_half, RING_GAP_UM)
    plan.label("sub", "m1", ring_top, 3)

    # turns
    points = spiral.path()
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        plan.wire("m5", x1, y1, x2, y2, w)
    plan.wire("m5", p1[0], p1[1], p1[0], spiral.half_side(0), w)

    # underpass from the inner end
    inner = points[-1]
    plan.wire("m4", inner[0], inner[1], p2[0], p2[1], w)
    plan.add("via4", Box.around(*inner, w - 0.4))
    plan.add("via4", Box.around(*p2, w - 0.4))
    return plan


def tap_ring(plan: CellPlan, half: float, gap: float) -> Box:
    """Substrate tap ring centred on the origin, opened at the middle of its lower side, and
    strapped in metal1 with contacts along its length."""
    top = None
    sides = [
        (-half, half, half, half),
        (-half, -half, -half, half),
        (half, -half, half, half),
        (-half, -half, -gap / 2, -half),
        (gap / 2, -half, half, -half),
    ]
    for x1, y1, x2, y2 in sides:
        line = Box(x1, y1, x2, y2).grown(0.25)
        contact = shortened(line, 0.3)
        plan.add("li", line)
        plan.add("psc", contact)
        plan.add("psd", line)
        plan.add("mcon", contact)
        plan.add("m1", line.grown(0.05))
        top = top or line
    return top


def shortened(line: Box, amount: float) -> Box:
    if line.width > line.height:
        return Box(line.x1 + amount, line.y1, line.x2 - amount, line.y2)
    return Box(line.x1, line.y1 + amount, line.x2, line.y2 - amount)
