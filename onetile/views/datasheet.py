# DAC datasheet

import argparse
import io
import itertools
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import MaxNLocator

from onetile.checks import pelgrom, veriloga
from onetile.checks.pulse_charge import CheckError as WaveformError
from onetile.checks.pulse_charge import crossings, read_figures, read_raw
from onetile.checks.values import csv_lines, run_label, value_lines
from onetile.sizing.models import SizingError, mismatch_constant
from onetile.sizing.operating_point import parse as parse_operating_point

# Draw without a display
matplotlib.use("Agg")

CONFIG = Path("signoff/dac16.toml")
PENDING = Path("signoff/pending")
MODEL_PARAMS = Path("veriloga/dac16_tt.params")
SIZES = Path("design/sizes.json")
OUT = Path("doc/dac16_datasheet.md")
MODULE = "onetile.views.datasheet"
RECORD_HEADER = ["name", "figure", "value"]
REPORT_KEYS = ("name", "verdict", "figures", "checks")
SETTLED = ("vdd", "ip_off", "ip_on", "in_off", "in_on")
WHERE = re.compile(r"(?P<corner>[A-Za-z]\w*)(?P<point>(?:\s+\w+=\S+)*)(?:\s*,\s*(?P<note>.+))?")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# Plot size and ceiling
FIGURE_SIZE = (6.0, 4.0)
DPI = 100
PNG_LIMIT = 80_000

# Waveforms of the plots, a bench and point each
PULSE_POINT = ("ss", 2.1)
STEP_POINT = ("ss", 2.1)
COMPLIANCE_CORNERS = ("tt", "ss", "ff")

PORTS = {
    "D": ("in", "thermometer code, 0 V / VDD, retimed outside the DAC (a high bit steers its element to OUTP)"),
    "IREF": ("in", "10 uA reference current into the drain of the reference cascode"),
    "OUTP": ("out", "current output to the integrator's virtual ground, 1.2 V to 2.1 V"),
    "OUTN": ("out", "complementary current output, 1.2 V to 2.1 V"),
    "VDD": ("supply", "3.3 V nominal (3.0 V to 3.6 V), the n-tap rings of the driver pfets"),
    "VSS": ("supply", "ground and substrate, the p-tap rings"),
}

VIEWS = {"lef": "The LEF abstract", "veriloga": "The Verilog-A model"}

# Parts of the block by the devices that their rings enclose
PARTS = (
    ("array", "current sources, reference and dummies", {"source", "reference", "dummy"}),
    ("heads", "cascodes and switch pairs", {"cascode", "switch"}),
    ("drivers", "switch driver pfet and nfet rows",
     {"pull_up_n", "pull_up_p", "drive_inv_p", "drive_inv_n", "enable_n", "cross_n", "tail_n"}),
    ("bias", "cascode bias branch and tail feed", {"bias nfet", "bias pfet", "tail_feed_p"}),
    ("driver rail", "rail capacitor, tail diode and rail clamp", {"rail_cap_n", "tail_diode_n", "rail_clamp_p"}),
)

DESIGN = (
    "dac16 is the 16-element NMOS-only NRZ current-steering feedback DAC of a 3.3 V continuous-time"
    " delta-sigma modulator, clocked at 50 MHz. Each element steers 10 uA to OUTP or OUTN for a whole"
    " clock period. It contains a long-channel current source, a cascode and a differential switch pair,"
    " all sky130_fd_pr__nfet_g5v0d10v5, and a switch driver that keeps one switch on through every edge"
    " of D (make-before-break). The 16 sources and the reference replica, which is fed by IREF, form"
    " one common-centroid array, and a bias branch sets the cascode gate VCAS inside the block. The"
    " thermometer code D0 to D15 comes from a retiming stage outside the DAC."
)

MODEL_PARAMETERS = (
    ("td", "s", 1e9, "ns", "edge delay, the mean of both edges"),
    ("tau", "s", 1e9, "ns", "first-order settling time constant"),
    ("qdiff", "C", 1e15, "fC", "charge of one unit pulse over inom times its length"),
    ("gout", "S", 1e9, "nS", "output conductance of one element"),
    ("vmatch", "V", 1, "V", "output voltage at which an element sinks exactly I(IREF)"),
    ("vref", "V", 1, "V", "V(IREF) at inom"),
    ("vov", "V", 1, "V", "overdrive of the IREF diode"),
    ("inom", "A", 1e6, "uA", "nominal unit current"),
)

INTEGRATOR = (
    ("Output voltage", "OUTP and OUTN held between 1.2 V and 2.1 V"),
    ("Common-mode current", "80 uA sunk from each virtual ground at mid code, which the loop filter must source"),
    ("Total output current", "16 x IREF (160 uA) over OUTP and OUTN together, at every code"),
    ("Reference", "IREF of 10 uA into the IREF pin"),
    ("Data edges", "rise and fall time of D, 10 % to 90 %, of 0.5 ns or less"),
    ("Clock", "D retimed at 50 MHz, one code a clock period"),
)


class DatasheetError(Exception):
    pass


class MissingWaveform(DatasheetError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: tuple
    points: tuple
    stretch: bool
    statistic: str | None
    samples: int | None

    @property
    def cell_figure(self):
        return "." in self.figure and self.figure.split(".", 1)[1] in ("area_um2", "width_um", "height_um")

    @property
    def percent(self):
        """sigma/mean rows are printed bare and shown in %."""
        return self.statistic == "sigma/mean" and not self.unit

    @property
    def shown_unit(self):
        return "%" if self.percent else self.unit

    def shown(self, value):
        return value * 100 if self.percent else value


@dataclass(frozen=True)
class Value:
    row: str
    corner: str | None
    point: tuple
    value: float
    where: str


@dataclass(frozen=True)
class Run:
    folder: Path
    name: str
    date: str
    commit: str
    source: str
    verdict: str
    report: dict
    rows: list
    corners: list
    values: dict


# Reading

def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"no {what} at {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {what} {path}: {error}") from None


def read_json(path, what):
    text = read_text(path, what)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: {what} is not a JSON object")
    return data


def read_toml(path, what):
    text = read_text(path, what)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root):
    """The configuration with every included file added up."""
    config = read_toml(path, "configuration")
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = load_config(root / name, root)
        for key, value in part.items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            elif key not in config:
                config[key] = value
    return config


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {value!r} is not a number")
    return float(value)


def spec_rows(config, path):
    """Every [[spec]] row with the corners and points at which it runs."""
    corners = [entry.get("name") for entry in config.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise DatasheetError(f"{path}: no named [[corner]]")
    rows = []
    for spec in config.get("spec", []):
        name = spec.get("name")
        figure = spec.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str):
            raise DatasheetError(f"{path}: a [[spec]] without name or figure")
        limits = [spec.get(key) for key in ("min", "max")]
        minimum, maximum = (None if limit is None else number(limit, f"{path}: {name}") for limit in limits)
        row_corners = tuple(spec.get("corners", corners))
        unknown = [corner for corner in row_corners if corner not in corners]
        if unknown:
            raise DatasheetError(f"{path}: {name} names corners {unknown} that have no [[corner]]")

        # Every combination of the row's at table
        at = spec.get("at", {})
        keys = sorted(at)
        choices = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
        points = tuple(tuple(zip(keys, (number(value, f"{path}: {name}.at") for value in combination)))
                       for combination in itertools.product(*choices))
        rows.append(Row(name, figure, str(spec.get("about", name)), str(spec.get("unit", "")), minimum, maximum,
                        row_corners, points, bool(spec.get("stretch", False)), spec.get("statistic"),
                        spec.get("samples")))
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    return rows, corners


def place(row, where, line):
    """Corner and point of one values.csv line."""
    if row.cell_figure:
        return None, ()
    match = WHERE.fullmatch(where.strip())
    if not match:
        raise DatasheetError(f"{line}: cannot read the place {where!r} of {row.name}")
    point = []
    for token in match.group("point").split():
        key, _, text = token.partition("=")
        if not NUMBER.fullmatch(text):
            raise DatasheetError(f"{line}: {key} = {text!r} in {where!r} is not a number")
        point.append((key, float(text)))
    return match.group("corner"), tuple(sorted(point))


def read_values(path, rows):
    """Figures of every row, keyed by corner and point, each one checked against the configuration."""
    text = read_text(path, "values.csv")
    known = {row.name: row for row in rows}
    values = {row.name: {} for row in rows}
    for index, fields in value_lines(text, path, DatasheetError):
        line = f"{path}:{index}"
        name, where, text, unit, netlist = fields
        if name not in known:
            raise DatasheetError(f"{line}: row {name!r} is not in the configuration")
        row = known[name]
        if not NUMBER.fullmatch(text.strip()):
            raise DatasheetError(f"{line}: {text!r} is not a number")
        if unit != row.unit:
            raise DatasheetError(f"{line}: {name} carries the unit {unit!r}, the configuration gives {row.unit!r}")
        if netlist != "layout":
            raise DatasheetError(f"{line}: {name} at {where} was measured on the {netlist!r} netlist, not the layout")
        corner, point = place(row, where, line)
        if (corner, point) in values[name]:
            raise DatasheetError(f"{line}: {name} at {where} is given twice")
        values[name][corner, point] = Value(name, corner, point, float(text), where)

    # Hold each row to its corners and points
    for row in rows:
        expected = {(None, ())} if row.cell_figure else set(itertools.product(row.corners, row.points))
        found = set(values[row.name])
        for corner, point in sorted(expected - found, key=str):
            raise DatasheetError(f"{path}: no figure of {row.name} at {describe_place(corner, point)}")
        for corner, point in sorted(found - expected, key=str):
            raise DatasheetError(f"{path}: {row.name} has a figure at {describe_place(corner, point)}, "
                                 "where the configuration runs none")
    return values


def describe_place(corner, point):
    words = [corner or "the block"] + [f"{key}={value:g}" for key, value in point]
    return " ".join(words)


def read_report(path, name):
    report = read_json(path, "report.json")
    missing = [key for key in REPORT_KEYS if key not in report]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    if report["name"] != name:
        raise DatasheetError(f"{path}: the run is of {report['name']!r}, not {name!r}")
    if not isinstance(report["figures"], dict) or not isinstance(report["checks"], dict):
        raise DatasheetError(f"{path}: figures and checks must be objects")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: no spec check with items")
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or "status" not in item:
            raise DatasheetError(f"{path}: a spec item without name or status")
    return report


def read_record(path, name):
    """Date and commit of the run from the run record, where it holds them."""
    text = read_text(path, "run record")
    found = {}
    for _, fields in csv_lines(text, path, DatasheetError, RECORD_HEADER):
        if len(fields) == 3 and fields[0] == name and fields[1] in ("date", "commit"):
            found[fields[1]] = fields[2]
    return found.get("date"), found.get("commit")


def provenance(record, report, name, date, commit):
    """Date, commit and where they came from: the run record, then report.json, then the arguments."""
    sources = []
    if record.is_file():
        sources.append(("the run record", *read_record(record, name)))
    sources.append(("report.json", report.get("date"), report.get("commit")))
    for source, found_date, found_commit in sources:
        if found_date and found_commit:
            for given, found, what in ((date, found_date, "date"), (commit, found_commit, "commit")):
                if given and str(given) != str(found):
                    raise DatasheetError(f"the {what} {given} disagrees with {found} from {source}")
            return str(found_date), str(found_commit), source
    if date and commit:
        return date, commit, "the arguments"
    raise DatasheetError("neither the run record nor report.json gives the run's date and commit, "
                         "so give them as --date and --commit (DATE= and COMMIT= to make)")


def read_run(folder, config_path, date=None, commit=None, record=None):
    folder = Path(folder)
    root = Path(config_path).resolve().parents[1]
    config = load_config(config_path, root)
    name = str(config.get("name", Path(config_path).stem))
    rows, corners = spec_rows(config, config_path)
    print(f"datasheet: {len(rows)} rows at {', '.join(corners)} from {config_path}", flush=True)

    values = read_values(folder / "spec" / "values.csv", rows)
    report = read_report(folder / "report.json", name)
    spec = report["checks"]["spec"]
    items = {item["name"] for item in spec["items"]}
    for row in rows:
        if row.name not in items and stretch_verdict(spec, row.name) is None:
            raise DatasheetError(f"{folder / 'report.json'}: the spec check says nothing of {row.name}")
    if record is None:
        checkout = above(folder, 3)
        record = checkout / "runs" / "signoff.csv" if checkout else Path("runs/signoff.csv")
    record = Path(record)
    when, which, source = provenance(record, report, name, date, commit)
    print(f"datasheet: run of {when}, commit {which} (from {source}), verdict {report['verdict']}", flush=True)
    return Run(folder, name, when, which, source, str(report["verdict"]), report, rows, corners, values)


# Judgement of the run as signoff reported it

def status(run, row):
    spec = run.report["checks"]["spec"]
    item = next((item for item in spec["items"] if item["name"] == row.name), None)
    if item is not None:
        if item["status"] == "pass":
            return "met"
        return "missed, on the open items list" if item.get("pending") else "missed"
    said = stretch_verdict(spec, row.name)
    if said is None:
        raise DatasheetError(f"the spec check of the run says nothing of {row.name}")
    return f"{said}, a stretch row that gates nothing"


def stretch_verdict(spec, name):
    """What the spec check's notes say of a stretch row: met, missed or measured."""
    pattern = re.compile(rf"stretch row {re.escape(name)}, (\w+):")
    found = []
    for note in spec.get("notes", []):
        match = pattern.match(str(note))
        if match:
            found.append(match.group(1))
    return found[0] if len(found) == 1 else None


def worst(row, values):
    """The value nearest its bound, or past it furthest."""
    if row.minimum is None and row.maximum is None:
        raise DatasheetError(f"{row.name} has no limit, so no worst figure")

    def margin(value):
        margins = []
        if row.maximum is not None:
            margins.append(row.maximum - value.value)
        if row.minimum is not None:
            margins.append(value.value - row.minimum)
        return min(margins)

    if not values:
        raise DatasheetError(f"no figures of {row.name}")
    return min(values, key=margin)


# Text

def figure_text(value):
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return f"{value:.2e}"
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:,.{digits}f}"


def quantity(row, value):
    unit = row.shown_unit
    return f"{figure_text(row.shown(value))} {unit}".strip()


def limit_text(row):
    parts = []
    for bound, words in ((row.minimum, "or more"), (row.maximum, "or less")):
        if bound is not None:
            parts.append(f"{row.shown(bound):,g} {row.shown_unit} {words}".replace("  ", " "))
    return ", ".join(parts) or "none"


UNITS = {"vout": "V", "temp": "C", "vdd": "V supply"}


def point_text(point):
    ordered = sorted(point, key=lambda pair: list(UNITS).index(pair[0]) if pair[0] in UNITS else len(UNITS))
    return ", ".join(f"{value:g} {UNITS[key]}" if key in UNITS else f"{key}={value:g}" for key, value in ordered)


def where_text(value):
    if value.corner is None:
        return value.where
    return ", ".join(filter(None, [value.corner, point_text(value.point)]))


def table(headings, lines):
    text = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return text


def port_lines(manifest):
    ports = manifest.get("ports")
    pins = manifest.get("pins")
    if not isinstance(ports, list) or not isinstance(pins, list):
        raise DatasheetError("the manifest has no ports or pins list")
    layers = {}
    for pin in pins:
        layers.setdefault(pin.get("name"), set()).add(pin.get("layer"))
    data = [port for port in ports if re.fullmatch(r"D\d+", port)]
    lines = []
    if data:
        layer = ", ".join(sorted(set().union(*(layers.get(port, set()) for port in data))))
        lines.append((f"{data[0]} ... {data[-1]}", *PORTS["D"][:1], layer, PORTS["D"][1]))
    for port in ports:
        if port in data:
            continue
        if port not in PORTS:
            raise DatasheetError(f"the manifest lists port {port}, which the datasheet does not describe")
        lines.append((port, PORTS[port][0], ", ".join(sorted(layers.get(port, {"none"}))), PORTS[port][1]))
    missing = [port for port in ports if port not in layers]
    if missing:
        raise DatasheetError(f"the manifest has no pin for {', '.join(missing)}")
    return table(("Port", "Direction", "Layer", "Description"), lines)


def spec_lines(run):
    columns = run.corners
    lines = []
    for row in run.rows:
        if row.cell_figure:
            continue
        for point in row.points:
            cells = []
            for corner in columns:
                value = run.values[row.name].get((corner, point))
                cells.append(quantity(row, value.value) if value else "")
            lines.append((f"{row.name}", point_text(point), limit_text(row), *cells))
    return table(("Row", "At", "Limit", *columns), lines)


def summary_lines(run):
    lines = []
    for row in run.rows:
        found = worst(row, list(run.values[row.name].values()))
        lines.append((row.name, row.about, limit_text(row), quantity(row, found.value), where_text(found),
                      status(run, row)))
    return table(("Row", "What it measures", "Limit", "Worst", "Where", "Status"), lines)


def pelgrom_lines(results, samples):
    lines = [(result.corner, f"{100 * result.sampled:.3f}", f"{100 * result.predicted:.3f}", f"{result.gm_id:.3f}",
              f"{result.ratio:.3f}", samples[result.corner].count) for result in results]
    return table(("Corner", "Sampled sigma/mean (%)", "Pelgrom (%)", "gm/Id (1/V)", "Ratio", "Samples"), lines)


def ring_box(ring):
    try:
        left, bottom, right, top = (float(value) for value in ring["inner"])
        width = float(ring["width"])
    except (KeyError, TypeError, ValueError):
        raise DatasheetError(f"the manifest ring {ring!r} has no readable inner box and width") from None
    return (right - left + 2 * width) * (top - bottom + 2 * width)


def part_areas(manifest):
    """Area of each part, the sum of the outer boxes of its rings."""
    rings = manifest.get("rings")
    if not isinstance(rings, list) or not rings:
        raise DatasheetError("the manifest has no rings")
    areas = {name: [0.0, 0] for name, _, _ in PARTS}
    for ring in rings:
        encloses = set(ring.get("encloses", []))
        owners = [name for name, _, devices in PARTS if encloses and encloses <= devices]
        if len(owners) != 1:
            raise DatasheetError(f"the ring around {sorted(encloses)} belongs to no single part of the block")
        areas[owners[0]][0] += ring_box(ring)
        areas[owners[0]][1] += 1
    empty = [name for name, (_, count) in areas.items() if count == 0]
    if empty:
        raise DatasheetError(f"the manifest has no ring of the {', '.join(empty)}")
    return areas


def area_lines(manifest, run):
    try:
        block = number(manifest["area_um2"], "the manifest's area_um2")
    except KeyError:
        raise DatasheetError("the manifest has no area_um2") from None
    reported = run.report["figures"].get(f"{run.name}.area_um2")
    if reported is None or abs(number(reported, "report.json area") - block) > 0.01:
        raise DatasheetError(f"the manifest's area of {block:.2f} um2 is not the run's ({reported}), "
                             "so the manifest is of another layout")
    areas = part_areas(manifest)
    lines = []
    for name, about, _ in PARTS:
        area, count = areas[name]
        lines.append((name.capitalize(), about, count, f"{area:,.1f}"))
    total = sum(area for area, _ in areas.values())
    lines.append(("All rings", "", sum(count for _, count in areas.values()), f"{total:,.1f}"))
    lines.append(("Block", "bounding box", "", f"{block:,.1f}"))
    return block, table(("Part", "Contains", "Rings", "Area (um2)"), lines)


def primitive_lines(report):
    cells = sorted((key.split(".")[0], value) for key, value in report["figures"].items()
                   if key.endswith(".area_um2"))
    if not cells:
        raise DatasheetError("the prims run gives no area")
    return table(("Cell", "Area (um2)"), [(cell, f"{number(area, cell):,.2f}") for cell, area in cells])


def pending_lines(path, name):
    """Open items whose key names the block, the datasheet's own row left out."""
    lines = []
    for index, text in enumerate(read_text(path, "pending list").splitlines(), start=1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        fields = text.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path}:{index}: a row without its reason")
        key, reason = fields
        parts = key.split(":")
        if not any(part == name or part.startswith(f"{name}_") for part in parts):
            continue
        # The page that lists the open items is the datasheet view itself
        if parts[-1] == f"{name}_datasheet":
            continue
        reason = reason.strip().rstrip(".") + "."
        lines.append((item_words(parts, name), reason[0].upper() + reason[1:]))
    return table(("Item", "State"), lines) if lines else ["No open item names the block."]


def item_words(parts, name):
    kind, item = parts[-2] if len(parts) > 1 else "", parts[-1]
    if parts[0] == "miss":
        return f"The {item} row misses its limit"
    if kind == "faults":
        return f"The planted fault {item} is not caught"
    if kind == "view":
        view = item.removeprefix(f"{name}_")
        return VIEWS.get(view, f"The {view} view")
    return f"The {kind} item {item}".replace("  ", " ")


# Plots

def single_plot(title):
    plot, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return plot, axes


def png(plot):
    buffer = io.BytesIO()
    plot.tight_layout()
    plot.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(plot)
    data = buffer.getvalue()
    if len(data) > PNG_LIMIT:
        raise DatasheetError(f"a plot came out at {len(data)} bytes, over {PNG_LIMIT}")
    return data


def point_folder(run, bench, corner, vout=None):
    name = corner if vout is None else f"{corner}_vout_{vout:g}"
    return run.folder / "spec" / bench / name


def need(path):
    if not Path(path).is_file():
        raise MissingWaveform(f"no {path}, so the run kept no waveforms there")


def waveforms(raw, names):
    need(raw)
    try:
        return read_raw(raw, names)
    except WaveformError as error:
        raise DatasheetError(str(error)) from None


def settled(path):
    need(path)
    try:
        return read_figures(path, SETTLED)
    except WaveformError as error:
        raise DatasheetError(str(error)) from None


def pulse_plot(run):
    corner, vout = PULSE_POINT
    folder = point_folder(run, "pulse", corner, vout)
    vectors = waveforms(folder / "pulse_slow.raw", ("time", "ip", "v(d0)"))
    levels = settled(folder / "pulse_slow.txt")
    plot, axes = single_plot(f"Unit pulse of element 0, {corner}, {vout:g} V output, 0.5 ns edges")
    time = vectors["time"] * 1e9
    axes.plot(time, vectors["ip"] * 1e6, color="#1f77b4", linewidth=1.2, label="OUTP current")
    for level, label, style in ((levels["ip_off"], "settled, D0 low", ":"), (levels["ip_on"], "settled, D0 high", "--")):
        axes.axhline(level * 1e6, color="#555555", linestyle=style, linewidth=0.9, label=label)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("OUTP current (uA)")
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.legend(fontsize=8, loc="center right")
    return folder, png(plot)


def step_plot(run):
    corner, vout = STEP_POINT
    folder = point_folder(run, "step", corner, vout)
    vectors = waveforms(folder / "step_slow.raw", ("time", "ip", "in", "v(d)"))
    levels = settled(folder / "step_slow.txt")
    try:
        rise, fall = crossings(vectors["time"], vectors["v(d)"], levels["vdd"] / 2)
    except WaveformError as error:
        raise DatasheetError(f"{folder / 'step_slow.raw'}: {error}") from None

    plot, (whole, near) = plt.subplots(2, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True,
                                       gridspec_kw={"height_ratios": (3, 2)})
    whole.set_title(f"Full-scale step, {corner}, {vout:g} V output, 0.5 ns edges", fontsize=10)
    time = vectors["time"] * 1e9
    high = (vectors["time"] >= rise) & (vectors["time"] < fall)
    for output, key, colour, low_key, high_key in (("OUTP", "ip", "#1f77b4", "ip_off", "ip_on"),
                                                   ("OUTN", "in", "#d62728", "in_off", "in_on")):
        current = vectors[key]
        final = np.where(high, levels[high_key], levels[low_key])
        scale = abs(levels[high_key] - levels[low_key])
        whole.plot(time, current * 1e6, color=colour, linewidth=1.1, label=output)
        near.plot(time, (current - final) / scale * 100, color=colour, linewidth=1.1)

    # Show the band on a scale where it can be seen
    near.axhspan(-1, 1, color="#888888", alpha=0.25, linewidth=0, label="1 % band")
    near.set_ylim(-5, 5)
    near.set_ylabel("Error (% of full scale)", fontsize=8)
    near.set_xlabel("Time (ns)")
    near.legend(fontsize=8, loc="upper right")
    whole.set_ylabel("Current (uA)")
    whole.legend(fontsize=8, loc="center right")
    for axes in (whole, near):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    return folder, png(plot)


def compliance_plot(run):
    plot, axes = single_plot("Full-scale current against output voltage")
    colours = {"tt": "#2ca02c", "ss": "#1f77b4", "ff": "#d62728"}
    folders = []
    for corner in COMPLIANCE_CORNERS:
        folder = point_folder(run, "compliance", corner)
        folders.append(folder)
        for output, style in (("outp", "-"), ("outn", "--")):
            vectors = waveforms(folder / f"compliance_{output}.raw", (f"v({output})", f"{output}_current"))
            axes.plot(vectors[f"v({output})"], vectors[f"{output}_current"] * 1e6, style,
                      color=colours.get(corner), linewidth=1.2, label=f"{corner}, {output.upper()}")
    axes.set_xlabel("Output voltage (V)")
    axes.set_ylabel("Full-scale current (uA)")
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.legend(fontsize=8, ncol=3)
    return folders, png(plot)


def mismatch_samples(run, corner, count):
    """unit_ratio of every sample at one corner, from each sample's log."""
    pattern = re.compile(rf"^\s*{pelgrom.FIGURE}\s*=\s*(\S+)\s*$", re.M)
    ratios = []
    for sample in range(1, count + 1):
        log = run.folder / "spec" / pelgrom.BENCH / f"{corner}_sample_{sample}" / "run.log"
        found = pattern.findall(read_text(log, "mismatch log"))
        if len(found) != 1 or not NUMBER.fullmatch(found[0]):
            raise DatasheetError(f"{log}: {len(found)} readable {pelgrom.FIGURE} lines, not one")
        ratios.append(float(found[0]))
    folders = sorted((run.folder / "spec" / pelgrom.BENCH).glob(f"{corner}_sample_*"))
    if len(folders) != count:
        raise DatasheetError(f"{run.folder / 'spec' / pelgrom.BENCH}: {len(folders)} samples at {corner}, "
                             f"not {count}")
    return np.array(ratios)


def mismatch_plot(run, results, count):
    plot, panes = plt.subplots(1, len(results), figsize=FIGURE_SIZE, dpi=DPI, sharey=True)
    panes = np.atleast_1d(panes)
    for axes, result in zip(panes, results):
        ratios = mismatch_samples(run, result.corner, count)
        mean = ratios.mean()
        spread = result.predicted * mean
        low = min(mean - 4 * spread, ratios.min())
        high = max(mean + 4 * spread, ratios.max())
        edges = np.linspace(low, high, 17)
        axes.hist(ratios, bins=edges, color="#9ecae1", edgecolor="#3182bd", linewidth=0.6)
        curve = np.linspace(edges[0], edges[-1], 200)
        density = np.exp(-0.5 * ((curve - mean) / spread) ** 2) / (spread * math.sqrt(2 * math.pi))
        axes.plot(curve, density * count * (edges[1] - edges[0]), color="#d62728", linewidth=1.2,
                  label="Pelgrom")
        axes.set_title(f"{result.corner}: {100 * result.sampled:.3f} % sampled,\n"
                       f"{100 * result.predicted:.3f} % Pelgrom", fontsize=9)
        axes.set_xlabel("Element 0 / mean", fontsize=9)
        axes.tick_params(labelsize=8)
        axes.xaxis.set_major_locator(MaxNLocator(3))
        axes.grid(True, linewidth=0.4, alpha=0.5)
    panes[0].set_ylabel(f"Samples of {count}")
    panes[0].legend(fontsize=8, loc="upper left")
    return png(plot)


# Element sigma against Pelgrom

def pelgrom_results(run, config_path, sizes, pelgrom_folder, models):
    limits = Path(config_path).resolve().parent / f"{run.name}.limits.toml"
    try:
        row = pelgrom.element_row(limits)
        names = [corner.name for corner in row.corners]
        samples = pelgrom.read_values(run.folder / "spec" / "values.csv", names, row.samples)
        source = pelgrom.unit_source(sizes)
        constant = mismatch_constant(source.device, path=models)
    except (pelgrom.CheckError, SizingError) as error:
        raise DatasheetError(str(error)) from None

    # Read the operating points that make pelgrom-check left
    gm_id = {}
    for corner in row.corners:
        path = Path(pelgrom_folder) / corner.name / "op.txt"
        text = read_text(path, "operating point (make pelgrom-check writes it)")
        try:
            point = parse_operating_point(text, source.device, "n", [source.candidate], corner, source.current)[0]
        except SizingError as error:
            raise DatasheetError(f"{path}: {error}") from None
        gm_id[corner.name] = point.gm_id
    try:
        results, _, _ = pelgrom.judge({name: samples[name].value for name in names}, gm_id, constant.value,
                                      source.w, source.l)
    except pelgrom.CheckError as error:
        raise DatasheetError(str(error)) from None
    return results, samples, constant, source, row.samples


# Page

def figure_there(run, name, point):
    """The row's figure at the plot's corner and output, as a sentence."""
    row = next((row for row in run.rows if row.name == name), None)
    corner, vout = point
    value = run.values[name].get((corner, (("vout", vout),))) if row else None
    if value is None:
        return ""
    return f" The {name} figure of the run there is {quantity(row, value.value)}."


def caption(run, index, text, folders):
    where = ", ".join(f"`{Path(folder).relative_to(run.folder).as_posix()}`" for folder in folders)
    return (f"Figure {index}. {text} Drawn from the sign-off run of {run.date} (commit {run.commit}), "
            f"bench runs {where}.")


def model_lines(path):
    """Parameters of the Verilog-A model from its parameter file, one line each."""
    try:
        parameters = veriloga.read_params(read_text(path, "model parameter file"), path)
    except veriloga.CheckError as error:
        raise DatasheetError(str(error)) from None
    lines = []
    for name, _, scale, unit, meaning in MODEL_PARAMETERS:
        if name not in parameters:
            raise DatasheetError(f"{path}: no parameter {name}")
        lines.append((name, f"{parameters[name] * scale:.4g} {unit}", meaning))
    return table(("Parameter", "Value at tt", "Meaning"), lines)


def page(run, inputs, plots, missing, draft):
    manifest, prims, pelgrom_result, pending, floorplan, model = inputs
    results, samples, constant, source, count = pelgrom_result
    block, areas = area_lines(manifest, run)
    charge = next((row for row in run.rows if row.name == "charge_asymmetry"), None)

    lines = [f"# {run.name} datasheet", "",
             f"This page is generated by `python3 -m {MODULE}` (`make datasheet`) from the sign-off run in"
             f" `{run_label(run.folder)}` of a checkout of commit {run.commit}, of {run.date} (date and commit from {run.source}),"
             " and must not be edited by hand."]
    if draft:
        lines += ["", f"This is a draft. The run kept no waveforms of {' or '.join(missing)}, so their plots"
                      " are left out."]
    lines += ["", "## Design", "", DESIGN, ""]
    lines += ["## Ports", ""] + port_lines(manifest) + [""]

    # Specification
    lines += ["## Specification", "",
              f"Every figure below comes from the run of {run.date} (commit {run.commit}) on the netlist that"
              " Magic extracts with resistance and capacitance from the block's GDS. The run ended"
              f" SIGNOFF {run.verdict}. The corners are those of the configuration, and a row's At column"
              " gives the output voltage or the crossing at which it was measured.", ""]
    lines += spec_lines(run) + [""]
    lines += ["The worst figure of each row and its status in the run are as follows.", ""]
    lines += summary_lines(run) + [""]
    if charge is not None:
        found = worst(charge, list(run.values[charge.name].values()))
        lines += [f"The worst charge asymmetry is {quantity(charge, found.value)} ({where_text(found)}).", ""]

    index = 1
    for key, text in (("pulse", "OUTP current of one element pulsed for one clock period, with the settled"
                                " currents of D0 low and D0 high from the same run."
                                + figure_there(run, "charge_asymmetry", PULSE_POINT)),
                      ("step", "Both output currents through a full-scale step up and down, and their distance"
                               " from the final current against the 1 % band."
                               + figure_there(run, "settling", STEP_POINT)),
                      ("compliance", "Full-scale current of OUTP (code 16) and OUTN (code 0) over the output"
                                     " range.")):
        if key in plots:
            name, _, folders = plots[key]
            lines += [f"![{key}]({name})", "", caption(run, index, text, folders), ""]
            index += 1

    # Matching
    lines += ["## Element matching", "",
              f"The element sigma is the sigma/mean of element 0's current over the mean of all 16, from"
              f" {count} fixed-seed mismatch samples at each corner. The Pelgrom prediction is A_VT / sqrt(W L)"
              " x gm/Id x sqrt(15/16), with A_VT of"
              f" {1000 * constant.value:g} mV um from the kit, the unit source of W {source.w:g} um and"
              f" L {source.l:g} um, and gm/Id from the operating points of `make pelgrom-check`. That check"
              f" holds the ratio between {pelgrom.LOW} and {pelgrom.HIGH}.", ""]
    lines += pelgrom_lines(results, samples) + [""]
    if "mismatch" in plots:
        name, _, folders = plots["mismatch"]
        lines += [f"![mismatch]({name})", "",
                  caption(run, index, f"Histogram of the {count} samples at each corner, with the Gaussian of"
                          " the Pelgrom sigma about the sample mean.", folders), ""]
        index += 1

    # Area
    lines += ["## Area", "",
              f"The block measures {block:,.1f} um2, its bounding box. Each part's area is the sum of the"
              " outer boxes of its guard rings in the layout manifest. The rest of the bounding box lies"
              " outside every ring, where the unit routes and the output buses run.", ""]
    lines += areas + [""]
    lines += [f"![floorplan]({floorplan})", "",
              f"Figure {index}. Floorplan of the block, drawn by `make floorplan` from the GDS (diffusion"
              " green, poly red, met1 blue, met2 purple, met3 orange). It is not drawn from the run.", ""]
    lines += ["The primitive test cells of the prims run, each signed off alone, measure as follows.", ""]
    lines += primitive_lines(prims) + [""]

    # Integrator
    lines += ["## What the integrator must provide", "",
              "You must hold the outputs and feed the block as follows. Every row of the specification"
              " assumes these conditions.", ""]
    lines += table(("Condition", "Requirement"), INTEGRATOR) + [""]
    lines += ["## Behavioural model", "",
              "You simulate the modulator loop with `veriloga/dac16.va`, a Verilog-A model of dac16 with the"
              " block's ports in the same order. `make veriloga` compiles it with OpenVAF into"
              " `build/osdi/dac16.osdi`, which you load in the deck's control block with `pre_osdi"
              " build/osdi/dac16.osdi`, after `.include veriloga/dac16_tt.params`, as an instance whose name"
              " begins with N on the model card dac16_tt. `make veriloga-check` holds the model to the"
              " extracted block at tt on every CI run: the DC currents at codes 0, 1, 8 and 16 at 1.2 V,"
              " 1.65 V and 2.1 V within 1 % of the block's current or of the unit current, whichever is"
              " larger, and the settling time within 25 %. The parameters below are fitted to a sign-off run"
              " at tt, named in the parameter file.", ""]
    lines += model + [""]
    lines += ["## Open items", "", "These items of the open items list concern the block.", ""]
    lines += pending + [""]
    return "\n".join(lines)


def above(folder, levels):
    parents = Path(folder).resolve().parents
    return parents[levels - 1] if len(parents) >= levels else None


def build(args):
    folder = Path(args.run)
    build_folder = above(folder, 2) or Path("build")
    run = read_run(folder, args.config, args.date, args.commit, args.record)

    # Inputs beside the run
    manifest = read_json(args.manifest or build_folder / "gds" / f"{run.name}.json", "manifest")
    prims_folder = Path(args.prims) if args.prims else folder.parent / "prims"
    prims = read_report(prims_folder / "report.json", "prims")
    pelgrom_result = pelgrom_results(run, args.config, args.sizes, args.pelgrom or build_folder / "pelgrom",
                                     args.models)
    pending = pending_lines(args.pending, run.name)
    out = Path(args.out)
    floorplan_path = out.parent / f"{run.name}_floorplan.png"
    if not floorplan_path.is_file():
        raise DatasheetError(f"no floorplan picture {floorplan_path}: run make floorplan first")

    # Draw every plot before anything is written
    plots, missing = {}, []
    drawers = (("pulse", "the pulse bench", lambda: pulse_plot(run)),
               ("step", "the step bench", lambda: step_plot(run)),
               ("compliance", "the compliance bench", lambda: compliance_plot(run)))
    for key, bench, draw in drawers:
        try:
            folders, data = draw()
        except MissingWaveform as error:
            if not args.draft:
                raise
            print(f"datasheet: draft without the {key} plot: {error}", flush=True)
            missing.append(bench)
            continue
        folders = folders if isinstance(folders, list) else [folders]
        plots[key] = (f"{run.name}_{key}.png", data, folders)
    results, _, _, _, count = pelgrom_result
    plots["mismatch"] = (f"{run.name}_mismatch.png", mismatch_plot(run, results, count),
                         [folder / "spec" / pelgrom.BENCH])
    model = model_lines(Path(args.model_params))
    text = page(run, (manifest, prims, pelgrom_result, pending, floorplan_path.name, model), plots, missing,
                args.draft)

    out.parent.mkdir(parents=True, exist_ok=True)
    for name, data, _ in plots.values():
        (out.parent / name).write_bytes(data)
        print(f"datasheet: wrote {out.parent / name} ({len(data) // 1000} kB)", flush=True)
    out.write_text(text + "\n")
    print(f"datasheet: wrote {out}", flush=True)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the DAC datasheet and its plots from one sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/dac16", help="the run folder of signoff")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--model-params", default=str(MODEL_PARAMS), help="parameter file of the Verilog-A model")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--manifest", help="layout manifest (default BUILD/gds/NAME.json beside the run)")
    parser.add_argument("--prims", help="run folder of the prims configuration (default beside the run)")
    parser.add_argument("--pelgrom", help="operating point folders of make pelgrom-check (default BUILD/pelgrom)")
    parser.add_argument("--models", help="models_global.spice in place of the kit's")
    parser.add_argument("--record", help="run record (default runs/signoff.csv of the run's checkout)")
    parser.add_argument("--date", help="date of the run, where neither the record nor report.json gives it")
    parser.add_argument("--commit", help="commit of the run, where neither the record nor report.json gives it")
    parser.add_argument("--draft", action="store_true",
                        help="leave out the plots of benches that kept no waveforms, and say so on the page")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    print(f"datasheet of {args.run}", flush=True)
    try:
        build(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
