# MC against the Pelgrom prediction

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from onetile import tech
from onetile.checks.values import value_lines
from onetile.sizing import operating_point
from onetile.sizing.__main__ import corners as limit_corners
from onetile.sizing.models import NUMBER, SizingError, mismatch_constant
from onetile.sizing.operating_point import Candidate
from onetile.sizing.pelgrom import predict as square_law

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "dac16.limits.toml"
CONFIG = ROOT / "signoff" / "dac16.toml"
ROW = "element_sigma"
BENCH = "mismatch"
FIGURE = "unit_ratio"
STATISTIC = "sigma/mean"
NETLISTS = ("layout", "schematic")
LOW, HIGH = 0.78, 1.22

# Element 0 is part of the mean it is divided by, which removes 1/16 of its variance
SHARE = math.sqrt(15 / 16)


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    corners: list
    samples: int


@dataclass(frozen=True)
class Source:
    device: str
    w: float
    l: float
    fingers: int
    current: float

    @property
    def candidate(self):
        return Candidate(round(self.w / self.fingers, 4), self.l, self.fingers)


@dataclass(frozen=True)
class Sample:
    corner: str
    value: float
    count: int
    netlist: str


@dataclass(frozen=True)
class Result:
    corner: str
    sampled: float
    predicted: float
    gm_id: float
    square_law: float | None

    @property
    def ratio(self):
        return self.sampled / self.predicted

    @property
    def margin(self):
        """Distance inside the band, negative outside it."""
        return min(self.ratio - LOW, HIGH - self.ratio)


def element_row(limits_path=LIMITS, row=ROW):
    """Corners and sample count of the element row of the locked limits."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read {limits_path}: {error}") from None
    specs = [spec for spec in limits.get("spec", []) if spec.get("name") == row]
    if len(specs) != 1:
        raise CheckError(f"{limits_path} has {len(specs)} rows named {row}")
    spec = specs[0]
    if spec.get("statistic") != STATISTIC:
        raise CheckError(f"{limits_path}: {row} takes {spec.get('statistic')!r}, not {STATISTIC}")
    try:
        known = {corner.name: corner for corner in limit_corners(limits_path)}
    except SizingError as error:
        raise CheckError(str(error)) from None
    names = spec.get("corners", list(known))
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CheckError(f"{limits_path}: {row} names corners {unknown} that have no [[corner]]")
    samples = spec.get("samples")
    if not isinstance(samples, int) or samples < 2:
        raise CheckError(f"{limits_path}: {row} has samples = {samples!r}")
    return Row([known[name] for name in names], samples)


def unit_source(sizes_path):
    """The dac16 unit current source of design/sizes.json."""
    try:
        source = json.loads(Path(sizes_path).read_text())["dac16_unit"]["source"]
        found = Source(str(source["device"]), float(source["w"]), float(source["l"]), int(source["fingers"]),
                       float(source["current_ua"]) * 1e-6)
    except OSError as error:
        raise CheckError(f"cannot read {sizes_path}: {error}") from None
    except (ValueError, TypeError, KeyError) as error:
        raise CheckError(f"{sizes_path}: no readable dac16_unit.source ({error!r})") from None
    if found.w <= 0 or found.l <= 0 or found.fingers < 1 or found.current <= 0:
        raise CheckError(f"{sizes_path}: unit source {found} is not a device")
    return found


def read_values(path, corners, samples, row=ROW):
    """Sampled sigma/mean of `row` at each corner from signoff's values.csv.

    Every line must read as a row of the file. A corner that is missing,
    given twice, or taken over another sample count fails.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    # Read every line of the row
    where = re.compile(rf"\s*(\w+)\s*,\s*{re.escape(STATISTIC)} of (\d+) samples\s*")
    found = {}
    for number, fields in value_lines(text, path, CheckError):
        if fields[0] != row:
            continue
        _, place, value, unit, netlist = fields
        match = where.fullmatch(place)
        if not match:
            raise CheckError(f"{path}:{number}: cannot read the place {place!r}")
        if not re.fullmatch(NUMBER, value.strip()) or not 0 < float(value) < 1:
            raise CheckError(f"{path}:{number}: {value!r} is not a sigma/mean")
        if unit.strip():
            raise CheckError(f"{path}:{number}: {row} carries the unit {unit!r}, where a bare ratio is expected")
        if netlist not in NETLISTS:
            raise CheckError(f"{path}:{number}: unknown netlist {netlist!r}")
        corner = match.group(1)
        if corner in found:
            raise CheckError(f"{path}:{number}: {row} is given twice at {corner}")
        found[corner] = Sample(corner, float(value), int(match.group(2)), netlist)

    # Hold every corner to the row's sample count
    for corner in corners:
        if corner not in found:
            raise CheckError(f"{path}: no {row} at {corner}")
        if found[corner].count != samples:
            raise CheckError(f"{path}: {row} at {corner} is taken over {found[corner].count} samples, "
                             f"not {samples}")
    return {corner: found[corner] for corner in corners}


def predict(a_vt, w, l, gm_id):
    """sigma/mean of unit_ratio: A_VT / sqrt(W L) x gm/Id x sqrt(15/16), W and L in um."""
    if w <= 0 or l <= 0:
        raise CheckError(f"W {w} um and L {l} um must be positive")
    if not gm_id > 0:
        raise CheckError(f"gm/Id = {gm_id} /V is not above zero")
    return a_vt / math.sqrt(w * l) * gm_id * SHARE


def judge(sampled, gm_id, a_vt, w, l, overdrive=None):
    """Result of each corner, the failures and the corner nearest a bound.

    `sampled` and `gm_id` map corners to the sampled sigma/mean and to gm/Id
    in 1/V. `overdrive` may map corners to VGS - VT for the ratio against the
    sizing tool's square-law form.
    """
    if not sampled:
        raise CheckError("no corners to judge")
    results = []
    for corner, value in sampled.items():
        if corner not in gm_id:
            raise CheckError(f"no gm/Id at {corner}")
        law = None
        if overdrive and corner in overdrive:
            try:
                law = value / square_law(a_vt, w, l, overdrive[corner])
            except SizingError as error:
                raise CheckError(f"{corner}: {error}") from None
        results.append(Result(corner, value, predict(a_vt, w, l, gm_id[corner]), gm_id[corner], law))
    failures = []
    for result in results:
        if result.ratio < LOW:
            failures.append(f"{result.corner}: the sample is {result.ratio:.4f} of the prediction, under {LOW}")
        elif result.ratio > HIGH:
            failures.append(f"{result.corner}: the sample is {result.ratio:.4f} of the prediction, over {HIGH}")
    worst = min(results, key=lambda result: result.margin)
    return results, failures, worst


def describe(result):
    text = (f"{result.corner}: sampled {100 * result.sampled:.4f} %, predicted {100 * result.predicted:.4f} % "
            f"at gm/Id {result.gm_id:.3f} /V, ratio {result.ratio:.3f}")
    if result.square_law is not None:
        text += f", {result.square_law:.3f} of A_VT / sqrt(W L) x 2 / (VGS - VT)"
    return text


def operating_points(source, corners, folder):
    """gm/Id and VGS - VT of one source finger at each corner, one ngspice run at a time."""
    try:
        device = tech.device(source.device)
        points = operating_point.run(device.name, device.polarity, [source.candidate], corners, source.current,
                                     folder, jobs=1)
    except (SizingError, tech.LayoutError) as error:
        raise CheckError(str(error)) from None
    return {name: row[0] for name, row in points.items()}


def check(values_path, sizes_path, run_folder, limits_path=LIMITS, models=None, points=None):
    """Lines to print, failures and the corner nearest a bound.

    `points` maps corners to operating points and stands in for the
    ngspice runs where given.
    """
    row = element_row(limits_path)
    names = [corner.name for corner in row.corners]
    samples = read_values(values_path, names, row.samples)
    source = unit_source(sizes_path)
    try:
        constant = mismatch_constant(source.device, path=models)
    except SizingError as error:
        raise CheckError(str(error)) from None
    lines = [f"A_VT {1000 * constant.value:g} mV um from {constant.file}:{constant.line}",
             f"unit source W {source.w:g} um ({source.candidate.fingers} x {source.candidate.w_finger:g}) "
             f"L {source.l:g} um, {1e6 * source.current:g} uA"]

    # Operating points of one finger
    if points is None:
        print(f"pelgrom: operating points at {', '.join(names)} in {run_folder}", flush=True)
        points = operating_points(source, row.corners, run_folder)
    missing = [name for name in names if name not in points]
    if missing:
        raise CheckError(f"no operating point at {', '.join(missing)}")

    results, failures, worst = judge({name: samples[name].value for name in names},
                                     {name: points[name].gm_id for name in names},
                                     constant.value, source.w, source.l,
                                     {name: points[name].vov for name in names})
    lines += [f"{describe(result)} ({samples[result.corner].count} samples, {samples[result.corner].netlist})"
              for result in results]
    return lines, failures, worst


# Longer Monte Carlo through signoff sim

def read_sim(text, corners, samples, bench=BENCH, figure=FIGURE, row=ROW):
    """Figure range and sigma at each corner, from what `signoff sim` prints.

    signoff prints one summary line a bench and corner, such as
    "mismatch tt mismatch: unit_ratio=0.99..1.01(sigma 0.003)", and one
    line for the row that names its sample count.
    """
    summary = re.compile(rf"{re.escape(bench)} (\S+) mismatch: (.*)")
    spread = re.compile(rf"(?:^|\s){re.escape(figure)}=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)(?=\s|$)")
    found = {}
    counts = []
    for line in text.splitlines():
        line = line.strip()
        match = summary.fullmatch(line)
        if match:
            values = spread.search(match.group(2))
            if not values:
                raise CheckError(f"signoff sim: cannot read {figure} in {line!r}")
            if match.group(1) in found:
                raise CheckError(f"signoff sim: {bench} at {match.group(1)} is printed twice")
            found[match.group(1)] = tuple(float(value) for value in values.groups())
        elif line.startswith(f"row {row},"):
            count = re.search(r"\bof (\d+) samples\b", line)
            if not count:
                raise CheckError(f"signoff sim: cannot read the sample count in {line!r}")
            counts.append(int(count.group(1)))
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise CheckError(f"signoff sim printed no {bench} line at {', '.join(missing)}")
    if counts != [samples]:
        raise CheckError(f"signoff sim: expected one {row} line of {samples} samples, found {counts}")
    return {corner: found[corner] for corner in corners}


def monte_carlo(samples, out, jobs, config=CONFIG, limits_path=LIMITS, schematic=False):
    """Run the element row with `samples` samples at each of its corners and read sigma/mean."""
    if samples < 2:
        raise CheckError(f"{samples} samples give no sigma")
    row = element_row(limits_path)
    names = [corner.name for corner in row.corners]

    # signoff runs from the project root, so hand it whole paths
    out, config = Path(out).resolve(), Path(config).resolve()
    command = ["signoff", "sim", str(config), BENCH, "--corner", ",".join(names), "--samples", str(samples),
               "-j", str(jobs), "--out", str(out)] + (["--schematic"] if schematic else [])
    print(f"mc: {' '.join(command)}", flush=True)

    # Echo signoff's lines as they come
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise CheckError(f"cannot start signoff: {error}") from None
    printed = []
    for line in process.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        printed.append(line)
    if process.wait() != 0:
        raise CheckError(f"signoff sim exited with {process.returncode}")

    spread = read_sim("".join(printed), names, samples)
    values = read_values(out / "spec" / "values.csv", names, samples)
    return [f"{name}: sigma/mean {100 * values[name].value:.4f} % of {samples} samples, "
            f"{FIGURE} {spread[name][0]:g} to {spread[name][1]:g}" for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the sampled element sigma against the Pelgrom prediction")
    parser.add_argument("values", nargs="?", help="signoff's spec/values.csv")
    parser.add_argument("--sizes", default=str(ROOT / "design" / "sizes.json"))
    parser.add_argument("--run", default=str(ROOT / "build" / "pelgrom"), help="operating point run folders")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--models", help="models_global.spice in place of the kit's")
    parser.add_argument("--mc", type=int, metavar="N", help="run the element row with N samples and print it")
    parser.add_argument("--out", default=str(ROOT / "build" / "mc"), help="signoff's folder for --mc")
    parser.add_argument("--jobs", type=int, default=1, help="cores for signoff sim with --mc")
    parser.add_argument("--config", default=str(CONFIG), help="signoff configuration for --mc")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic with --mc")
    args = parser.parse_args(argv)
    if (args.values is None) == (args.mc is None):
        parser.error("give either VALUES_CSV or --mc N")

    if args.mc is not None:
        try:
            lines = monte_carlo(args.mc, args.out, args.jobs, args.config, args.limits, args.schematic)
        except CheckError as error:
            print(f"mc: {error}")
            print("MC FAIL")
            return 1
        for line in lines:
            print(f"mc: {line}")
        print("MC DONE")
        return 0

    print(f"pelgrom check of {args.values}", flush=True)
    try:
        lines, failures, worst = check(args.values, args.sizes, args.run, args.limits, args.models)
    except CheckError as error:
        print(f"pelgrom: {error}")
        print("PELGROM FAIL")
        return 1
    for line in lines:
        print(f"pelgrom: {line}")
    for failure in failures:
        print(f"fail: {failure}")
    verdict = "PELGROM FAIL" if failures else "PELGROM PASS"
    print(f"{verdict}, nearest a bound {worst.corner} at {worst.ratio:.3f} of the prediction (band {LOW} to {HIGH})")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
