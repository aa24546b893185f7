# Switch overlap study of dac16

import argparse
import math
import re
import resource
import shutil
import string
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from onetile.checks.pulse_charge import CheckError, crossings, integrate, read_raw

ROOT = Path(__file__).resolve().parents[2]
PULSE_DECK = ROOT / "benches" / "studies" / "switch_overlap.sp"
SUPPLY_DECK = ROOT / "benches" / "studies" / "switch_overlap_supply.sp"
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
TIMEOUT = 900

OUTPUTS = (1.2, 1.65, 2.1)
CROSSING_OUTPUT = 2.1
EDGES = {"slow": 0.625e-9, "fast": 0.125e-9}
PERIOD = 20e-9
WIDTH_TOLERANCE = 1e-12
EDGE_BEFORE, EDGE_AFTER = 1e-9, 10e-9
PULSE_BEFORE, PULSE_AFTER = 5e-9, 10e-9
SUPPLY_START, SUPPLY_STOP = 80e-9, 480e-9

OVERLAP_AIM = 0.0
OFF_CURRENT_AIM = 0.01
OFF_CURRENT_OUTPUT = 1.2
SUPPLY_RELATIVE, SUPPLY_ABSOLUTE = 0.05, 0.5e-6

TOP, SLICE, SPLIT = "dac16", "dac16_slice", "dac16_split"
TOP_PORTS = [f"d{index}" for index in range(16)] + ["iref", "outp", "outn", "vdd", "vss"]
SLICES = 16
SPLIT_NODE = "VDDS"
DATA = " ".join(["D"] * SLICES)

PULSE_SETTLED = ("vdd", "x_low", "vt_n_low", "id_p_low", "id_n_low", "ip_low", "in_low",
                 "x_high", "vt_p_high", "id_p_high", "id_n_high", "ip_high", "in_high")
PULSE_VECTORS = ("time", "node_x", "gate_p", "gate_n", "ip", "in", "v(d0)", "id_p", "id_n")
SUPPLY_SETTLED = ("static_low", "static_high")
SUPPLY_VECTORS = ("time", "supply_total", "supply_slices")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SETTLED_LINE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})\s*$", re.I)
LOG_ERRORS = re.compile(r"timestep too small|\berror\b|not available|aborted|fatal", re.I)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {corner.name: corner for corner in (
    Corner("tt", "tt", 3.3, 27), Corner("ss", "ss", 3.0, 125), Corner("ff", "ff", 3.6, -40),
    Corner("ffhot", "ff", 3.6, 125), Corner("sscold", "ss", 3.0, -40), Corner("sf", "sf", 3.3, 27))}
SWEPT = ("tt", "ss", "ff")
CROSSINGS = ("ffhot", "sscold", "sf")


@dataclass(frozen=True)
class PulsePoint:
    corner: Corner
    vout: float
    edge: str

    @property
    def name(self):
        return f"{self.corner.name}_{self.vout:g}_{self.edge}"

    @property
    def label(self):
        return f"{self.corner.name} {self.vout:.2f} V {self.edge}"


@dataclass(frozen=True)
class SupplyRun:
    corner: Corner
    split: bool

    @property
    def name(self):
        return f"supply_{self.corner.name}_{'split' if self.split else 'total'}"


@dataclass(frozen=True)
class Edge:
    name: str
    overlap: float
    dip: float


@dataclass(frozen=True)
class PulseFigures:
    rise: Edge
    fall: Edge
    off_low: float
    off_high: float
    error_p: float
    error_n: float
    off_end_high: float = 0.0
    off_end_low: float = 0.0

    @property
    def least_edge(self):
        return min((self.rise, self.fall), key=lambda edge: edge.overlap)

    @property
    def overlap(self):
        return self.least_edge.overlap

    @property
    def dip(self):
        return max(self.rise.dip, self.fall.dip)

    @property
    def off_current(self):
        return max(self.off_low, self.off_high, self.off_end_high, self.off_end_low)

    @property
    def q_error(self):
        return max(self.error_p, self.error_n, key=abs)


@dataclass(frozen=True)
class SupplyFigures:
    split: float
    difference: float
    total: float
    static: float

    @property
    def apart(self):
        return abs(self.split - self.difference)


def pulse_points():
    points = [PulsePoint(CORNERS[name], vout, edge) for name in SWEPT for vout in OUTPUTS for edge in EDGES]
    points += [PulsePoint(CORNERS[name], CROSSING_OUTPUT, edge) for name in CROSSINGS for edge in EDGES]
    return points


def supply_runs():
    return [SupplyRun(CORNERS[name], split) for name in SWEPT + CROSSINGS for split in (True, False)]


# Waveform figures

def window(time, values, start, stop):
    """Samples from start to stop, with both ends interpolated."""
    if time[0] > start or time[-1] < stop:
        raise CheckError(f"truncated window, the samples run from {time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns "
                         f"and the window from {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return np.concatenate((ends[:1], values[inside], ends[1:]))


def edge_overlap(time, gate_p, gate_n, threshold, crossing):
    """Least higher gate through one edge window, less the settled x + VT."""
    higher = np.maximum(gate_p, gate_n)
    return float(window(time, higher, crossing - EDGE_BEFORE, crossing + EDGE_AFTER).min() - threshold)


def edge_dip(time, node_x, settled, crossing):
    """Settled x less the lowest x through one edge window."""
    return float(settled - window(time, node_x, crossing - EDGE_BEFORE, crossing + EDGE_AFTER).min())


def off_currents(settled):
    """Off switch current in % of the element's current, D low and D high."""
    low = settled["id_p_low"] + settled["id_n_low"]
    high = settled["id_p_high"] + settled["id_n_high"]
    if low <= 0 or high <= 0:
        raise CheckError(f"element current not positive (D low {low:.6g} A, D high {high:.6g} A)")
    return 100 * abs(settled["id_p_low"]) / low, 100 * abs(settled["id_n_high"]) / high


def end_of_state_off(time, id_p, id_n, fall):
    """Off switch current in % of the element's current at the end of each state of the transient.

    A low gate level that is still creeping after an edge leaks more than
    the operating point shows, so the OUTN switch is read 1 ns before D0
    falls and the OUTP switch at the end of the run.
    """
    readings = []
    for at, off in ((fall - EDGE_BEFORE, id_n), (time[-1], id_p)):
        current_p, current_n, leak = np.interp(at, time, id_p), np.interp(at, time, id_n), np.interp(at, time, off)
        total = current_p + current_n
        if total <= 0:
            raise CheckError(f"element current not positive at {at * 1e9:.3f} ns ({total:.6g} A)")
        readings.append(100 * abs(leak) / total)
    return tuple(readings)


def pulse_errors(time, ip, in_, rise, fall, settled):
    """Pulse charge error of each output in % of the element's own settled current times the period."""
    unit_p = (settled["ip_high"] - settled["ip_low"]) * PERIOD
    unit_n = (settled["in_low"] - settled["in_high"]) * PERIOD
    if unit_p <= 0 or unit_n <= 0:
        raise CheckError(f"element current not positive (OUTP {unit_p / PERIOD:.6g} A, OUTN {unit_n / PERIOD:.6g} A)")
    start, stop = rise - PULSE_BEFORE, fall + PULSE_AFTER

    # Refuse a truncated window, which integrate would extrapolate
    window(time, ip, start, stop)
    charge_p = integrate(time, ip - settled["ip_low"], start, stop)
    charge_n = integrate(time, settled["in_low"] - in_, start, stop)
    return 100 * (charge_p - unit_p) / unit_p, 100 * (charge_n - unit_n) / unit_n


def pulse_figures(time, node_x, gate_p, gate_n, ip, in_, d0, id_p, id_n, settled):
    """Every figure of one pulse point from its waveforms and settled values.

    The threshold of each edge is the x + VT of the switch that was on
    before it, from the operating point. Read at the same instant as the
    gate, a switch that still conducts would read near zero while x falls.
    """
    time, node_x, gate_p, gate_n, ip, in_, d0, id_p, id_n = (
        np.asarray(vector, dtype=float) for vector in (time, node_x, gate_p, gate_n, ip, in_, d0, id_p, id_n))
    rise, fall = crossings(time, d0, settled["vdd"] / 2)
    if abs(fall - rise - PERIOD) > WIDTH_TOLERANCE:
        raise CheckError(f"bad D0 pulse, {(fall - rise) * 1e9:.4f} ns between its 50 % crossings, "
                         f"not {PERIOD * 1e9:g} ns")

    # Judge each edge against the switch that was on before it
    rising = Edge("rise", edge_overlap(time, gate_p, gate_n, settled["x_low"] + settled["vt_n_low"], rise),
                  edge_dip(time, node_x, settled["x_low"], rise))
    falling = Edge("fall", edge_overlap(time, gate_p, gate_n, settled["x_high"] + settled["vt_p_high"], fall),
                   edge_dip(time, node_x, settled["x_high"], fall))

    off_low, off_high = off_currents(settled)
    off_end_high, off_end_low = end_of_state_off(time, id_p, id_n, fall)
    error_p, error_n = pulse_errors(time, ip, in_, rise, fall, settled)
    return PulseFigures(rising, falling, off_low, off_high, error_p, error_n, off_end_high, off_end_low)


def average(time, values, start=SUPPLY_START, stop=SUPPLY_STOP):
    window(time, values, start, stop)
    return integrate(time, values, start, stop) / (stop - start)


def supply_figures(split, total, static_low, static_high):
    """Driver share from the split supply against toggling less static."""
    static = (static_low + static_high) / 2
    return SupplyFigures(split, total - static, total, static)


def supply_agreement(figures):
    tolerance = max(SUPPLY_RELATIVE * abs(figures.split), SUPPLY_ABSOLUTE)
    if figures.apart > tolerance:
        raise CheckError(f"driver share {figures.split * 1e6:.3f} uA from the split supply and "
                         f"{figures.difference * 1e6:.3f} uA from toggling less static differ by "
                         f"{figures.apart * 1e6:.3f} uA, more than {tolerance * 1e6:.3f} uA")


# Readers

def read_text(path):
    try:
        return Path(path).read_text(encoding="latin-1")
    except FileNotFoundError:
        raise CheckError(f"{path}: missing") from None
    except OSError as error:
        raise CheckError(f"{path}: cannot read ({error.strerror})") from None


def read_settled(path, names):
    """Values of the `name = value` lines that ngspice print wrote, every line read."""
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = SETTLED_LINE.match(line)
        if not match:
            raise CheckError(f"{path}:{number}: unreadable line {line.strip()[:60]!r}")
        name = match.group(1).lower()
        if name not in names:
            raise CheckError(f"{path}:{number}: unexpected value {name}")
        if name in values:
            raise CheckError(f"{path}:{number}: {name} is given twice")
        values[name] = float(match.group(2))
        if not math.isfinite(values[name]):
            raise CheckError(f"{path}:{number}: {name} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise CheckError(f"{path}: no value for {', '.join(missing)}")
    return values


def check_log(path):
    """Refuse a run whose log holds an ngspice error or abort."""
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if LOG_ERRORS.search(line):
            raise CheckError(f"{path}:{number}: {line.strip()[:100]}")


def read_pulse(folder, vdd):
    folder = Path(folder)
    check_log(folder / "ngspice.log")
    settled = read_settled(folder / "settled.txt", PULSE_SETTLED)
    if abs(settled["vdd"] - vdd) > 1e-9:
        raise CheckError(f"{folder / 'settled.txt'}: vdd {settled['vdd']:g} V, the point runs at {vdd:g} V")
    vectors = read_raw(folder / "pulse.raw", PULSE_VECTORS)
    try:
        return pulse_figures(*(vectors[name] for name in PULSE_VECTORS), settled)
    except CheckError as error:
        raise CheckError(f"{folder}: {error}") from None


def read_supply(folder):
    """Average slice supply, average total supply and the two static ones."""
    folder = Path(folder)
    check_log(folder / "ngspice.log")
    settled = read_settled(folder / "settled.txt", SUPPLY_SETTLED)
    vectors = read_raw(folder / "supply.raw", SUPPLY_VECTORS)
    try:
        return (average(vectors["time"], vectors["supply_slices"]), average(vectors["time"], vectors["supply_total"]),
                settled["static_low"], settled["static_high"])
    except CheckError as error:
        raise CheckError(f"{folder / 'supply.raw'}: {error}") from None


# Netlists

def logical_lines(text):
    """Lines of a SPICE file with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def definition(line):
    """Name of the subcircuit that a .subckt line defines, else None."""
    tokens = line.lower().split()
    return tokens[1] if len(tokens) >= 2 and tokens[0] == ".subckt" else None


def subckt(lines, name):
    """Lines of one subcircuit, from .subckt to .ends, which must be defined once."""
    starts = [index for index, line in enumerate(lines) if definition(line) == name]
    if len(starts) != 1:
        raise CheckError(f"{len(starts)} definitions of .subckt {name}, not one")
    for stop in range(starts[0], len(lines)):
        if lines[stop].split()[:1] and lines[stop].split()[0].lower() == ".ends":
            return lines[starts[0]:stop + 1]
    raise CheckError(f".subckt {name} has no .ends")


def ports(header):
    return [token for token in header.split()[2:] if "=" not in token and token.lower() != "params:"]


def split_top(lines):
    """Copy of the top whose slices draw from their own supply pin VDDS."""
    top = subckt(lines, TOP)
    slice_ports = [port.lower() for port in ports(subckt(lines, SLICE)[0])]
    if "vdd" not in slice_ports:
        raise CheckError(f".subckt {SLICE} has no VDD port")
    pin = slice_ports.index("vdd")
    if any(token.lower() == SPLIT_NODE.lower() for line in top for token in line.split()):
        raise CheckError(f".subckt {TOP} already uses the net {SPLIT_NODE}")

    copy, count = [], 0
    for line in top[1:]:
        tokens = line.split()
        names = [index for index, token in enumerate(tokens) if token.lower() == SLICE]
        if tokens and tokens[0][:1].lower() == "x" and names:
            nodes = tokens[1:names[-1]]
            if len(nodes) != len(slice_ports):
                raise CheckError(f"{tokens[0]} has {len(nodes)} nodes, {SLICE} has {len(slice_ports)} ports")
            if nodes[pin].lower() != "vdd":
                raise CheckError(f"{tokens[0]} takes its VDD pin from {nodes[pin]}, not from VDD")
            tokens[1 + pin] = SPLIT_NODE
            line = " ".join(tokens)
            count += 1
        copy.append(line)
    if count != SLICES:
        raise CheckError(f".subckt {TOP} holds {count} instances of {SLICE}, not {SLICES}")
    header = top[0].split()
    return [" ".join([header[0], SPLIT] + header[2:] + [SPLIT_NODE])] + copy


def assemble(netlist, slice_file=None):
    """Netlist of every run, the top and slice with the split copy of the top.

    A slice file brings dac16_slice and may bring its own dac16 top, which
    then replaces the top of the netlist.
    """
    lines = logical_lines(read_text(netlist))
    candidate = logical_lines(read_text(slice_file)) if slice_file else None
    try:
        if slice_file:
            subckt(candidate, SLICE)
            own_top = any(definition(line) == TOP for line in candidate)
            lines = candidate if own_top else candidate + subckt(lines, TOP)
        header = subckt(lines, TOP)[0]
        found = [port.lower() for port in ports(header)]
        if found != TOP_PORTS:
            raise CheckError(f".subckt {TOP} has the ports {' '.join(found)}, not {' '.join(TOP_PORTS)}")
        split = split_top(lines)
    except CheckError as error:
        raise CheckError(f"{slice_file or netlist}: {error}") from None
    return "\n".join(lines + ["", f"* {TOP} with the slices on {SPLIT_NODE}"] + split) + "\n"


class Deck(string.Template):
    delimiter = "%"


def fill(template, fields):
    text = read_text(template)
    try:
        deck = Deck(text).substitute(fields)
    except (KeyError, ValueError) as error:
        raise CheckError(f"{template}: cannot fill the field {error}") from None
    return deck


def pulse_deck(point, template=PULSE_DECK):
    ramp = EDGES[point.edge]
    return fill(template, {"point": point.label, "process": point.corner.process, "temp": f"{point.corner.temp:g}",
                           "vdd": f"{point.corner.vdd:g}", "vout": f"{point.vout:g}", "ramp": f"{ramp * 1e9:g}n",
                           "width": f"{(PERIOD - ramp) * 1e9:g}n"})


def supply_deck(run, template=SUPPLY_DECK):
    if run.split:
        instance = f"xdut {DATA} IREF OUTP OUTN VDD 0 {SPLIT_NODE} {SPLIT}"
    else:
        instance = f"xdut {DATA} IREF OUTP OUTN VDD 0 {TOP}"
    corner = run.corner
    return fill(template, {"point": f"{corner.name}, {'split' if run.split else 'one'} supply",
                           "process": corner.process, "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
                           "instance": instance})


# Runs

def simulate(folder, deck, netlist, timeout=TIMEOUT):
    """One ngspice run in a fresh folder of its own."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    (folder / "dac16.spice").write_text(netlist)
    log = folder / "ngspice.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise CheckError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"{folder}: ngspice ran over {timeout} s") from None
    if result.returncode != 0:
        raise CheckError(f"{log}: ngspice exited with {result.returncode}")


def run_pulse(point, netlist, out, timeout=TIMEOUT):
    folder = Path(out) / point.name
    simulate(folder, pulse_deck(point), netlist, timeout)
    return read_pulse(folder, point.corner.vdd)


def run_supply(run, netlist, out, timeout=TIMEOUT):
    folder = Path(out) / run.name
    simulate(folder, supply_deck(run), netlist, timeout)
    return read_supply(folder)


def timed(job, *args):
    start = clock.monotonic()
    try:
        return job(*args), clock.monotonic() - start
    except CheckError as error:
        raise CheckError(f"{error} (after {clock.monotonic() - start:.0f} s)") from None


def run_all(netlist, out, jobs, timeout=TIMEOUT):
    """Figures of every pulse point and supply run, and the failures by run name."""
    work = [(point, run_pulse) for point in pulse_points()] + [(run, run_supply) for run in supply_runs()]
    found, failures = {}, {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(timed, job, item, netlist, out, timeout): item for item, job in work}
        for future in as_completed(futures):
            item = futures[future]
            try:
                found[item], seconds = future.result()
                print(f"ran {item.name} in {seconds:.0f} s ({len(found) + len(failures)} of {len(work)})", flush=True)
            except CheckError as error:
                failures[item.name] = str(error)
                print(f"failed {item.name}: {error}", flush=True)
    return found, failures


# Report

def pulse_line(point, figures):
    return (f"{point.label}: switch_overlap_v = {figures.overlap:+.3f} (rise {figures.rise.overlap:+.3f}, "
            f"fall {figures.fall.overlap:+.3f}), x_dip_v = {figures.dip:.3f}, "
            f"off_current_pct = {figures.off_current:.3g}, q_error_schematic_pct = {figures.q_error:+.3f}")


def supply_line(corner, figures):
    return (f"supply {corner.name}: driver_share_ua = {figures.split * 1e6:.3f} (split supply), "
            f"toggling less static {figures.difference * 1e6:.3f}, apart {figures.apart * 1e6:.3f}, "
            f"total {figures.total * 1e6:.3f}, static {figures.static * 1e6:.3f}")


def supplies(found, failures):
    """Supply figures of each corner whose two runs both read."""
    result = {}
    for name in SWEPT + CROSSINGS:
        corner = CORNERS[name]
        split, total = found.get(SupplyRun(corner, True)), found.get(SupplyRun(corner, False))
        if split is None or total is None:
            failures.setdefault(f"supply_{name}", "no figure, a run of the corner failed")
            continue
        figures = supply_figures(split[0], total[1], total[2], total[3])
        try:
            supply_agreement(figures)
        except CheckError as error:
            failures[f"supply_{name}"] = str(error)
        result[corner] = figures
    return result


def judge(pulses, shares, failures, points):
    """Summary lines and the exit status: 0 pass, 1 an aim missed, 2 a run failed."""
    lines = []
    for point in points:
        if point not in pulses:
            failures.setdefault(point.name, "no figure")
    if failures:
        lines += [f"fail: {name}: {reason}" for name, reason in failures.items()]
        lines.append(f"SWITCH OVERLAP FAIL: {len(failures)} runs or figures could not be run or read, "
                     f"so the study gives no verdict on the aims")
        return lines, 2

    least = min(points, key=lambda point: pulses[point].overlap)
    dip = max(points, key=lambda point: pulses[point].dip)
    judged = [point for point in points if point.vout == OFF_CURRENT_OUTPUT]
    off = max(judged, key=lambda point: pulses[point].off_current)
    share = max(shares, key=lambda corner: shares[corner].split)
    lines.append(f"summary: least switch_overlap_v {pulses[least].overlap:+.3f} V at {least.label} "
                 f"({pulses[least].least_edge.name}), greatest x_dip_v {pulses[dip].dip:.3f} V at {dip.label}, "
                 f"greatest off_current_pct at {OFF_CURRENT_OUTPUT:g} V {pulses[off].off_current:.3g} at {off.label}, "
                 f"greatest driver share {shares[share].split * 1e6:.3f} uA at {share.name}")

    overlapping = [point for point in points if pulses[point].overlap < OVERLAP_AIM]
    leaking = [point for point in judged if pulses[point].off_current > OFF_CURRENT_AIM]
    missed = []
    if overlapping:
        missed.append(f"switch_overlap_v below {OVERLAP_AIM:g} V at {len(overlapping)} of {len(points)} points")
    if leaking:
        missed.append(f"off_current_pct above {OFF_CURRENT_AIM:g} % at {len(leaking)} of {len(judged)} points "
                      f"at {OFF_CURRENT_OUTPUT:g} V")
    if missed:
        lines.append(f"SWITCH OVERLAP MISS: {', and '.join(missed)}")
        return lines, 1
    lines.append("SWITCH OVERLAP PASS: every point meets both aims")
    return lines, 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="switch overlap study of dac16 element 0 on the schematic")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "dac16.spice"))
    parser.add_argument("--slice", help="driver candidate defining dac16_slice, and dac16 where it brings its own")
    parser.add_argument("--out", default=str(ROOT / "build" / "studies" / "switch_overlap"))
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds allowed to each run")
    args = parser.parse_args(argv)

    points, runs = pulse_points(), supply_runs()
    try:
        netlist = assemble(args.netlist, args.slice)
    except CheckError as error:
        print(f"fail: {error}")
        print("SWITCH OVERLAP FAIL: the netlist cannot be assembled")
        return 2
    print(f"switch overlap study of {args.slice or args.netlist}: {len(points)} pulse runs and {len(runs)} supply "
          f"runs in {args.out}, {args.jobs} at a time", flush=True)

    # Run every point, then report in a fixed order
    start = clock.monotonic()
    found, failures = run_all(netlist, args.out, args.jobs, args.timeout)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ran {len(points) + len(runs)} simulations in {clock.monotonic() - start:.0f} s, "
          f"{cpu.ru_utime + cpu.ru_stime:.0f} s of CPU", flush=True)

    pulses = {point: found[point] for point in points if point in found}
    for point in points:
        if point in pulses:
            print(pulse_line(point, pulses[point]))
    shares = supplies(found, failures)
    for corner, figures in shares.items():
        print(supply_line(corner, figures))

    lines, status = judge(pulses, shares, failures, points)
    for line in lines:
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
