# Common-centroid array and its centroid check

import json
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from onetile import tech
from onetile.blocks import prims
from onetile.checks import centroid as check
from onetile.primitives import centroid_array
from onetile.primitives.centroid import _groups, placement
from onetile.tech import LayoutError

from layouts import copy_project, new_layout

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "segment_swapped.patch"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """prim_array's GDS and manifest, written as the build writes them."""
    out = tmp_path_factory.mktemp("array")
    print("building prim_array")
    subprocess.run([sys.executable, "-m", "onetile.build", "prim_array", "--out", str(out)], cwd=ROOT, check=True)
    return out / "prim_array.gds", out / "prim_array.json"


@pytest.mark.parametrize("units, segments, columns", [(16, 4, 4), (17, 4, 4), (4, 2, 2), (8, 4, 8), (3, 6, 6)])
def test_placement_centroids_exact(units, segments, columns):
    grid = placement(units, segments, columns)
    rows = len(grid)
    print(f"{units} units x {segments} segments on {rows} x {columns}")
    for unit in range(units):
        places = [(r, c) for r in range(rows) for c in range(columns) if grid[r][c] == unit]
        assert len(places) == segments
        row = Fraction(sum(r for r, _ in places), segments)
        column = Fraction(sum(c for _, c in places), segments)
        assert (row, column) == (Fraction(rows - 1, 2), Fraction(columns - 1, 2))


@pytest.mark.parametrize("units, segments, columns, message", [
    (0, 4, 4, "units must be a whole number of 1 or more"),
    (16, 3, 4, "3 segments a unit have no common-centroid placement"),
    (16, 4, 3, "columns must be even"),
    (5, 2, 4, "5 units of 2 segments \\(10\\) do not fill rows of 4 columns"),
    (4, 4, 0, "columns must be a whole number of 2 or more"),
])
def test_placement_refused(units, segments, columns, message):
    with pytest.raises(LayoutError, match=message):
        placement(units, segments, columns)


@pytest.mark.parametrize("kwargs, message", [
    (dict(device="sky130_fd_pr__pfet_g5v0d10v5"), "needs an nfet"),
    (dict(device="nokit_nfet"), "unknown device 'nokit_nfet'"),
    (dict(dummy_rings=0), "dummy_rings must be a whole number of 1 or more"),
    (dict(l=2.0), "8 unit tracks over one column need l of at least 5.04 um"),
    (dict(names=["A"] * 16), "16 distinct unit names"),
    (dict(gate="VSS"), "must all differ"),
    (dict(w=1.353), "off the 0.005 um grid"),
])
def test_array_refused(kwargs, message):
    args = dict(device=NFET, w=1.35, l=10.0, units=16)
    args.update(kwargs)
    layout = new_layout()
    with pytest.raises(LayoutError, match=message):
        centroid_array(layout, **args)
    assert layout.cells() == 0


def test_array_least_track_length():
    # 8 tracks at 0.63 um pitch, 0.33 um wide, 0.3 um of margin: 7 x 0.63 + 0.33 + 0.3 = 5.04 um
    print("16 units over 4 columns at l 5.04 um and 5.035 um")
    centroid_array(new_layout(), NFET, 1.35, 5.04, 16)
    with pytest.raises(LayoutError, match="need l of at least 5.04 um"):
        centroid_array(new_layout(), NFET, 1.35, 5.035, 16)


@pytest.mark.parametrize("rows, most, sizes", [(18, 11, [9, 9]), (19, 11, [6, 7, 6]), (5, 11, [5]),
                                               (23, 11, [8, 7, 8]), (24, 11, [8, 8, 8])])
def test_row_groups_symmetric(rows, most, sizes):
    assert _groups(rows, most) == sizes


def test_gds_centroids_at_centre(built):
    gds, manifest = built
    lines, failures = check.check(gds, manifest)
    print("\n".join(lines))
    assert failures == []
    assert sum(1 for line in lines if line.endswith("0.0 nm off centre  ok")) == 16


def test_dummies_from_gds(built):
    gds, manifest = built
    segments = check.read_segments(gds, "prim_array")
    dummies = [s for s in segments if s.left == s.right == "VSS"]
    print(f"{len(segments)} channels, {len(dummies)} dummies")

    # One ring round a 16 x 4 grid: 18 x 6 positions less the 64 unit segments
    assert len(segments) == 18 * 6
    assert len(dummies) == 18 * 6 - 64
    assert all(s.gate == "VSS" for s in dummies)
    assert all(s.gate == "G" for s in segments if s not in dummies)

    # The dummies fill the outer ring of positions
    xs = sorted({s.x for s in segments})
    ys = sorted({s.y for s in segments})
    assert (len(xs), len(ys)) == (6, 18)
    for s in segments:
        outer = s.x in (xs[0], xs[-1]) or s.y in (ys[0], ys[-1])
        assert outer == (s in dummies)


def test_manifest_agrees_with_gds(built):
    gds, manifest_path = built
    manifest = json.loads(manifest_path.read_text())
    array = manifest["array"]
    segments = check.read_segments(gds, "prim_array")
    assert array["grid"] == [18, 6] and array["dummies"] == 44 and array["segments"] == 4
    for unit, positions in array["units"].items():
        drawn = sorted((round(s.x * tech.DBU, 4), round(s.y * tech.DBU, 4))
                       for s in segments if s.drain("VSS") == unit)
        assert drawn == sorted(tuple(p) for p in positions)


def test_every_diffusion_near_a_tap(built):
    gds, _ = built
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell("prim_array")
    diff = kdb.Region(cell.begin_shapes_rec(tech.layer(layout, "diff")))
    taps = kdb.Region(cell.begin_shapes_rec(tech.layer(layout, "tap"))).merged()
    print(f"{taps.count()} tap shapes: the ring and the strips")
    reach = tech.rule("lu.2") - tech.nm(0.5)
    assert (diff - taps.sized(reach)).is_empty()


def test_area_by_hand():
    """prim_array's bounding box, worked from the rules.

    Island: 2 x 0.285 + 2 x 10 + 0.28 = 20.85 um, at a pitch of 21.15 um, so
    the three islands end at x = 63.15 um. The ring's inner edge lies 0.37 um
    (hvdifftap.15b) outside the diffusion, the ring is 0.41 um wide and its hvi
    0.18 um wider: x from -0.96 to 64.11 um, 65.07 um.
    Rows: pitch 1.35 + 0.41 + 0.21 + 0.41 = 2.38 um, and the tap strip between
    the two groups of nine adds 0.595 + 0.41 + 0.595 - 1.03 = 0.57 um. The top
    row starts at 17 x 2.38 + 0.57 = 41.03 um, so the ring's inner top is
    41.03 + 1.35 + 0.37 = 42.75 um. The lowest unit bar is centred at
    42.75 + 0.41 + 0.14 + 0.14 = 43.44 um, the sixteenth at 49.74 um, and the
    met3 tracks end 0.165 um above it: 49.905 um. The bottom is the dummy
    gate contact's licon.9 + psd.5a below the contact (0.595 um), the ring and
    its hvi: -1.185 um. Height 51.09 um, area 65.07 x 51.09 = 3324.4263 um2.
    """
    layout = new_layout()
    drawn = prims.prim_array(layout)
    box = drawn.cell.bbox()
    print("bounding box", box, "area", drawn.area)
    assert (box.left, box.bottom, box.right, box.top) == (-960, -1185, 64110, 49905)
    assert drawn.area == pytest.approx(65.07 * 51.09, abs=1e-6)


def test_swapped_segment_caught(built, tmp_path):
    copy = copy_project(tmp_path)
    print("applying", FAULT.name)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "onetile.build", "prim_array", "--out", "gds"], cwd=copy, check=True)
    lines, failures = check.check(copy / "gds" / "prim_array.gds", copy / "gds" / "prim_array.json")
    print("\n".join(failures))

    # The two positions lie in neighbouring islands, 21.15 - (10 + 0.28) = 10.87 um
    # apart, and a quarter of that moves each unit's centroid
    assert [f.split(":")[0] for f in failures] == ["U0", "U1"]
    assert all("2717.5 nm off centre" in f for f in failures)

    # Check that the patch moved exactly two segments in the GDS
    clean = check.read_segments(built[0], "prim_array")
    patched = check.read_segments(copy / "gds" / "prim_array.gds", "prim_array")
    moved = {(s.x, s.y, s.left, s.right) for s in patched} ^ {(s.x, s.y, s.left, s.right) for s in clean}
    assert len(moved) == 4


def test_judge_limit():
    centre = (0.0, 0.0)
    at_limit = {"A": (4, 5.0, 0.0)}
    past = {"A": (4, 0.0, 5.5)}
    assert check.judge(at_limit, centre, 4)[2] == []
    assert check.judge(past, centre, 4)[2] == ["A: centroid 5.5 nm off centre"]


@pytest.mark.parametrize("first, second", [(3.0, 7.0), (7.0, 3.0)])
def test_judge_worst_either_order(first, second):
    result = {"A": (4, first, 0.0), "B": (4, 0.0, second)}
    lines, worst, failures = check.judge(result, (0.0, 0.0), 4)
    assert worst == 7.0
    assert len(failures) == 1 and "7.0 nm" in failures[0]


def test_judge_segment_count():
    result = {"A": (4, 0.0, 0.0), "B": (3, 0.0, 0.0), "C": (0, None, None)}
    failures = check.judge(result, (0.0, 0.0), 4)[2]
    assert failures == ["B: 3 segments, expected 4", "C: 0 segments, expected 4"]


@pytest.mark.parametrize("gds, manifest, message", [
    ("missing.gds", None, "no GDS file"),
    (CASES / "centroid_garbled_gds.txt", None, "cannot read"),
    (None, "missing.json", "no manifest"),
    (None, CASES / "centroid_garbled.json", "is not JSON"),
    (None, CASES / "centroid_no_array.json", "lacks the array record"),
])
def test_check_refuses_bad_input(built, gds, manifest, message, capsys):
    gds = gds or built[0]
    manifest = manifest or built[1]
    assert check.main([str(gds), str(manifest)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert message in out
    assert out.strip().endswith("CENTROID FAIL")


def test_check_fails_on_an_unknown_unit(built, tmp_path):
    manifest = json.loads(built[1].read_text())
    manifest["array"]["units"]["U99"] = []
    path = tmp_path / "prim_array.json"
    path.write_text(json.dumps(manifest))
    lines, failures = check.check(built[0], path)
    assert failures == ["U99: 0 segments, expected 4"]


def test_reference_unit_at_centre():
    layout = new_layout()
    drawn = centroid_array(layout, NFET, 1.35, 10.0, 16, reference=True, names=[f"D{i}" for i in range(16)])
    array = drawn.array
    print("grid", array["grid"], "pins", list(drawn.pins)[-3:])
    assert list(array["units"])[-1] == "REF" and array["grid"] == [19, 6]
    assert list(drawn.pins) == [f"D{i}" for i in range(16)] + ["REF", "G", "VSS"]
    for unit, positions in array["units"].items():
        assert len(positions) == 4
        for axis in (0, 1):
            assert sum(p[axis] for p in positions) / 4 == pytest.approx(array["centre"][axis], abs=1e-4)
