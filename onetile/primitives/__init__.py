from onetile.primitives.centroid import centroid_array
from onetile.primitives.guard_ring import guard_ring, opening, tap_strip
from onetile.primitives.mirror import cascode_mirror
from onetile.primitives.mos import Drawn, mos
from onetile.primitives.pair import pair

__all__ = ["Drawn", "cascode_mirror", "centroid_array", "guard_ring", "mos", "opening", "pair", "tap_strip"]
