# MOS and guard ring primitives

import klayout.db as kdb
import pytest

from onetile import tech
from onetile.primitives import guard_ring, mos, opening
from onetile.tech import LayoutError

from layouts import new_layout, region

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def gates(layout, cell):
    return region(layout, cell, "poly") & region(layout, cell, "diff")


def poly_contacts(layout, cell):
    return region(layout, cell, "licon").interacting(region(layout, cell, "poly")) - region(layout, cell, "diff")


@pytest.mark.parametrize("device", [NFET, PFET])
@pytest.mark.parametrize("gate", ["top", "bottom"])
def test_mos_layers_and_pins(device, gate):
    print(f"drawing {device} with gate contacts at the {gate}")
    layout = new_layout()
    drawn = mos(layout, device, 1.5, 1.0, 3, gate)
    cell = drawn.cell

    assert set(drawn.pins) == {"G", "S", "D"}
    for pin in drawn.pins.values():
        assert (kdb.Region(pin.box) - region(layout, cell, pin.layer)).is_empty()

    gate_region = gates(layout, cell)
    assert gate_region.count() == 3
    assert (gate_region - region(layout, cell, "hvi")).is_empty()

    contacts = poly_contacts(layout, cell)
    assert contacts.count() >= 1
    assert (contacts - region(layout, cell, "npc")).is_empty()

    if device == PFET:
        assert (region(layout, cell, "diff") - region(layout, cell, "nwell")).is_empty()
        assert (region(layout, cell, "diff") - region(layout, cell, "psdm")).is_empty()
        assert region(layout, cell, "hvntm").is_empty()
    else:
        assert region(layout, cell, "nwell").is_empty()
        assert (region(layout, cell, "diff") - region(layout, cell, "nsdm")).is_empty()
        assert (region(layout, cell, "diff") - region(layout, cell, "hvntm")).is_empty()

    on_grid = [v % tech.nm(tech.GRID) == 0 for p in region(layout, cell, "poly").each()
               for pt in p.each_point_hull() for v in (pt.x, pt.y)]
    assert all(on_grid)


def test_mos_gate_side():
    layout = new_layout()
    above = mos(layout, NFET, 1.0, 0.5, 2, "top")
    below = mos(layout, NFET, 1.0, 0.5, 2, "bottom")
    assert above.pins["G"].box.bottom > above.pins["D"].box.top
    assert below.pins["G"].box.top < below.pins["D"].box.bottom
    assert above.area == below.area


def test_mos_area_by_hand():
    # w 1 um, l 0.5 um, one finger, nfet, gate contacts on top
    # x: diffusion 0.285 + 0.5 + 0.285 = 1.07, tip implant 0.185 beyond it each side: 1.44
    # y: source bus bottom at -0.4, npc top at 1 + 0.19 + 0.17 + 0.1 = 1.46: 1.86
    layout = new_layout()
    drawn = mos(layout, NFET, 1.0, 0.5, 1, "top")
    assert drawn.area == pytest.approx(1.44 * 1.86, abs=1e-9)


def test_mos_grows_with_fingers():
    layout = new_layout()
    areas = [mos(layout, NFET, 2.0, 1.0, n).area for n in (1, 2, 4, 8)]
    print("areas by fingers:", areas)
    assert areas == sorted(areas) and len(set(areas)) == 4


@pytest.mark.parametrize("args, message", [
    ((NFET, 1.0, 0.495, 1), "under the minimum 0.5 um"),
    ((NFET, 0.415, 1.0, 1), "under the minimum 0.42 um"),
    ((NFET, 1.0, 1.0, 0), "fingers must be a whole number"),
    ((NFET, 1.0, 1.0, 2.0), "fingers must be a whole number"),
    ((NFET, 1.002, 1.0, 1), "off the 0.005 um grid"),
    ((NFET, 1.0, 0.503, 1), "off the 0.005 um grid"),
    ((NFET, "1", 1.0, 1), "must be a number"),
    (("nokit_nfet", 1.0, 1.0, 1), "unknown device 'nokit_nfet'"),
])
def test_mos_bad_parameters(args, message):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        mos(layout, *args)
    assert layout.cells() == 0


def test_mos_bad_gate_side():
    layout = new_layout()
    with pytest.raises(LayoutError, match="'top' or 'bottom'"):
        mos(layout, NFET, 1.0, 1.0, 1, "left")
    assert layout.cells() == 0


def test_mos_at_minimum():
    layout = new_layout()
    drawn = mos(layout, NFET, 0.42, 0.5, 1)
    assert gates(layout, drawn.cell).bbox().width() == 500
    assert gates(layout, drawn.cell).bbox().height() == 420


def ring_around_nfet(dnw=False):
    layout = new_layout()
    top = layout.create_cell("top")
    device = mos(layout, NFET, 1.0, 0.5, 2)
    top.insert(kdb.CellInstArray(device.cell.cell_index(), kdb.Trans()))
    inner = opening(layout, top, "p")
    ring = guard_ring(layout, inner, "p", dnw=dnw)
    top.insert(kdb.CellInstArray(ring.cell.cell_index(), kdb.Trans()))
    return layout, top, ring, inner


def test_ring_is_closed_annulus():
    layout, top, ring, inner = ring_around_nfet()
    tap = region(layout, ring.cell, "tap")
    assert tap.count() == 1
    polygon = next(tap.each())
    assert polygon.holes() == 1
    assert kdb.Region(inner).inside(tap).is_empty()
    assert (kdb.Region(inner) - kdb.Region(polygon.bbox())).is_empty()
    for name in ("li1", "met1"):
        assert (tap - region(layout, ring.cell, name)).is_empty()
    assert (tap - region(layout, ring.cell, "psdm")).is_empty()
    assert not (region(layout, top, "diff") & tap)


def test_ring_contacts_on_every_side():
    layout, top, ring, inner = ring_around_nfet()
    outer = inner.enlarged(410, 410)
    sides = {
        "bottom": kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": kdb.Box(inner.left, inner.top, inner.right, outer.top),
        "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    licon = region(layout, ring.cell, "licon")
    mcon = region(layout, ring.cell, "mcon")
    for side, box in sides.items():
        length = max(box.width(), box.height())
        counted = licon.inside(kdb.Region(box)).count()
        print(f"{side}: {counted} contacts over {length} nm")
        assert counted >= (length - 240 + 170) // 340
        assert mcon.inside(kdb.Region(box)).count() >= 1


def test_ring_with_deep_nwell():
    layout, top, ring, inner = ring_around_nfet(dnw=True)
    assert set(ring.pins) == {"tap", "well"}
    dnwell = region(layout, ring.cell, "dnwell")
    nwell = region(layout, ring.cell, "nwell")
    assert dnwell.count() == 1 and nwell.count() == 1
    assert next(nwell.each()).holes() == 1
    hole = kdb.Polygon(list(next(nwell.each()).each_point_hole(0))).bbox()
    deep = dnwell.bbox()
    assert deep.enlarged(400, 400) == nwell.bbox()
    assert hole.enlarged(1030, 1030) == deep
    taps = region(layout, ring.cell, "tap")
    assert taps.count() == 2
    assert (taps.interacting(nwell) - region(layout, ring.cell, "nsdm")).is_empty()
    assert (region(layout, top, "diff") - dnwell).is_empty()


def test_ring_area():
    layout = new_layout()
    ring = guard_ring(layout, kdb.DBox(0, 0, 4, 3))
    # tap 0.41 wide, hvi 0.18 beyond it: (4 + 2 * 0.59) x (3 + 2 * 0.59)
    assert ring.area == pytest.approx(5.18 * 4.18, abs=1e-9)


@pytest.mark.parametrize("kwargs, message", [
    ({"tap": "x"}, "tap must be 'p' or 'n'"),
    ({"tap": "n", "dnw": True}, "deep n-well option needs a p-tap"),
    ({"width": 0.25}, "at least 0.29 um"),
    ({"width": 0.412}, "on the grid"),
    ({"well": "none"}, "well must be 'fill' or 'ring'"),
])
def test_ring_bad_parameters(kwargs, message):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        guard_ring(layout, kdb.DBox(0, 0, 4, 3), **kwargs)
    assert layout.cells() == 0


def test_ring_bad_box():
    layout = new_layout()
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        guard_ring(layout, kdb.DBox(0, 0, 4.002, 3))
    with pytest.raises(LayoutError, match="positive size"):
        guard_ring(layout, kdb.DBox(0, 0, 0, 3))
    with pytest.raises(LayoutError, match="holds nothing"):
        opening(layout, layout.create_cell("empty"))
