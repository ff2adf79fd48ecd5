import shutil

import numpy as np
import pandas as pd
import pytest

from frontmatch import cli, tables
from frontmatch.paths import ROOT


def quiet(_):
    pass


@pytest.fixture(scope="module")
def sky130_built(sky130, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sky130_tables")
    return folder, tables.build(sky130, folder=folder, progress=quiet)


@pytest.fixture(scope="module")
def sg13g2_built(sg13g2, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sg13g2_tables")
    return folder, tables.build(sg13g2, folder=folder, progress=quiet)


def outcome(built, table: str, figure: str) -> pd.Series:
    checks = built[1]["checks"]
    rows = checks[(checks["table"] == table) & (checks["figure"] == figure)]
    assert len(rows) == 1
    return rows.iloc[0]


# Cross-checks against the second simulation and the numerical derivative

@pytest.mark.parametrize("table", ["nfet_01v8.csv", "pfet_01v8.csv"])
@pytest.mark.parametrize("figure", ["gm", "fT", "fT without Cdg", "gds"])
def test_sky130_cross_check(sky130_built, table, figure):
    assert outcome(sky130_built, table, figure)["pass"]


@pytest.mark.parametrize("table", ["sg13_lv_nmos.csv", "sg13_lv_pmos.csv"])
@pytest.mark.parametrize("figure", ["gm", "fT without Cdg", "gds"])
def test_sg13g2_cross_check(sg13g2_built, table, figure):
    assert outcome(sg13g2_built, table, figure)["pass"]


# Listed miss: on SG13G2 Cdg is 0.47 of Cgg at the check point, so the |h21| = 1 crossing sits
# 11 % (NMOS) and 10.1 % (PMOS) above gm / (2 pi Cgg)
@pytest.mark.xfail(strict=True, reason="fT against the raw |h21| crossing misses 10 % on SG13G2 (Cdg feed-through)")
@pytest.mark.parametrize("table", ["sg13_lv_nmos.csv", "sg13_lv_pmos.csv"])
def test_sg13g2_ft_against_crossing(sg13g2_built, table):
    assert outcome(sg13g2_built, table, "fT")["pass"]


def test_check_point_is_moderate_inversion_at_half_supply(sky130_built):
    for _, row in sky130_built[1]["checks"].iterrows():
        assert row["length_um"] == 0.15
        assert row["vds_v"] == pytest.approx(0.9)
        assert row["gm_id"] == pytest.approx(tables.CHECK_GM_ID, abs=0.5)


# Tables on disk

def test_every_device_has_a_table_and_a_plot(sky130_built, sg13g2_built):
    for folder, names in ((sky130_built[0], ("nfet_01v8", "pfet_01v8")),
                          (sg13g2_built[0], ("sg13_lv_nmos", "sg13_lv_pmos"))):
        for name in names:
            assert (folder / f"{name}.csv").is_file()
            assert (folder / f"{name}.png").stat().st_size > 10000


def test_table_holds_magnitudes(sky130_built, sky130):
    frame = tables.read(sky130_built[0] / "pfet_01v8.csv")
    top = frame[frame["vgs_v"] == frame["vgs_v"].max()]
    assert (top[["id_a", "gm_s", "gds_s", "cgg_f", "ft_hz"]] > 0).all().all()
    assert sorted(frame["length_um"].unique()) == sky130["tables"]["lengths_um"]
    assert sorted(frame["vds_v"].unique()) == sky130["tables"]["vds"]
    assert frame.groupby(["length_um", "vds_v"]).size().unique().tolist() == [181]


def test_hand_figures_at_one_row(sky130_built):
    # ID/W = ID / 5 um, gm/ID and fT = gm / (2 pi Cgg) from the row's own columns
    frame = tables.read(sky130_built[0] / "nfet_01v8.csv")
    row = frame[(frame["length_um"] == 0.15) & (frame["vds_v"] == 0.9) & np.isclose(frame["vgs_v"], 0.8)].iloc[0]
    assert row["id_w_a_um"] == pytest.approx(row["id_a"] / 5.0, rel=1e-6)
    assert row["gm_id"] == pytest.approx(row["gm_s"] / row["id_a"], rel=1e-6)
    assert row["ft_hz"] == pytest.approx(row["gm_s"] / (2 * np.pi * row["cgg_f"]), rel=1e-6)
    # Cgg of a 5 um x 0.15 um gate with 4.15 nm oxide: 8.3 fF/um2 x 0.75 um2 = 6.2 fF plus overlap,
    # so a value near the model's intrinsic cgg alone (about 4 fF) would be caught
    assert 5.5e-15 < row["cgg_f"] < 8e-15


# Reader

@pytest.fixture
def table(sky130, sky130_built):
    return tables.Table.load(sky130, "nfet_01v8", folder=sky130_built[0])


def test_lookup_at_a_table_row_returns_the_row(table, sky130_built):
    frame = tables.read(sky130_built[0] / "nfet_01v8.csv")
    curve = tables.branch(frame[(frame["length_um"] == 0.25) & (frame["vds_v"] == 0.6)])
    row = curve.iloc[40]
    found = table.lookup(0.25, row["gm_id"], vds=0.6)
    assert found["id_w"] == pytest.approx(row["id_w_a_um"], rel=1e-9)
    assert found["ft"] == pytest.approx(row["ft_hz"], rel=1e-9)
    assert found["gm_gds"] == pytest.approx(row["gm_gds"], rel=1e-9)
    assert found["cgg_w"] == pytest.approx(row["cgg_w_f_um"], rel=1e-9)


def test_lookup_between_lengths_is_between(table):
    short, long = table.lookup(0.15, 12.0), table.lookup(0.18, 12.0)
    middle = table.lookup(0.165, 12.0)
    assert min(short["ft"], long["ft"]) < middle["ft"] < max(short["ft"], long["ft"])
    assert middle["cgg_w"] == pytest.approx((short["cgg_w"] + long["cgg_w"]) / 2, rel=1e-9)


def test_unequal_lengths_in_both_orders(sky130, sky130_built):
    first = tables.Table.load(sky130, "nfet_01v8", folder=sky130_built[0])
    second = tables.Table.load(sky130, "nfet_01v8", folder=sky130_built[0])
    forward = [first.lookup(0.15, 12.0), first.lookup(0.5, 12.0)]
    backward = [second.lookup(0.5, 12.0), second.lookup(0.15, 12.0)]
    assert forward == backward[::-1]
    assert forward[0]["ft"] > 2 * forward[1]["ft"]


def test_point_just_inside_and_just_outside_gm_id(table):
    curve = table.branches[(0.15, 0.9)]
    top, bottom = curve["gm_id"].max(), curve["gm_id"].min()
    table.lookup(0.15, top * (1 - 1e-6))
    table.lookup(0.15, bottom * (1 + 1e-6))
    with pytest.raises(tables.TableError, match="outside the table"):
        table.lookup(0.15, top * (1 + 1e-6))
    with pytest.raises(tables.TableError, match="outside the table"):
        table.lookup(0.15, bottom * (1 - 1e-6))


def test_length_and_vds_just_outside(table):
    table.lookup(0.5, 10.0)
    table.lookup(0.15, 10.0, vds=1.2)
    with pytest.raises(tables.TableError, match="length 0.501 um outside"):
        table.lookup(0.501, 10.0)
    with pytest.raises(tables.TableError, match="length 0.149 um outside"):
        table.lookup(0.149, 10.0)
    with pytest.raises(tables.TableError, match="Vds 1.201 V outside"):
        table.lookup(0.15, 10.0, vds=1.201)
    with pytest.raises(tables.TableError, match="Vds 0.299 V outside"):
        table.lookup(0.15, 10.0, vds=0.299)


def test_unknown_device(sky130, sky130_built):
    with pytest.raises(tables.TableError, match="unknown device 'nfet_99v9'"):
        tables.Table.load(sky130, "nfet_99v9", folder=sky130_built[0])


def test_missing_table(sky130, tmp_path):
    with pytest.raises(tables.TableError, match="no table"):
        tables.Table.load(sky130, "nfet_01v8", folder=tmp_path)


def copy_lines(source, target, keep):
    lines = source.read_text().splitlines(keepends=True)
    target.write_text("".join(keep(lines)))
    return target


@pytest.mark.parametrize("cut", ["line", "curve", "half line"])
def test_truncated_table_fails(sky130, sky130_built, tmp_path, cut):
    source = sky130_built[0] / "nfet_01v8.csv"
    keep = {
        "line": lambda lines: lines[:-1],
        "curve": lambda lines: lines[:-181],
        "half line": lambda lines: lines[:-1] + [lines[-1][: len(lines[-1]) // 2]],
    }[cut]
    copy_lines(source, tmp_path / "nfet_01v8.csv", keep)
    with pytest.raises(tables.TableError):
        tables.Table.load(sky130, "nfet_01v8", folder=tmp_path)


@pytest.mark.parametrize("garble", ["text in a number", "header", "binary"])
def test_garbled_table_fails(sky130, sky130_built, tmp_path, garble):
    path = tmp_path / "nfet_01v8.csv"
    lines = (sky130_built[0] / "nfet_01v8.csv").read_text().splitlines(keepends=True)
    if garble == "text in a number":
        fields = lines[100].split(",")
        fields[9] = "0.0012 S"
        lines[100] = ",".join(fields)
        path.write_text("".join(lines))
    elif garble == "header":
        path.write_text("".join([lines[0].replace("gm_id", "gmid")] + lines[1:]))
    else:
        path.write_bytes(b"\x00\xff\xfe garbage \x00\n\x01\x02")
    with pytest.raises(tables.TableError):
        tables.Table.load(sky130, "nfet_01v8", folder=tmp_path)


# Branch and check point, which pick a start and a nearest point

def synthetic(gm_id, vds=0.9, length=0.15):
    count = len(gm_id)
    return pd.DataFrame({"length_um": length, "vds_v": vds, "vgs_v": np.arange(count) * 0.01,
                         "gm_id": gm_id, "id_a": np.linspace(1e-6, 1e-3, count)})


def test_branch_skips_leakage_hump_in_either_row_order():
    # leakage peak at Vgs = 0, a dip, then the moderate-inversion peak at 0.03 V
    curve = synthetic([25.0, 14.0, 15.0, 16.0, 12.0, 8.0, 5.0])
    for frame in (curve, curve.iloc[::-1]):
        assert tables.branch(frame)["vgs_v"].tolist() == pytest.approx([0.03, 0.04, 0.05, 0.06])


def test_check_point_picks_nearest_in_either_order(sky130):
    frame = pd.concat([synthetic([20.0, 15.0, 12.4, 11.5, 6.0], vds=0.6),
                       synthetic([20.0, 15.0, 12.3, 11.8, 6.0], vds=0.9),
                       synthetic([20.0, 15.0, 12.0, 11.0, 6.0], vds=0.9, length=0.5)])
    for order in (frame, frame.iloc[::-1]):
        row = tables.check_point(order, sky130)
        assert (row["vds_v"], row["length_um"], row["gm_id"]) == (0.9, 0.15, 11.8)


# Comparison against the reference

@pytest.mark.parametrize("error, passes", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_compare_just_inside_and_past_ten_percent(error, passes):
    assert tables.compare("fT", 1.0 + error, 1.0)["pass"] is passes


def test_factor_of_two_fails():
    assert not tables.compare("gm", 2.0e-3, 1.0e-3)["pass"]
    assert not tables.compare("gm", 1.0e-3, 2.0e-3)["pass"]


@pytest.mark.parametrize("table, reference", [(float("nan"), 1.0), (1.0, 0.0), (-1.0, 1.0)])
def test_compare_refuses_bad_numbers(table, reference):
    with pytest.raises(tables.TableError):
        tables.compare("gds", table, reference)


@pytest.mark.parametrize("log", [
    "gds_numeric = 5.1e-05\ncgg_ac = 7e-15\ncdg_ac = 2e-15\n",
    "gds_numeric = 5.1e-05\nft_ac = nan\ncgg_ac = 7e-15\ncdg_ac = 2e-15\n",
    "gds_numeric = 5.1e-05\nft_ac = 2.9e+10 Hz\ncgg_ac = 7e-15\ncdg_ac = 2e-15\n",
])
def test_check_run_without_a_crossing_fails(log):
    with pytest.raises(tables.TableError, match="ft_ac"):
        tables.check_figures(log)


def test_feedthrough_correction_by_hand():
    # Cdg / Cgg = 0.6, so the crossing is gm / (2 pi Cgg) / sqrt(1 - 0.36) = 1.25 times higher
    found = {"ft_ac": 25e9, "cgg_ac": 10e-15, "cdg_ac": 6e-15}
    assert tables.feedthrough_corrected(found) == pytest.approx(20e9, rel=1e-12)
    with pytest.raises(tables.TableError):
        tables.feedthrough_corrected({"ft_ac": 25e9, "cgg_ac": 5e-15, "cdg_ac": 6e-15})


# Sweep output

def test_stale_cgg_rows_fail(sky130, sky130_built, tmp_path):
    device = tables.devices(sky130, ["nfet_01v8"])[0]
    run = sky130_built[0] / "runs" / "sweep_nfet_01v8_tt_27"
    shutil.copy(run / "sweep.txt", tmp_path / "sweep.txt")
    lines = (run / "cgg.txt").read_text().splitlines(keepends=True)
    (tmp_path / "cgg.txt").write_text("".join(lines + lines[:3]))
    with pytest.raises(tables.TableError, match="rows, expected 181"):
        tables.parse(sky130, device, "tt", 27.0, tmp_path)


def test_ac_rows_off_the_sweep_points_fail(sky130, sky130_built, tmp_path):
    # same row count, but the AC runs start one step late
    device = tables.devices(sky130, ["nfet_01v8"])[0]
    run = sky130_built[0] / "runs" / "sweep_nfet_01v8_tt_27"
    shutil.copy(run / "sweep.txt", tmp_path / "sweep.txt")
    lines = (run / "cgg.txt").read_text().splitlines(keepends=True)
    (tmp_path / "cgg.txt").write_text("".join(lines[1:] + lines[-1:]))
    with pytest.raises(tables.TableError, match="cgg.txt: Vgs is not 0 to 1.8 V"):
        tables.parse(sky130, device, "tt", 27.0, tmp_path)


def test_missing_sweep_output_fails(sky130, sky130_built, tmp_path):
    device = tables.devices(sky130, ["nfet_01v8"])[0]
    shutil.copy(sky130_built[0] / "runs" / "sweep_nfet_01v8_tt_27" / "sweep.txt", tmp_path / "sweep.txt")
    with pytest.raises(tables.TableError, match="no .*cgg.txt"):
        tables.parse(sky130, device, "tt", 27.0, tmp_path)


# Command line

@pytest.mark.parametrize("arguments, words", [
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--kit", "sky130", "--dev", "nfet_01v8,nfet_99v9"], "unknown device 'nfet_99v9'"),
    (["--kit", "sky130", "--corners", "tt,xx"], "no model section for corner 'xx'"),
    (["--kit", "sky130", "--temps", "27,hot"], "temperatures must be numbers"),
    (["--kit", "sky130", "--dev", ","], "empty list"),
])
def test_bad_command_line_writes_nothing(arguments, words, capsys):
    before = sorted((ROOT / "build").rglob("*")) if (ROOT / "build").exists() else []
    assert cli.main(["tables", *arguments]) == 2
    assert words in capsys.readouterr().err
    after = sorted((ROOT / "build").rglob("*")) if (ROOT / "build").exists() else []
    assert after == before


def test_full_model_name_is_accepted(sky130):
    assert tables.devices(sky130, ["sky130_fd_pr__pfet_01v8"])[0]["name"] == "pfet_01v8"


def test_other_corner_and_temperature(sg13g2, sg13g2_built, tmp_path):
    built = tables.build(sg13g2, ["sg13_lv_nmos"], corners=("ss",), temps=(100.0,), folder=tmp_path, progress=quiet)
    assert [path.name for path in built["tables"]] == ["sg13_lv_nmos_ss_100.csv"]
    slow = tables.Table.load(sg13g2, "sg13_lv_nmos", corner="ss", temp=100.0, folder=tmp_path)
    typical = tables.Table.load(sg13g2, "sg13_lv_nmos", folder=sg13g2_built[0])
    # slow and hot: less current and a lower fT at the same gm/ID
    assert slow.lookup(0.13, 10.0)["id_w"] < typical.lookup(0.13, 10.0)["id_w"]
    assert slow.lookup(0.13, 10.0)["ft"] < typical.lookup(0.13, 10.0)["ft"]
    frame = tables.read(tmp_path / "sg13_lv_nmos_ss_100.csv")
    assert set(frame["corner"]) == {"ss"} and set(frame["temp_c"]) == {100.0}
