# Primitives

from gaintk.prim.base import ParameterError
from gaintk.prim.diffpair import DiffPair
from gaintk.prim.guardring import GuardRing

__all__ = ["DiffPair", "GuardRing", "ParameterError"]
