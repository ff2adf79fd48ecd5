from .lvs import own_lvs
from .sky130 import build

__all__ = ["build", "own_lvs"]
