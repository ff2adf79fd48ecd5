import re
from pathlib import Path

from . import lvs
from .floorplan import PORTS, STANDIN_PORTS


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
