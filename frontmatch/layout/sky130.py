import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import jinja2

from .. import kit as kits
from ..paths import ROOT, TEMPLATES
from . import assembly, devices, floorplan, lvs
from .extraction import check_gates, check_places, gates_on_contacts, resistance_with_capacitance, with_spirals
from .floorplan import PORTS, STANDIN_PORTS


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def magicrc() -> Path:
    return pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def gencells(design: dict, kit: dict) -> list[tuple[str, str, dict]]:
    """Every kit cell the layout places, as (key, generator, parameters)."""
    devices_ = kit["devices"]
    cells = []

    def mos(key: str, name: str, fingers: int, **extra) -> None:
        m = design["mos"][name]
        parameters = {"w": m["finger_width_um"], "l": m["length_um"], "nf": fingers, "guard": 0}
        parameters.update(extra)
        cells.append((key, devices_[m["kind"]], parameters))

    # Each half of M1 and M2 has a dummy finger at either end, on the same diffusion, and
    # the replicas sit between dummies of their own at the same finger pitch.
    for main, replica in (("M1", "MB1"), ("M2", "MB2")):
        fingers = int(design["mos"][main]["fingers"])
        if fingers % 4:
            raise ValueError(f"{main}: the two halves need an even number of fingers each, got {fingers}")
        if int(design["mos"][replica]["fingers"]) != 1:
            raise ValueError(f"{replica}: the common-centroid row holds a one-finger replica only")
        mos(f"{main}a", main, fingers // 2 + 2)
        mos(f"{main}b", main, fingers // 2 + 2)
        mos(replica, replica, 3)
    for index, count in enumerate(floorplan.segments(int(design["mos"]["M3"]["fingers"]))):
        mos(f"M3_{index}", "M3", count)
    for name, c in design["cap"].items():
        columns = int(c.get("columns", 1))
        if int(c["units"]) % columns:
            raise ValueError(f"{name}: {c['units']} units do not fill {columns} columns")
        cells.append((f"C_{name}", devices_["mim"],
                      {"w": c["width_um"], "l": c["length_um"], "nx": columns, "ny": int(c["units"]) // columns}))
    for name, r in design["res"].items():
        if int(r["units"]) != 1:
            raise ValueError(f"{name}: resistors of more than one unit are not laid out yet")
        cells.append((f"R_{name}", devices_["resistor"],
                      {"w": kit["devices"]["resistor_width_um"], "l": r["length_um"], "guard": 0}))
    return cells


def step(title: str) -> None:
    print(f"layout: {title}", flush=True)


def run_magic(script: str, folder: Path, name: str) -> subprocess.CompletedProcess:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.tcl").write_text(script)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), f"{name}.tcl"]
    (folder / f"{name}.cmd").write_text(" ".join(command) + "\n")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"magic failed in {folder} (exit {result.returncode}), see {name}.log")
    return result


def probe(design: dict, kit: dict, folder: Path) -> tuple[dict, dict]:
    """Generates the device cells once and reads their geometry back."""
    if folder.exists():
        shutil.rmtree(folder)
    cells = gencells(design, kit)
    script = environment().get_template("layout_cells_sky130.tcl.j2").render(cell=design["cell"], gencells=cells)
    result = run_magic(script, folder, "cells")
    names = dict(re.findall(r"^CELL (\S+) (\S+)$", result.stdout, re.MULTILINE))
    missing = [key for key, _, _ in cells if key not in names]
    if missing:
        raise RuntimeError(f"generators made no cell for {', '.join(missing)}")
    geometry = {"mos": {}, "cap": {}, "res": {}}
    for key, _, _ in cells:
        path = folder / f"{names[key]}.mag"
        if key.startswith("C_"):
            geometry["cap"][key[2:]] = devices.cap(path)
        elif key.startswith("R_"):
            geometry["res"][key[2:]] = devices.resistor(path)
        else:
            geometry["mos"][key] = devices.mos(path)
    return names, geometry


def render(design: dict, kit: dict, view: str, names: dict, geometry: dict) -> tuple[str, assembly.Layout]:
    layout = assembly.build(design, geometry, view)
    script = environment().get_template("layout_sky130.tcl.j2").render(
        cell=design["cell"], view=view, gencells=gencells(design, kit), names=names,
        spirals=list(layout.spiral_cells.values()), top=layout.top,
        internal_nets=sorted({label.text for label in layout.top.labels if label.port is None} - set(PORTS)
                             - {net for pair in STANDIN_PORTS.values() for net in pair}),
    )
    return script, layout


def build(design: dict, kit: dict | None = None, outdir: Path | None = None) -> dict:
    kit = kit or kits.load(design["kit"])
    outdir = Path(outdir or ROOT / "build" / kit["name"] / "layout").resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    runs = outdir / "run"
    cell = design["cell"]
    seconds = {}

    step("device cells")
    start = time.monotonic()
    names, geometry = probe(design, kit, runs / "cells")
    seconds["cells"] = time.monotonic() - start

    layouts = {}
    for view, title in (("drawn", "drawn view"), ("standin", "stand-in view and RC extraction")):
        step(title)
        folder = runs / view
        if folder.exists():
            shutil.rmtree(folder)
        script, layouts[view] = render(design, kit, view, names, geometry)
        start = time.monotonic()
        run_magic(script, folder, view)
        seconds[view] = time.monotonic() - start

    # cells of an earlier build go first, since a generated cell's name changes with its size
    drawn = runs / "drawn"
    for path in outdir.glob("*.mag"):
        path.unlink()
    for path in drawn.glob("*.mag"):
        shutil.copy(path, outdir / path.name)
    for suffix in (".gds", ".lef"):
        shutil.copy(drawn / f"{cell}{suffix}", outdir / f"{cell}{suffix}")

    standin = runs / "standin"
    for name in (f"{cell}_lvs.spice", f"{cell}_c.spice", f"{cell}_rc.spice"):
        if not (standin / name).is_file():
            raise RuntimeError(f"magic wrote no {name} in {standin}, see standin.log")
    step("extracted netlist with the spiral models")
    shutil.copy(standin / f"{cell}_lvs.spice", outdir / f"{cell}_standin.spice")
    extracted = outdir / f"{cell}_extracted.spice"
    lumped = standin / f"{cell}_r_lumped_c.spice"
    check_places((standin / f"{cell}_flat.res.ext").read_text(), (standin / f"{cell}_flat.ext").read_text())
    lumped.write_text(resistance_with_capacitance(gates_on_contacts((standin / f"{cell}_rc.spice").read_text()),
                                                  (standin / f"{cell}_c.spice").read_text(), f"{cell}_flat"))
    netlist = with_spirals(lumped, design, layouts["standin"], f"{cell}_flat")
    check_gates(netlist)
    extracted.write_text(netlist)

    facts = geometry_facts(layouts["drawn"])
    (outdir / "spirals.json").write_text(json.dumps(facts, indent=2) + "\n")
    (outdir / "times.json").write_text(json.dumps({k: round(v, 1) for k, v in seconds.items()}, indent=2) + "\n")
    return {
        "gds": outdir / f"{cell}.gds",
        "extracted": extracted,
        "shorts": lvs.spiral_shorts(drawn / f"{cell}_c.spice"),
        "seconds": seconds,
    }


def geometry_facts(layout: assembly.Layout) -> dict:
    facts = {"spirals": {}, "guard_ring_um": layout.guard_ring.as_list(), "well_ring_um": layout.well_ring.as_list()}
    for name, spiral in layout.spirals.items():
        ox, oy = layout.spiral_origins[name]
        facts["spirals"][name] = {
            "cell": spiral.cell,
            "turns": spiral.turns,
            "width_um": spiral.width,
            "spacing_um": spiral.spacing,
            "outer_um": spiral.outer,
            "keepout_um": spiral.keepout,
            "centre_um": [ox, oy],
            "orient": spiral.orient,
            "terminals_um": {t: [round(ox + spiral.placed(x, y)[0], 3), round(oy + spiral.placed(x, y)[1], 3)]
                             for t, (x, y) in spiral.terminals.items()},
            "metal": "met5",
            "underpass": "met4",
        }
    return facts
