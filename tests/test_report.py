import pytest

from frontmatch import report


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
