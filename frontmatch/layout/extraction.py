import re
from collections import defaultdict
from pathlib import Path

from . import assembly, lvs
from .floorplan import PORTS, STANDIN_PORTS

SUBNODE = re.compile(r"\.[ntr]\d+$")


def spiral_instance(name: str, p1: str, p2: str, entry: dict, kit: dict) -> str:
    unit = kit["devices"]["size_suffix"]
    return (f"X{name} {p1} {p2} VSS {kit['devices']['inductor']} w={entry['width_um']}{unit} "
            f"s={entry['spacing_um']}{unit} d={entry['outer_um']}{unit} nr_r={entry['turns']}")


def with_spirals(path: Path, design: dict, layout: "assembly.Layout", kit: dict, subcircuit: str | None = None) -> str:
    """Magic's flat netlist of the stand-in, with each spiral put back as a model instance on
    the nodes of its terminal pads."""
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
    body_lines = text[body_start:body_end].strip("\n").splitlines()
    nodes = set(ports) | {word for line in body_lines if line[:1].upper() in "RXC"
                          for word in line.split()[1:] if "=" not in word}
    ends = spiral_nodes(layout, nodes)
    body = merge_parallel(body_lines, lvs.transistors(kit))
    spirals = [spiral_instance(name, *ends[name], design["spiral"][name], kit) for name in STANDIN_PORTS]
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


def spiral_nodes(layout: "assembly.Layout", nodes: set[str]) -> dict[str, tuple[str, str]]:
    """The node of each spiral terminal, from the label of its net that covers the terminal,
    the one centred nearest where there are several. The template renames a repeated label to
    NET.pINDEX, INDEX being its place in the plan's labels."""
    found = {}
    for name, spiral in layout.spirals.items():
        ox, oy = layout.spiral_origins[name]
        ends = []
        for terminal, net in zip(("p1", "p2"), STANDIN_PORTS[name]):
            dx, dy = spiral.placed(*spiral.terminals[terminal])
            x, y = ox + dx, oy + dy
            covering = [(abs(label.box.center[0] - x) + abs(label.box.center[1] - y), i)
                        for i, label in enumerate(layout.top.labels) if label.text == net
                        and label.box.x1 <= x <= label.box.x2 and label.box.y1 <= y <= label.box.y2]
            if not covering:
                raise RuntimeError(f"{name} {terminal}: no label {net} on the pad")
            node = f"{net}.p{min(covering)[1]}"
            node = node if node in nodes else net
            if node not in nodes:
                raise RuntimeError(f"{name} {terminal}: node {node} is not in the extraction")
            ends.append(node)
        found[name] = tuple(ends)
    return found


def check_places(res_ext: str, ext: str) -> int:
    """Raises unless every place that extresist names (a label, a port) has a node name of its
    own, so that no resistor path between two places of one net is shorted. Takes the .res.ext
    and the flat .ext file, and returns the number of named places."""
    places: dict[str, set[tuple[int, int]]] = defaultdict(set)
    for line in res_ext.splitlines():
        words = line.split()
        if not words or words[0] != "rnode":
            continue
        try:
            places[words[1].strip('"')].add((int(words[4]), int(words[5])))
        except (IndexError, ValueError):
            raise RuntimeError(f"garbled rnode line in the resistance extraction: {line!r}") from None
    if not places:
        raise RuntimeError("the resistance extraction holds no rnode")
    if not re.search(r"^tech \S+", ext, re.MULTILINE):
        raise RuntimeError("the flat .ext file has no tech line")

    named = {name for name in places if not SUBNODE.search(name)}
    doubled = sorted(name for name in named if len(places[name]) > 1)
    if doubled:
        spots = "; ".join(f"{name} at {sorted(places[name])}" for name in doubled)
        raise RuntimeError(f"one node name for separate places: {spots}")

    # ext2spice folds the names of an equiv line into one node
    group = {name: name for name in named}

    def root(name: str) -> str:
        while group[name] != name:
            name = group[name]
        return name

    for line in ext.splitlines():
        words = [word.strip('"') for word in line.split()]
        if words[:1] == ["equiv"] and len(words) == 3 and words[1] in group and words[2] in group:
            group[root(words[1])] = root(words[2])
    folded: dict[str, list[str]] = defaultdict(list)
    for name in sorted(named):
        folded[root(name)].append(name)
    merged = [names for names in folded.values() if len(names) > 1]
    if merged:
        raise RuntimeError(f"places named apart but joined by equiv in the .ext file: {merged}")
    return len(named)


def gates_on_contacts(text: str, kit: dict) -> str:
    """Moves every transistor gate from its finger node to the network node of its gate contact.
    extresist puts the finger node in the middle of the finger with the poly to one end in
    series, about 1 kohm for a 5 um finger, where a finger contacted at both ends has about
    R/12 of distributed resistance. A finger resistor that nothing else hangs on is dropped."""
    transistor = lvs.transistors(kit)
    lines = re.sub(r"\n\+", " ", text).splitlines()
    adjacency: dict[str, list[tuple[int, str, float]]] = defaultdict(list)
    gates: dict[str, list[int]] = defaultdict(list)
    terminals: set[str] = set()
    for i, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        kind = words[0][0].upper()
        if kind == "R":
            try:
                ohm = float(words[3])
            except (IndexError, ValueError):
                raise RuntimeError(f"garbled resistor line: {line!r}") from None
            adjacency[words[1]].append((i, words[2], ohm))
            adjacency[words[2]].append((i, words[1], ohm))
        elif kind == "X":
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) < 2:
                raise RuntimeError(f"garbled instance line: {line!r}")
            model = nodes.pop()
            if transistor.match(model):
                gates[nodes[1]].append(i)
                terminals.update(nodes[:1] + nodes[2:])
            else:
                terminals.update(nodes)

    dropped = set()
    for finger, users in gates.items():
        if not re.search(r"\.t\d+$", finger):
            raise RuntimeError(f"gate node {finger} is no device node of the resistor network (poly skipped?)")
        exits = [(ohm, i, node) for i, node, ohm in adjacency[finger] if node not in gates]
        if not exits:
            raise RuntimeError(f"gate node {finger} has no resistor to a contact")
        _, resistor, contact = min(exits)
        for i in users:
            words = lines[i].split()
            words[2] = contact
            lines[i] = " ".join(words)
        if len(adjacency[finger]) == 1 and finger not in terminals:
            dropped.add(resistor)
    return "\n".join(line for i, line in enumerate(lines) if i not in dropped) + "\n"


def check_gates(text: str, kit: dict) -> int:
    """Raises unless every transistor gate sits on a node of the resistor network of its own,
    not on a labelled node of its net (G1, VSS, VSS.p17). Returns the number of transistors."""
    transistor = lvs.transistors(kit)
    lines = re.sub(r"\n\+", " ", text).splitlines()
    if not any(re.match(r"\.subckt\s", line, re.IGNORECASE) for line in lines):
        raise RuntimeError("no subcircuit in the extracted netlist")
    wired = {word for line in lines if line[:1].upper() == "R" for word in line.split()[1:3]}
    count = 0
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        if len(nodes) < 2 or not transistor.match(nodes[-1]):
            continue
        if len(nodes) != 5:
            raise RuntimeError(f"{words[0]}: a transistor with {len(nodes) - 1} terminals")
        gate = nodes[1]
        if not SUBNODE.search(gate):
            raise RuntimeError(f"{words[0]}: gate on the labelled node {gate}, not on its own node")
        if gate not in wired:
            raise RuntimeError(f"{words[0]}: gate node {gate} has no resistor")
        count += 1
    if count == 0:
        raise RuntimeError("no transistor in the extracted netlist")
    return count


def resistance_with_capacitance(rc_text: str, c_text: str, subcircuit: str,
                                bodies: dict[str, tuple[str, str]] | None = None) -> str:
    """Magic's flat resistance network with the capacitance of its plain extraction, each
    capacitor on the net's labelled node. Magic's extresist output books about twice the
    capacitance of the plain extraction of the same flat cell, so its capacitors are dropped.
    A poly resistor's body is a node of the plain extraction only (INSTANCE/a_...), so a capacitor
    on the body of an instance named in `bodies` is shared evenly between that resistor's two nets."""
    bodies = bodies or {}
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
        ends = []
        for node in words[1:3]:
            body = bodies.get(node.split("/")[0]) if "/" in node else None
            if node in nodes:
                ends.append((node,))
            elif body is not None and all(net in nodes for net in body):
                ends.append(body)
            else:
                raise RuntimeError(f"capacitor {words[0]}: net {node} is not in the resistance extraction")
        if len(ends[0]) == 1 and len(ends[1]) == 1:
            wired.append(" ".join([f"CW{i}", *words[1:4]]))
            continue
        share = len(ends[0]) * len(ends[1])
        value = f"{spice_number(words[3]) / share:.6g}"
        for j, (a, b) in enumerate((a, b) for a in ends[0] for b in ends[1]):
            if a != b:
                wired.append(f"CW{i}_{j} {a} {b} {value}")
    return "\n".join(kept + wired + lines[end:]) + "\n"


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnua]?)", text)
    if match is None:
        raise RuntimeError(f"garbled value {text!r} in Magic's netlist")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


def merge_parallel(lines: list[str], transistor: re.Pattern) -> str:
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
        if lvs.shorted_transistor(nodes, model, transistor):
            continue
        sums = {}
        if transistor.match(model):
            drain, gate, source, bulk = nodes
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
                values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
            nodes = [drain, gate, source, bulk]
            sums = {key: spice_number(values.pop(key, "0")) * count for key in ("ad", "as", "pd", "ps")}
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


def resistance_to_label(text: str, net: str, node: str) -> float:
    """Resistance from one subnode of a net to the net's labelled node, through the net's own
    extracted resistors."""
    import numpy

    edges = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1] in "Rr" and len(words) >= 4 and words[1].split(".")[0] == net \
                and words[2].split(".")[0] == net:
            edges.append((words[1], words[2], float(words[3])))
    names = sorted({a for a, _, _ in edges} | {b for _, b, _ in edges})
    for wanted in (net, node):
        if wanted not in names:
            raise ValueError(f"no resistor of net {net} touches {wanted}")
    index = {name: i for i, name in enumerate(names)}
    matrix = numpy.zeros((len(names), len(names)))
    for a, b, ohm in edges:
        if ohm <= 0:
            raise ValueError(f"resistor {a} {b} of {ohm} ohm")
        i, j = index[a], index[b]
        matrix[i, i] += 1 / ohm
        matrix[j, j] += 1 / ohm
        matrix[i, j] -= 1 / ohm
        matrix[j, i] -= 1 / ohm
    keep = [i for i in range(len(names)) if names[i] != net]
    current = numpy.zeros(len(keep))
    current[keep.index(index[node])] = 1.0
    try:
        voltage = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], current)
    except numpy.linalg.LinAlgError:
        raise ValueError(f"{node} has no path to {net} through its resistors") from None
    return float(voltage[keep.index(index[node])])
