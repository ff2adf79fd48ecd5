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
    """A MIM array. Each column has a top plate (top metal over the capacitor) and, on its right,
    a narrow strip of the same metal down to the bottom plates."""
    cell: str
    bbox: Box
    plates: list[Box]
    strips: list[Box]
    bottoms: list[Box]


@dataclass
class Resistor:
    cell: str
    bbox: Box
    terminals: list[Box]


def mos(path: Path, layers: dict) -> Mos:
    cell = magfile.read(path)
    metal = [Box(*rect) for rect in cell.shapes(*layers["mos_metal"])]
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


def cap(path: Path, layers: dict) -> Cap:
    cell = magfile.read(path)
    top, bottom = layers["mim_top"][0], layers["mim_bottom"][0]
    shapes = sorted((Box(*rect) for rect in cell.shapes(*layers["mim_top"])), key=lambda box: box.x1)
    if "mim_plate_contact" in layers:
        # A plate holds the contact to the MIM and a strip does not. The plate ends where its
        # contacts end, short of the generator's stubs that join the plates of a column.
        contacts = [Box(*rect) for rect in cell.shapes(layers["mim_plate_contact"])]
        plates, strips = [], []
        for box in shapes:
            inside = [contact for contact in contacts if box.overlaps(contact)]
            if inside:
                plates.append(Box(box.x1, min(c.y1 for c in inside), box.x2, max(c.y2 for c in inside)))
            else:
                strips.append(box)
    else:
        plates = [box for box in shapes if box.width > layers["mim_strip_um"]]
        strips = [box for box in shapes if box.width <= layers["mim_strip_um"]]
    if not plates or len(plates) != len(strips):
        raise ValueError(f"{path.name}: expected a {top} plate and strip for each column, "
                         f"found {len(plates)} and {len(strips)}")
    for plate, strip in zip(plates, strips):
        if not plate.x2 < strip.x1:
            raise ValueError(f"{path.name}: a bottom-plate strip is not right of its plate")
    bottoms = sorted((Box(*rect) for rect in cell.shapes(*layers["mim_bottom"])), key=lambda box: box.x1)
    if not bottoms:
        raise ValueError(f"{path.name}: no {bottom} bottom plate")
    return Cap(cell=path.stem, bbox=Box(*cell.bbox), plates=plates, strips=strips, bottoms=bottoms)


def resistor(path: Path, layers: dict) -> Resistor:
    cell = magfile.read(path)
    terminals = sorted((Box(*rect) for rect in cell.shapes(*layers["resistor_metal"])), key=lambda box: box.y1)
    return Resistor(cell=path.stem, bbox=Box(*cell.bbox), terminals=terminals)


def rotate90(box: Box) -> Box:
    """A box of a cell centred on the origin after a quarter turn (symmetric cells only)."""
    return Box(-box.y2, -box.x2, -box.y1, -box.x1)
