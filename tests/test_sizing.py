"""Pelgrom sizing"""

import json
import math
import subprocess
from pathlib import Path

import pytest

from onetile.sizing import operating_point
from onetile.sizing.__main__ import candidates, corners, on_edge, steps
from onetile.sizing.models import SizingError, bin_edges, mismatch_constant
from onetile.sizing.operating_point import Candidate, Corner, Point
from onetile.sizing.pelgrom import Bounds, pick, predict

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
A_VT = 8.2e-3
BOUNDS = Bounds(sigma_max=0.0042, vdsat_max=0.65, headroom=0.4, corner="ss")
SS_VDD = 3.0
CORNERS = [Corner("tt", "tt", 3.3, 27), Corner("ss", "ss", 3.0, 125), Corner("ff", "ff", 3.6, -40)]


# Constant reader

def test_constant_from_the_kit():
    constant = mismatch_constant(NFET)
    print(f"read {constant}")
    assert constant.value == pytest.approx(8.2e-3)
    assert constant.file.endswith("continuous/models_global.spice")
    assert constant.line > 0


def test_constant_ignores_the_pair_comment():
    constant = mismatch_constant(NFET, path=CASES / "models_global_good.spice")
    assert constant.value == pytest.approx(8.2e-3)
    assert constant.line == 4


@pytest.mark.parametrize("name, message", [
    ("models_global_absent.spice", "no model file"),
    ("models_global_missing.spice", "no parameter sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"),
    ("models_global_garbled.spice", "8.2oo-03 is not a number"),
    ("models_global_twice.spice", "set more than once"),
])
def test_constant_reader_fails(name, message):
    with pytest.raises(SizingError, match=message):
        mismatch_constant(NFET, path=CASES / name)


def test_bin_edges_from_the_kit():
    w_edges, l_edges = bin_edges(NFET)
    print(f"W edges {w_edges}, L edges {l_edges}")
    assert {3.0, 5.0, 7.0} <= set(w_edges)
    assert 2.0 in l_edges
    assert 0.42 not in w_edges and 0.5 not in l_edges


def test_bin_edges_of_a_small_table():
    assert bin_edges(NFET, path=CASES / "models_fet_good.spice") == ([3.0], [8.0])


def test_bin_edges_of_a_garbled_table_fail():
    with pytest.raises(SizingError, match="lacks lmin, lmax, wmin or wmax"):
        bin_edges(NFET, path=CASES / "models_fet_garbled.spice")


def test_bin_edges_of_an_unknown_device():
    with pytest.raises(SizingError, match="no .subckt nokit_nfet"):
        bin_edges("nokit_nfet")


# Candidate grid

def test_grid_leaves_out_bin_edges():
    source = {"fingers": 4, "bin_margin": 0.05,
              "w_finger_um": {"first": 2.8, "last": 3.2, "step": 0.05},
              "l_um": {"first": 10.0, "last": 10.0, "step": 0.1}}
    grid, kept = candidates(source, [3.0], [2.0])
    widths = [c.w_finger for c in kept]
    print(f"kept widths {widths}")
    assert len(grid) == 9
    assert widths == [2.8, 3.2]


def test_grid_off_the_kit_grid_fails():
    with pytest.raises(SizingError, match="off the"):
        steps({"first": 1.0, "last": 2.0, "step": 0.013})


def test_limits_without_corners_fail():
    with pytest.raises(SizingError, match="has no"):
        corners(CASES / "sizing_limits_no_corner.toml")


def test_limits_garbled_fail():
    with pytest.raises(SizingError, match="cannot read"):
        corners(CASES / "sizing_limits_garbled.toml")


def test_pick_on_the_grid_edge_is_refused():
    grid = [Candidate(w, l, 4) for l in (9.9, 10.0, 10.1) for w in (1.30, 1.35, 1.40)]
    assert not on_edge(Candidate(1.35, 10.0, 4), grid)
    for pick_ in (Candidate(1.30, 10.0, 4), Candidate(1.40, 10.0, 4),
                  Candidate(1.35, 9.9, 4), Candidate(1.35, 10.1, 4)):
        assert on_edge(pick_, grid)
    assert on_edge(Candidate(1.35, 10.0, 4), list(reversed(grid[3:])))


def test_limits_missing_fail():
    with pytest.raises(SizingError, match="cannot read"):
        corners(CASES / "sizing_limits_absent.toml")


# Operating point output

def test_op_output_read():
    candidate = Candidate(4.0, 8.0, 1)
    points = operating_point.parse((CASES / "sizing_op_good.txt").read_text(), NFET, "n", [candidate],
                                   CORNERS[0], 10e-6)
    assert points[0].vov == pytest.approx(0.6533535)
    assert points[0].gm_id == pytest.approx(2.911077)


@pytest.mark.parametrize("name, message", [
    ("sizing_op_garbled.txt", "unreadable line"),
    ("sizing_op_missing.txt", "lacks"),
])
def test_op_output_fails(name, message):
    with pytest.raises(SizingError, match=message):
        operating_point.parse((CASES / name).read_text(), NFET, "n", [Candidate(4.0, 8.0, 1)], CORNERS[0], 10e-6)


def test_op_run_without_a_model_fails(tmp_path):
    print("running one corner with a width no model bin holds")
    with pytest.raises(SizingError, match="ngspice failed|refuses"):
        operating_point.run_corner(NFET, "n", [Candidate(0.2, 8.0, 1)], CORNERS[0], 10e-6, tmp_path)


# Least pick on made-up operating points

def point(candidate, sigma, vdsat=0.5, vgs=1.5):
    """Point whose predicted sigma is `sigma` for `candidate`."""
    vov = A_VT / math.sqrt(candidate.w * candidate.l) * 2 / sigma
    return Point(vgs=vgs, vth=vgs - vov, vdsat=vdsat, gm=1e-5, current=1e-6)


def table(rows):
    candidates_ = [row[0] for row in rows]
    points = {name: [point(c, sigma, vdsat, vgs) for c, sigma, vdsat, vgs in rows] for name in ("tt", "ss", "ff")}
    return candidates_, points


def test_pick_is_the_least_area_in_either_order():
    small = (Candidate(1.0, 8.0, 4), 0.0040, 0.60, 1.5)
    large = (Candidate(1.5, 9.0, 4), 0.0030, 0.55, 1.5)
    for rows in ([small, large], [large, small]):
        best, _ = pick(*table(rows), A_VT, BOUNDS, SS_VDD)
        print(f"pick {best.candidate}")
        assert best.candidate == small[0]


def test_pick_refuses_sigma_just_past_the_bound():
    over = (Candidate(1.0, 8.0, 4), 0.004201, 0.60, 1.5)
    fits = (Candidate(1.5, 9.0, 4), 0.004199, 0.60, 1.5)
    best, verdicts = pick(*table([over, fits]), A_VT, BOUNDS, SS_VDD)
    assert best.candidate == fits[0]
    assert any("sigma 0.4201 %" in reason for reason in verdicts[0].refusals)


def test_pick_refuses_vdsat_just_past_the_bound():
    over = (Candidate(1.0, 8.0, 4), 0.004, 0.6501, 1.5)
    fits = (Candidate(1.5, 9.0, 4), 0.004, 0.6499, 1.5)
    best, verdicts = pick(*table([over, fits]), A_VT, BOUNDS, SS_VDD)
    assert best.candidate == fits[0]
    assert verdicts[0].refusals == ("vdsat 0.6501 V at ss",)


def test_pick_refuses_iref_just_past_the_bound():
    over = (Candidate(1.0, 8.0, 4), 0.004, 0.60, 2.6001)
    fits = (Candidate(1.5, 9.0, 4), 0.004, 0.60, 2.5999)
    best, verdicts = pick(*table([over, fits]), A_VT, BOUNDS, SS_VDD)
    assert best.candidate == fits[0]
    assert verdicts[0].refusals == ("V(IREF) 2.6001 V at ss",)


def test_pick_with_none_passing_fails():
    rows = [(Candidate(1.0, 8.0, 4), 0.005, 0.60, 1.5)]
    with pytest.raises(SizingError, match="none of 1 candidates"):
        pick(*table(rows), A_VT, BOUNDS, SS_VDD)


def test_pick_with_a_short_table_fails():
    candidates_, points = table([(Candidate(1.0, 8.0, 4), 0.004, 0.60, 1.5)])
    points["ff"] = []
    with pytest.raises(SizingError, match="0 operating points for 1 candidates"):
        pick(candidates_, points, A_VT, BOUNDS, SS_VDD)


def test_predict_refuses_weak_inversion():
    with pytest.raises(SizingError, match="not above zero"):
        predict(A_VT, 4.0, 8.0, -0.05)


# Simulated points

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    rows = [Candidate(0.42, 11.0, 1), Candidate(4.0, 8.0, 1), Candidate(1.35, 10.0, 4), Candidate(1.5, 10.5, 4)]
    print("running operating points at tt, ss and ff")
    points = operating_point.run(NFET, "n", rows, CORNERS, 10e-6, tmp_path_factory.mktemp("size"))
    return rows, points


def test_hand_calculation(simulated):
    """W 4 um, L 8 um, one finger, at tt.

    The operating point gives VGS 1.452032 V and VT 0.798679 V, so
    VGS - VT = 0.653354 V. By hand,
    8.2 mV um / sqrt(4 um x 8 um) = 8.2 / 5.656854 = 1.449569 mV,
    and 1.449569 mV x 2 / 0.653354 V = 4.43732e-3, so sigma_I/I = 0.4437 %.
    """
    rows, points = simulated
    tt = points["tt"][rows.index(Candidate(4.0, 8.0, 1))]
    print(f"VGS - VT at tt: {tt.vov:.6f} V")
    assert tt.vov == pytest.approx(0.653354, rel=0.01)
    assert predict(A_VT, 4.0, 8.0, 0.653354) == pytest.approx(4.43732e-3, rel=1e-4)
    assert predict(A_VT, 4.0, 8.0, tt.vov) == pytest.approx(4.437e-3, rel=0.01)


def test_headroom_bounds_refuse_the_minimum_width_device(simulated):
    """Without the headroom bounds the least W L is the minimum-width device,
    whose gate at ss sits above the 3.0 V supply."""
    rows, points = simulated
    free, _ = pick(rows, points, A_VT, BOUNDS, SS_VDD, headroom_bounds=False)
    ss = points["ss"][rows.index(free.candidate)]
    print(f"without bounds: {free.candidate}, VGS {ss.vgs:.3f} V, vdsat {ss.vdsat:.3f} V at ss")
    assert free.candidate == Candidate(0.42, 11.0, 1)
    assert ss.vgs > SS_VDD
    assert ss.vdsat > 4 * BOUNDS.vdsat_max

    best, _ = pick(rows, points, A_VT, BOUNDS, SS_VDD)
    ss = points["ss"][rows.index(best.candidate)]
    print(f"with bounds: {best.candidate}, VGS {ss.vgs:.3f} V, vdsat {ss.vdsat:.3f} V at ss")
    assert best.candidate == Candidate(1.35, 10.0, 4)
    assert ss.vdsat <= BOUNDS.vdsat_max
    assert ss.vgs <= SS_VDD - BOUNDS.headroom


def test_committed_sizes_hold_the_pick(simulated):
    rows, points = simulated
    sizes = json.loads((ROOT / "design" / "sizes.json").read_text())
    source = sizes["dac16_unit"]["source"]
    index = rows.index(Candidate(round(source["w"] / source["fingers"], 4), source["l"], source["fingers"]))
    for name, figures in source["corners"].items():
        assert points[name][index].vov == pytest.approx(figures["vgs_minus_vt_v"], abs=2e-4)
        assert figures["sigma_pct"] <= 0.42
    assert source["corners"]["ss"]["vdsat_v"] <= 0.65
    assert sizes["mismatch"]["a_vt_mv_um"] == 8.2


def test_gm_id_against_a_finite_difference(simulated, tmp_path):
    """gm/Id of the pick at tt against (I(VGS + 1 mV) - I(VGS - 1 mV)) / 2 mV / I,
    from a second run of one finger with its drain held at VGS."""
    rows, points = simulated
    candidate = Candidate(1.35, 10.0, 4)
    tt = points["tt"][rows.index(candidate)]
    library = Path(operating_point.kit_file(operating_point.LIBRARY))
    (tmp_path / ".spiceinit").write_text(operating_point.SPICEINIT)
    (tmp_path / "fd.sp").write_text(f"""* gm by finite difference
.lib {library} tt
.temp 27
Vd d 0 {tt.vgs:.6f}
Vg g 0 {tt.vgs:.6f}
X1 d g 0 0 {NFET} w=1.35 l=10
.control
dc Vg {tt.vgs - 1e-3:.6f} {tt.vgs + 1e-3:.6f} 1e-3
print -i(Vd)
.endc
.end
""")
    print("running the finite-difference sweep at tt")
    result = subprocess.run(["ngspice", "-b", "fd.sp"], cwd=tmp_path, capture_output=True, text=True)
    currents = [float(line.split()[2]) for line in result.stdout.splitlines()
                if line[:1].isdigit() and len(line.split()) == 3]
    assert len(currents) == 3, result.stdout + result.stderr
    low, middle, high = currents
    gm_id = (high - low) / 2e-3 / middle
    print(f"finite difference {gm_id:.4f} /V, tool {tt.gm_id:.4f} /V, finger current {middle:.4e} A")
    assert middle == pytest.approx(2.5e-6, rel=0.01)
    assert gm_id == pytest.approx(tt.gm_id, rel=0.01)
