# Matched differential pair

import klayout.db as kdb
import pytest

from onetile import tech
from onetile.primitives import pair
from onetile.primitives.pair import interleave
from onetile.tech import LayoutError

from layouts import mos_devices, new_layout, region

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# prim_pair: 4 fingers of 2 x 1.5 um a device, one dummy column at each end
SIZES = (NFET, 2.0, 1.5, 4)

# Drain columns are two fingers apart: 2 x (1.5 + 0.28) um
COLUMN_PITCH = 3.56


def by_gate(devices):
    groups = {}
    for device in devices:
        groups.setdefault(device["gate"], []).append(device)
    return groups


def test_interleave():
    assert interleave(4, "ABBA", 1) == ["B", "DA", "DB", "DB", "DA", "B"]
    assert interleave(4, "ABAB", 0) == ["DA", "DB", "DA", "DB"]
    assert interleave(8, "ABBA", 2) == ["B", "B"] + ["DA", "DB", "DB", "DA"] * 2 + ["B", "B"]


def test_pins_on_drawn_metal():
    layout = new_layout()
    drawn = pair(layout, *SIZES, name="pins")
    cell = drawn.cell
    assert list(drawn.pins) == ["DA", "DB", "GA", "GB", "S", "B"]
    for pin in drawn.pins.values():
        print(f"{pin.name} on {pin.layer}: {pin.record()['box']}")
        assert (kdb.Region(pin.box) - region(layout, cell, pin.layer)).is_empty()
        texts = [shape.text.string for shape in cell.shapes(tech.layer(layout, pin.layer, tech.LABEL_PURPOSE)).each()]
        assert texts.count(pin.name) == 1
    assert [ring["net"] for ring in drawn.rings] == ["B"]


@pytest.mark.parametrize("pattern, dummies", [("ABBA", 1), ("ABAB", 2), ("ABBA", 0)])
def test_devices_from_gds(pattern, dummies):
    layout = new_layout()
    drawn = pair(layout, *SIZES, pattern=pattern, dummies=dummies, name="devices")
    cell = drawn.cell

    # Count the gates as poly over diffusion
    gate_region = region(layout, cell, "poly") & region(layout, cell, "diff")
    print(f"{pattern}, {dummies} dummies: {gate_region.count()} gates")
    assert gate_region.count() == 2 * 4 + 4 * dummies
    for polygon in gate_region.each():
        assert polygon.bbox().height() == tech.nm(2.0) and polygon.bbox().width() == tech.nm(1.5)
    for name in ("hvi", "hvntm", "nsdm"):
        assert (gate_region - region(layout, cell, name)).is_empty(), name
    poly_contacts = region(layout, cell, "licon").interacting(region(layout, cell, "poly")) - region(layout, cell, "diff")
    assert (poly_contacts - region(layout, cell, "npc")).is_empty()

    # Group the extracted fingers by gate net
    groups = by_gate(mos_devices(layout, cell))
    expected = {"GA": 4, "GB": 4}
    if dummies:
        expected["B"] = 4 * dummies
    assert {gate: len(group) for gate, group in groups.items()} == expected
    for gate, fingers in groups.items():
        print(f"{gate}: {len(fingers)} fingers, w {sorted({finger['w'] for finger in fingers})} um")
        assert all(finger["w"] == pytest.approx(2.0) for finger in fingers)
    records = {record["role"]: record for record in drawn.devices}
    assert records["A"]["w"] == records["B"]["w"] == pytest.approx(8.0)
    assert records["A"]["nf"] == records["B"]["nf"] == 4


@pytest.mark.parametrize("pattern, offset", [("ABBA", 0.0), ("ABAB", COLUMN_PITCH)])
def test_centroids(pattern, offset):
    layout = new_layout()
    drawn = pair(layout, *SIZES, pattern=pattern, name="centroids")
    groups = by_gate(mos_devices(layout, drawn.cell))
    centre = {gate: sum(finger["x"] for finger in groups[gate]) / len(groups[gate]) for gate in ("GA", "GB")}
    print(f"{pattern}: A at {centre['GA']:.4f} um, B at {centre['GB']:.4f} um")
    assert centre["GB"] - centre["GA"] == pytest.approx(offset, abs=0.001)


def test_dummies_tied_to_body():
    layout = new_layout()
    drawn = pair(layout, *SIZES, dummies=2, name="dummies")
    devices = mos_devices(layout, drawn.cell)
    dummies = [finger for finger in devices if finger["gate"] == "B"]
    print(f"{len(dummies)} dummy fingers")
    assert len(dummies) == 8
    for finger in dummies:
        assert sorted((finger["source"], finger["drain"])) == ["B", "S"]

    # Check that four dummies lie beyond each end of the active fingers
    xs = sorted(finger["x"] for finger in dummies)
    active = [finger["x"] for finger in devices if finger["gate"] != "B"]
    assert xs[3] < min(active) and xs[4] > max(active)


def test_pfet_in_nwell():
    layout = new_layout()
    drawn = pair(layout, PFET, 2.0, 1.5, 4, name="pfet")
    cell = drawn.cell
    nwell = region(layout, cell, "nwell")
    for name in ("diff", "tap"):
        assert (region(layout, cell, name) - nwell).is_empty(), name
    assert (region(layout, cell, "diff") - region(layout, cell, "psdm")).is_empty()
    assert region(layout, cell, "hvntm").is_empty()
    assert drawn.rings[0]["tap"] == "n"


def test_area_by_hand():
    # x: 12 fingers of 1.5 um with 0.28 um between them and 0.285 um of
    # diffusion beyond the outer gates: 0.57 + 18 + 11 x 0.28 = 21.65 um.
    # The ring opening lies 0.37 um beyond the diffusion (hvdifftap.15b), the
    # tap is 0.41 um wide and hvi reaches 0.18 um beyond it: 0.96 um a side.
    # x: 21.65 + 2 x 0.96 = 23.57 um
    # y: the poly contacts lie 0.19 um off the 2 um diffusion (licon.14) and
    # are 0.17 um tall, so they reach 2.36 um up and -0.36 um down. The ring
    # clears them by 0.235 um (licon.9 + psd.5a), then 0.41 + 0.18 um.
    # y: 2 x (0.36 + 0.235 + 0.59) + 2 = 4.37 um
    layout = new_layout()
    drawn = pair(layout, *SIZES, name="area")
    print(f"area {drawn.area} um2, box {drawn.cell.dbbox()}")
    assert drawn.area == pytest.approx(23.57 * 4.37, abs=1e-6)


@pytest.mark.parametrize("args, kwargs, message", [
    (("nokit_nfet", 2.0, 1.5, 4), {}, "unknown device 'nokit_nfet'"),
    ((NFET, 2.0, 1.5, 3), {}, "fingers per device must be even"),
    ((NFET, 2.0, 1.5, 6), {}, "ABBA needs fingers per device in multiples of 4, got 6"),
    ((NFET, 2.0, 1.5, 0), {}, "fingers must be a whole number of 1 or more"),
    ((NFET, 2.0, 1.5, 4.0), {}, "fingers must be a whole number"),
    (SIZES, {"pattern": "AABB"}, "pattern must be one of ABBA, ABAB"),
    (SIZES, {"dummies": -1}, "dummies must be a whole number of 0 or more"),
    (SIZES, {"dummies": 1.5}, "dummies must be a whole number"),
    ((NFET, 0.4, 1.5, 4), {}, "under the minimum 0.42 um"),
    ((NFET, 1.1, 1.5, 4), {}, "the S, DA and DB buses need w of at least 1.120 um per finger"),
    ((NFET, 2.002, 1.5, 4), {}, "w = 2.002 um is off the 0.005 um grid"),
    ((NFET, 2.0, 1.502, 4), {}, "l = 1.502 um is off the 0.005 um grid"),
    ((NFET, 2.0, 0.4, 4), {}, "under the minimum 0.5 um"),
])
def test_bad_parameters(args, kwargs, message):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message) as error:
        pair(layout, *args, **kwargs)
    print(error.value)
    assert layout.cells() == 0


def test_least_width_is_drawn():
    layout = new_layout()
    drawn = pair(layout, NFET, 1.12, 0.5, 4)
    assert set(drawn.pins) == {"DA", "DB", "GA", "GB", "S", "B"}
