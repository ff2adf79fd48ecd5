import argparse
import csv
import json
import sys
from pathlib import Path

from . import stamp
from .paths import ROOT, build_dir

ROWS = ("s11_db", "s21_db", "s22_db", "s12_db", "nf_db", "k_min", "delta_max", "idd_ma")
MISMATCH = ("s11_mc", "s21_mc", "nf_mc", "idd_mc")
CORNERS = ("tt_27", "ss_0", "ss_100", "ff_0", "ff_100", "sf_0", "sf_100", "fs_0", "fs_100")


class ReportError(ValueError):
    pass


def read_values(path: Path) -> dict:
    if not path.is_file():
        raise ReportError(f"no {path}")
    table = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ReportError(f"{path}: not a sign-off values table")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise ReportError(f"{path}: unparsed value {record['value']!r} for {record['row']}") from None
            table[(record["row"], record["where"], record["netlist"])] = value
    return table


def spread(values: dict, row: str, netlist: str) -> tuple[int, float, float] | None:
    samples = [value for (name, where, source), value in values.items()
               if name == row and source == netlist and " sample " in where]
    if not samples:
        return None
    return len(samples), min(samples), max(samples)


def sample_corner(values: dict, netlist: str) -> str | None:
    """The corner of the mismatch samples, read from the 'where' field, such as 'tt_27 sample 3'."""
    corners = {where.split(" sample ")[0] for (name, where, source) in values
               if name in MISMATCH and source == netlist and " sample " in where}
    if len(corners) > 1:
        raise ReportError(f"mismatch samples at more than one corner: {', '.join(sorted(corners))}")
    return corners.pop() if corners else None


def write(name: str, kit: str, kit_label: str, out: Path) -> None:
    folder = ROOT / "build" / "signoff" / name
    report = json.loads((folder / "report.json").read_text())
    values = read_values(folder / "spec" / "values.csv")
    built_at = stamp.read(build_dir(kit))
    netlists = sorted({key[2] for key in values})
    netlist = "extracted" if "extracted" in netlists else netlists[0]

    lines = [
        f"# gps_lna on {kit_label}: sign-off figures",
        "",
        f"Written by `python -m frontmatch.report` from the run `signoff run signoff/{name}.toml`",
        f"(signoff {report['version']}, verdict {report['verdict']}, build of commit {built_at}), on signoff's {netlist!r} netlist,",
        "which is the configuration's `extracted` netlist where one is given.",
        "Figures have five significant digits, as signoff prints them in its table.",
        "A blank cell is a figure that the run did not give.",
        "Every figure is taken at the cell's pins with VSS as an ideal ground, VDD an ideal supply and",
        "the design's reference current from an ideal source into IBIAS. Inductance in the VSS return",
        "adds to Ls and costs gain and stability margin.",
        "",
        "| Figure | " + " | ".join(CORNERS) + " |",
        "|---|" + "---|" * len(CORNERS),
    ]
    for row in ROWS:
        cells = []
        for corner in CORNERS:
            value = values.get((row, corner, netlist))
            cells.append("" if value is None else f"{value:.5g}")
        lines.append(f"| {row} | " + " | ".join(cells) + " |")

    corner = sample_corner(values, netlist)
    heading = "Mismatch samples of the same run" + (f" at {corner}" if corner else " (the run gave none)")
    lines += ["", heading + ", least and greatest:", "",
              "| Figure | Samples | Least | Greatest |", "|---|---|---|---|"]
    for row in MISMATCH:
        found = spread(values, row, netlist)
        if found is None:
            lines.append(f"| {row} |  |  |  |")
        else:
            count, least, greatest = found
            lines.append(f"| {row} | {count} | {least:.5g} | {greatest:.5g} |")
    out.write_text("\n".join(lines) + "\n")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m frontmatch.report")
    parser.add_argument("--name", required=True, help="configuration name, such as gps_lna_sky130")
    parser.add_argument("--kit", required=True, help="kit whose build the run read, such as sky130")
    parser.add_argument("--kit-label", required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        write(arguments.name, arguments.kit, arguments.kit_label, arguments.out)
    except (ReportError, FileNotFoundError, KeyError, ValueError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
