# LEF abstract of a drawn block

import argparse
import json
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from onetile import tech
from onetile.blocks import dac16 as dac16_block

VERSION = "5.8"

# Direction and use of every port, by cell
PORTS = {
    "dac16": {
        **{f"D{i}": ("INPUT", "SIGNAL") for i in range(dac16_block.ELEMENTS)},
        "IREF": ("INPUT", "ANALOG"),
        "OUTP": ("OUTPUT", "ANALOG"),
        "OUTN": ("OUTPUT", "ANALOG"),
        "VDD": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND"),
    },
}

# Routing layers under pins and obstructions, bottom first
METALS = ("li1", "met1", "met2", "met3")

# Top metal kept off the sensitive nodes: rings picked by a device they enclose, and pins
KEEPOUT_LAYER = "met4"
KEEPOUT = {"dac16": {"rings": ("source", "cascode")}}

# Statements skipped in the library, a MACRO and a PIN
LIBRARY_STATEMENTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "NOWIREEXTENSIONATPIN",
                      "MANUFACTURINGGRID", "CLEARANCEMEASURE", "USEMINSPACING"}
MACRO_STATEMENTS = {"CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE", "SOURCE", "EEQ", "LEQ",
                    "PROPERTY", "FIXEDMASK", "DENSITY"}
PIN_STATEMENTS = {"DIRECTION", "USE", "SHAPE", "MUSTJOIN", "NETEXPR", "SUPPLYSENSITIVITY",
                  "GROUNDSENSITIVITY", "TAPERRULE", "PROPERTY", "ANTENNAMODEL", "ANTENNAPARTIALMETALAREA",
                  "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAGATEAREA", "ANTENNADIFFAREA", "ANTENNAMAXAREACAR",
                  "ANTENNAMAXSIDEAREACAR", "ANTENNAPARTIALCUTAREA", "ANTENNAMAXCUTCAR"}


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shapes: list = field(default_factory=list)


@dataclass
class Lef:
    macro: str = ""
    macro_class: str = ""
    foreign: tuple = None
    origin: tuple = (0.0, 0.0)
    size: tuple = None
    pins: list = field(default_factory=list)
    obstructions: list = field(default_factory=list)


def _text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise LefError(f"{path}: no such {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: cannot read the {what} ({error})") from None


class Block:
    """Top cell of a GDS with its manifest: bounding box, metal, port labels and rings, in nm."""

    def __init__(self, gds, manifest):
        try:
            record = json.loads(_text(manifest, "manifest"))
        except json.JSONDecodeError as error:
            raise LefError(f"{manifest}: garbled manifest ({error})") from None
        if not isinstance(record, dict) or not record.get("cell") or not isinstance(record.get("ports"), list):
            raise LefError(f"{manifest}: the manifest names no cell or ports")
        self.cell = record["cell"]
        self.ports = list(record["ports"])

        # Read the pin boxes and the outer box of every ring
        self.pins = {}
        self.rings = []
        try:
            for pin in record.get("pins", []):
                self.pins[pin["name"]] = (pin["layer"], _box(pin["box"]))
            for ring in record.get("rings", []):
                width = tech.nm(float(ring["width"]))
                self.rings.append((list(ring["encloses"]), _box(ring["inner"]).enlarged(width, width)))
        except (KeyError, TypeError, ValueError) as error:
            raise LefError(f"{manifest}: a pin or ring of the manifest lacks or garbles {error}") from None

        # Read the top cell
        if not Path(gds).is_file():
            raise LefError(f"{gds}: no such GDS")
        layout = kdb.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise LefError(f"{gds}: garbled GDS ({str(error).splitlines()[0]})") from None
        top = layout.cell(self.cell)
        if top is None:
            raise LefError(f"{gds}: no cell {self.cell}")
        if abs(layout.dbu - tech.DBU) > 1e-12:
            raise LefError(f"{gds}: database unit {layout.dbu}, not {tech.DBU}")
        self.box = top.bbox()

        # Merge each metal and collect the port labels of the top cell alone
        self.metal = {}
        self.labels = {}
        for name in METALS:
            number, datatype = tech.LAYERS[name]
            index = layout.find_layer(number, datatype)
            region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
            self.metal[name] = region.merged()
            index = layout.find_layer(number, tech.LABEL_PURPOSE)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text_string in self.ports:
                    self.labels.setdefault(shape.text_string, []).append((name, shape.text.trans.disp))

    def label(self, name):
        """Layer and point of the one label of port `name`."""
        found = set(self.labels.get(name, []))
        if len(found) != 1:
            count = "no" if not found else f"{len(found)}"
            raise LefError(f"port {name} has {count} labels on metal in the top cell of {self.cell}")
        return found.pop()

    def labelled(self, layer, point):
        """The merged metal polygon of `layer` under `point`."""
        for polygon in self.metal[layer].each():
            if polygon.inside(point):
                return polygon
        return None


def _rectangles(region):
    return [piece.bbox() for piece in region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each()]


def _box(values):
    corners = [tech.nm(float(value)) for value in values]
    if len(corners) != 4:
        raise ValueError(f"a box of {len(corners)} numbers")
    return kdb.Box(*corners)


def abstract(block):
    """Pins, obstructions and keep-out of `block` in the GDS frame."""
    if block.cell not in PORTS:
        raise LefError(f"no port directions are listed for {block.cell}")
    table = PORTS[block.cell]
    unlisted = [name for name in block.ports if name not in table]
    if unlisted:
        raise LefError(f"{block.cell}: no direction or use listed for {', '.join(unlisted)}")

    # Put each pin on the metal under its label
    pins = []
    for name in block.ports:
        layer, point = block.label(name)
        polygon = block.labelled(layer, point)
        if polygon is None:
            raise LefError(f"label {name} on {layer} sits on no {layer}")

        # Take the manifest's pin box where it lies on the labelled metal, else the whole polygon
        pin_layer, box = block.pins.get(name, (None, None))
        if pin_layer == layer and box.contains(point) and (kdb.Region(box) - kdb.Region(polygon)).is_empty():
            shapes = [box]
        else:
            pieces = list(kdb.Region(polygon).decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each())
            if any(not piece.is_box() for piece in pieces):
                raise LefError(f"the {layer} under label {name} is not Manhattan")
            shapes = [piece.bbox() for piece in pieces]
        direction, use = table[name]
        pins.append(Pin(name, direction, use, [(layer, box) for box in shapes]))

    # Obstruct the rest of each metal
    obstructions = []
    for layer in METALS:
        taken = kdb.Region([box for pin in pins for pin_layer, box in pin.shapes if pin_layer == layer])
        obstructions += [(layer, box) for box in _rectangles(block.metal[layer] - taken)]

    # Keep the top metal off the sensitive rings and buses
    keepout = KEEPOUT.get(block.cell, {})
    for encloses, outer in block.rings:
        if any(role in encloses for role in keepout.get("rings", ())):
            obstructions.append((KEEPOUT_LAYER, outer))
    for name in keepout.get("pins", ()):
        obstructions += [(KEEPOUT_LAYER, box) for pin in pins if pin.name == name for _, box in pin.shapes]
    return pins, obstructions


def _um(value):
    return f"{value * tech.DBU:.3f}"


def _rect(box):
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def write_lef(block, out, sources):
    pins, obstructions = abstract(block)
    corner = block.box.p1
    lines = [
        f"# Generated by onetile.views.lef from {' and '.join(sources)}. Edits are lost on the next make lef.",
        f"VERSION {VERSION} ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {round(1 / tech.DBU)} ;",
        "END UNITS",
        "",
        f"MACRO {block.cell}",
        "  CLASS BLOCK ;",
        # Keep the shapes in the GDS frame, and let ORIGIN move the lower left corner to 0 0
        f"  FOREIGN {block.cell} 0.000 0.000 ;",
        f"  ORIGIN {_um(-corner.x)} {_um(-corner.y)} ;",
        f"  SIZE {_um(block.box.width())} BY {_um(block.box.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    for pin in pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;", "    PORT"]
        layer = None
        for pin_layer, box in pin.shapes:
            if pin_layer != layer:
                lines.append(f"      LAYER {pin_layer} ;")
                layer = pin_layer
            lines.append(f"        {_rect(box)}")
        lines += ["    END", f"  END {pin.name}"]
    lines.append("  OBS")
    layer = None
    for obstruction_layer, box in obstructions:
        if obstruction_layer != layer:
            lines.append(f"    LAYER {obstruction_layer} ;")
            layer = obstruction_layer
        lines.append(f"      {_rect(box)}")
    lines += ["  END", f"END {block.cell}", "", "END LIBRARY", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return pins, obstructions


class _Tokens:
    """Words of a LEF file with their line numbers, comments dropped."""

    def __init__(self, text, path):
        self.path = path
        self.words = []
        for number, line in enumerate(text.splitlines(), 1):
            line = line.split("#", 1)[0].replace(";", " ; ")
            self.words += [(word, number) for word in line.split()]
        self.position = 0

    def fail(self, message):
        if self.position < len(self.words):
            where = f"line {self.words[self.position][1]}"
        else:
            where = "end of file"
        raise LefError(f"{self.path}: {where}: {message}")

    def next(self, inside):
        if self.position >= len(self.words):
            self.fail(f"the file ends inside {inside}, so it is truncated or an END is missing")
        word = self.words[self.position][0]
        self.position += 1
        return word

    def peek(self):
        return self.words[self.position][0] if self.position < len(self.words) else None

    def statement(self, inside):
        """Words up to the next semicolon."""
        words = []
        while True:
            word = self.next(inside)
            if word == ";":
                return words
            words.append(word)

    def numbers(self, inside, count):
        words = self.statement(inside)
        try:
            values = [float(word) for word in words]
        except ValueError:
            self.position -= 1
            self.fail(f"expected {count} numbers in {inside}, got {' '.join(words)}")
        if len(values) != count:
            self.position -= 1
            self.fail(f"expected {count} numbers in {inside}, got {len(values)}")
        return values


def _geometry(tokens, inside):
    """LAYER and RECT statements up to END, as (layer, (x1, y1, x2, y2)) in um."""
    shapes = []
    layer = None
    while True:
        word = tokens.next(inside)
        if word == "END":
            return shapes
        if word == "LAYER":
            words = tokens.statement(inside)
            if not words:
                tokens.fail(f"LAYER without a name in {inside}")
            layer = words[0]
        elif word == "RECT":
            if layer is None:
                tokens.fail(f"RECT before any LAYER in {inside}")
            if tokens.peek() == "MASK":
                tokens.position += 2
            x1, y1, x2, y2 = tokens.numbers(inside, 4)
            shapes.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))
        else:
            tokens.position -= 1
            tokens.fail(f"unexpected {word} in {inside}")


def _pin(tokens, name):
    pin = Pin(name)
    inside = f"PIN {name}"
    while True:
        word = tokens.next(inside)
        if word == "END":
            closing = tokens.next(inside)
            if closing != name:
                tokens.position -= 1
                tokens.fail(f"{inside} closes with END {closing}")
            return pin
        if word == "PORT":
            pin.shapes += _geometry(tokens, f"a PORT of {inside}")
        elif word in ("DIRECTION", "USE"):
            words = tokens.statement(inside)
            setattr(pin, word.lower(), " ".join(words))
        elif word in PIN_STATEMENTS:
            tokens.statement(inside)
        else:
            tokens.position -= 1
            tokens.fail(f"unexpected {word} in {inside}, whose END may be missing")


def _macro(tokens, lef):
    inside = f"MACRO {lef.macro}"
    while True:
        word = tokens.next(inside)
        if word == "END":
            closing = tokens.next(inside)
            if closing != lef.macro:
                tokens.position -= 1
                tokens.fail(f"{inside} closes with END {closing}")
            return
        if word == "PIN":
            lef.pins.append(_pin(tokens, tokens.next(inside)))
        elif word == "OBS":
            lef.obstructions += _geometry(tokens, f"the OBS of {inside}")
        elif word == "SIZE":
            words = tokens.statement(inside)
            try:
                if len(words) != 3 or words[1] != "BY":
                    raise ValueError
                lef.size = (float(words[0]), float(words[2]))
            except ValueError:
                tokens.position -= 1
                tokens.fail(f"SIZE of {inside} reads {' '.join(words)}, not W BY H")
        elif word == "ORIGIN":
            lef.origin = tuple(tokens.numbers(inside, 2))
        elif word == "FOREIGN":
            words = tokens.statement(inside)
            try:
                lef.foreign = (words[0], float(words[1]) if len(words) > 1 else 0.0,
                               float(words[2]) if len(words) > 2 else 0.0)
            except (IndexError, ValueError):
                tokens.position -= 1
                tokens.fail(f"FOREIGN of {inside} reads {' '.join(words)}")
        elif word == "CLASS":
            lef.macro_class = " ".join(tokens.statement(inside))
        elif word in MACRO_STATEMENTS:
            tokens.statement(inside)
        else:
            tokens.position -= 1
            tokens.fail(f"unexpected {word} in {inside}, or the END of a PIN or OBS is missing")


def read_lef(path):
    """The one MACRO of a LEF file; a missing, truncated or garbled file raises LefError."""
    tokens = _Tokens(_text(path, "LEF file"), path)
    lef = None
    while True:
        word = tokens.next("the library, before END LIBRARY")
        if word == "END":
            if tokens.next("the library") == "LIBRARY":
                break
            tokens.position -= 1
            tokens.fail("END outside any MACRO")
        elif word == "MACRO":
            if lef is not None:
                tokens.fail("a second MACRO; one abstract a file is read")
            lef = Lef(macro=tokens.next("a MACRO"))
            _macro(tokens, lef)
        elif word == "UNITS":
            while not (word == "END" and tokens.peek() == "UNITS"):
                word = tokens.next("UNITS")
            tokens.position += 1
        elif word in LIBRARY_STATEMENTS:
            tokens.statement(f"the {word} statement")
        else:
            tokens.position -= 1
            tokens.fail(f"unexpected {word} outside any MACRO")
    if lef is None:
        raise LefError(f"{path}: no MACRO")
    if lef.size is None:
        raise LefError(f"{path}: MACRO {lef.macro} has no SIZE")
    return lef


def check_lef(lef, gds, manifest):
    """Problems of a LEF abstract against its GDS and manifest; an empty list is a pass."""
    try:
        abstract_read = read_lef(lef)
        block = Block(gds, manifest)
    except LefError as error:
        return [str(error)]
    problems = []

    # Check the macro frame
    if abstract_read.macro != block.cell:
        problems.append(f"MACRO {abstract_read.macro} is not cell {block.cell}")
    if abstract_read.macro_class.split()[:1] != ["BLOCK"]:
        problems.append(f"CLASS is {abstract_read.macro_class or 'missing'}, not BLOCK")
    size = tuple(tech.nm(value) for value in abstract_read.size)
    if size != (block.box.width(), block.box.height()):
        problems.append(f"SIZE {_um(size[0])} BY {_um(size[1])} is not the cell's "
                        f"{_um(block.box.width())} BY {_um(block.box.height())}")
    origin = kdb.Point(*(tech.nm(value) for value in abstract_read.origin))
    if origin != kdb.Point(-block.box.left, -block.box.bottom):
        problems.append(f"ORIGIN {_um(origin.x)} {_um(origin.y)} does not move the lower left corner "
                        f"{_um(block.box.left)} {_um(block.box.bottom)} to 0 0")
    if abstract_read.foreign is None:
        problems.append("no FOREIGN")
    elif any(tech.nm(value) != 0 for value in abstract_read.foreign[1:3]):
        problems.append(f"FOREIGN offset {' '.join(str(value) for value in abstract_read.foreign[1:3])} "
                        f"is not 0 0, the GDS frame of the shapes")
    frame = kdb.Box(0, 0, *size)

    # Count the pins
    counts = Counter(pin.name for pin in abstract_read.pins)
    problems += [f"PIN {name} is missing" for name in block.ports if counts[name] == 0]
    problems += [f"PIN {name} is listed {counts[name]} times" for name in block.ports if counts[name] > 1]
    problems += [f"PIN {name} is not a port of {block.cell}" for name in counts if name not in block.ports]

    # Judge each pin against its label
    table = PORTS.get(block.cell, {})
    for pin in abstract_read.pins:
        if pin.name not in block.ports:
            continue
        expected = table.get(pin.name)
        if expected and (pin.direction, pin.use) != expected:
            problems.append(f"PIN {pin.name} is DIRECTION {pin.direction or '-'} USE {pin.use or '-'}, "
                            f"not {expected[0]} {expected[1]}")
        try:
            layer, point = block.label(pin.name)
        except LefError as error:
            problems.append(str(error))
            continue
        polygon = block.labelled(layer, point)
        metal = kdb.Region() if polygon is None else kdb.Region(polygon)
        if not pin.shapes:
            problems.append(f"PIN {pin.name} has no shapes")
            continue
        covered = False
        for shape_layer, values in pin.shapes:
            box = _box(values)
            where = f"PIN {pin.name} RECT {' '.join(f'{value:.3f}' for value in values)}"
            if shape_layer != layer:
                problems.append(f"{where} is on {shape_layer}, but the label is on {layer}")
                continue
            if not box.moved(origin.x, origin.y).inside(frame):
                problems.append(f"{where} lies outside SIZE")
            if not (kdb.Region(box) - metal).is_empty():
                problems.append(f"{where} leaves the {layer} under its label")
            covered = covered or box.contains(point)
        if not covered:
            problems.append(f"PIN {pin.name} does not cover its label at "
                            f"{_um(point.x)} {_um(point.y)} on {layer}")

    # Check the keep-out over the sensitive nodes
    keepout = kdb.Region([_box(values) for layer, values in abstract_read.obstructions if layer == KEEPOUT_LAYER])
    rules = KEEPOUT.get(block.cell, {})
    for encloses, outer in block.rings:
        if any(role in encloses for role in rules.get("rings", ())):
            if not (kdb.Region(outer) - keepout).is_empty():
                problems.append(f"{KEEPOUT_LAYER} OBS does not cover the ring round {', '.join(encloses)}")
    for name in rules.get("pins", ()):
        if name not in block.pins:
            problems.append(f"the manifest has no pin box of {name} to keep {KEEPOUT_LAYER} off")
        elif not (kdb.Region(block.pins[name][1]) - keepout).is_empty():
            problems.append(f"{KEEPOUT_LAYER} OBS does not cover {name}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the LEF abstract of a block from its GDS and manifest")
    parser.add_argument("gds")
    parser.add_argument("manifest")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        block = Block(args.gds, args.manifest)
        pins, obstructions = write_lef(block, args.out, [Path(args.gds).name, Path(args.manifest).name])
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    counts = Counter(layer for layer, _ in obstructions)
    print(f"{block.cell}: SIZE {_um(block.box.width())} BY {_um(block.box.height())}, {len(pins)} pins")
    print("OBS rectangles: " + ", ".join(f"{counts[layer]} on {layer}" for layer in (*METALS, KEEPOUT_LAYER)))

    # Read the abstract back, and remove a failed one so that make writes it again
    problems = check_lef(args.out, args.gds, args.manifest)
    for problem in problems:
        print(f"lef {block.cell}: {problem}", file=sys.stderr)
    if problems:
        print(f"lef {block.cell}: {len(problems)} problems in {args.out}, FAIL", file=sys.stderr)
        Path(args.out).unlink()
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
