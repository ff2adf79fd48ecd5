import os
import re
import shutil
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class SimulationError(RuntimeError):
    pass


def binary() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


def run(deck: str, folder: Path, name: str = "deck.sp") -> str:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(deck)

    # One thread a run, because parallel work is done by processes
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([binary(), "-b", name], cwd=folder, capture_output=True,
                            text=True, env=environment, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode} in {folder}: {tail(log)}")
    for marker in ("Error:", "error:", "ERROR", "Fatal", "simulation(s) aborted", "no such vector", "doAnalyses:"):
        if marker in log:
            raise SimulationError(f"ngspice reported '{marker}' in {folder}: {tail(log)}")
    return log


def figures(log: str) -> dict[str, float]:
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def tail(text: str, lines: int = 8) -> str:
    return " | ".join(text.strip().splitlines()[-lines:])
