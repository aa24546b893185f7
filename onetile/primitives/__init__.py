from onetile.primitives.guard_ring import guard_ring, opening
from onetile.primitives.mos import Drawn, mos

__all__ = ["Drawn", "guard_ring", "mos", "opening"]
