import json
import subprocess

import pytest

from frontmatch import report, stamp


def test_values_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns11_db,tt_27,-14.6,dB,extracted\n")
    assert report.read_values(path)[("s11_db", "tt_27", "extracted")] == pytest.approx(-14.6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no "):
        report.read_values(tmp_path / "values.csv")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("figure;corner;value\ns11_db;tt_27;-14.6\n")
    with pytest.raises(report.ReportError, match="not a sign-off values table"):
        report.read_values(path)


def test_unparsed_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns11_db,tt_27,-14.6 dB,dB,extracted\n")
    with pytest.raises(report.ReportError, match="unparsed"):
        report.read_values(path)


@pytest.mark.parametrize("order", [(5.31, 4.29), (4.29, 5.31)])
def test_mismatch_spread_takes_least_and_greatest(order):
    values = {("idd_mc", f"tt_27 sample {i + 1}", "layout"): value for i, value in enumerate(order)}
    values[("idd_mc", "tt_27", "layout")] = 9.0
    values[("idd_mc", "tt_27 sample 3", "extracted")] = 7.0
    assert report.spread(values, "idd_mc", "layout") == (2, 4.29, 5.31)


def test_mismatch_spread_without_samples_is_none():
    assert report.spread({("idd_ma", "tt_27", "layout"): 4.7}, "idd_mc", "layout") is None


def test_missing_build_stamp_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="front-match layout"):
        stamp.read(tmp_path)


def test_empty_build_stamp_fails(tmp_path):
    (tmp_path / stamp.NAME).write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        stamp.read(tmp_path)


def git(folder, *words) -> str:
    command = ["git", "-C", str(folder), "-c", "user.name=front-match tests", "-c", "user.email=tests@localhost",
               "-c", "commit.gpgsign=false", *words]
    return subprocess.run(command, check=True, capture_output=True, text=True).stdout.strip()


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    folder = tmp_path / "checkout"
    folder.mkdir()
    git(folder, "init", "-q")
    (folder / "design.toml").write_text("turns = 4\n")
    git(folder, "add", "design.toml")
    git(folder, "commit", "-q", "-m", "design")
    monkeypatch.setattr(stamp, "ROOT", folder)
    return folder


def test_build_stamp_names_the_commit(checkout, tmp_path):
    head = git(checkout, "rev-parse", "--short", "HEAD")
    stamp.write(tmp_path / "build")
    assert stamp.read(tmp_path / "build") == head

    # an untracked file is not a change, an edited tracked one is
    (checkout / "notes.txt").write_text("scratch\n")
    stamp.write(tmp_path / "build")
    assert stamp.read(tmp_path / "build") == head
    (checkout / "design.toml").write_text("turns = 3\n")
    stamp.write(tmp_path / "build")
    assert stamp.read(tmp_path / "build") == f"{head} with uncommitted changes"


def test_build_stamp_outside_a_checkout(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    monkeypatch.setattr(stamp, "ROOT", tmp_path)
    stamp.write(tmp_path / "build")
    assert stamp.read(tmp_path / "build") == "none (not a git checkout)"


@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    run = tmp_path / "build" / "signoff" / "gps_lna_sky130"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"version": "1.0", "verdict": "OPEN"}))
    (run / "spec" / "values.csv").write_text("\n".join([
        "row,where,value,unit,netlist",
        "s11_db,ss_100,-11.2,dB,extracted",
        "s11_db,tt_27,-14.6,dB,extracted",
        "s11_db,ss_0,-30.0,dB,schematic",
        "idd_mc,tt_27 sample 1,5.31,mA,extracted",
        "idd_mc,tt_27 sample 2,4.29,mA,extracted",
    ]) + "\n")
    (tmp_path / "build" / "sky130").mkdir()
    (tmp_path / "build" / "sky130" / stamp.NAME).write_text("abc1234\n")
    monkeypatch.setattr(report, "ROOT", tmp_path)
    monkeypatch.setattr(report, "build_dir", lambda name: tmp_path / "build" / name)
    return run


def cells(text: str, row: str) -> list[str]:
    (line,) = [line for line in text.splitlines() if line.startswith(f"| {row} |")]
    return [cell.strip() for cell in line.split("|")[2:-1]]


def test_report_puts_each_figure_in_its_corner(signoff_run, tmp_path):
    out = tmp_path / "results.md"
    assert report.main(["--name", "gps_lna_sky130", "--kit", "sky130", "--kit-label", "SKY130", "--out", str(out)]) == 0
    text = out.read_text()
    assert "verdict OPEN, build of commit abc1234" in text and "'extracted' netlist" in text
    expected = [""] * len(report.CORNERS)
    expected[report.CORNERS.index("tt_27")] = "-14.6"
    expected[report.CORNERS.index("ss_100")] = "-11.2"
    assert cells(text, "s11_db") == expected
    assert cells(text, "s21_db") == [""] * len(report.CORNERS)
    assert cells(text, "idd_mc") == ["2", "4.29", "5.31"]


@pytest.mark.parametrize("damage", ["no report", "no verdict", "no build stamp"])
def test_report_refuses_a_broken_run(signoff_run, tmp_path, damage, capsys):
    if damage == "no report":
        (signoff_run / "report.json").unlink()
    elif damage == "no verdict":
        (signoff_run / "report.json").write_text(json.dumps({"version": "1.0"}))
    else:
        (tmp_path / "build" / "sky130" / stamp.NAME).unlink()
    out = tmp_path / "results.md"
    assert report.main(["--name", "gps_lna_sky130", "--kit", "sky130", "--kit-label", "SKY130", "--out", str(out)]) == 2
    assert not out.exists()
    assert capsys.readouterr().err.startswith("report: ")


def test_report_keeps_five_significant_digits(signoff_run, tmp_path):
    (signoff_run / "spec" / "values.csv").write_text("\n".join([
        "row,where,value,unit,netlist",
        "s21_db,ss_100,8.6761546856,dB,extracted",
        "s21_db,fs_100,8.8064139836,dB,extracted",
        "s21_db,tt_27,9.99996,dB,extracted",
        "idd_mc,tt_27 sample 1,4.5879,mA,extracted",
        "idd_mc,tt_27 sample 2,5.66571,mA,extracted",
    ]) + "\n")
    out = tmp_path / "results.md"
    assert report.main(["--name", "gps_lna_sky130", "--kit", "sky130", "--kit-label", "SKY130", "--out", str(out)]) == 0
    text = out.read_text()
    s21 = cells(text, "s21_db")
    assert s21[report.CORNERS.index("ss_100")] == "8.6762"
    assert s21[report.CORNERS.index("fs_100")] == "8.8064"
    assert s21[report.CORNERS.index("tt_27")] == "10"
    assert cells(text, "idd_mc") == ["2", "4.5879", "5.6657"]


@pytest.mark.parametrize("corner", ["tt_27", "ss_100"])
def test_mismatch_heading_names_the_corner_of_the_samples(signoff_run, tmp_path, corner):
    (signoff_run / "spec" / "values.csv").write_text("\n".join([
        "row,where,value,unit,netlist",
        "s21_db,tt_27,13.5,dB,extracted",
        f"s21_mc,{corner} sample 1,13.2,dB,extracted",
        f"s21_mc,{corner} sample 2,13.7,dB,extracted",
        "s21_mc,ff_0 sample 1,14.0,dB,schematic",
    ]) + "\n")
    out = tmp_path / "results.md"
    assert report.main(["--name", "gps_lna_sky130", "--kit", "sky130", "--kit-label", "SKY130", "--out", str(out)]) == 0
    assert f"Mismatch samples of the same run at {corner}, least and greatest:" in out.read_text()


def test_mismatch_heading_without_samples_names_no_corner(signoff_run, tmp_path):
    (signoff_run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ns21_db,tt_27,13.5,dB,extracted\n")
    out = tmp_path / "results.md"
    assert report.main(["--name", "gps_lna_sky130", "--kit", "sky130", "--kit-label", "SKY130", "--out", str(out)]) == 0
    assert "Mismatch samples of the same run (the run gave none), least and greatest:" in out.read_text()


def test_mismatch_samples_at_two_corners_fail(signoff_run, tmp_path, capsys):
    (signoff_run / "spec" / "values.csv").write_text("\n".join([
        "row,where,value,unit,netlist",
        "s21_mc,tt_27 sample 1,13.2,dB,extracted",
        "nf_mc,ss_100 sample 1,3.4,dB,extracted",
    ]) + "\n")
    out = tmp_path / "results.md"
    assert report.main(["--name", "gps_lna_sky130", "--kit", "sky130", "--kit-label", "SKY130", "--out", str(out)]) == 2
    assert not out.exists()
    assert "more than one corner: ss_100, tt_27" in capsys.readouterr().err


def test_figures_name_the_ideal_ground(signoff_run, tmp_path):
    out = tmp_path / "results.md"
    assert report.main(["--name", "gps_lna_sky130", "--kit", "sky130", "--kit-label", "SKY130", "--out", str(out)]) == 0
    text = out.read_text()
    assert "with VSS as an ideal ground" in text
    assert text.index("with VSS as an ideal ground") < text.index("| Figure |")
