import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from . import design as design_file
from . import kit as kit_file
from . import netlist, stamp
from .paths import ROOT, build_dir

NOT_BUILT = {
    "tables": "front-match:tables:*",
    "size": "front-match:size:*",
    "bench": "front-match:bench:grid",
    "mc": "front-match:mc:*",
    "views": "front-match:views:*",
}
LAYOUT_TOOLS = ("magic", "ngspice", "netgen", "klayout")


class UsageError(Exception):
    pass


def require_tools(names) -> None:
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise UsageError(f"missing tool(s) on PATH: {', '.join(missing)}")


def command_layout(arguments) -> int:
    kit = kit_file.load(arguments.kit)
    design = design_file.load(kit, arguments.design)
    require_tools(LAYOUT_TOOLS)

    from . import layout
    from .checks import spiral_nets

    folder = build_dir(kit["name"])
    stamp.write(folder)
    netlist.write_all(kit, design, folder)
    built = layout.build(design, kit, folder / "layout")

    # Own stand-in checks for what sign-off's LVS cannot see
    failed = []
    lvs = layout.own_lvs(folder / "layout", design, kit)
    print(f"own LVS with the spirals removed: {'match' if lvs['pass'] else 'FAIL'}"
          + ("" if lvs["pass"] else f" ({'; '.join(lvs['reasons'])}, see {lvs.get('log', 'no log')})"))
    if not lvs["pass"]:
        failed.append("own LVS")
    found = spiral_nets.run(built["gds"], kit, design, folder / "layout" / "spiral_nets.json")
    errors = spiral_nets.failures(found)
    print("spiral connectivity: " + ("clean" if not errors else "FAIL: " + "; ".join(errors)))
    if errors:
        failed.append("spiral connectivity")
    if failed:
        print(f"front-match layout: {', '.join(failed)} failed", file=sys.stderr)
        return 1
    return 0


def command_signoff(arguments) -> int:
    kit_file.load(arguments.kit)
    require_tools(["signoff"])
    configuration = ROOT / "signoff" / f"gps_lna_{arguments.kit}.toml"
    if not configuration.is_file():
        raise UsageError(f"no sign-off configuration {configuration.relative_to(ROOT)}")
    return subprocess.run(["signoff", "run", str(configuration.relative_to(ROOT))], cwd=ROOT).returncode


def command_not_built(arguments) -> int:
    kit_file.load(arguments.kit)
    print(f"front-match {arguments.command}: not built yet (signoff/pending: {NOT_BUILT[arguments.command]})",
          file=sys.stderr)
    return 2


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="front-match")
    commands = top.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="netlists, bench decks, layout, LEF and own extraction")
    layout.add_argument("--kit", required=True)
    layout.add_argument("--design", type=Path, help="design file (default designs/KIT.toml)")
    layout.set_defaults(handler=command_layout)

    signoff = commands.add_parser("signoff", help="signoff run on signoff/gps_lna_KIT.toml")
    signoff.add_argument("--kit", required=True)
    signoff.set_defaults(handler=command_signoff)

    for name in NOT_BUILT:
        sub = commands.add_parser(name, help="not built yet")
        sub.add_argument("--kit", required=True)
        sub.add_argument("rest", nargs=argparse.REMAINDER)
        sub.set_defaults(handler=command_not_built)
    return top


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (UsageError, kit_file.KitError, design_file.DesignError, ValueError, RuntimeError) as error:
        print(f"front-match: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
