from onetile.primitives.guard_ring import guard_ring, opening
from onetile.primitives.mirror import cascode_mirror
from onetile.primitives.mos import Drawn, mos

__all__ = ["Drawn", "cascode_mirror", "guard_ring", "mos", "opening"]
