import pytest

from frontmatch import cost, design, kit, ngspice

LOG = """Transient iterations = 414
Accepted timepoints = 208
Transient analysis time = 0.0364948
"""


def test_rusage_reads_the_counts():
    assert cost.rusage(LOG, "Accepted timepoints") == 208
    assert cost.rusage(LOG, "Transient analysis time") == pytest.approx(0.0364948)


def test_rusage_without_the_line_fails():
    with pytest.raises(ngspice.SimulationError, match="Accepted timepoints"):
        cost.rusage("Transient iterations = 414\n", "Accepted timepoints")


def test_missing_netlist_fails(tmp_path):
    sky130 = kit.load("sky130")
    with pytest.raises(FileNotFoundError):
        cost.measure(sky130, design.load(sky130), tmp_path / "absent.spice", tmp_path)


def test_transient_deck_starts_its_operating_point_from_ibias():
    deck = cost.TRANSIENT.format(header="* header", ibias=1e-4, amplitude=0.01, step="10p", stop="20n")
    assert [line for line in deck.splitlines() if line.startswith(".nodeset")] == [".nodeset v(IBIAS)={0.6*vdd}"]
