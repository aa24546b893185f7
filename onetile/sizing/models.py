# Kit model constants

import os
import re
from dataclasses import dataclass
from pathlib import Path

MODELS = Path("sky130A/libs.tech/combined")
GLOBAL = MODELS / "continuous" / "models_global.spice"
FETS = MODELS / "continuous" / "models_fet.spice"
LIBRARY = MODELS / "sky130.lib.spice"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Constant:
    name: str
    value: float
    file: str
    line: int


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    return Path(root)


def kit_file(relative, root=None):
    path = Path(root or pdk_root()) / relative
    if not path.is_file():
        raise SizingError(f"no model file {path}")
    return path


def _shown(path, root):
    """Path as written into sizes.json: relative to PDK_ROOT where it lies under it."""
    try:
        return "$PDK_ROOT/" + str(Path(path).resolve().relative_to(Path(root).resolve()))
    except (ValueError, TypeError):
        return str(path)


def mismatch_constant(device, path=None, root=None):
    """Single-device threshold mismatch constant of `device`, in V um.

    The value is the parameter sw_mm_vth0_DEVICE, which the model divides by
    sqrt(l w mult) in um. The figure in the comment beside it is the pair
    value and is never read.
    """
    root = root or (None if path else pdk_root())
    path = Path(path) if path else kit_file(GLOBAL, root)
    if not path.is_file():
        raise SizingError(f"no model file {path}")
    name = f"sw_mm_vth0_{device}"
    pattern = re.compile(rf"^\s*\+?\s*{re.escape(name)}\s*=\s*(\S+?)\s*(?:;.*)?$")
    found = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        match = pattern.match(text)
        if match:
            found.append((number, match.group(1)))
    if not found:
        raise SizingError(f"{path}: no parameter {name}")
    if len(found) > 1:
        lines = ", ".join(str(number) for number, _ in found)
        raise SizingError(f"{path}: {name} is set more than once (lines {lines})")
    line, text = found[0]
    if not re.fullmatch(NUMBER, text):
        raise SizingError(f"{path}:{line}: {name} = {text} is not a number")
    value = float(text)
    if not 0 < value < 0.1:
        raise SizingError(f"{path}:{line}: {name} = {text} V um lies outside 0 to 0.1")
    return Constant(name, value, _shown(path, root), line)


def bin_edges(device, path=None, root=None):
    """Inner W and L edges (um) between the model bins of `device`.

    The outer edges are the device's own limits and are not returned.
    """
    path = Path(path) if path else kit_file(FETS, root)
    text = path.read_text()
    subckt = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not subckt:
        raise SizingError(f"{path}: no .subckt {device}")
    model = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", subckt.group(0), re.M)
    if not model:
        raise SizingError(f"{path}: .subckt {device} has no MOS line")
    base = model.group(1)

    # Collect the bin limits of each .model base.N
    bins = []
    for block in re.finditer(rf"^\.model\s+{re.escape(base)}\.\d+\s+\w+\s*\n((?:\+.*\n)+)", text, re.M):
        limits = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(" + NUMBER + r")(?=\s|$)", block.group(1)))
        if set(limits) != {"lmin", "lmax", "wmin", "wmax"}:
            raise SizingError(f"{path}: a bin of {base} lacks lmin, lmax, wmin or wmax")
        bins.append({key: round(float(value) * 1e6, 4) for key, value in limits.items()})
    if not bins:
        raise SizingError(f"{path}: no bins of {base}")

    def inner(low, high):
        lows = {b[low] for b in bins}
        highs = {b[high] for b in bins}
        return sorted(lows & highs)

    return inner("wmin", "wmax"), inner("lmin", "lmax")
