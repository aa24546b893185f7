# Pulse charge, numpy against .measure

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

EDGES = ("slow", "fast")
PERIOD = 20e-9
BEFORE = 5e-9
AFTER = 10e-9
WIDTH_TOLERANCE = 1e-12
FEMTO = 1e15
VARIABLES = ("time", "ip", "in", "v(d0)")
STRUCTURE = ("Plotname", "Flags", "No. Variables", "No. Points", "Variables")
FIGURES = ("vdd", "ip_off", "ip_on", "in_off", "in_on", "q_p_fc", "q_n_fc")
PRINTED = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)\s*$")


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Charge:
    """One output's pulse charge in fC, against the unit charge idc T."""
    edge: str
    output: str
    numpy: float
    measure: float
    unit: float

    @property
    def numpy_error(self):
        return (self.numpy - self.unit) / self.unit * 100

    @property
    def measure_error(self):
        return (self.measure - self.unit) / self.unit * 100

    @property
    def difference(self):
        return abs(self.numpy - self.measure) / self.unit * 100


def read_bytes(path):
    try:
        return Path(path).read_bytes()
    except FileNotFoundError:
        raise CheckError(f"{path}: missing") from None
    except OSError as error:
        raise CheckError(f"{path}: cannot read ({error.strerror})") from None


def read_raw(path, names=VARIABLES):
    """Vectors of a one-plot ngspice binary raw file, keyed by name."""
    data = read_bytes(path)

    # Read the header up to the Binary: line
    header, variables, position = {}, None, 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise CheckError(f"{path}: no Binary: line, not an ngspice binary raw file")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line == "Binary:":
            break
        if line == "Values:":
            raise CheckError(f"{path}: ASCII raw file, the check reads binary ones only")
        if variables is not None and line[:1].isspace():
            variables.append(line.split())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise CheckError(f"{path}: unexpected header line {line[:40]!r}")
        # ngspice repeats Command: and Option: lines, and a second Plotname: starts a second plot
        if key in header and key in STRUCTURE:
            raise CheckError(f"{path}: {key}: given twice, the file must hold one plot")
        header[key] = value.strip()
        if key == "Variables":
            variables = []

    # Check the counts and flags
    missing = [key for key in STRUCTURE if key not in header]
    if missing:
        raise CheckError(f"{path}: header has no {', '.join(missing)} line")
    flags = header["Flags"].lower().split()
    if "real" not in flags or "complex" in flags:
        raise CheckError(f"{path}: flags {header['Flags']!r}, not real")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except ValueError:
        raise CheckError(f"{path}: unreadable variable or point count") from None
    if count < 1 or points < 2:
        raise CheckError(f"{path}: {count} variables and {points} points")
    if len(variables) != count:
        raise CheckError(f"{path}: {len(variables)} variable lines, the header gives {count}")
    if any(len(fields) < 3 or fields[0] != str(index) for index, fields in enumerate(variables)):
        raise CheckError(f"{path}: variable lines are not numbered from 0")
    found = [fields[1].lower() for fields in variables]
    if len(set(found)) != count:
        raise CheckError(f"{path}: a variable is listed twice")
    absent = [name for name in names if name not in found]
    if absent:
        raise CheckError(f"{path}: no variable {', '.join(absent)}")

    # Read the samples, point by point
    expected = points * count * 8
    size = len(data) - position
    if size < expected:
        raise CheckError(f"{path}: {size} bytes of binary data, {points} points need {expected}")
    if size > expected:
        raise CheckError(f"{path}: {size - expected} bytes after {points} points, the file must hold one plot")
    values = np.frombuffer(data, "<f8", points * count, position).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise CheckError(f"{path}: non-finite values")
    vectors = {name: values[:, found.index(name)].copy() for name in names}
    if "time" in vectors and not np.all(np.diff(vectors["time"]) > 0):
        raise CheckError(f"{path}: time is not increasing")
    return vectors


def read_figures(path, names=FIGURES):
    """Values of the `name = value` lines that ngspice print wrote."""
    text = read_bytes(path).decode("latin-1")
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in figures:
            raise CheckError(f"{path}: {name} is given twice")
        try:
            figures[name] = float(match.group(2))
        except ValueError:
            figures[name] = math.nan
        if not math.isfinite(figures[name]):
            raise CheckError(f"{path}: unparsable value {match.group(2)!r} for {name}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise CheckError(f"{path}: no value for {', '.join(missing)}")
    return figures


def operating_point(figures):
    """Supply and the element's settled current into each output."""
    idc_p = figures["ip_on"] - figures["ip_off"]
    idc_n = figures["in_off"] - figures["in_on"]
    if figures["vdd"] <= 0:
        raise CheckError(f"vdd is {figures['vdd']:g} V")
    if idc_p <= 0 or idc_n <= 0:
        raise CheckError(f"element current not positive (ip_on - ip_off {idc_p:.6g} A, in_off - in_on {idc_n:.6g} A)")
    return figures["vdd"], idc_p, idc_n


def crossings(time, voltage, level):
    """Times of the one rising and the one falling crossing of `level`."""
    above = voltage > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    if len(steps) != 2:
        raise CheckError(f"D0 crosses {level:.4g} V {len(steps)} times, not once up and once down")
    if not above[steps[0] + 1]:
        raise CheckError(f"D0 falls through {level:.4g} V before it rises")

    # Interpolate between the samples either side
    before, after = steps, steps + 1
    fraction = (level - voltage[before]) / (voltage[after] - voltage[before])
    rise, fall = time[before] + fraction * (time[after] - time[before])
    return float(rise), float(fall)


def integrate(time, values, start, stop):
    """Trapezoid integral from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate((ends[:1], values[inside], ends[1:]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)))


def charges(edge, time, ip, in_, d0, figures):
    """Charge of each output against .measure, from the waveform arrays."""
    time, ip, in_, d0 = (np.asarray(vector, dtype=float) for vector in (time, ip, in_, d0))
    vdd, idc_p, idc_n = operating_point(figures)

    # Place the window on D0
    rise, fall = crossings(time, d0, vdd / 2)
    width = fall - rise
    if abs(width - PERIOD) > WIDTH_TOLERANCE:
        raise CheckError(f"bad D0 pulse, {width * 1e9:.4f} ns between its 50 % crossings, not {PERIOD * 1e9:g} ns")
    start, stop = rise - BEFORE, fall + AFTER
    if time[0] > start or time[-1] < stop:
        raise CheckError(f"truncated window, the samples run from {time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns "
                         f"and the window from {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns")

    # Integrate each output above its own baseline
    outputs = [("OUTP", ip - figures["ip_off"], idc_p, figures["q_p_fc"]),
               ("OUTN", figures["in_off"] - in_, idc_n, figures["q_n_fc"])]
    return [Charge(edge, output, integrate(time, current, start, stop) * FEMTO, measure, idc * PERIOD * FEMTO)
            for output, current, idc, measure in outputs]


def check_edge(folder, edge):
    raw = Path(folder) / f"pulse_{edge}.raw"
    txt = Path(folder) / f"pulse_{edge}.txt"
    vectors = read_raw(raw)
    figures = read_figures(txt)
    try:
        operating_point(figures)
    except CheckError as error:
        raise CheckError(f"{txt}: {error}") from None
    try:
        return charges(edge, vectors["time"], vectors["ip"], vectors["in"], vectors["v(d0)"], figures)
    except CheckError as error:
        raise CheckError(f"{raw}: {error}") from None


def worst(found):
    return max(found, key=lambda charge: charge.difference)


def describe(charge):
    return (f"{charge.edge} {charge.output}: numpy {charge.numpy:.4f} fC, measure {charge.measure:.4f} fC, "
            f"error {charge.numpy_error:+.4f} % against {charge.measure_error:+.4f} %, "
            f"apart {charge.difference:.6f} % of {charge.unit:.4f} fC")


def main(argv=None):
    parser = argparse.ArgumentParser(description="integrate the pulse bench's waveforms and compare with .measure")
    parser.add_argument("folder", nargs="?", help="run folder of the pulse bench (default $SIGNOFF_DIR, else .)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ".")
    print(f"pulse charge check of {folder}", flush=True)

    # Check both edges before any figure is printed
    found = []
    try:
        for edge in EDGES:
            for charge in check_edge(folder, edge):
                print(describe(charge), flush=True)
                found.append(charge)
    except CheckError as error:
        print(f"pulse_charge: {error}", file=sys.stderr)
        return 1

    largest = worst(found)
    print(f"worst {largest.edge} {largest.output}")
    print(f"q_check_pct = {largest.difference:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
