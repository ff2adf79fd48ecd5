import pytest

from frontmatch import kit as kits
from frontmatch.layout import extraction, lvs


@pytest.fixture(scope="module")
def kit() -> dict:
    return kits.load("sky130")


def test_spirals_are_drawn_to_the_design(design, layout):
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


def test_mim_reader_refuses_a_cell_without_bottom_plate(tmp_path):
    from frontmatch.layout import devices
    path = tmp_path / "mim.mag"
    path.write_text("magic\ntech sky130A\nmagscale 1 2\n<< metal4 >>\nrect 0 0 1000 1000\nrect 1100 0 1180 1000\n"
                    "<< end >>\n")
    with pytest.raises(ValueError, match="no metal3 bottom plate"):
        devices.cap(path, kits.load("sky130")["layout"]["cells"])
