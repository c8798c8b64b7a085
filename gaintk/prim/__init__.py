# Primitives

from gaintk.prim.base import ParameterError
from gaintk.prim.caparray import CapArray
from gaintk.prim.diffpair import DiffPair
from gaintk.prim.guardring import GuardRing
from gaintk.prim.mirror import Mirror
from gaintk.prim.switch import Switch
from gaintk.prim.transistor import Transistor

__all__ = ["CapArray", "DiffPair", "GuardRing", "Mirror", "ParameterError", "Switch", "Transistor"]
