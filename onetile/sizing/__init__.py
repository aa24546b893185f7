from onetile.sizing.models import Constant, SizingError, bin_edges, mismatch_constant
from onetile.sizing.operating_point import Candidate, Corner, Point
from onetile.sizing.pelgrom import Bounds, pick, predict

__all__ = ["Bounds", "Candidate", "Constant", "Corner", "Point", "SizingError", "bin_edges",
           "mismatch_constant", "pick", "predict"]
