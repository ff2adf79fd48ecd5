import os
import subprocess
import sys
from pathlib import Path

import pytest

from frontmatch import cli, design, kit
from frontmatch.paths import ROOT

CASES = Path(__file__).parent / "cases"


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


@pytest.mark.parametrize("command", ["signoff", "tables", "size", "bench", "mc", "views"])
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


def test_committed_design_loads():
    sky130 = kit.load("sky130")
    loaded = design.load(sky130)
    assert loaded["mos"]["M1"]["fingers"] > loaded["mos"]["MB1"]["fingers"]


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


def test_commands_not_built_say_so(capsys):
    assert cli.main(["size", "--kit", "sky130"]) == 2
    assert "not built yet" in capsys.readouterr().err
