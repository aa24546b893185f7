# dac16 Verilog-A model against the extracted block

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from onetile.checks.pulse_charge import CheckError as PulseError
from onetile.checks.pulse_charge import crossings, integrate, read_figures, read_raw
from onetile.checks.values import csv_lines, run_label, value_lines
from onetile.sizing.models import LIBRARY, NUMBER, SizingError, kit_file

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "veriloga" / "dac16.va"
OSDI = ROOT / "build" / "osdi" / "dac16.osdi"
PARAMS = ROOT / "veriloga" / "dac16_tt.params"
STEP_DECK = ROOT / "benches" / "step.sp"
RUN_NETLIST = ROOT / "build" / "signoff" / "dac16" / "netlists" / "dac16.spice"
RUN_STEPS = ROOT / "build" / "signoff" / "dac16" / "spec" / "step"
EXTRACTED = ROOT / "build" / "extracted" / "dac16.spice"
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
TIMEOUT = 1800

PORTS = [f"D{index}" for index in range(16)] + ["IREF", "OUTP", "OUTN", "VDD", "VSS"]
MODEL_NAME = "dac16_tt"
PROCESS, VDD, TEMP = "tt", 3.3, 27
IREF = 10e-6
UNITS = 16
CODES = (0, 1, 8, 16)
OUTPUTS = (1.2, 1.65, 2.1)
LOW, HIGH = 1.2, 2.1
MIDDLE = 1.65

CURRENT_BOUND = 0.01
SETTLING_BOUND = 0.25

RECORD_HEADER = ["name", "figure", "value"]
FIT_EDGE = "slow"
PERIOD = 20e-9
BEFORE, AFTER = 5e-9, 10e-9
PRINTED_TOLERANCE = 1e-5
FIT_ORDER = ("td", "tau", "qdiff", "gout", "vmatch", "vref", "vov", "inom")

# Square-law overdrive of the IREF input, 2 / (gm/Id) of the sizing run at tt
OVERDRIVE = 0.69

LOG_ERRORS = re.compile(r"timestep too small|\berror\b|not available|aborted|fatal|can't|cannot|unknown", re.I)
DC_LINE = re.compile(rf"^dc code (\d+) vout ({NUMBER})$")
PRINTED_LINE = re.compile(rf"^(sink_[pn]) = ({NUMBER})$")
SETTLE_LINE = re.compile(rf"^t_settle_ns = ({NUMBER})\s*$")
CHARGE_LINE = re.compile(rf"^(slow|fast) edge: OUTP charge off by ({NUMBER}) %,? OUTN by ({NUMBER}) %\s*$")
SOLUTION_LINE = re.compile(rf"^(\S+)\s+({NUMBER})\s*$")


class CheckError(Exception):
    pass


# Comparison

@dataclass(frozen=True)
class Comparison:
    name: str
    block: float
    model: float
    bound: float
    unit: str
    scale: float
    basis: str

    @property
    def apart(self):
        return abs(self.model - self.block)

    @property
    def used(self):
        """Share of the bound taken by the difference."""
        return self.apart / self.bound

    @property
    def passed(self):
        return self.apart <= self.bound

    def __str__(self):
        scale, unit = self.scale, self.unit
        verdict = "ok" if self.passed else "FAIL"
        block, model = self.block * scale + 0.0, self.model * scale + 0.0
        return (f"{self.name}: block {block:.6g} {unit}, model {model:.6g} {unit}, "
                f"apart {self.apart * scale:.4g} {unit} against {self.bound * scale:.4g} {unit} "
                f"({self.basis}), {self.used:.3f} of the bound, {verdict}")


def compare_current(name, block, model, unit=IREF):
    """A DC current held to 1 % of the block's current or of the unit current, whichever is larger."""
    for value in (block, model):
        if not math.isfinite(value):
            raise CheckError(f"{name}: current {value} is not a number")
    if abs(block) >= unit:
        bound, basis = CURRENT_BOUND * abs(block), "1 % of the block"
    else:
        bound, basis = CURRENT_BOUND * unit, "1 % of the unit current"
    return Comparison(name, block, model, bound, "uA", 1e6, basis)


def compare_settling(name, block, model):
    """A settling time held to 25 % of the block's."""
    for value in (block, model):
        if not math.isfinite(value) or value <= 0:
            raise CheckError(f"{name}: settling time {value} is not a positive number")
    return Comparison(name, block, model, SETTLING_BOUND * block, "ns", 1e9, "25 % of the block")


def worst(comparisons):
    if not comparisons:
        raise CheckError("nothing was compared")
    return max(comparisons, key=lambda comparison: comparison.used)


# Decks

def thermometer(code):
    return [VDD if index < code else 0.0 for index in range(UNITS)]


def dc_deck(library, dut, title):
    """Operating points at every code and output, both outputs held at the same voltage."""
    lines = [f"* veriloga check: dac16 DC currents at tt, {title}",
             f".lib {library} {PROCESS}",
             f".temp {TEMP}",
             f".include {dut}",
             ".options klu",
             f"x1 {' '.join(PORTS[:16])} IREF OUTP OUTN VDD 0 dac16",
             f"VDD VDD 0 {VDD}",
             f"IIN VDD IREF {IREF:g}",
             f"VOUTP OUTP 0 {MIDDLE}",
             f"VOUTN OUTN 0 {MIDDLE}"]
    lines += [f"VD{index} D{index} 0 0" for index in range(UNITS)]
    lines += [".control", "set numdgt=12"]
    for code in CODES:
        lines.append(f"* code {code}")
        lines += [f"alter vd{index} dc = {level:g}" for index, level in enumerate(thermometer(code))]
        for vout in OUTPUTS:
            lines += [f"alter voutp dc = {vout:g}",
                      f"alter voutn dc = {vout:g}",
                      "op",
                      "let sink_p = -i(voutp)",
                      "let sink_n = -i(voutn)",
                      f"echo dc code {code} vout {vout:g}",
                      "print sink_p sink_n"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(template, library, dut, vout, title):
    """The committed step bench at tt and one output, on the given block."""
    lines = template.splitlines()
    try:
        end = next(index for index, line in enumerate(lines) if line.strip() == "**** end user architecture code")
    except StopIteration:
        raise CheckError(f"{STEP_DECK}: no end of the user architecture code") from None
    body = lines[1:end + 1]

    # Put the corner and the output in place of the deck's own
    libraries = [index for index, line in enumerate(body) if line.lower().startswith(".lib ")]
    settings = [index for index, line in enumerate(body)
                if line.lower().startswith(".param ") and re.search(r"\bvout\s*=", line)]
    if len(libraries) != 1 or len(settings) != 1:
        raise CheckError(f"{STEP_DECK}: expected one .lib line and one .param line with vout, "
                         f"found {len(libraries)} and {len(settings)}")
    body[libraries[0]] = f".lib {library} {PROCESS}\n.temp {TEMP}\n.include {dut}"
    body[settings[0]] = f".param vdd={VDD} vout={vout:g}"
    if not any("t_settle_ns" in line for line in body):
        raise CheckError(f"{STEP_DECK}: the deck prints no t_settle_ns")
    return "\n".join([f"* veriloga check: step bench at tt, vout {vout:g} V, {title}"] + body + [".end"]) + "\n"


def model_wrapper(params):
    """The model under the block's subcircuit name, with the fitted parameters."""
    ports = " ".join(PORTS)
    return "\n".join(["* dac16 Verilog-A model in place of the block",
                      f".include {params}",
                      f".subckt dac16 {ports}",
                      f"N1 {ports} {MODEL_NAME}",
                      ".ends dac16"]) + "\n"


# Runs

@dataclass(frozen=True)
class Run:
    name: str
    kind: str
    netlist: str
    vout: float | None = None


def plan(block_steps=True):
    runs = [Run("dc_block", "dc", "block"), Run("dc_model", "dc", "model")]
    for vout in OUTPUTS:
        if block_steps:
            runs.append(Run(f"step_block_{vout:g}", "step", "block", vout))
        runs.append(Run(f"step_model_{vout:g}", "step", "model", vout))
    return runs


def run_steps(steps=RUN_STEPS):
    """The block's settling at tt from the sign-off run's own step runs, or None where it made none."""
    logs = {vout: Path(steps) / f"tt_vout_{vout:g}" / "run.log" for vout in OUTPUTS}
    present = [vout for vout, log in logs.items() if log.is_file()]
    if not present:
        return None
    if len(present) != len(logs):
        missing = ", ".join(str(log) for log in logs.values() if not log.is_file())
        raise CheckError(f"the sign-off run has step logs at tt, but not {missing}")
    return {vout: read_settling(log.read_text(errors="replace"), log) for vout, log in logs.items()}


def simulate(folder, deck, osdi=None):
    """One ngspice run with one thread in its own folder, and its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        if stale.is_file():
            stale.unlink()
    # Load the model with osdi, because ngspice-45 knows no pre_osdi command in .spiceinit
    spiceinit = SPICEINIT + (f"osdi {osdi}\n" if osdi else "")
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice ran over {TIMEOUT} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode}; see {folder / 'ngspice.log'}")
    found = [line.strip() for line in log.splitlines() if LOG_ERRORS.search(line)]
    if found:
        raise CheckError(f"ngspice said {found[0]!r}; see {folder / 'ngspice.log'}")
    return log


def read_dc(text, source="the DC log"):
    """Sink currents of OUTP and OUTN at every code and output."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    found = {}
    for index, line in enumerate(lines):
        if not line.startswith("dc code"):
            continue
        match = DC_LINE.match(line)
        currents = [PRINTED_LINE.match(printed) for printed in lines[index + 1:index + 3]]
        if not match or len(currents) != 2 or not all(currents) \
                or [current.group(1) for current in currents] != ["sink_p", "sink_n"]:
            raise CheckError(f"{source}: unreadable point {' / '.join(lines[index:index + 3])!r}")
        code, vout = int(match.group(1)), round(float(match.group(2)), 3)
        outp, outn = (float(current.group(2)) for current in currents)
        if (code, vout) in found:
            raise CheckError(f"{source}: code {code} at {vout:g} V is given twice")
        if not (math.isfinite(outp) and math.isfinite(outn)):
            raise CheckError(f"{source}: code {code} at {vout:g} V is not a number")
        found[(code, vout)] = (outp, outn)
    missing = [f"code {code} at {vout:g} V" for code in CODES for vout in OUTPUTS if (code, vout) not in found]
    if missing:
        raise CheckError(f"{source}: no currents for {', '.join(missing)}")
    extra = sorted(set(found) - {(code, vout) for code in CODES for vout in OUTPUTS})
    if extra:
        raise CheckError(f"{source}: unexpected point {extra[0]}")
    return found


def read_settling(text, source="the step log"):
    """t_settle_ns that the step bench prints once both edges were measured, in s."""
    values = []
    for line in text.splitlines():
        if line.startswith("t_settle_ns"):
            match = SETTLE_LINE.match(line.strip())
            if not match:
                raise CheckError(f"{source}: unreadable line {line.strip()!r}")
            values.append(float(match.group(1)))
    if len(values) != 1:
        raise CheckError(f"{source}: {len(values)} t_settle_ns lines, not one")
    if not math.isfinite(values[0]) or values[0] <= 0:
        raise CheckError(f"{source}: t_settle_ns = {values[0]} is not a settling time")
    return values[0] * 1e-9


def pick_netlist(given=None):
    """The netlist named, else the last sign-off run's, else the one signoff extract wrote."""
    if given:
        path = Path(given)
        if not path.is_file():
            raise CheckError(f"no netlist {path}")
        return path.resolve(), "as given"
    for path, what in ((RUN_NETLIST, "of the last sign-off run"), (EXTRACTED, "from signoff extract")):
        if path.is_file():
            return path, what
    raise CheckError(f"no extracted netlist: neither {RUN_NETLIST} nor {EXTRACTED} exists; "
                     "run signoff extract signoff/dac16.toml dac16")


def judge(block_dc, model_dc, block_settling, model_settling):
    comparisons = []
    for code in CODES:
        for vout in OUTPUTS:
            for index, output in enumerate(("OUTP", "OUTN")):
                comparisons.append(compare_current(f"code {code:2d} at {vout:g} V, {output}",
                                                   block_dc[(code, vout)][index], model_dc[(code, vout)][index]))
    for vout in OUTPUTS:
        comparisons.append(compare_settling(f"settling at {vout:g} V", block_settling[vout], model_settling[vout]))
    return comparisons


def check(folder, netlist=None, osdi=OSDI, params=PARAMS, jobs=1):
    """Every comparison of the model with the block."""
    folder = Path(folder).resolve()

    # Find every input before the first run
    osdi, params = Path(osdi).resolve(), Path(params).resolve()
    if not osdi.is_file():
        raise CheckError(f"no OSDI file {osdi}; run make veriloga")
    if not params.is_file():
        raise CheckError(f"no parameter file {params}; run make veriloga-params")
    parameters = read_params(params.read_text(), params)
    netlist, what = pick_netlist(netlist)
    print(f"veriloga: block {netlist} ({what})", flush=True)

    # Take the block's settling from the sign-off run, which ran the same step deck on this netlist
    block_settling = run_steps() if netlist == RUN_NETLIST else None
    if block_settling is not None:
        print(f"veriloga: block settling from the step runs of the sign-off run in {RUN_STEPS}", flush=True)
    print(f"veriloga: model {osdi} with {params}: "
          f"{', '.join(f'{name} {value:g}' for name, value in parameters.items())}", flush=True)
    try:
        library = kit_file(LIBRARY)
    except SizingError as error:
        raise CheckError(str(error)) from None
    try:
        template = STEP_DECK.read_text()
    except OSError as error:
        raise CheckError(f"cannot read {STEP_DECK}: {error.strerror}") from None
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "dac16_model.spice"
    wrapper.write_text(model_wrapper(params))

    # Run the fixed list, side by side, each run in its own folder with one thread
    duts = {"block": (netlist, None), "model": (wrapper, osdi)}

    def one(run):
        dut, loaded = duts[run.netlist]
        title = f"the extracted block {netlist.name}" if run.netlist == "block" else "the Verilog-A model"
        if run.kind == "dc":
            deck = dc_deck(library, dut, title)
        else:
            deck = step_deck(template, library, dut, run.vout, title)
        started = clock.monotonic()
        print(f"veriloga: {run.name} in {folder / run.name}", flush=True)
        log = simulate(folder / run.name, deck, loaded)
        source = folder / run.name / "ngspice.log"
        figure = read_dc(log, source) if run.kind == "dc" else read_settling(log, source)
        print(f"veriloga: {run.name} took {clock.monotonic() - started:.0f} s", flush=True)
        return figure

    runs = plan(block_steps=block_settling is None)
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(runs)))) as pool:
        figures = list(pool.map(one, runs))
    dc, settling = {}, {"block": dict(block_settling or {}), "model": {}}
    for run, figure in zip(runs, figures):
        if run.kind == "dc":
            dc[run.netlist] = figure
        else:
            settling[run.netlist][run.vout] = figure
    return judge(dc["block"], dc["model"], settling["block"], settling["model"])


# Fit

@dataclass(frozen=True)
class Figures:
    """What the fit takes from one sign-off run at tt."""
    fs_change: float
    fs_gain: float
    settling: float
    charge_error: float
    area_delay: float
    iref_voltage: float


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None


def read_values(path):
    """The tt figures of the rows that the fit needs, from signoff's values.csv."""
    text = read_text(path)
    wanted = {("fs_compliance", "tt"): "%", ("fs_gain", "tt"): "%",
              ("settling", f"tt vout={MIDDLE:g}"): "ns", ("charge_asymmetry", f"tt vout={MIDDLE:g}"): "%"}
    found = {}
    for number, fields in value_lines(text, path, CheckError):
        row, where, value, unit, netlist = fields
        key = (row, where.strip())
        if key not in wanted:
            continue
        if key in found:
            raise CheckError(f"{path}:{number}: {row} at {where} is given twice")
        if not re.fullmatch(NUMBER, value.strip()) or not math.isfinite(float(value)) or float(value) < 0:
            raise CheckError(f"{path}:{number}: {row} at {where} reads {value!r}")
        if unit.strip() != wanted[key]:
            raise CheckError(f"{path}:{number}: {row} in {unit!r}, not {wanted[key]}")
        if netlist != "layout":
            raise CheckError(f"{path}:{number}: {row} ran on the {netlist}, not the extracted layout")
        found[key] = float(value)
    missing = [f"{row} at {where}" for row, where in wanted if (row, where) not in found]
    if missing:
        raise CheckError(f"{path}: no {', '.join(missing)}")
    return {row: found[(row, where)] for row, where in wanted}


def read_solution(text, source):
    """Node voltages and branch currents of the first initial transient solution in an ngspice log."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise CheckError(f"{source}: no initial transient solution") from None
    values = {}
    for line in lines[start + 1:]:
        stripped = line.strip()
        if stripped.startswith("No. of Data Rows") or stripped.startswith("Reset"):
            break
        if not stripped or set(stripped) <= {"-", " "} or stripped.split()[:2] == ["Node", "Voltage"]:
            continue
        match = SOLUTION_LINE.match(stripped)
        if not match:
            raise CheckError(f"{source}: unreadable line {stripped!r} in the initial transient solution")
        values[match.group(1).lower()] = float(match.group(2))
    return values


def read_step_log(path, vout):
    """Full-scale OUTN current at code 0 and V(IREF), from a step run's initial transient solution."""
    values = read_solution(read_text(path), path)
    missing = [name for name in ("iref", "outn", "d", "voutn#branch") if name not in values]
    if missing:
        raise CheckError(f"{path}: the initial transient solution has no {', '.join(missing)}")
    if abs(values["outn"] - vout) > 1e-6 or abs(values["d"]) > 1e-6:
        raise CheckError(f"{path}: OUTN at {values['outn']:g} V and D at {values['d']:g} V, "
                         f"not {vout:g} V and code 0")
    current = -values["voutn#branch"]
    if not 0.9 * UNITS * IREF < current < 1.1 * UNITS * IREF:
        raise CheckError(f"{path}: OUTN sinks {current * 1e6:g} uA at code 0, no full scale")
    return current, values["iref"]


def read_charge_sign(path, magnitude):
    """Sign of the pulse error whose magnitude values.csv gives, from the pulse log."""
    errors = []
    for line in read_text(path).splitlines():
        match = CHARGE_LINE.match(line.strip())
        if match:
            errors += [float(match.group(2)), float(match.group(3))]
    if len(errors) != 4:
        raise CheckError(f"{path}: {len(errors) // 2} edge lines with the OUTP and OUTN charge, not two")
    matching = [error for error in errors if math.isclose(abs(error), magnitude, rel_tol=1e-4, abs_tol=1e-6)]
    if not matching:
        raise CheckError(f"{path}: no pulse error of magnitude {magnitude:g} %, the log gives {errors}")
    if len({math.copysign(1, error) for error in matching}) > 1:
        raise CheckError(f"{path}: pulse errors of both signs match {magnitude:g} %")
    return math.copysign(magnitude, matching[0])


def area_delay(folder, edge=FIT_EDGE):
    """Mean of the four area delays of the unit pulse (OUTP and OUTN, both edges of D0).

    Each is the charge still missing after D0 crosses VDD / 2, less the charge
    that moved before it, over the element's current. A delay of td followed
    by a first-order settling with tau gives td + tau.
    """
    folder = Path(folder)
    try:
        vectors = read_raw(folder / f"pulse_{edge}.raw")
        figures = read_figures(folder / f"pulse_{edge}.txt")
    except PulseError as error:
        raise CheckError(str(error)) from None
    time, d0 = vectors["time"], vectors["v(d0)"]
    try:
        rise, fall = crossings(time, d0, figures["vdd"] / 2)
    except PulseError as error:
        raise CheckError(f"{folder / f'pulse_{edge}.raw'}: {error}") from None
    if abs(fall - rise - PERIOD) > 1e-12 or time[0] > rise - BEFORE or time[-1] < fall + AFTER:
        raise CheckError(f"{folder / f'pulse_{edge}.raw'}: the samples do not hold one 20 ns pulse and its windows")
    delays = []
    for name, on, off, current in (("OUTP", figures["ip_on"], figures["ip_off"], vectors["ip"]),
                                   ("OUTN", figures["in_on"], figures["in_off"], vectors["in"])):
        if abs(on - off) < 0.5 * IREF:
            raise CheckError(f"{folder}: {name} moves by {abs(on - off) * 1e6:g} uA, not one unit")
        steered = (current - off) / (on - off)
        delays.append(integrate(time, 1 - steered, rise, rise + AFTER) - integrate(time, steered, rise - BEFORE, rise))
        delays.append(integrate(time, steered, fall, fall + AFTER) - integrate(time, 1 - steered, fall - BEFORE, fall))
    return float(np.mean(delays))


def read_figures_of_run(run):
    """Every figure that the fit takes, from a sign-off run's output folder."""
    run = Path(run)
    if not run.is_dir():
        raise CheckError(f"no run folder {run}")
    values = read_values(run / "spec" / "values.csv")
    step = run / "spec" / "step"
    currents, iref_voltage = {}, None
    for vout in OUTPUTS:
        currents[vout], voltage = read_step_log(step / f"tt_vout_{vout:g}" / "run.log", vout)
        if vout == MIDDLE:
            iref_voltage = voltage
    log = step / f"tt_vout_{MIDDLE:g}" / "run.log"
    settled = read_settling(read_text(log), log)
    if not math.isclose(settled * 1e9, values["settling"], rel_tol=PRINTED_TOLERANCE):
        raise CheckError(f"{step}: the step log reads {settled * 1e9:g} ns, values.csv {values['settling']:g} ns")

    # Take the signs of the two DC figures from the full-scale OUTN current
    change = (currents[HIGH] - currents[LOW]) / currents[MIDDLE] * 100
    gain = (currents[MIDDLE] / (UNITS * IREF) - 1) * 100
    slack = 100 * PRINTED_TOLERANCE
    if abs(change) > values["fs_compliance"] + slack or abs(gain) > values["fs_gain"] + slack:
        raise CheckError(f"{step}: OUTN reads a change of {change:+.4f} % and a gain error of {gain:+.4f} %, "
                         f"over the worse side's {values['fs_compliance']:g} % and {values['fs_gain']:g} % "
                         "in values.csv")
    pulse = run / "spec" / "pulse" / f"tt_vout_{MIDDLE:g}"
    return Figures(fs_change=math.copysign(values["fs_compliance"], change),
                   fs_gain=math.copysign(values["fs_gain"], gain),
                   settling=settled,
                   charge_error=read_charge_sign(pulse / "run.log", values["charge_asymmetry"]),
                   area_delay=area_delay(pulse),
                   iref_voltage=iref_voltage)


def solve(figures):
    """Model parameters from the run's figures."""
    qdiff = figures.charge_error / 100 * IREF * PERIOD
    skew = abs(qdiff) / IREF

    # The later edge sets the settling, and the mean delay sets the area
    tau = (figures.settling - skew / 2 - figures.area_delay) / (math.log(100) - 1)
    td = figures.area_delay - tau
    if tau <= 0 or td - skew / 2 <= 0:
        raise CheckError(f"no delay and time constant fit: area delay {figures.area_delay * 1e9:.4f} ns, "
                         f"settling {figures.settling * 1e9:.4f} ns and edge skew {skew * 1e9:.4f} ns "
                         f"give td {td * 1e9:.4f} ns and tau {tau * 1e9:.4f} ns")

    # Spread the full-scale change over 16 elements and 0.9 V
    full_scale = UNITS * IREF * (1 + figures.fs_gain / 100)
    gout = figures.fs_change / 100 * full_scale / (HIGH - LOW) / UNITS
    if gout != 0:
        vmatch = MIDDLE - figures.fs_gain / 100 * IREF / gout
    elif figures.fs_gain == 0:
        vmatch = MIDDLE
    else:
        raise CheckError(f"a gain error of {figures.fs_gain:g} % with no output conductance cannot be modelled")
    return {"td": td, "tau": tau, "qdiff": qdiff, "gout": gout, "vmatch": vmatch,
            "vref": figures.iref_voltage, "vov": OVERDRIVE, "inom": IREF}


def read_record(path):
    """Date and commit of the dac16 run in a run record, where it gives them."""
    lines = csv_lines(read_text(path), path, CheckError, RECORD_HEADER)
    found = {fields[1]: fields[2] for _, fields in lines
             if len(fields) == 3 and fields[0] == "dac16" and fields[1] in ("date", "commit")}
    return found.get("date"), found.get("commit")


def provenance(run, date=None, commit=None):
    """Date and commit of the run: as given, else the run record's, else values.csv's date and the checkout's commit."""
    run = Path(run).resolve()
    record = run.parents[2] / "runs" / "signoff.csv" if len(run.parents) > 2 else None
    if record is not None and record.is_file():
        recorded_date, recorded_commit = read_record(record)
        date, commit = date or recorded_date, commit or recorded_commit
    if not date:
        written = (run / "spec" / "values.csv").stat().st_mtime
        date = datetime.fromtimestamp(written, timezone.utc).strftime("%Y-%m-%d")
    if not commit:
        git = ["git", "--no-optional-locks", "-C", str(run)]
        head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        changed = subprocess.run(git + ["status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True)
        if head.returncode != 0 or changed.returncode != 0:
            raise CheckError(f"{run} lies in no git checkout; give the commit (COMMIT= to make)")
        if changed.stdout.strip():
            raise CheckError(f"the checkout of {run} has changed files; give the commit (COMMIT= to make)")
        commit = head.stdout.strip()
    return date, commit


def write_params(parameters, figures, run, date, commit):
    """The .model card of the fit, headed by where it came from."""
    lines = ["* dac16 Verilog-A parameters at tt",
             "* Generated by make veriloga-params (python3 -m onetile.checks.veriloga fit RUN). Do not edit.",
             f"* Run: {run_label(run)} of a checkout of commit {commit}, of {date}",
             f"* fs_compliance tt {figures.fs_change:+.5g} %, fs_gain tt {figures.fs_gain:+.5g} %, "
             f"signs from the code 0 OUTN current of spec/step/tt_vout_*",
             f"* settling tt vout={MIDDLE:g} {figures.settling * 1e9:.5g} ns, "
             f"charge_asymmetry tt vout={MIDDLE:g} {figures.charge_error:+.5g} %",
             f"* area delay {figures.area_delay * 1e9:.5g} ns of spec/pulse/tt_vout_{MIDDLE:g}/pulse_{FIT_EDGE}.raw, "
             f"V(IREF) {figures.iref_voltage:.5g} V of spec/step/tt_vout_{MIDDLE:g}",
             f".model {MODEL_NAME} dac16"]
    lines += [f"+ {name}={parameters[name]:.6g}" for name in FIT_ORDER]
    return "\n".join(lines) + "\n"


def read_params(text, source="the parameter file"):
    """Parameters of the .model card of a parameter file."""
    lines = [line.strip() for line in text.splitlines()]
    if not lines or not lines[0].startswith("*") or not any("Generated" in line for line in lines[:3]):
        raise CheckError(f"{source}: no generated header")
    cards = [index for index, line in enumerate(lines) if line.lower().startswith(".model ")]
    if len(cards) != 1 or lines[cards[0]].split()[1:] != [MODEL_NAME, "dac16"]:
        raise CheckError(f"{source}: expected one card .model {MODEL_NAME} dac16")
    found = {}
    for line in lines[cards[0] + 1:]:
        if not line:
            continue
        match = re.fullmatch(rf"\+\s*(\w+)\s*=\s*({NUMBER})", line)
        if not match or match.group(1) not in FIT_ORDER or match.group(1) in found:
            raise CheckError(f"{source}: unreadable line {line!r}")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIT_ORDER if name not in found]
    if missing:
        raise CheckError(f"{source}: no {', '.join(missing)}")
    return found


def fit(run, out, date=None, commit=None):
    print(f"veriloga: fitting to {run}", flush=True)
    figures = read_figures_of_run(run)
    parameters = solve(figures)
    date, commit = provenance(run, date, commit)
    text = write_params(parameters, figures, Path(run).resolve(), date, commit)
    read_params(text)
    Path(out).write_text(text)
    return figures, parameters


# Command line

def run_check(args):
    print(f"veriloga check at tt, {VDD} V, {TEMP} C", flush=True)
    started = clock.monotonic()
    try:
        comparisons = check(args.run, args.netlist, args.osdi, args.params, args.jobs)
    except CheckError as error:
        print(f"veriloga: {error}")
        print("VERILOGA FAIL")
        return 1
    for comparison in comparisons:
        print(f"veriloga: {comparison}")
    failures = [comparison for comparison in comparisons if not comparison.passed]
    nearest = worst(comparisons)
    print(f"veriloga: {len(comparisons)} comparisons, {len(failures)} failed, "
          f"{clock.monotonic() - started:.0f} s")
    verdict = "VERILOGA FAIL" if failures else "VERILOGA PASS"
    print(f"{verdict}, nearest its bound {nearest.name} at {nearest.used:.3f} of it")
    return 1 if failures else 0


def run_fit(args):
    try:
        figures, parameters = fit(args.run, args.out, args.date, args.commit)
    except (CheckError, OSError) as error:
        print(f"veriloga: {error}")
        print("VERILOGA FIT FAIL")
        return 1
    print(f"veriloga: {figures}")
    for name in FIT_ORDER:
        print(f"veriloga: {name} = {parameters[name]:.6g}")
    print(f"VERILOGA FIT DONE, written to {args.out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the dac16 Verilog-A model and hold it to the extracted block")
    commands = parser.add_subparsers(dest="command", required=True)
    fitting = commands.add_parser("fit", help="fit the parameters to a sign-off run at tt")
    fitting.add_argument("run", help="signoff's output folder, such as build/signoff/dac16")
    fitting.add_argument("--out", default=str(PARAMS))
    fitting.add_argument("--date", help="date of the run, in place of values.csv's")
    fitting.add_argument("--commit", help="commit of the run, in place of its checkout's")
    checking = commands.add_parser("check", help="compare the model with the extracted block at tt")
    checking.add_argument("--run", default=str(ROOT / "build" / "veriloga"), help="folder of the run folders")
    checking.add_argument("--netlist", help="extracted dac16 netlist, in place of the default")
    checking.add_argument("--osdi", default=str(OSDI))
    checking.add_argument("--params", default=str(PARAMS))
    checking.add_argument("-j", "--jobs", type=int, default=min(8, os.cpu_count() or 1),
                          help="ngspice runs at a time, one thread each")
    args = parser.parse_args(argv)
    if shutil.which("ngspice") is None and args.command == "check":
        print("veriloga: ngspice is not on PATH")
        print("VERILOGA FAIL")
        return 1
    return run_check(args) if args.command == "check" else run_fit(args)


if __name__ == "__main__":
    sys.exit(main())
