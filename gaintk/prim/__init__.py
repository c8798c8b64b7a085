# Primitives

from gaintk.prim.base import ParameterError
from gaintk.prim.caparray import CapArray
from gaintk.prim.diffpair import DiffPair
from gaintk.prim.guardring import GuardRing

__all__ = ["CapArray", "DiffPair", "GuardRing", "ParameterError"]
