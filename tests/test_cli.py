import os
import subprocess
import sys
from pathlib import Path

import pytest

from frontmatch import cli, design, kit
from frontmatch import layout as layout_package
from frontmatch.checks import spiral_nets
from frontmatch.paths import ROOT

CASES = Path(__file__).parent / "cases"
PENDING = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}


def snapshot(folder: Path) -> dict:
    if not folder.exists():
        return {}
    return {path: path.stat().st_mtime_ns for path in folder.rglob("*")}


def test_unknown_kit_is_refused(capsys):
    before = snapshot(ROOT / "build")
    assert cli.main(["layout", "--kit", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (ROOT / "build" / "nokit").exists()
    assert snapshot(ROOT / "build") == before


@pytest.mark.parametrize("command", ["layout", "signoff", "tables", "size", "bench", "mc", "views"])
def test_unknown_kit_on_every_command(command, capsys):
    assert cli.main([command, "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


@pytest.mark.parametrize("case, words", [
    ("design_missing_field.toml", "missing 'fingers'"),
    ("design_garbled.toml", "garbled TOML"),
    ("design_bad_value.toml", "below 0.15"),
])
def test_bad_design_file_writes_nothing(case, words, capsys):
    before = snapshot(ROOT / "build")
    assert cli.main(["layout", "--kit", "sky130", "--design", str(CASES / case)]) == 2
    assert words in capsys.readouterr().err
    assert snapshot(ROOT / "build") == before


def test_string_where_number_belongs():
    table = {"outer_um": "383 um"}
    with pytest.raises(design.DesignError, match="must be a number"):
        design.number(table, "outer_um", "case")


def test_committed_design_passes_its_checks():
    # the mirror ratio is the finger count only while each pair shares one finger
    loaded = design.load(kit.load("sky130"))
    for main, replica in (("M1", "MB1"), ("M2", "MB2")):
        for key in ("kind", "finger_width_um", "length_um"):
            assert loaded["mos"][main][key] == loaded["mos"][replica][key], (main, key)


def test_missing_tool_is_refused(tmp_path):
    # A PATH with python alone hides Magic and ngspice
    (tmp_path / "python").symlink_to(sys.executable)
    environment = dict(os.environ, PATH=str(tmp_path))
    before = snapshot(ROOT / "build")
    result = subprocess.run([sys.executable, "-m", "frontmatch.cli", "layout", "--kit", "sky130"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 2
    assert "missing tool" in result.stderr
    assert snapshot(ROOT / "build") == before


# The command lines of the requirements, as the user types them
REQUIRED = [
    "tables --kit sky130 --dev nfet_01v8,pfet_01v8",
    "size --kit ihp-sg13g2 --spec specs/gps_l1.toml",
    "bench --kit sky130 --bench sp,noise,twotone,p1db,stability --corners all --temps 0,27,100",
    "mc --kit ihp-sg13g2 --runs 40 --seed 11",
    "layout --kit sky130",
    "signoff --kit sky130",
    "views --kit ihp-sg13g2",
]


@pytest.mark.parametrize("line", REQUIRED)
def test_required_command_lines_parse(line):
    words = line.split()
    arguments = cli.parser().parse_args(words)
    assert arguments.command == words[0]
    for option, value in zip(words[1::2], words[2::2]):
        parsed = getattr(arguments, option[2:])
        assert str(parsed) == value, option


@pytest.mark.parametrize("line, row", [
    ("size --kit ihp-sg13g2 --spec specs/gps_l1.toml", "front-match:size:sg13g2"),
    ("size --kit sky130", "front-match:size:sky130"),
    ("bench --kit sky130 --bench sp,noise,twotone,p1db,stability --corners all --temps 0,27,100",
     "front-match:bench:grid"),
    ("mc --kit ihp-sg13g2 --runs 40 --seed 11", "front-match:mc:sg13g2"),
    ("views --kit ihp-sg13g2", "front-match:views:sg13g2"),
    ("views --kit sky130", "front-match:views:sky130"),
])
def test_commands_not_built_say_so(line, row, capsys):
    before = snapshot(ROOT / "build")
    assert cli.main(line.split()) == 2
    error = capsys.readouterr().err
    assert "not built yet" in error and f"signoff/pending: {row})" in error
    assert row in PENDING
    assert snapshot(ROOT / "build") == before


@pytest.mark.parametrize("command, name", [
    ("tables", "sky130"), ("tables", "sg13g2"), ("layout", "sky130"), ("signoff", "sky130"),
    ("layout", "sg13g2"), ("signoff", "sg13g2"),
])
def test_built_commands_have_no_pending_row(command, name):
    assert cli.pending_row(command, name) is None


def test_pdk_name_is_the_same_kit():
    assert kit.load("ihp-sg13g2") == kit.load("sg13g2")
    assert kit.load("sg13g2")["name"] == "sg13g2"
    assert kit.load("sg13g2")["signoff_kit"] == "ihp-sg13g2"


def test_one_kit_name_for_every_file():
    assert {"sg13g2", "sky130"} <= set(kit.available())
    for name in kit.available():
        assert (ROOT / "signoff" / f"gps_lna_{name}.limits.toml").is_file(), name
        assert (ROOT / "signoff" / f"gps_lna_{name}.toml").is_file(), name
        assert (ROOT / "designs" / f"{name}.toml").is_file(), name
        assert (ROOT / "frontmatch" / "templates" / f"spiral_{name}.spice.j2").is_file(), name
        assert any(row.startswith(f"gps_lna_{name}:") or row.endswith(f":{name}") for row in PENDING), name


def test_layout_prints_each_step_as_it_starts(tmp_path, monkeypatch, capsys):
    printed = {}

    def step(name, value=None):
        def run(*_, **__):
            printed[name] = capsys.readouterr().out.splitlines()
            return value
        return run

    monkeypatch.setattr(cli, "build_dir", lambda name: tmp_path / name)
    monkeypatch.setattr(cli, "require_tools", lambda names: None)
    monkeypatch.setattr(cli.netlist, "write_all", step("netlists"))
    monkeypatch.setattr(layout_package, "build", step("layout", {"gds": tmp_path / "gps_lna.gds"}))
    monkeypatch.setattr(layout_package, "own_lvs", step("lvs", {"pass": True, "reasons": []}))
    monkeypatch.setattr(spiral_nets, "run", step("spirals", []))
    before = snapshot(ROOT / "build")
    assert cli.main(["layout", "--kit", "sky130"]) == 0
    assert snapshot(ROOT / "build") == before

    for name, words in (("netlists", "netlists and bench decks"), ("layout", "layout"), ("lvs", "own LVS"),
                        ("spirals", "spiral connectivity")):
        assert printed[name] and words in printed[name][-1], name
    assert "spiral connectivity: clean" in capsys.readouterr().out
