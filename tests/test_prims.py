# Primitive test cells

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from onetile import tech
from onetile.blocks import prims
from onetile.checks import sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def build(name):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    drawn = prims.CELLS[name](layout)
    return layout, drawn


@pytest.mark.parametrize("name", sorted(prims.CELLS))
def test_ports_labelled_in_top_cell(name):
    layout, drawn = build(name)
    top = drawn.cell
    assert top.name == name
    assert list(drawn.pins) == prims.PORTS[name]
    for pin in drawn.pins.values():
        print(f"{name}: {pin.name} on {pin.layer}")
        drawn_metal = kdb.Region(top.begin_shapes_rec(tech.layer(layout, pin.layer))).merged()
        assert (kdb.Region(pin.box) - drawn_metal).is_empty()
        texts = top.shapes(tech.layer(layout, pin.layer, tech.LABEL_PURPOSE))
        assert [shape.text.string for shape in texts.each()].count(pin.name) == 1
        assert pin.box.contains(next(s.text for s in texts.each() if s.text.string == pin.name).trans.disp)
        boxes = [shape.box for shape in top.shapes(tech.layer(layout, pin.layer, tech.PIN_PURPOSE)).each()]
        assert pin.box in boxes


@pytest.mark.parametrize("name, tap", [("prim_nmos", "p"), ("prim_pmos", "n"), ("prim_mirror", "p"), ("prim_pair", "p")])
def test_devices_inside_their_ring(name, tap):
    layout, drawn = build(name)
    top = drawn.cell
    taps = kdb.Region(top.begin_shapes_rec(tech.layer(layout, "tap"))).merged()
    assert taps.count() == 1
    ring = next(taps.each())
    assert ring.holes() == 1
    hole = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
    diff = kdb.Region(top.begin_shapes_rec(tech.layer(layout, "diff")))
    assert (diff - hole).is_empty()
    assert drawn.rings[0]["tap"] == tap


def test_pmos_in_nwell():
    layout, drawn = build("prim_pmos")
    top = drawn.cell
    nwell = kdb.Region(top.begin_shapes_rec(tech.layer(layout, "nwell"))).merged()
    for name in ("diff", "tap"):
        assert (kdb.Region(top.begin_shapes_rec(tech.layer(layout, name))) - nwell).is_empty()


def _ring_holes(layout, top):
    """The hole of each closed tap annulus, innermost first."""
    taps = kdb.Region(top.begin_shapes_rec(tech.layer(layout, "tap"))).merged()
    rings = [polygon for polygon in taps.each() if polygon.holes() == 1]
    holes = [kdb.Region(kdb.Polygon(list(ring.each_point_hole(0)))) for ring in rings]
    return sorted(holes, key=lambda hole: hole.area())


@pytest.mark.parametrize("name, rings", [("prim_ring", 1), ("prim_ring_dnw", 2)])
def test_ring_cell_nfet_inside_its_ring(name, rings):
    layout, drawn = build(name)
    top = drawn.cell
    holes = _ring_holes(layout, top)
    assert len(holes) == rings
    diff = kdb.Region(top.begin_shapes_rec(tech.layer(layout, "diff")))
    poly = kdb.Region(top.begin_shapes_rec(tech.layer(layout, "poly")))
    gates = (diff & poly).merged()
    print(f"{name}: {gates.count()} gate, {len(holes)} rings")
    assert gates.count() == 1
    for hole in holes:
        assert (diff - hole).is_empty()
    assert [device["role"] for device in drawn.devices] == ["switch"]
    assert all(ring["encloses"] == ["switch"] for ring in drawn.rings)


def test_ring_is_closed_and_contacted():
    layout, drawn = build("prim_ring")
    top = drawn.cell
    taps = kdb.Region(top.begin_shapes_rec(tech.layer(layout, "tap"))).merged()
    assert taps.count() == 1 and next(taps.each()).holes() == 1
    met1 = kdb.Region(top.begin_shapes_rec(tech.layer(layout, "met1"))).merged()
    assert (taps - met1).is_empty()
    contacts = kdb.Region(top.begin_shapes_rec(tech.layer(layout, "licon"))) & taps
    print(f"{contacts.count()} tap contacts")
    assert contacts.count() >= 4
    assert drawn.rings[0]["net"] == "VSS"


def test_ring_dnw_body_is_isolated():
    layout, drawn = build("prim_ring_dnw")
    top = drawn.cell
    assert [ring["net"] for ring in drawn.rings] == ["B", "VNW"]
    taps = kdb.Region(top.begin_shapes_rec(tech.layer(layout, "tap"))).merged()
    dnwell = kdb.Region(top.begin_shapes_rec(tech.layer(layout, "dnwell")))
    assert taps.count() == 3 and dnwell.count() == 1
    body = taps.interacting(kdb.Region(drawn.pins["B"].box))
    substrate = taps.interacting(kdb.Region(drawn.pins["VSS"].box))
    assert body.count() == 1 and substrate.count() == 1
    assert (body - dnwell).is_empty()
    assert (substrate & dnwell).is_empty()


def test_ring_dnw_body_is_its_own_net_in_the_schematic(netlist):
    text = netlist("prim_ring_dnw")
    ports, elements = sizes.parse_subckt(text, "prim_ring_dnw")
    assert ports == prims.PORTS["prim_ring_dnw"]
    assert len(elements) == 1
    drain, gate, source, body = elements[0].nets[:4]
    print(f"nfet body on {body}")
    assert (drain, gate, source, body) == ("D", "G", "S", "B")
    assert body != "VSS"


@pytest.mark.parametrize("cell, count", [("prim_nmos", 1), ("prim_ring", 1), ("prim_ring_dnw", 1), ("prim_mirror", 5),
                                         ("prim_array", 17)])
def test_prim_schematic_sizes(cell, count, netlist):
    design = json.loads((ROOT / "design" / "sizes.json").read_text())
    text = netlist(cell)

    ports, elements = sizes.parse_subckt(text, cell)
    print(f"found {len(elements)} devices")
    assert ports == prims.PORTS[cell]
    assert len(elements) == count

    mismatches = sizes.compare(text, design, cell)
    print("\n".join(mismatches))
    assert mismatches == []


def test_mirror_case_accepted():
    table = json.loads((CASES / "sizes_prims.json").read_text())
    text = (CASES / "sizes_prim_mirror_good.spice").read_text()
    assert sizes.compare(text, table, "prim_mirror") == []


@pytest.mark.parametrize("name, expected", [
    ("no_dummy", "2 devices with gate IREF (source), expected 3: XM1, XM2"),
    ("short_cascode", "XM4 (cascode): L=0.5, sizes.json has 1"),
])
def test_mirror_case_reported(name, expected):
    table = json.loads((CASES / "sizes_prims.json").read_text())
    text = (CASES / f"sizes_prim_mirror_{name}.spice").read_text()
    mismatches = sizes.compare(text, table, "prim_mirror")
    print("\n".join(mismatches))
    assert mismatches == [expected]


@pytest.mark.parametrize("width, expected", [
    ("59.4", []),
    ("58.3", ["XM17 (source): W/nf=1.325, sizes.json has 1.35"]),
])
def test_array_dummies_per_finger(width, expected):
    table = json.loads((CASES / "sizes_prims.json").read_text())
    text = (CASES / "sizes_prim_array.spice").read_text().replace("W=59.4", f"W={width}")
    mismatches = sizes.compare(text, table, "prim_array")
    print("\n".join(mismatches))
    assert mismatches == expected
