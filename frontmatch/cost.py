import argparse
import re
import sys
import time
from pathlib import Path

from . import design as design_file
from . import kit as kit_file
from . import netlist, ngspice
from .paths import ROOT, build_dir

TRANSIENT = """gps_lna transient cost probe
{header}
XDUT RFIN RFOUT IBIAS VDD VSS gps_lna
Vsupply VDD 0 {{vdd}}
Vground VSS 0 0
Ireference VDD IBIAS {ibias}
.nodeset v(IBIAS)={{0.6*vdd}}
Vsource SOURCE 0 dc 0 sin(0 {amplitude} 1575e6)
Rsource SOURCE RFIN 50
Rload RFOUT 0 50
.control
tran {step} {stop}
rusage all
.endc
.end
"""


def header(kit: dict, corner: dict, schematic: Path) -> str:
    return netlist.render("bench_header.j2", kit=kit, own=True, corner=corner, netlist=schematic,
                          models=(build_dir(kit["name"]) / "models" / "spirals.spice").resolve())


def timed(deck: str, folder: Path, kit: dict | None = None) -> tuple[float, str]:
    start = time.perf_counter()
    log = ngspice.run(deck, folder, kit=kit)
    return time.perf_counter() - start, log


def rusage(log: str, name: str) -> float:
    match = re.search(rf"^{name}\s*=\s*([0-9.eE+-]+)", log, re.M)
    if not match:
        raise ngspice.SimulationError(f"no '{name}' in the ngspice log")
    return float(match.group(1))


def measure(kit: dict, design: dict, netlist_path: Path, folder: Path, stop_ns: float = 20.0) -> dict:
    netlist_path = Path(netlist_path).resolve()
    models = (build_dir(kit["name"]) / "models" / "spirals.spice").resolve()
    if not netlist_path.is_file():
        raise FileNotFoundError(f"no netlist {netlist_path}")
    corner = {"section": kit_file.section(kit, "tt"), "vdd": kit["vdd"], "temp": 27}
    rows = {}
    for name in netlist.BENCHES:
        deck = netlist.bench(name, kit, design, own=True, corner=corner, netlist=netlist_path, models=models)
        seconds, log = timed(deck, folder / name, kit)
        if not ngspice.figures(log):
            raise ngspice.SimulationError(f"bench {name} printed no figure")
        rows[name] = seconds

    deck = TRANSIENT.format(header=header(kit, corner, netlist_path), ibias=design["ibias_ua"] * 1e-6,
                            amplitude=0.01, step="10p", stop=f"{stop_ns}n")
    seconds, log = timed(deck, folder / "transient", kit)
    steps = rusage(log, "Accepted timepoints")
    rows["transient_seconds"] = seconds
    rows["transient_steps"] = steps
    rows["seconds_per_step"] = rusage(log, "Transient analysis time") / steps
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m frontmatch.cost")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    arguments = parser.parse_args(argv)
    kit = kit_file.load(arguments.kit)
    design = design_file.load(kit)
    rows = measure(kit, design, arguments.netlist, build_dir(kit["name"]) / "cost")
    for key, value in rows.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
