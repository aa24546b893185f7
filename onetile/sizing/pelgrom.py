# Pelgrom prediction and the least-area pick

import math
from dataclasses import dataclass

from onetile.sizing.models import SizingError


@dataclass(frozen=True)
class Bounds:
    sigma_max: float
    vdsat_max: float
    headroom: float
    corner: str


@dataclass(frozen=True)
class Verdict:
    candidate: object
    sigma: dict
    refusals: tuple

    @property
    def worst_sigma(self):
        return max(self.sigma.values())


def predict(a_vt, w, l, vov):
    """sigma_I / I of one device: A_VT / sqrt(W L) x 2 / (VGS - VT), with W and L in um."""
    if w <= 0 or l <= 0:
        raise SizingError(f"W {w} um and L {l} um must be positive")
    if not vov > 0:
        raise SizingError(f"VGS - VT = {vov} V is not above zero, so the square-law form does not hold")
    return a_vt / math.sqrt(w * l) * 2 / vov


def judge(candidate, points, a_vt, bounds, vdd, headroom_bounds=True):
    """Verdict of one candidate from its operating point at each corner."""
    sigma = {name: predict(a_vt, candidate.w, candidate.l, point.vov) for name, point in points.items()}
    refusals = []
    for name, value in sigma.items():
        if value > bounds.sigma_max:
            refusals.append(f"sigma {100 * value:.4f} % at {name}")
    if headroom_bounds:
        if bounds.corner not in points:
            raise SizingError(f"no operating point at the bound corner {bounds.corner}")
        point = points[bounds.corner]
        if point.vdsat > bounds.vdsat_max:
            refusals.append(f"vdsat {point.vdsat:.4f} V at {bounds.corner}")
        if point.vgs > vdd - bounds.headroom:
            refusals.append(f"V(IREF) {point.vgs:.4f} V at {bounds.corner}")
    return Verdict(candidate, sigma, tuple(refusals))


def order(verdict):
    candidate = verdict.candidate
    return (candidate.area, verdict.worst_sigma, candidate.l, candidate.w_finger, candidate.fingers)


def pick(candidates, points, a_vt, bounds, vdd, headroom_bounds=True):
    """Least W L that meets every bound; ties go to the lower sigma.

    `points` maps each corner to a list of operating points in the order of
    `candidates`. Returns the winning verdict and the list of all verdicts.
    """
    if not candidates:
        raise SizingError("no candidates to pick from")
    for name, row in points.items():
        if len(row) != len(candidates):
            raise SizingError(f"{name}: {len(row)} operating points for {len(candidates)} candidates")
    verdicts = []
    for index, candidate in enumerate(candidates):
        at = {name: row[index] for name, row in points.items()}
        verdicts.append(judge(candidate, at, a_vt, bounds, vdd, headroom_bounds))
    passing = sorted((v for v in verdicts if not v.refusals), key=order)
    if not passing:
        raise SizingError(f"none of {len(candidates)} candidates meets every bound")
    return passing[0], verdicts
