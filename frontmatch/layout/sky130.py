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
from . import assembly, devices, floorplan, lvs, spiral
from .floorplan import PORTS, STANDIN_PORTS

KLAYOUT_THREADS = 2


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

    for main, replica in (("M1", "MB1"), ("M2", "MB2")):
        fingers = int(design["mos"][main]["fingers"])
        if fingers < 2:
            raise ValueError(f"{main} needs at least two fingers to sit either side of {replica}")
        if int(design["mos"][replica]["fingers"]) != 1:
            raise ValueError(f"{replica}: the common-centroid row holds a one-finger replica only")
        mos(f"{main}a", main, fingers // 2)
        mos(f"{main}b", main, fingers - fingers // 2)
    # The lower replica's gate is contacted on top only, so that the gate bar of M1 can pass beneath it.
    mos("MB1", "MB1", 1, topc=1, botc=0)
    mos("MB2", "MB2", 1)
    mos("M3", "M3", int(design["mos"]["M3"]["fingers"]))
    mos("DN1", "M1", 1)
    mos("DN2", "M2", 1)
    mos("DP", "M3", 1)
    for name, c in design["cap"].items():
        cells.append((f"C_{name}", devices_["mim"],
                      {"w": c["width_um"], "l": c["length_um"], "nx": 1, "ny": int(c["units"])}))
    for name, r in design["res"].items():
        if int(r["units"]) != 1:
            raise ValueError(f"{name}: resistors of more than one unit are not laid out yet")
        cells.append((f"R_{name}", devices_["resistor"],
                      {"w": kit["devices"]["resistor_width_um"], "l": r["length_um"], "guard": 0}))
    return cells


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
    for item in floorplan.spirals_from(design).values():
        spiral.check(item, kit)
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

    start = time.monotonic()
    names, geometry = probe(design, kit, runs / "cells")
    seconds["cells"] = time.monotonic() - start

    layouts = {}
    for view in ("drawn", "standin"):
        folder = runs / view
        if folder.exists():
            shutil.rmtree(folder)
        script, layouts[view] = render(design, kit, view, names, geometry)
        start = time.monotonic()
        run_magic(script, folder, view)
        seconds[view] = time.monotonic() - start

    drawn = runs / "drawn"
    for path in drawn.glob("*.mag"):
        shutil.copy(path, outdir / path.name)
    for suffix in (".gds", ".lef"):
        shutil.copy(drawn / f"{cell}{suffix}", outdir / f"{cell}{suffix}")
    shutil.copy(drawn / "drc_magic.txt", outdir / "drc_magic.txt")

    standin = runs / "standin"
    for name in (f"{cell}_lvs.spice", f"{cell}_c.spice", f"{cell}_rc.spice"):
        if not (standin / name).is_file():
            raise RuntimeError(f"magic wrote no {name} in {standin}, see standin.log")
    shutil.copy(standin / f"{cell}_lvs.spice", outdir / f"{cell}_standin.spice")
    extracted = outdir / f"{cell}_extracted.spice"
    lumped = standin / f"{cell}_r_lumped_c.spice"
    lumped.write_text(resistance_with_capacitance((standin / f"{cell}_rc.spice").read_text(),
                                                  (standin / f"{cell}_c.spice").read_text(), f"{cell}_flat"))
    extracted.write_text(with_spirals(lumped, design, f"{cell}_flat"))

    facts = geometry_facts(layouts["drawn"])
    (outdir / "spirals.json").write_text(json.dumps(facts, indent=2) + "\n")
    (outdir / "times.json").write_text(json.dumps({k: round(v, 1) for k, v in seconds.items()}, indent=2) + "\n")
    return {
        "gds": outdir / f"{cell}.gds",
        "extracted": extracted,
        "drc": read_magic_drc(outdir / "drc_magic.txt"),
        "shorts": lvs.spiral_shorts(drawn / f"{cell}_c.spice"),
        "seconds": seconds,
    }


def spiral_instance(name: str, p1: str, p2: str, entry: dict) -> str:
    return (f"X{name} {p1} {p2} VSS inductor w={entry['width_um']} s={entry['spacing_um']} "
            f"d={entry['outer_um']} nr_r={entry['turns']}")


def with_spirals(path: Path, design: dict, subcircuit: str | None = None) -> str:
    """Magic's flat netlist of the stand-in, with each spiral put back as a model instance."""
    cell = design["cell"]
    subcircuit = subcircuit or cell
    text = path.read_text()
    header = re.search(rf"^\.subckt {subcircuit}(\s.*)$", text, re.MULTILINE | re.IGNORECASE)
    if header is None:
        raise RuntimeError(f"{path}: no subcircuit {subcircuit}")
    ports = header.group(1).split()
    inner = [p for p in ports if p not in PORTS]
    if sorted(p for p in ports if p in PORTS) != sorted(PORTS):
        raise RuntimeError(f"{path}: ports {ports}, expected {PORTS} among them")
    body_start = header.end()
    body_end = re.search(r"^\.ends\b", text[body_start:], re.MULTILINE | re.IGNORECASE).start() + body_start
    body = merge_parallel(text[body_start:body_end].strip("\n").splitlines())
    spirals = [spiral_instance(name, p1, p2, design["spiral"][name]) for name, (p1, p2) in STANDIN_PORTS.items()]
    lines = [
        f"* {cell} extracted by Magic, spirals as instances of their models",
        f".subckt {cell} {' '.join(PORTS)}",
        body,
        *spirals,
        f".ends {cell}",
        "",
    ]
    text = "\n".join(lines)
    for net in inner:
        if not re.search(rf"\s{re.escape(net)}\s", text):
            raise RuntimeError(f"{path}: net {net} of a spiral terminal is missing")
    return text


def resistance_with_capacitance(rc_text: str, c_text: str, subcircuit: str) -> str:
    """Magic's flat resistance network with the capacitance of its plain extraction, each
    capacitor on the net's labelled node. Magic's extresist output books about twice the
    capacitance of the plain extraction of the same flat cell, so its capacitors are dropped."""
    lines = re.sub(r"\n\+", " ", rc_text).splitlines()
    end = next((i for i, line in enumerate(lines) if re.match(rf"\.ends\b", line, re.IGNORECASE)), None)
    if end is None or not any(re.match(rf"\.subckt {subcircuit}\s", line, re.IGNORECASE) for line in lines):
        raise RuntimeError(f"no subcircuit {subcircuit} in the resistance extraction")
    if not any(line.upper().startswith("R") for line in lines):
        raise RuntimeError("the resistance extraction holds no resistor")
    kept = [line for line in lines[:end] if not line.upper().startswith("C")]
    capacitors = [line.split() for line in re.sub(r"\n\+", " ", c_text).splitlines() if line.upper().startswith("C")]
    if not capacitors:
        raise RuntimeError("the capacitance extraction holds no capacitor")
    nodes = {word for line in kept if line[:1].upper() in "XR" for word in line.split()[1:] if "=" not in word}
    nodes |= {word for line in kept if line.lower().startswith(".subckt") for word in line.split()[2:]}
    wired = []
    for i, words in enumerate(capacitors):
        for node in words[1:3]:
            if node not in nodes:
                raise RuntimeError(f"capacitor {words[0]}: net {node} is not in the resistance extraction")
        wired.append(" ".join([f"CW{i}", *words[1:4]]))
    return "\n".join(kept + wired + lines[end:]) + "\n"


def merge_parallel(lines: list[str]) -> str:
    """Joins parallel devices into one with m. Magic books a node's whole junction area on one
    of the devices at that node, so the areas and perimeters are summed over the group and
    shared out evenly. Transistors whose terminals are all on one net are left out."""
    joined = re.sub(r"\n\+", " ", "\n".join(lines)).splitlines()
    groups: dict[tuple, dict] = {}
    others = []
    for line in joined:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            others.append(line)
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        values = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        count = float(values.pop("m", 1))
        if lvs.shorted_transistor(nodes, model):
            continue
        transistor = re.match(r"sky130_fd_pr__[np]fet_", model) is not None
        sums = {}
        if transistor:
            drain, gate, source, bulk = nodes
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
                values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
            nodes = [drain, gate, source, bulk]
            sums = {key: float(values.pop(key, 0)) * count for key in ("ad", "as", "pd", "ps")}
        signature = (tuple(nodes), model, tuple(sorted(values.items())))
        group = groups.setdefault(signature, {"count": 0.0, "sums": dict.fromkeys(sums, 0.0)})
        group["count"] += count
        for key, value in sums.items():
            group["sums"][key] += value
    devices_ = []
    for i, ((nodes, model, values), group) in enumerate(groups.items()):
        count = group["count"]
        words = [f"X{i}", *nodes, model]
        words += [f"{key}={value / count:.6g}" for key, value in group["sums"].items()]
        words += [f"{key}={value}" for key, value in values]
        if count != 1:
            words.append(f"m={count:g}")
        devices_.append(" ".join(words))
    return "\n".join(devices_ + others)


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
            "terminals_um": {t: [round(ox + x, 3), round(oy + y, 3)] for t, (x, y) in spiral.terminals.items()},
            "metal": "met5",
            "underpass": "met4",
        }
    return facts


def read_magic_drc(path: Path) -> dict[str, int]:
    counts = {}
    for line in path.read_text().splitlines():
        if line.startswith("total "):
            counts["total"] = int(line.split()[1])
        elif line.startswith("rule "):
            _, count, why = line.split(" ", 2)
            counts[why] = counts.get(why, 0) + int(count)
    return counts


def klayout_drc(outdir: Path, cell: str = "gps_lna") -> dict[str, int]:
    """Runs the kit's KLayout deck on the GDS and counts the markers of each rule."""
    outdir = Path(outdir).resolve()
    folder = outdir / "run" / "klayout"
    folder.mkdir(parents=True, exist_ok=True)
    deck = pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    report = folder / f"{cell}.lyrdb"
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={outdir / (cell + '.gds')}",
               "-rd", f"top_cell={cell}", "-rd", f"report={report}", "-rd", "feol=true",
               "-rd", "beol=true", "-rd", "offgrid=true", "-rd", f"thr={KLAYOUT_THREADS}"]
    (folder / "klayout.cmd").write_text(" ".join(command) + "\n")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "klayout.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not report.exists():
        raise RuntimeError(f"klayout failed (exit {result.returncode}), see {folder / 'klayout.log'}")
    return lvs.count_markers(report)
