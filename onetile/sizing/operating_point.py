# Operating points of candidate devices

import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from onetile.sizing.models import LIBRARY, NUMBER, SizingError, kit_file

PARAMETERS = ("vth", "vdsat", "gm")
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


@dataclass(frozen=True)
class Candidate:
    w_finger: float
    l: float
    fingers: int

    @property
    def w(self):
        return round(self.w_finger * self.fingers, 4)

    @property
    def area(self):
        return round(self.w * self.l, 6)

    def __str__(self):
        return f"W {self.w:g} um ({self.fingers} x {self.w_finger:g}) L {self.l:g} um"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Point:
    vgs: float
    vth: float
    vdsat: float
    gm: float
    current: float

    @property
    def vov(self):
        return self.vgs - self.vth

    @property
    def gm_id(self):
        return self.gm / self.current


def deck(device, polarity, candidates, corner, current, library):
    """Diode-connected finger of each candidate, fed I / fingers.

    One finger stands for the whole device, because the fingers are equal,
    in parallel and share the current, and the kit's corner shift depends on
    the width of each instance as Magic extracts it.
    """
    lines = [f"* sizing operating points at {corner.name}",
             f".lib {library} {corner.process}",
             f".temp {corner.temp:g}",
             f"Vsupply supply 0 {corner.vdd:g}"]
    saves = []
    for index, candidate in enumerate(candidates):
        node = f"g{index}"
        finger_current = current / candidate.fingers
        if polarity == "n":
            lines.append(f"I{index} supply {node} {finger_current:.6g}")
            lines.append(f"X{index} {node} {node} 0 0 {device} w={candidate.w_finger:g} l={candidate.l:g}")
        else:
            lines.append(f"I{index} {node} 0 {finger_current:.6g}")
            lines.append(f"X{index} {node} {node} supply supply {device} w={candidate.w_finger:g} l={candidate.l:g}")
        probes = " ".join(f"@m.x{index}.m{device}[{name}]" for name in PARAMETERS)
        saves.append(f".save v({node}) {probes}")
    lines += saves
    lines += [".control", "op", "print line all > op.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, device, polarity, candidates, corner, current):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise SizingError(f"{corner.name}: unreadable line in op.txt: {line!r}")
        values[match.group(1).lower()] = float(match.group(2))
    points = []
    for index, candidate in enumerate(candidates):
        keys = [f"g{index}"] + [f"@m.x{index}.m{device}[{name}]".lower() for name in PARAMETERS]
        missing = [key for key in keys if key not in values]
        if missing:
            raise SizingError(f"{corner.name}: op.txt lacks {missing[0]} ({candidate})")
        gate, vth, vdsat, gm = (values[key] for key in keys)
        vgs = gate if polarity == "n" else corner.vdd - gate
        point = Point(vgs, abs(vth), abs(vdsat), abs(gm), current / candidate.fingers)
        if not all(math.isfinite(x) for x in (point.vgs, point.vth, point.vdsat, point.gm)) or point.gm <= 0:
            raise SizingError(f"{corner.name}: no valid operating point for {candidate}")
        points.append(point)
    return points


def run_corner(device, polarity, candidates, corner, current, folder, root=None):
    """Operating points of every candidate at one corner, in its own run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("op.txt", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    library = kit_file(LIBRARY, root)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "op.sp").write_text(deck(device, polarity, candidates, corner, current, library))
    sys.stdout.write(f"sizing: {corner.name}: {len(candidates)} candidates in {folder}\n")
    sys.stdout.flush()
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)

    # Name a candidate that the model refuses
    refused = re.search(r"Fatal error.*?model x(\d+):(\S+)", result.stderr, re.S)
    if refused:
        candidate = candidates[int(refused.group(1))]
        raise SizingError(f"{corner.name}: the model refuses {candidate} (bin {refused.group(2)}); "
                          f"see {folder / 'ngspice.log'}")
    output = folder / "op.txt"
    if result.returncode != 0 or not output.is_file() or "simulation(s) aborted" in result.stderr:
        raise SizingError(f"{corner.name}: ngspice failed (exit {result.returncode}); see {folder / 'ngspice.log'}")
    return parse(output.read_text(), device, polarity, candidates, corner, current)


def run(device, polarity, candidates, corners, current, folder, jobs=2, root=None):
    """Operating points at every corner, one ngspice run and folder a corner."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {corner.name: pool.submit(run_corner, device, polarity, candidates, corner, current,
                                            folder / corner.name, root)
                   for corner in corners}
        return {name: future.result() for name, future in futures.items()}
