# Shared diffusion and cascoded mirror

import klayout.db as kdb
import pytest

from onetile import tech
from onetile.primitives import cascode_mirror, mos
from onetile.primitives.mirror import interleave
from onetile.tech import LayoutError

from layouts import mos_devices, new_layout, region

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
ABBA = ["VSS", "A", "B", "B", "A", "VSS"]

# DAC unit sizes: source 4 x 1.35 um by 10 um, cascode 2 x 1.5 um by 1 um
UNIT = (NFET, 1.35, 10.0, 4, 1.5, 1.0, 2)


def gates(layout, cell):
    return region(layout, cell, "poly") & region(layout, cell, "diff")


def shared_pair(drains=ABBA, w=1.35, l=1.0):
    layout = new_layout()
    drawn = mos(layout, NFET, w, l, 2 * len(drains), "top", drains=drains, source="VSS")
    return layout, drawn


def test_shared_diffusion_pins():
    print("drawing one diffusion with drains", ABBA)
    layout, drawn = shared_pair()
    cell = drawn.cell

    assert set(drawn.pins) == {"G", "VSS", "A", "B"}
    assert drawn.pins["A"].layer == drawn.pins["B"].layer == "met2"
    for pin in drawn.pins.values():
        assert (kdb.Region(pin.box) - region(layout, cell, pin.layer)).is_empty()
    assert region(layout, cell, "diff").count() == 1
    assert gates(layout, cell).count() == 12

    # Separate the buses in height, the inner net B nearer the gate bar
    a, b = drawn.pins["A"].box, drawn.pins["B"].box
    assert b.bottom - a.top >= tech.rule("m2.2")
    assert a.left < b.left and b.right < a.right
    assert region(layout, cell, "met2").count() == 2


def test_shared_diffusion_vias():
    layout, drawn = shared_pair()
    vias = region(layout, drawn.cell, "via")
    by_net = {net: [x for x, n in drawn.columns if n == net] for net in ("A", "B", "VSS")}
    print("columns:", by_net)
    assert len(by_net["A"]) == len(by_net["B"]) == 2
    assert len(by_net["VSS"]) == 7 + 2
    for net in ("A", "B"):
        on_bus = vias.interacting(kdb.Region(drawn.pins[net].box))
        assert sorted(v.bbox().center().x for v in on_bus.each()) == by_net[net]
    assert vias.count() == 4

    # Check that the dummy drains, and only they, join the source strap
    strap = drawn.pins["VSS"].box
    source_net = region(layout, drawn.cell, "met1").interacting(kdb.Region(strap))
    assert source_net.count() == 1
    for x, net in drawn.columns:
        touches = source_net.interacting(kdb.Region(kdb.Box(x - 1, 1, x + 1, 2))).count()
        assert touches == (1 if net == "VSS" else 0), (x, net)


def test_shared_diffusion_devices():
    layout, drawn = shared_pair()
    records = {record["drain"]: record for record in drawn.devices}
    assert records["A"]["nf"] == records["B"]["nf"] == records["VSS"]["nf"] == 4
    assert records["A"]["w"] == pytest.approx(5.4)
    assert records["VSS"]["dummy"] is True


def test_shared_diffusion_same_as_default():
    layout = new_layout()
    plain = mos(layout, NFET, 1.35, 1.0, 4, "top")
    shared = mos(layout, NFET, 1.35, 1.0, 4, "top", drains=["D", "D"])
    assert set(plain.pins) == set(shared.pins) == {"G", "S", "D"}
    for name in ("diff", "poly", "met1", "met2", "via", "licon"):
        difference = region(layout, plain.cell, name) ^ region(layout, shared.cell, name)
        assert difference.is_empty(), name


def test_shared_diffusion_least_width():
    # Two buses at 0.72 um per finger drew clean of via.5a in a signoff DRC run, and 5 nm less is refused
    print("two drain buses at 0.72 um and 0.715 um per finger")
    layout = new_layout()
    mos(layout, NFET, 0.72, 1.0, 4, "top", drains=["A", "B"], source="VSS")
    with pytest.raises(LayoutError, match="2 drain buses need w of at least 0.720 um"):
        mos(new_layout(), NFET, 0.715, 1.0, 4, "top", drains=["A", "B"], source="VSS")


@pytest.mark.parametrize("drains, fingers, w, message", [
    (ABBA, 10, 1.35, "6 drain columns serve 12 fingers"),
    (["VSS", "G", "VSS"], 6, 1.35, "other than 'G'"),
    (["VSS", "VSS"], 4, 1.35, "every drain column is on the source net"),
    (["A", "B", "C"], 6, 0.9, "3 drain buses need w of at least 1.120 um"),
    ([], 2, 1.35, "drains must be a list"),
])
def test_shared_diffusion_bad(drains, fingers, w, message):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        mos(layout, NFET, w, 1.0, fingers, drains=drains, source="VSS")
    assert layout.cells() == 0


def test_interleave_patterns():
    assert interleave(4, 1, 2) == ["VSS", "nref", "nout", "nout", "nref", "VSS"]
    for fingers, ratio, dummies in ((4, 2, 2), (4, 3, 0), (2, 2, 2), (8, 1, 4), (6, 2, 2)):
        pattern = interleave(fingers, ratio, dummies)
        print(fingers, ratio, dummies, pattern)
        assert pattern == pattern[::-1]
        assert pattern.count("nref") * 2 == fingers
        assert pattern.count("nout") * 2 == ratio * fingers
        assert pattern.count("VSS") == dummies


def test_mirror_pins_and_layers():
    layout = new_layout()
    drawn = cascode_mirror(layout, *UNIT)
    cell = drawn.cell

    assert set(drawn.pins) == {"IREF", "OUT", "VCAS", "VSS"}
    for pin in drawn.pins.values():
        assert (kdb.Region(pin.box) - region(layout, cell, pin.layer)).is_empty()
        texts = [shape.text.string for shape in cell.shapes(tech.layer(layout, pin.layer, tech.LABEL_PURPOSE)).each()]
        assert pin.name in texts
        pin_shapes = kdb.Region(cell.shapes(tech.layer(layout, pin.layer, tech.PIN_PURPOSE)))
        assert pin_shapes.interacting(kdb.Region(pin.box)).count() >= 1

    gate_region = gates(layout, cell)
    print(f"{gate_region.count()} gates")
    assert gate_region.count() == 12 + 2 + 2
    for name in ("hvi", "hvntm", "nsdm"):
        assert (gate_region - region(layout, cell, name)).is_empty(), name
    poly_contacts = region(layout, cell, "licon").interacting(region(layout, cell, "poly")) - region(layout, cell, "diff")
    assert (poly_contacts - region(layout, cell, "npc")).is_empty()

    tap = region(layout, cell, "tap")
    assert tap.count() == 1 and next(tap.each()).holes() == 1
    assert (region(layout, cell, "diff") - kdb.Region(next(tap.each()).bbox())).is_empty()
    assert [ring["net"] for ring in drawn.rings] == ["VSS"]
    assert {record["role"] for record in drawn.devices} == {"source", "cascode", "dummy"}


def test_mirror_area_by_hand():
    # Sources: 12 fingers at a pitch of 10 + 0.28 um, 0.285 um of diffusion
    # beyond the outer gates: 0.57 + 120 + 11 x 0.28 = 123.65 um wide.
    # The ring opening lies 0.37 um beyond the diffusion (hvdifftap.15b), the
    # tap is 0.41 um wide and hvi reaches 0.18 um beyond it: 0.96 um a side.
    # x: 123.65 + 2 x 0.96 = 125.57 um
    # Bottom: source strap at -0.40 um, met1 clearance 0.14 (m1.2), then
    # 0.41 + 0.18: -1.13 um.
    # Top: gate bar met1 top at 1.35 + 0.405 = 1.755 um, cascode row 0.74 um
    # above it at 2.495 um, cascode poly contact top at 1.5 + 0.36 above that,
    # its clearance 0.235 (licon.9 + psd.5a), then 0.41 + 0.18: 5.18 um.
    # y: 5.18 + 1.13 = 6.31 um
    layout = new_layout()
    drawn = cascode_mirror(layout, *UNIT)
    print(f"area {drawn.area} um2, box {drawn.cell.dbbox()}")
    assert drawn.area == pytest.approx(125.57 * 6.31, abs=1e-6)


def extracted_devices(gds, name):
    """Flat MOS fingers of a GDS as ([source, gate, drain], position) pairs."""
    layout = kdb.Layout()
    layout.read(str(gds))
    return [([d["source"], d["gate"], d["drain"]], kdb.DPoint(d["x"], d["y"]))
            for d in mos_devices(layout, layout.cell(name))]


def test_mirror_centroids_from_gds(tmp_path):
    layout = new_layout()
    cascode_mirror(layout, *UNIT, name="mirror")
    gds = tmp_path / "mirror.gds"
    layout.write(str(gds))
    devices = extracted_devices(gds, "mirror")

    # Find each source's drain net through its cascode
    cascodes = [nets for nets, _ in devices if nets[1] == "VCAS"]
    reference = {n for nets in cascodes if "IREF" in (nets[0], nets[2]) for n in (nets[0], nets[2])} - {"IREF"}
    output = {n for nets in cascodes if "OUT" in (nets[0], nets[2]) for n in (nets[0], nets[2])} - {"OUT"}
    assert len(reference) == len(output) == 1 and reference != output

    centroids = {}
    for side, drain in (("reference", reference.pop()), ("output", output.pop())):
        fingers = [at for nets, at in devices if nets[1] == "IREF" and drain in (nets[0], nets[2])]
        x = sum(at.x for at in fingers) / len(fingers)
        y = sum(at.y for at in fingers) / len(fingers)
        print(f"{side}: {len(fingers)} fingers, centroid ({x:.4f}, {y:.4f}) um")
        assert len(fingers) == 4
        centroids[side] = (x, y)
    assert centroids["reference"] == pytest.approx(centroids["output"], abs=0.001)

    dummies = [nets for nets, _ in devices if nets[1] == "IREF" and nets[0] == nets[2] == "VSS"]
    assert len(dummies) == 4


def test_mirror_ratio_two_centroids(tmp_path):
    layout = new_layout()
    drawn = cascode_mirror(layout, NFET, 1.35, 2.5, 4, 1.5, 1.0, 1, ratio=2, name="mirror2")
    gds = tmp_path / "mirror2.gds"
    layout.write(str(gds))
    devices = extracted_devices(gds, "mirror2")
    sources = [(nets, at) for nets, at in devices if nets[1] == "IREF" and nets[0] != nets[2]]
    by_drain = {}
    for nets, at in sources:
        inner = nets[0] if nets[2] == "VSS" else nets[2]
        by_drain.setdefault(inner, []).append(at.x)
    counts = sorted(len(xs) for xs in by_drain.values())
    print("fingers by drain net:", counts)
    assert counts == [4, 8]
    centres = [sum(xs) / len(xs) for xs in by_drain.values()]
    assert centres[0] == pytest.approx(centres[1], abs=0.001)
    assert [record["nf"] for record in drawn.devices if record["role"] == "cascode"] == [1, 2]


@pytest.mark.parametrize("args, kwargs, message", [
    ((NFET, 1.35, 10.0, 3, 1.5, 1.0, 2), {}, "unit fingers must be even"),
    ((NFET, 1.35, 10.0, 2, 1.5, 1.0, 2), {}, "cannot be placed symmetrically"),
    (UNIT, {"ratio": 0}, "ratio must be a whole number of 1 or more"),
    (UNIT, {"ratio": 1.5}, "ratio must be a whole number"),
    (UNIT, {"dummies": 1}, "dummies at each end must be even"),
    (UNIT, {"dummies": -2}, "dummies must be a whole number of 0 or more"),
    ((NFET, 1.35, 10.0, 4, 1.5, 1.0, 0), {}, "cascode_fingers must be a whole number"),
    ((NFET, 0.5, 10.0, 4, 1.5, 1.0, 2), {}, "2 drain buses need w of at least 0.720 um"),
    ((NFET, 1.35, 10.0, 4, 1.5, 0.45, 2), {}, "under the minimum 0.5 um"),
    ((NFET, 1.352, 10.0, 4, 1.5, 1.0, 2), {}, "off the 0.005 um grid"),
    ((PFET, 1.35, 10.0, 4, 1.5, 1.0, 2), {}, "needs an nfet"),
    (("nokit_nfet", 1.35, 10.0, 4, 1.5, 1.0, 2), {}, "unknown device 'nokit_nfet'"),
])
def test_mirror_bad_parameters(args, kwargs, message):
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        cascode_mirror(layout, *args, **kwargs)
    assert layout.cells() == 0
