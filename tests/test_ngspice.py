import pytest

from frontmatch import ngspice


def test_figures_reads_name_equals_number():
    log = "s11_db = -1.524537e+01\nnoise\n  s21_db = 16.38\nidd_ma = nan\n"
    assert ngspice.figures(log)["s11_db"] == pytest.approx(-15.24537)
    assert ngspice.figures(log)["s21_db"] == pytest.approx(16.38)


def test_garbled_value_is_not_a_figure():
    assert "s21_db" not in ngspice.figures("s21_db = 16.3.8 dB\n")


def test_failing_deck_raises(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("broken deck\nX1 a b nosuchcell\n.end\n", tmp_path)
