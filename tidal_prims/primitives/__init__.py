"""Layout primitives"""

from .guard_ring import GuardRing
from .mirror import Mirror
from .pair import Pair

__all__ = ["GuardRing", "Mirror", "Pair"]
