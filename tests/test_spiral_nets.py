import subprocess
from pathlib import Path

import pytest

from frontmatch.checks import spiral_nets

CASES = Path(__file__).parent / "cases" / "spiral_cases.klayout.py"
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
