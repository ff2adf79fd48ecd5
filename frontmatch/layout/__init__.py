from .flow import build
from .lvs import own_lvs

__all__ = ["build", "own_lvs"]
