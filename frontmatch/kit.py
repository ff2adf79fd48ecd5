import os
import tomllib
from pathlib import Path

from .paths import ROOT


class KitError(ValueError):
    pass


def available() -> list[str]:
    return sorted(path.stem for path in (ROOT / "kits").glob("*.toml"))


def load(name: str) -> dict:
    path = ROOT / "kits" / f"{name}.toml"
    if not path.is_file():
        raise KitError(f"unknown kit '{name}' (kits: {', '.join(available())})")
    try:
        kit = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from None

    for key in ("name", "vdd", "models", "devices", "spiral"):
        if key not in kit:
            raise KitError(f"{path}: missing '{key}'")
    if kit["name"] != name:
        raise KitError(f"{path}: name is '{kit['name']}', expected '{name}'")
    kit["models"]["library"] = expand(kit["models"]["library"])
    return kit


def expand(text: str) -> str:
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return text.replace("$PDK_ROOT", pdk_root)
