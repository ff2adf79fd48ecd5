import numbers
import tomllib
from pathlib import Path

from .paths import ROOT

MOS = ("M1", "MB1", "M2", "MB2", "M3")
CAPS = ("C1", "C3", "Cex", "Ct", "Cb", "Co", "Cvb", "Ccas")
RESISTORS = ("Rc", "Rb", "Rf", "Rcas")
SPIRALS = ("Lg", "Ls", "Ld")


class DesignError(ValueError):
    pass


def path_for(kit_name: str) -> Path:
    return ROOT / "designs" / f"{kit_name}.toml"


def load(kit: dict, path: Path | None = None) -> dict:
    path = Path(path) if path else path_for(kit["name"])
    if not path.is_file():
        raise DesignError(f"no design file {path}")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: garbled TOML: {error}") from None
    check(design, kit, str(path))
    return design


def number(table: dict, key: str, where: str, low=None, integer=False) -> float:
    if key not in table:
        raise DesignError(f"{where}: missing '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise DesignError(f"{where}: '{key}' must be a number, got {value!r}")
    if integer and value != int(value):
        raise DesignError(f"{where}: '{key}' must be a whole number, got {value!r}")
    if low is not None and value < low:
        raise DesignError(f"{where}: '{key}' = {value} is below {low}")
    if value <= 0:
        raise DesignError(f"{where}: '{key}' must be positive, got {value!r}")
    return value


def section(design: dict, group: str, names: tuple, where: str) -> dict:
    table = design.get(group)
    if not isinstance(table, dict):
        raise DesignError(f"{where}: missing [{group}.*] tables")
    for name in names:
        if not isinstance(table.get(name), dict):
            raise DesignError(f"{where}: missing [{group}.{name}]")
    extra = set(table) - set(names)
    if extra:
        raise DesignError(f"{where}: unknown [{group}] entries {sorted(extra)}")
    return table


def check(design: dict, kit: dict, where: str) -> None:
    if design.get("kit") != kit["name"]:
        raise DesignError(f"{where}: kit is {design.get('kit')!r}, expected '{kit['name']}'")
    if not isinstance(design.get("cell"), str) or not design["cell"].isidentifier():
        raise DesignError(f"{where}: 'cell' must be a plain name")
    number(design, "f0_hz", where)
    number(design, "ibias_ua", where)

    devices = kit["devices"]
    for name, table in section(design, "mos", MOS, where).items():
        at = f"{where} [mos.{name}]"
        if table.get("kind") not in ("nmos", "pmos"):
            raise DesignError(f"{at}: 'kind' must be nmos or pmos")
        number(table, "finger_width_um", at, low=devices.get("min_width_um", 0.42))
        number(table, "length_um", at, low=devices["min_length_um"])
        number(table, "fingers", at, integer=True)

    for name, table in section(design, "cap", CAPS, where).items():
        at = f"{where} [cap.{name}]"
        side = devices.get("mim_max_side_um", 1e9)
        for key in ("width_um", "length_um"):
            if number(table, key, at, low=devices.get("mim_min_side_um", 1.0)) > side:
                raise DesignError(f"{at}: '{key}' above the kit's {side} um; use more units")
        units = number(table, "units", at, integer=True)
        if "columns" in table and units % number(table, "columns", at, integer=True):
            raise DesignError(f"{at}: {units} units do not fill {table['columns']} columns")

    for name, table in section(design, "res", RESISTORS, where).items():
        at = f"{where} [res.{name}]"
        number(table, "length_um", at)
        number(table, "units", at, integer=True)

    for name, table in section(design, "spiral", SPIRALS, where).items():
        at = f"{where} [spiral.{name}]"
        number(table, "turns", at, integer=True)
        for key in ("width_um", "spacing_um", "outer_um"):
            number(table, key, at)
