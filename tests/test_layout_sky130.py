import json
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from frontmatch import kit as kits
from frontmatch.layout import assembly, extraction, floorplan, flow, geometry, lvs
from frontmatch.paths import ROOT


@pytest.fixture(scope="module")
def design() -> dict:
    return tomllib.loads((ROOT / "designs" / "sky130.toml").read_text())


@pytest.fixture(scope="module")
def kit() -> dict:
    return kits.load("sky130")


@pytest.fixture(scope="module")
def cells(design, kit, tmp_path_factory):
    return flow.probe(design, kit, tmp_path_factory.mktemp("layout") / "cells")


def schematic_devices(design: dict, kit: dict) -> set[str]:
    text = lvs.schematic(design, kit)
    return {line.split()[0][1:] for line in text.splitlines() if line.startswith("X")}


def test_script_places_every_schematic_device(design, kit, cells):
    names, geometry_ = cells
    script, layout = flow.render(design, kit, "drawn", names, geometry_)

    placed = set(re.findall(r"^identify (\S+)$", script, re.MULTILINE))
    expected = schematic_devices(design, kit)
    for name in expected:
        halves = {f"{name}a", f"{name}b"}
        parts = {f"{name}_{i}" for i in range(len(floorplan.segments(design["mos"][name]["fingers"])))} \
            if name == "M3" else set()
        assert name in placed or halves <= placed or (parts and parts <= placed), f"{name} is not placed"
    for spiral in ("lg", "ls", "ld"):
        assert f"cellname create {design['cell']}_{spiral}" in script
    for port in ("RFIN", "RFOUT", "IBIAS", "VDD", "VSS"):
        assert re.search(rf"^label {port} c m\d$\nport make \d", script, re.MULTILINE), port


def test_rows_are_common_centroid_with_dummies(design, kit, cells):
    names, geometry_ = cells
    layout = assembly.build(design, geometry_, "drawn")
    placed = {i.name: i for i in layout.top.instances}

    for main, replica in (("M1", "MB1"), ("M2", "MB2")):
        a, b, r = placed[f"{main}a"], placed[f"{main}b"], placed[replica]
        assert a.x < r.x < b.x and abs(r.x) < 1e-6
        assert (a.orient, b.orient) == ("0", "h"), "the second half is the mirror image of the first"
    rows = floorplan.core(geometry_["mos"], geometry.CellPlan("probe", rules=geometry.Rules.of(kit)),
                          {name: design["mos"][name]["fingers"] for name in ("M1", "M2", "M3")}).rows
    assert len(rows["M1a"].fingers()) == design["mos"]["M1"]["fingers"] // 2 + 2
    parts = [rows[name] for name in sorted(rows) if name.startswith("M3_")]
    assert sum(len(part.fingers()) for part in parts) == design["mos"]["M3"]["fingers"] + 2
    assert all(a.bbox.x2 < b.bbox.x1 for a, b in zip(parts, parts[1:]))
    assert len(rows["MB1"].fingers()) == 3
    assert not geometry.shorts(layout.top)


def test_dummy_gates_are_tied_to_their_diffusion(design, kit, cells):
    names, geometry_ = cells
    plan = geometry.CellPlan("probe", rules=geometry.Rules.of(kit))
    rows = floorplan.core(geometry_["mos"], plan,
                          {name: design["mos"][name]["fingers"] for name in ("M1", "M2", "M3")}).rows
    ends = {"M1a": "S", "M1b": "S", "M2a": "A", "M2b": "A", "MB1": None, "MB2": None}
    replica_ties = {"MB1": ("VSS", "NB"), "MB2": ("VB", "NB")}
    last_part = max((name for name in rows if name.startswith("M3_")), key=lambda name: int(name[3:]))
    row_ends = [(name, (0, len(rows[name].fingers()) - 1), (net, net) if net else replica_ties[name])
                for name, net in ends.items()]
    row_ends += [("M3_0", (0,), ("VDD",)), (last_part, (len(rows[last_part].fingers()) - 1,), ("VDD",))]
    for name, indices, nets in row_ends:
        fingers = rows[name].fingers()
        for index, tied in zip(indices, nets):
            _, pad = fingers[index]
            covering = [box for layer, box in plan.nets[tied] if layer == "m1"
                        and box.x1 <= pad.x1 and pad.x2 <= box.x2 and box.y1 <= pad.y1 and pad.y2 <= box.y2]
            assert covering, f"{name} finger {index}: gate contact not tied to {tied}"


def test_spirals_are_drawn_to_the_design(design, kit, cells):
    names, geometry_ = cells
    layout = assembly.build(design, geometry_, "drawn")
    assert set(layout.spiral_cells) == set(design["spiral"])
    for name, values in design["spiral"].items():
        turns = [box for layer, box in layout.spiral_cells[name].paint if layer == "m5"]
        outer = max(box.x2 for box in turns) - min(box.x1 for box in turns)
        assert outer == pytest.approx(values["outer_um"], abs=0.01), name

        # metal on the right half of the centre line, one strip a turn
        strips = []
        for x1, x2 in sorted((box.x1, box.x2) for box in turns if box.y1 < 0 < box.y2 and box.x2 > 0):
            if strips and x1 <= strips[-1][1] + 1e-6:
                strips[-1][1] = max(strips[-1][1], x2)
            else:
                strips.append([x1, x2])
        assert len(strips) == values["turns"], name
        assert [x2 - x1 for x1, x2 in strips] == pytest.approx([values["width_um"]] * len(strips), abs=1e-3), name
        gaps = [right[0] - left[1] for left, right in zip(strips, strips[1:])]
        assert gaps == pytest.approx([values["spacing_um"]] * len(gaps), abs=1e-3), name


@pytest.fixture(scope="module")
def built(design, kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    return folder, flow.build(design, kit, folder)


@pytest.mark.layout
def test_build_passes_own_lvs(design, kit, built):
    folder, result = built
    assert result["gds"].is_file()
    assert all(result["shorts"].values()), "a drawn spiral no longer joins its terminals in Magic"

    extracted = result["extracted"].read_text()
    assert re.search(r"^\.subckt gps_lna RFIN RFOUT IBIAS VDD VSS$", extracted, re.MULTILINE)
    for name, entry in design["spiral"].items():
        line = (f"X{name} \\S+ \\S+ VSS inductor w={entry['width_um']} s={entry['spacing_um']} "
                f"d={entry['outer_um']} nr_r={entry['turns']}$")
        assert re.search(rf"^{line}", extracted, re.MULTILINE), name
    assert re.search(r"^R\S+ S S\.\S+ ", extracted, re.MULTILINE), "no wire resistance on S"
    assert re.search(r"^X\S+ A\.t\d+ G1\.n\d+ S\.t\d+ ", extracted, re.MULTILINE), "M1 is not on the resistor network"
    # MB1 (one finger, gate on VB) must reach the VSS port through metal, not the tap ring
    replica = re.search(r"^X\S+ NB\.t\d+ VB(?:\.[tn]\d+)? (VSS\.t\d+) ", extracted, re.MULTILINE)
    assert replica, "no MB1 in the extraction"
    assert extraction.resistance_to_label(extracted, "VSS", replica.group(1)) < 100.0

    facts = json.loads((folder / "spirals.json").read_text())
    assert set(facts["spirals"]) == {"Lg", "Ls", "Ld"}

    verdict = lvs.own_lvs(folder, design, kit)
    assert verdict["pass"], verdict["reasons"]


def standin_copy(built, folder: Path, cell: str) -> Path:
    shutil.copy(built[0] / f"{cell}_standin.spice", folder / f"{cell}_standin.spice")
    return folder / f"{cell}_standin.spice"


@pytest.mark.layout
def test_own_lvs_fails_on_a_cascode_gate_on_its_drain(design, kit, built, tmp_path):
    # one finger of M2 with its gate moved from CG to its drain OUT in the layout's netlist
    path = standin_copy(built, tmp_path, design["cell"])
    text, count = re.subn(r"^(X\S+ OUT )CG( A VSS sky130_fd_pr__nfet_01v8 )", r"\1OUT\2", path.read_text(),
                          count=1, flags=re.MULTILINE)
    assert count == 1
    path.write_text(text)
    verdict = lvs.own_lvs(tmp_path, design, kit)
    assert not verdict["pass"]
    assert "netlists do not match" in verdict["reasons"]


def wider_m1(text: str) -> str:
    return re.sub(r"^(XM1 .* W=)(\S+)", lambda match: f"{match[1]}{1.1 * float(match[2]):g}", text, flags=re.MULTILINE)


@pytest.mark.layout
@pytest.mark.parametrize("alter, reason", [
    (lambda text: text.replace("XM1 A G1 S VSS ", "XM1 A G1 VSS VSS "), "netlists do not match"),
    (wider_m1, "device sizes differ"),
], ids=["M1 source on VSS", "M1 fingers 10 % wider"])
def test_own_lvs_fails_on_an_altered_schematic(design, kit, built, tmp_path, monkeypatch, alter, reason):
    rendered = lvs.schematic(design, kit)
    altered = alter(rendered)
    assert altered != rendered
    monkeypatch.setattr(lvs, "schematic", lambda *_: altered)
    standin_copy(built, tmp_path, design["cell"])
    verdict = lvs.own_lvs(tmp_path, design, kit)
    assert not verdict["pass"]
    assert reason in verdict["reasons"]


def test_own_lvs_fails_without_a_layout(design, kit, tmp_path):
    verdict = lvs.own_lvs(tmp_path, design, kit)
    assert not verdict["pass"]
    assert any("missing" in reason for reason in verdict["reasons"])


def test_standin_schematic_drops_spirals(design, kit):
    text = lvs.standin_schematic(lvs.schematic(design, kit), design["cell"])
    assert not re.search(r"^XL[gsd] ", text, re.MULTILINE)
    header = re.search(r"^\.subckt gps_lna (.*)$", text, re.MULTILINE).group(1).split()
    assert header == ["RFIN", "RFOUT", "IBIAS", "VDD", "VSS", "G", "S", "OUT", "T"]


def test_shorted_dummies_are_dropped():
    text = "\n".join([
        ".subckt gps_lna A B VSS",
        "XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_ABC",
        "XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_DEF",
        "XC1 VSS VSS sky130_fd_pr__cap_mim_m3_1_GHI",
        ".ends",
    ])
    kept, dropped = lvs.drop_shorted_dummies(text, "gps_lna", lvs.transistors(kits.load("sky130")))
    assert dropped == ["XD1"]
    assert "XM1" in kept and "XC1" in kept


def test_parallel_fingers_keep_their_junction_area():
    lines = [
        "X0 A G S B sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=0 ps=0 w=5 l=0.15",
        "X1 S G A B sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=5 l=0.15",
        "C0 A S 1f",
    ]
    merged = extraction.merge_parallel(lines, lvs.transistors(kits.load("sky130"))).splitlines()
    assert merged[0] == "X0 A G S B sky130_fd_pr__nfet_01v8 ad=1 as=0 pd=4 ps=0 l=0.15 w=5 m=2"
    assert merged[1] == "C0 A S 1f"


def test_dummy_on_subnodes_of_one_net_is_dropped():
    lines = [
        "X0 VSS.t1 VSS.t2 VSS.t3 VSS.t4 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15",
        "X1 A.t1 G.t1 VSS.t5 VSS.t6 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15",
    ]
    merged = extraction.merge_parallel(lines, lvs.transistors(kits.load("sky130"))).splitlines()
    assert len(merged) == 1 and merged[0].startswith("X0 A.t1 G.t1 VSS.t5 VSS.t6 ")


RESISTANCE = "\n".join([
    ".subckt gps_lna_flat RFIN VSS G",
    "X0 G.t1 VSS.t1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
    "R0 G G.t1 2.5",
    "R1 VSS VSS.t1 0.5",
    "C0 G.t1 VSS 80f",
    ".ends",
])
CAPACITANCE = "\n".join([
    ".subckt gps_lna RFIN VSS G",
    "X0 G VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
    "C0 G VSS 40f $ **FLOATING",
    "C1 RFIN G 1f",
    ".ends",
])


def test_resistance_network_takes_the_plain_capacitance():
    text = extraction.resistance_with_capacitance(RESISTANCE, CAPACITANCE, "gps_lna_flat")
    lines = text.splitlines()
    assert "R0 G G.t1 2.5" in lines and "X0 G.t1 VSS.t1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in lines
    assert "C0 G.t1 VSS 80f" not in lines
    assert "CW0 G VSS 40f" in lines and "CW1 RFIN G 1f" in lines
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("broken, message", [
    (RESISTANCE.replace("gps_lna_flat", "other"), "no subcircuit"),
    (RESISTANCE.replace("R0 G G.t1 2.5\nR1 VSS VSS.t1 0.5\n", ""), "no resistor"),
    (RESISTANCE.replace(".subckt gps_lna_flat RFIN VSS G", ".subckt gps_lna_flat VSS G"), "net RFIN"),
])
def test_resistance_network_refuses_a_broken_extraction(broken, message):
    with pytest.raises(RuntimeError, match=message):
        extraction.resistance_with_capacitance(broken, CAPACITANCE, "gps_lna_flat")


def test_resistance_network_refuses_an_empty_capacitance_extraction():
    with pytest.raises(RuntimeError, match="no capacitor"):
        extraction.resistance_with_capacitance(RESISTANCE, ".subckt gps_lna RFIN VSS G\n.ends\n", "gps_lna_flat")


def test_pmos_row_segments():
    assert floorplan.segments(92) == [24, 24, 22, 24]
    assert floorplan.segments(22) == [24], "22 fingers and two dummies fill one segment"
    assert floorplan.segments(24) == [14, 12], "one pair past a segment makes two"
    for fingers in (2, 22, 24, 60, 92, 130):
        counts = floorplan.segments(fingers)
        assert sum(counts) == fingers + 2
        assert all(count % 2 == 0 and count <= floorplan.SEGMENT_FINGERS for count in counts)
    for fingers in (0, 91):
        with pytest.raises(ValueError, match="even number of fingers"):
            floorplan.segments(fingers)


def test_pmos_cuts_hold_ntaps_on_the_supply(design, kit, cells):
    names, geometry_ = cells
    plan = geometry.CellPlan("probe", rules=geometry.Rules.of(kit))
    rows = floorplan.core(geometry_["mos"], plan,
                          {name: design["mos"][name]["fingers"] for name in ("M1", "M2", "M3")}).rows
    parts = [rows[name] for name in sorted((n for n in rows if n.startswith("M3_")), key=lambda n: int(n[3:]))]
    assert len(parts) == len(floorplan.segments(design["mos"]["M3"]["fingers"])) > 1
    for left, right in zip(parts, parts[1:]):
        inside = lambda box: left.bbox.x2 <= box.x1 and box.x2 <= right.bbox.x1
        assert any(layer == "nsd" and inside(box) for layer, box in plan.nets["VDD"]), "no n-tap in a cut"
        assert any(layer == "via1" and inside(box) for layer, box in plan.nets["VDD"]), "the n-tap is not on VDD"
        # the fingers beside a cut are real, so their gate contacts sit on a G3 bar
        for part, index in ((left, -1), (right, 0)):
            _, pad = part.fingers()[index]
            assert any(layer == "m1" and box.x1 <= pad.x1 and pad.x2 <= box.x2 and box.y1 <= pad.y1
                       and pad.y2 <= box.y2 for layer, box in plan.nets["G3"]), "a finger beside a cut is off G3"


def test_rfout_joins_the_output_capacitor_in_metal3(design, kit, cells):
    names, geometry_ = cells
    layout = assembly.build(design, geometry_, "drawn")
    tracks = {net: [box for layer, box in boxes if layer == "m3"] for net, boxes in layout.top.nets.items()}
    co = geometry_["cap"]["Co"]
    is_track = lambda box: abs(box.height - assembly.WIDE_TRACK) < 1e-6 or abs(box.height - assembly.SIGNAL_TRACK) < 1e-6
    drops = [box for box in tracks["RFOUT"] if box.width >= co.bottoms[0].width - 0.01 and not is_track(box)]
    assert drops, "no metal3 drop across the width of Co's bottom plate"
    (rfout_track,) = [box for box in tracks["RFOUT"] if is_track(box) and box.width >= 25.0]
    other_tracks = [box for net, boxes in tracks.items() if net != "RFOUT" for box in boxes
                    if is_track(box) and box.width >= 25.0]
    assert other_tracks and max(box.y2 for box in other_tracks) < rfout_track.y1, "RFOUT is not the last track"
    assert all(drop.y1 <= rfout_track.y2 for drop in drops), "the drop does not reach the RFOUT track"


def test_mim_reader_refuses_a_cell_without_bottom_plate(tmp_path):
    from frontmatch.layout import devices
    path = tmp_path / "mim.mag"
    path.write_text("magic\ntech sky130A\nmagscale 1 2\n<< metal4 >>\nrect 0 0 1000 1000\nrect 1100 0 1180 1000\n"
                    "<< end >>\n")
    with pytest.raises(ValueError, match="no metal3 bottom plate"):
        devices.cap(path, kits.load("sky130")["layout"]["cells"])


def test_tank_return_runs_in_metal4_to_the_ls_ground_terminal(design, kit, cells):
    names, geometry_ = cells
    layout = assembly.build(design, geometry_, "drawn")
    guard = layout.guard_ring
    ls = layout.spirals["Ls"]
    ox, oy = layout.spiral_origins["Ls"]
    vx = ox + ls.placed(*ls.terminals["p2"])[0]
    vss_m4 = [box for layer, box in layout.top.nets["VSS"] if layer == "m4"]
    down = [box for box in vss_m4 if box.x1 > guard.x2 and box.y1 < guard.y1 and box.y2 > guard.y1 + 10.0]
    across = [box for box in vss_m4 if box.y2 < guard.y1 and box.x1 <= vx and box.x2 > guard.x2]
    assert down, "no metal4 strap down the right of the guard ring"
    assert across, "no metal4 strap under the guard ring to the Ls ground terminal"
    assert not geometry.shorts(layout.top)


@pytest.mark.parametrize("name, via, side, margin", [("sky130", "via4", 1.3, 0.2), ("sg13g2", "via6", 1.9, 0.05)])
def test_stack_draws_each_via_at_the_kits_side_and_margin(name, via, side, margin):
    rules = geometry.Rules.of(kits.load(name))
    plan = geometry.CellPlan("probe", rules=rules)
    plan.stack(0.0, 0.0, rules.metals[0], rules.metals[-1], "N")
    drawn = dict(plan.paint)
    assert [layer for layer, _ in plan.paint if layer in rules.cuts] == list(rules.cuts)
    assert drawn[via].width == pytest.approx(side)
    assert drawn[rules.metals[-1]].width == pytest.approx(side + 2 * margin)


def test_plan_without_kit_rules_draws_no_via():
    with pytest.raises(ValueError, match="no kit rules"):
        geometry.CellPlan("probe").stack(0.0, 0.0, "m1", "m2", "N")
