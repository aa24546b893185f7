# Common-centroid check from the drawn GDS

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from onetile import tech

LIMIT_NM = 5.0

# Conductors from diffusion to met3, and the cuts that join them
CONDUCTORS = ["sd", "tap", "poly", "li1", "met1", "met2", "met3"]
CUTS = [("licon", ["sd", "tap", "poly", "li1"]), ("mcon", ["li1", "met1"]), ("via", ["met1", "met2"]),
        ("via2", ["met2", "met3"])]
LABELLED = ["li1", "met1", "met2", "met3"]


class CheckError(Exception):
    pass


@dataclass
class Segment:
    x: float
    y: float
    gate: str
    left: str
    right: str

    def drain(self, source):
        """The side that is not on the source net, or None for a dummy."""
        nets = {self.left, self.right} - {source}
        if not nets:
            return None
        if len(nets) > 1:
            raise CheckError(f"segment at ({self.x:.3f}, {self.y:.3f}) um has neither side on {source}:"
                             f" {self.left}, {self.right}")
        return nets.pop()


def read_segments(gds, cell_name):
    """Every channel of the cell with its centre in nm and the nets of its gate and both sides."""
    if not Path(gds).is_file():
        raise CheckError(f"no GDS file {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"cannot read {gds}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{gds} has no cell {cell_name}")

    # Flatten the cell, so that the labels of its subcells name nets as well
    layout.flatten(cell.cell_index(), -1, False)

    # Connect the layers and name the nets from the labels
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_polygon_layer(tech.layer(layout, name), name)
              for name in ["diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]}
    layers["sd"] = layers["diff"] - layers["poly"]
    l2n.register(layers["sd"], "sd")
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for cut, joined in CUTS:
        l2n.connect(layers[cut])
        for name in joined:
            l2n.connect(layers[cut], layers[name])
    for name in LABELLED:
        text = l2n.make_text_layer(tech.layer(layout, name, tech.LABEL_PURPOSE), f"{name}_label")
        l2n.connect(layers[name], text)
    l2n.extract_netlist()

    # Probe each channel's gate and the diffusion just beside it
    flat = kdb.Region(cell.begin_shapes_rec(tech.layer(layout, "poly"))) & \
        kdb.Region(cell.begin_shapes_rec(tech.layer(layout, "diff")))
    step = tech.nm(0.02)
    segments = []
    for polygon in flat.merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise CheckError(f"channel at {box} is not a rectangle")
        y = box.center().y
        nets = []
        for layer_name, x in (("poly", box.center().x), ("sd", box.left - step), ("sd", box.right + step)):
            net = l2n.probe_net(layers[layer_name], kdb.Point(x, y))
            nets.append(_name(net))
        segments.append(Segment(box.left + box.width() / 2, box.bottom + box.height() / 2, *nets))
    if not segments:
        raise CheckError(f"{cell_name} has no channel")
    return segments


def _name(net):
    if net is None:
        return "?"
    return net.expanded_name()


def centroids(segments, units, source, gate=None):
    """Each unit's segment count and centroid, and the centre of all unit segments, in nm.

    With `gate`, only channels whose gate is on it or on `source` belong
    to the array, so the other devices of a block are left out.
    """
    found = {unit: [] for unit in units}
    dummies = []
    for segment in segments:
        if gate is not None and segment.gate not in (gate, source):
            continue
        drain = segment.drain(source)
        if drain is None:
            dummies.append(segment)
        elif drain in found:
            found[drain].append(segment)
    every = [s for unit in units for s in found[unit]]
    if not every:
        raise CheckError(f"no segment drains to any of {', '.join(units)}")
    centre = (sum(s.x for s in every) / len(every), sum(s.y for s in every) / len(every))
    result = {}
    for unit, members in found.items():
        if members:
            x = sum(s.x for s in members) / len(members)
            y = sum(s.y for s in members) / len(members)
            result[unit] = (len(members), x, y)
        else:
            result[unit] = (0, None, None)
    return result, centre, dummies


def judge(result, centre, segments_each, limit=LIMIT_NM):
    """Lines to print, the worst offset in nm, and the failures."""
    lines, failures, worst = [], [], 0.0
    for unit, (count, x, y) in result.items():
        if count != segments_each:
            failures.append(f"{unit}: {count} segments, expected {segments_each}")
            lines.append(f"{unit:>6}  {count:2d} segments  FAIL")
            continue
        offset = ((x - centre[0]) ** 2 + (y - centre[1]) ** 2) ** 0.5 * tech.DBU * 1000
        worst = max(worst, offset)
        verdict = "ok" if offset <= limit else "FAIL"
        if offset > limit:
            failures.append(f"{unit}: centroid {offset:.1f} nm off centre")
        lines.append(f"{unit:>6}  {count:2d} segments  centroid ({x * tech.DBU:.4f}, {y * tech.DBU:.4f}) um"
                     f"  {offset:6.1f} nm off centre  {verdict}")
    return lines, worst, failures


def check(gds, manifest_path, limit=LIMIT_NM):
    try:
        manifest = json.loads(Path(manifest_path).read_text())
    except FileNotFoundError:
        raise CheckError(f"no manifest {manifest_path}") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"{manifest_path} is not JSON: {error}") from None
    try:
        array = manifest["array"]
        cell = manifest["cell"]
        units = list(array["units"])
        segments_each = int(array["segments"])
        source = array["source"]
        dummies_expected = int(array["dummies"])
        gate = array.get("gate")
    except (KeyError, TypeError, ValueError) as error:
        raise CheckError(f"{manifest_path} lacks the array record ({error})") from None

    segments = read_segments(gds, cell)
    result, centre, dummies = centroids(segments, units, source, gate)
    lines, worst, failures = judge(result, centre, segments_each, limit)
    tied = [s for s in dummies if s.gate == source]
    if len(dummies) != dummies_expected or len(tied) != len(dummies):
        failures.append(f"{len(dummies)} dummy segments ({len(tied)} with the gate on {source}),"
                        f" expected {dummies_expected}")
    lines.append(f"dummies  {len(dummies)} segments, {len(tied)} with gate, source and drain on {source}")
    lines.append(f"centre  ({centre[0] * tech.DBU:.4f}, {centre[1] * tech.DBU:.4f}) um,"
                 f" worst unit {worst:.1f} nm off, limit {limit:g} nm")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="check that every unit of an array has its centroid at the centre")
    parser.add_argument("gds")
    parser.add_argument("manifest")
    parser.add_argument("--limit-nm", type=float, default=LIMIT_NM)
    args = parser.parse_args(argv)
    print(f"centroid check of {args.gds}")
    try:
        lines, failures = check(args.gds, args.manifest, args.limit_nm)
    except CheckError as error:
        print(f"centroid check: {error}")
        print("CENTROID FAIL")
        return 1
    for line in lines:
        print(line)
    for failure in failures:
        print(f"fail: {failure}")
    print("CENTROID FAIL" if failures else "CENTROID PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
