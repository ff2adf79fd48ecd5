from dataclasses import dataclass
from pathlib import Path

from . import magfile
from .geometry import Box


@dataclass
class Mos:
    """A generated transistor cell, in its own coordinates (centred on the origin)."""
    cell: str
    bbox: Box
    columns: list[Box]
    top_pads: list[Box]
    bottom_pads: list[Box]

    @property
    def half_height(self) -> float:
        return self.columns[0].height / 2

    @property
    def column_centre(self) -> float:
        """The generator centres the cell, not the diffusion, when one side has no gate contact."""
        return self.columns[0].center[1]


@dataclass
class Cap:
    cell: str
    bbox: Box
    top_stub: Box
    bottom_stub: Box


@dataclass
class Resistor:
    cell: str
    bbox: Box
    terminals: list[Box]


def mos(path: Path) -> Mos:
    cell = magfile.read(path)
    metal = [Box(*rect) for rect in cell.shapes("metal1")]
    tallest = max(box.height for box in metal)
    columns = sorted((box for box in metal if abs(box.height - tallest) < 1e-6), key=lambda box: box.x1)
    pads = [box for box in metal if box not in columns]
    return Mos(
        cell=path.stem,
        bbox=Box(*cell.bbox),
        columns=columns,
        top_pads=sorted((box for box in pads if box.y1 > 0), key=lambda box: box.x1),
        bottom_pads=sorted((box for box in pads if box.y2 < 0), key=lambda box: box.x1),
    )


def cap(path: Path) -> Cap:
    cell = magfile.read(path)
    groups = sorted((Box(*rect) for rect in cell.shapes("metal4")), key=lambda box: box.width * box.height)
    if len(groups) != 2:
        raise ValueError(f"{path.name}: expected two metal4 plates, found {len(groups)}")
    # The bottom plate reaches metal4 through the narrow via3 strip at the right-hand edge.
    strip, plate = groups
    x = plate.center[0]
    return Cap(cell=path.stem, bbox=Box(*cell.bbox),
               top_stub=Box(x - 0.26, plate.y1, x + 0.26, plate.y1 + 0.5), bottom_stub=strip)


def resistor(path: Path) -> Resistor:
    cell = magfile.read(path)
    terminals = sorted((Box(*rect) for rect in cell.shapes("metal1")), key=lambda box: box.y1)
    return Resistor(cell=path.stem, bbox=Box(*cell.bbox), terminals=terminals)


def rotate90(box: Box) -> Box:
    """A box of a cell centred on the origin after a quarter turn (symmetric cells only)."""
    return Box(-box.y2, -box.x2, -box.y1, -box.x1)
