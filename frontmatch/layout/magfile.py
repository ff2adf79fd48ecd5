import re
from dataclasses import dataclass, field
from pathlib import Path

# Magic's lambda on both kits. A file with "magscale 1 2" counts in half of it.
LAMBDA_UM = 0.01


@dataclass
class Cell:
    name: str
    layers: dict[str, list[tuple[float, float, float, float]]] = field(default_factory=dict)
    bbox: tuple[float, float, float, float] = (0.0, 0.0, 0.0, 0.0)

    def shapes(self, *names: str) -> list[tuple[float, float, float, float]]:
        """Bounding boxes of the groups of touching rectangles on the given layers, taken as one."""
        return merge([rect for name in names for rect in self.layers.get(name, [])])


def read(path: Path) -> Cell:
    cell = Cell(path.stem)
    layer = None
    scale = LAMBDA_UM
    for line in path.read_text().splitlines():
        if line.startswith("magscale"):
            numerator, denominator = (int(value) for value in line.split()[1:3])
            scale = LAMBDA_UM * numerator / denominator
        heading = re.match(r"<< (\S+) >>", line)
        if heading:
            layer = heading.group(1)
            continue
        if line.startswith("rect ") and layer not in (None, "checkpaint", "properties"):
            x1, y1, x2, y2 = (int(value) * scale for value in line.split()[1:5])
            cell.layers.setdefault(layer, []).append((x1, y1, x2, y2))
    drawn = [rect for rects in cell.layers.values() for rect in rects]
    cell.bbox = (
        min(r[0] for r in drawn), min(r[1] for r in drawn),
        max(r[2] for r in drawn), max(r[3] for r in drawn),
    )
    return cell


def merge(rects: list[tuple[float, float, float, float]]) -> list[tuple[float, float, float, float]]:
    """Bounding boxes of the groups of touching rectangles."""
    parent = list(range(len(rects)))

    def root(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(rects):
        for j in range(i + 1, len(rects)):
            b = rects[j]
            if a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9:
                parent[root(i)] = root(j)
    groups: dict[int, list] = {}
    for i, rect in enumerate(rects):
        groups.setdefault(root(i), []).append(rect)
    boxes = [
        (min(r[0] for r in g), min(r[1] for r in g), max(r[2] for r in g), max(r[3] for r in g))
        for g in groups.values()
    ]
    return sorted(boxes)
