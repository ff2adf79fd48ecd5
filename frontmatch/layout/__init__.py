from .lvs import own_lvs
from .sky130 import build, klayout_drc

__all__ = ["build", "klayout_drc", "own_lvs"]
