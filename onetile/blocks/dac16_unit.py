# DAC unit element

import json
from pathlib import Path

import klayout.db as kdb

from onetile import tech
from onetile.primitives import Drawn, guard_ring, mos, opening
from onetile.route import Pin, area_um2, label, rect, via1_at
from onetile.tech import rule

PORTS = ["OUTP", "OUTN", "SWP", "SWN", "VCAS", "VBN", "VSS"]
SIZES = Path(__file__).resolve().parents[2] / "design" / "sizes.json"


def load_sizes(path=SIZES):
    return json.loads(Path(path).read_text())["dac16_unit"]


def _per_finger(row):
    w = row["w"] / row["fingers"]
    if not tech.on_grid(w):
        raise tech.LayoutError(f"{row['device']}: w per finger {w} um is off the grid")
    return round(w, 3)


def _place(top, drawn, x, y, mirror=False):
    trans = kdb.Trans(kdb.Trans.M90, x, y) if mirror else kdb.Trans(x, y)
    top.insert(kdb.CellInstArray(drawn.cell.cell_index(), trans))
    pins = {key: pin.moved(trans) for key, pin in drawn.pins.items()}
    diff = [(p, box.transformed(trans)) for p, box in drawn.diff]
    return pins, diff


def dac16_unit(layout, sizes=None, name="dac16_unit"):
    """Current source, cascode and switch pair of one element in a p-tap ring."""
    sizes = sizes or load_sizes()
    src, cas, sw = sizes["source"], sizes["cascode"], sizes["switch"]
    top = layout.create_cell(name)

    m_src = mos(layout, src["device"], _per_finger(src), src["l"], src["fingers"], "top", name=f"{name}_source")
    m_cas = mos(layout, cas["device"], _per_finger(cas), cas["l"], cas["fingers"], "top", name=f"{name}_cascode")
    m_sw = mos(layout, sw["device"], _per_finger(sw), sw["l"], sw["fingers"], "top", name=f"{name}_switch")

    # bottom row: current source
    src_pins, diffs = _place(top, m_src, 0, 0)

    # top row: cascode, then the switch pair with sources facing each other
    strip = rule("via.1a") + 2 * rule("via.4a")
    row_y = src_pins["G"].box.top + 2 * rule("m1.2") + strip + tech.nm(0.2)
    src_drain = src_pins["D"].box
    cas_x = tech.snap_down(src_drain.left + tech.nm(0.3))
    cas_pins, d = _place(top, m_cas, cas_x, row_y)
    diffs += d
    cas_right = max(box.right for _, box in d)
    gap = tech.nm(1.0)
    swp_x = cas_right + gap
    sw_diff_width = m_sw.diff[0][1].width()
    swp_pins, d = _place(top, m_sw, swp_x + sw_diff_width, row_y, mirror=True)
    diffs += d
    swn_x = swp_x + sw_diff_width + tech.nm(0.6)
    swn_pins, d = _place(top, m_sw, swn_x, row_y)
    diffs += d

    # ncas: source drain bus up to the cascode source bus
    cas_s = cas_pins["S"].box
    x = cas_s.left + strip // 2
    land_y = cas_s.center().y
    rect(top, layout, "met2", x - strip // 2, src_drain.bottom, x + strip // 2, land_y + strip // 2)
    via1_at(top, layout, x, land_y)

    # nsw: cascode drain bus down and across to the joined switch sources
    cas_d = cas_pins["D"].box
    swp_s, swn_s = swp_pins["S"].box, swn_pins["S"].box
    rect(top, layout, "met1", swp_s.left, swp_s.bottom, swn_s.right, swp_s.top)
    joint_x = (swp_s.right + swn_s.left) // 2
    dx = cas_d.center().x
    rect(top, layout, "met2", dx - strip // 2, land_y - strip // 2, dx + strip // 2, cas_d.top)
    rect(top, layout, "met2", dx - strip // 2, land_y - strip // 2, joint_x + strip // 2, land_y + strip // 2)
    via1_at(top, layout, joint_x, land_y)

    # merged implant, tip implant and thick-oxide marker over the n devices
    n_boxes = kdb.Box()
    for _, box in diffs:
        n_boxes += box
    rect(top, layout, "nsdm", *_grown(n_boxes, rule("psd.5a")))
    rect(top, layout, "hvntm", *_grown(n_boxes, rule("hvntm.3")))

    # p-tap ring, tied to the current source's sources
    inner = opening(layout, top, "p")
    ring = guard_ring(layout, inner, "p", name=f"{name}_ring")
    top.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))
    src_s = src_pins["S"].box
    ring_bottom = ring.pins["tap"].box
    for cx in _strip_centres(layout, m_src, 0):
        rect(top, layout, "met1", cx - strip // 2, ring_bottom.bottom, cx + strip // 2, src_s.top)

    pins = {
        "OUTP": Pin("OUTP", "met2", swp_pins["D"].box),
        "OUTN": Pin("OUTN", "met2", swn_pins["D"].box),
        "SWP": Pin("SWP", "met1", swp_pins["G"].box),
        "SWN": Pin("SWN", "met1", swn_pins["G"].box),
        "VCAS": Pin("VCAS", "met1", cas_pins["G"].box),
        "VBN": Pin("VBN", "met1", src_pins["G"].box),
        "VSS": Pin("VSS", "met1", ring_bottom),
    }
    for pin in pins.values():
        label(top, layout, pin)

    devices = [dict(m_src.devices[0], role="source", gate="VBN"),
               dict(m_cas.devices[0], role="cascode", gate="VCAS"),
               dict(m_sw.devices[0], role="switch", gate="SWP"),
               dict(m_sw.devices[0], role="switch", gate="SWN")]
    rings = [dict(ring.rings[0], net="VSS", encloses=["source", "cascode", "switch"])]
    return Drawn(top, pins, area_um2(top), devices=devices, rings=rings, diff=diffs)


def _strip_centres(layout, drawn, parity):
    """x of the met1 source (parity 0) or drain (1) strips of a placed-at-origin mos."""
    region = kdb.Region(drawn.cell.begin_shapes_rec(tech.layer(layout, "licon")))
    diff = drawn.diff[0][1]
    boxes = [polygon.bbox() for polygon in region.each()]
    xs = sorted({box.center().x for box in boxes if box.bottom < diff.top and box.top > diff.bottom})
    return xs[parity::2]


def _grown(box, d):
    return box.left - d, box.bottom - d, box.right + d, box.top + d
