from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = Path(__file__).resolve().parent / "templates"


def build_dir(kit_name: str) -> Path:
    return ROOT / "build" / kit_name
