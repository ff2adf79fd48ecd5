import subprocess
from pathlib import Path

import pytest

from frontmatch.checks import spiral_nets

CASES = Path(__file__).parent / "cases" / "spiral_cases.klayout.py"
RENUMBER = Path(__file__).parent / "cases" / "spiral_layers.klayout.py"
# the geometry that spiral_cases.klayout.py draws
DESIGN = {"cell": "gps_lna", "spiral": {"Lg": {"turns": 2, "width_um": 2.0, "spacing_um": 2.0, "outer_um": 40.0}}}


def layout_case(name, folder):
    out = folder / f"{name}.gds"
    subprocess.run(["klayout", "-b", "-r", str(CASES), "-rd", f"case={name}", "-rd", f"out={out}"], check=True)
    return out


@pytest.mark.parametrize("case, words", [
    ("clean", None),
    ("no_via", "open"),
    pytest.param("bridge", "short", marks=pytest.mark.xfail(
        reason="listed miss: a bridge between two turns keeps p1 to p2 in one piece, so only the "
               "geometry check (not built yet) can see it", strict=True)),
    ("crossing", "underpass metal"),
    ("below", "via below the underpass"),
    ("touching", "spiral metal"),
    ("missing", "cell not in the layout"),
    ("twice", "placed 2 times in the top cell"),
    ("no_label", "no p2 label"),
    ("via_on_turn", "a via on the turns or the underpass"),
    ("via_on_underpass", "a via on the turns or the underpass"),
    ("reach_inside", None),
    ("reach_outside", "short to another net through spiral metal"),
])
def test_spiral_case(case, words, sky130, tmp_path):
    found = spiral_nets.run(layout_case(case, tmp_path), sky130, DESIGN, tmp_path / "report.json")
    errors = spiral_nets.failures(found)
    if words is None:
        assert errors == []
    else:
        assert any(words in error for error in errors), errors


def test_missing_gds_fails(sky130, tmp_path):
    with pytest.raises(spiral_nets.CheckError, match="no layout"):
        spiral_nets.run(tmp_path / "absent.gds", sky130, DESIGN, tmp_path / "report.json")


def test_design_under_the_rules_fails(sky130, tmp_path):
    narrow = {"cell": "gps_lna", "spiral": {"Lg": dict(DESIGN["spiral"]["Lg"], width_um=1.595)}}
    with pytest.raises(spiral_nets.CheckError, match=r"spiral.Lg.width_um = 1.595 um is below 1.6 um"):
        spiral_nets.run(layout_case("clean", tmp_path), sky130, narrow, tmp_path / "report.json")


def test_garbled_gds_fails(sky130, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(spiral_nets.CheckError, match="did not run"):
        spiral_nets.run(garbled, sky130, DESIGN, tmp_path / "report.json")


def on_sg13g2_layers(gds, sky130, sg13g2):
    """The case with its sky130 layers moved to the SG13G2 numbers of the same roles."""
    out = gds.with_name(gds.stem + "_sg13g2.gds")
    pairs = ";".join(f"{sky130['layout']['gds'][role][0]}/{sky130['layout']['gds'][role][1]}="
                     f"{number}/{datatype}" for role, (number, datatype) in sg13g2["layout"]["gds"].items())
    subprocess.run(["klayout", "-b", "-r", str(RENUMBER), "-rd", f"source={gds}", "-rd", f"out={out}",
                    "-rd", f"pairs={pairs}"], check=True)
    return out


@pytest.mark.parametrize("case, words", [("clean", None), ("crossing", "underpass metal"), ("below", "via below")])
def test_spiral_case_on_sg13g2_layers(case, words, sky130, sg13g2, tmp_path):
    gds = on_sg13g2_layers(layout_case(case, tmp_path), sky130, sg13g2)
    design = {"cell": "gps_lna", "spiral": {"Lg": {"turns": 2, "width_um": 2.0, "spacing_um": 2.1, "outer_um": 40.0}}}
    errors = spiral_nets.failures(spiral_nets.run(gds, sg13g2, design, tmp_path / "report.json"))
    if words is None:
        assert errors == []
    else:
        assert any(words in error for error in errors), errors


def test_sky130_layers_read_as_sg13g2_find_no_spiral(sg13g2, tmp_path):
    design = {"cell": "gps_lna", "spiral": {"Lg": {"turns": 2, "width_um": 2.0, "spacing_um": 2.1, "outer_um": 40.0}}}
    errors = spiral_nets.failures(spiral_nets.run(layout_case("clean", tmp_path), sg13g2, design, tmp_path / "report.json"))
    assert any("no p1 label" in error for error in errors), errors


def test_kit_without_spiral_layers_fails(sky130, tmp_path):
    kit = dict(sky130, layout={key: value for key, value in sky130["layout"].items() if key != "gds"})
    with pytest.raises(spiral_nets.CheckError, match="gives no GDS layers"):
        spiral_nets.run(layout_case("clean", tmp_path), kit, DESIGN, tmp_path / "report.json")
