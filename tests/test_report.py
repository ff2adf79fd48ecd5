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


def test_build_stamp_names_the_commit(tmp_path):
    stamp.write(tmp_path)
    assert stamp.read(tmp_path) == stamp.commit()
