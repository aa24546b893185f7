"""MC against the Pelgrom prediction"""

import json
import math
import os
from pathlib import Path

import pytest

from onetile.checks import pelgrom
from onetile.checks.pelgrom import CheckError, check, judge, main, predict, read_sim, read_values
from onetile.sizing.operating_point import Corner, Point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
SIZES = ROOT / "design" / "sizes.json"
A_VT = 8.2e-3
PAIR = 11.6e-3
W, L = 5.4, 10.0
CORNERS = ["tt", "ss", "ff"]
FIGURES = json.loads(SIZES.read_text())["dac16_unit"]["source"]["corners"]
GM_ID = {name: FIGURES[name]["gm_id_per_v"] for name in CORNERS}


def sampled(ratios, a_vt=A_VT):
    """Sampled sigma/mean that reads `ratios[corner]` of the prediction."""
    return {name: ratio * predict(a_vt, W, L, GM_ID[name]) for name, ratio in ratios.items()}


def points():
    """Operating points that carry the committed gm/Id and VGS - VT."""
    rows = {}
    for name, figures in FIGURES.items():
        vgs, vov = figures["vgs_v"], figures["vgs_minus_vt_v"]
        rows[name] = Point(vgs, vgs - vov, figures["vdsat_v"], figures["gm_id_per_v"] * 2.5e-6, 2.5e-6)
    return rows


# Band

@pytest.mark.parametrize("ratio, passes", [(0.7799, False), (0.7801, True), (1.2199, True), (1.2201, False)])
@pytest.mark.parametrize("corner", CORNERS)
def test_band_edges(corner, ratio, passes):
    ratios = dict.fromkeys(CORNERS, 1.0) | {corner: ratio}
    _, failures, worst = judge(sampled(ratios), GM_ID, A_VT, W, L)
    print(f"{corner} at {ratio}: {failures or 'pass'}")
    assert (not failures) == passes
    assert worst.corner == corner
    assert worst.ratio == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("ratios, corner, fails", [
    ({"tt": 0.95, "ss": 1.15}, "ss", False),
    ({"tt": 0.85, "ss": 1.05}, "tt", False),
    ({"tt": 1.00, "ss": 1.25}, "ss", True),
    ({"tt": 0.75, "ss": 1.00}, "tt", True),
])
def test_worst_corner_in_either_order(ratios, corner, fails):
    for order in (list(ratios), list(reversed(ratios))):
        values = sampled({name: ratios[name] for name in order})
        _, failures, worst = judge(values, GM_ID, A_VT, W, L)
        print(f"order {order}: worst {worst.corner} at {worst.ratio:.3f}, {len(failures)} failures")
        assert worst.corner == corner
        assert bool(failures) == fails
        assert all(failure.startswith(f"{corner}:") for failure in failures)


def test_pair_constant_fails():
    """Samples of a design that matches the device constant read about 0.71 of
    a prediction made with the pair constant."""
    values = sampled({"tt": 1.0, "ss": 0.84, "ff": 1.1})
    _, failures, _ = judge(values, GM_ID, A_VT, W, L)
    assert not failures
    _, failures, worst = judge(values, GM_ID, PAIR, W, L)
    print(f"with the pair constant: {failures}")
    assert len(failures) == 3
    assert worst.corner == "ss"
    assert worst.ratio == pytest.approx(0.84 * A_VT / PAIR)


def test_pair_constant_from_the_model_file_fails(tmp_path):
    lines, failures, _ = check(CASES / "pelgrom_values_good.csv", SIZES, tmp_path,
                               models=CASES / "models_global_good.spice", points=points())
    print("\n".join(lines))
    assert not failures
    assert len([line for line in lines if line.startswith(tuple(CORNERS))]) == 3
    _, failures, _ = check(CASES / "pelgrom_values_good.csv", SIZES, tmp_path,
                           models=CASES / "pelgrom_models_global_pair.spice", points=points())
    print(f"pair constant: {failures}")
    assert len(failures) == 3


def test_square_law_ratio_is_printed(tmp_path):
    lines, _, _ = check(CASES / "pelgrom_values_good.csv", SIZES, tmp_path,
                        models=CASES / "models_global_good.spice", points=points())
    tt = next(line for line in lines if line.startswith("tt:"))
    ratio = 0.00302672 / (A_VT / math.sqrt(W * L) * 2 / FIGURES["tt"]["vgs_minus_vt_v"])
    print(tt)
    assert f"{ratio:.3f} of A_VT / sqrt(W L) x 2 / (VGS - VT)" in tt


# Unreadable input

@pytest.mark.parametrize("name, message", [
    ("pelgrom_values_absent.csv", "cannot read"),
    ("pelgrom_values_garbled.csv", "is not a sigma/mean"),
    ("pelgrom_values_short_line.csv", "3 fields, not 5"),
    ("pelgrom_values_no_ff.csv", "no element_sigma at ff"),
    ("pelgrom_values_twice.csv", "given twice at ff"),
    ("pelgrom_values_400_samples.csv", "400 samples, not 40"),
])
def test_bad_values_fail(name, message, capsys):
    with pytest.raises(CheckError, match=message):
        read_values(CASES / name, CORNERS, 40)
    assert main([str(CASES / name), "--models", str(CASES / "models_global_good.spice")]) == 1
    output = capsys.readouterr().out
    print(output)
    assert output.splitlines()[-1] == "PELGROM FAIL"


def test_real_values_file(tmp_path):
    """Written by signoff sim, 40 samples of the dac16 schematic at each corner."""
    lines, failures, worst = check(FIXTURES / "pelgrom_values_schematic.csv", SIZES, tmp_path,
                                   models=CASES / "models_global_good.spice", points=points())
    print("\n".join(lines))
    assert not failures
    assert worst.corner == "tt"
    assert worst.sampled == pytest.approx(0.0035226524398759124)
    assert all(line.endswith("(40 samples, schematic)") for line in lines if line.startswith(tuple(CORNERS)))
    _, failures, _ = check(FIXTURES / "pelgrom_values_schematic.csv", SIZES, tmp_path,
                           models=CASES / "pelgrom_models_global_pair.spice", points=points())
    print(f"pair constant: {failures}")
    assert failures


# signoff sim output

def test_sim_output_read():
    spread = read_sim((FIXTURES / "pelgrom_sim_mismatch.txt").read_text(), CORNERS, 40)
    print(spread)
    assert set(spread) == set(CORNERS)
    assert all(low < 1 < high and 0 < sigma < 0.01 for low, high, sigma in spread.values())


def test_sim_output_of_the_pair_bench_read():
    spread = read_sim((FIXTURES / "pelgrom_sim_pair.txt").read_text(), CORNERS, 2, bench="pair",
                      figure="vos_mv", row="pair_offset")
    assert spread["ss"] == (0.20959, 2.6342, 1.71)


@pytest.mark.parametrize("name, samples, message", [
    ("pelgrom_sim_mismatch_garbled.txt", 40, "cannot read unit_ratio"),
    ("pelgrom_sim_mismatch_no_ss.txt", 40, "no mismatch line at ss"),
    ("pelgrom_sim_mismatch.txt", 400, "of 400 samples"),
])
def test_bad_sim_output_fails(name, samples, message):
    with pytest.raises(CheckError, match=message):
        read_sim(((FIXTURES if (FIXTURES / name).is_file() else CASES) / name).read_text(), CORNERS, samples)


def fake_signoff(folder, status):
    """A signoff on PATH that prints the captured run, writes its values.csv and exits with `status`."""
    script = folder / "signoff"
    script.write_text(f"""#!/bin/sh
while [ "$1" != --out ]; do shift; done
mkdir -p "$2/spec"
cp {FIXTURES / 'pelgrom_values_schematic.csv'} "$2/spec/values.csv"
cat {FIXTURES / 'pelgrom_sim_mismatch.txt'}
exit {status}
""")
    script.chmod(0o755)


@pytest.mark.parametrize("status, verdict", [(0, "MC DONE"), (1, "MC FAIL")])
def test_mc_driver(tmp_path, monkeypatch, capsys, status, verdict):
    fake_signoff(tmp_path, status)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    code = main(["--mc", "40", "--out", str(tmp_path / "mc")])
    output = capsys.readouterr().out
    print(output)
    assert output.splitlines()[-1] == verdict
    assert code == status
    if status == 0:
        assert "mc: ff: sigma/mean 0.4380 % of 40 samples, unit_ratio 0.98732 to 1.0095" in output


# Operating point at tt

def test_hand_calculation(tmp_path):
    """W 5.4 um (4 x 1.35 um), L 10 um, 10 uA, at tt.

    By hand, 8.2 mV um / sqrt(5.4 um x 10 um) = 8.2 / 7.348469 = 1.115879 mV.
    The operating point of one finger gives gm = 7.221052 uA/V at 2.5 uA,
    so gm/Id = 2.888421 /V, and 1.115879 mV x 2.888421 /V = 3.223127e-3.
    Times sqrt(15/16) = 0.968246 the prediction is 3.120779e-3, that is
    0.3121 %. A factor of 2 or of sqrt(2) would show in the second digit.
    """
    source = pelgrom.unit_source(SIZES)
    print("running the operating point of one source finger at tt")
    tt = pelgrom.operating_points(source, [Corner("tt", "tt", 3.3, 27)], tmp_path)["tt"]
    print(f"gm/Id at tt: {tt.gm_id:.4f} /V")
    assert (source.w, source.l, source.candidate.w_finger) == (5.4, 10.0, 1.35)
    assert tt.gm_id == pytest.approx(2.888421, rel=1e-3)
    assert predict(A_VT, W, L, 2.888421) == pytest.approx(3.120779e-3, rel=1e-5)
    assert predict(A_VT, W, L, tt.gm_id) == pytest.approx(3.121e-3, rel=1e-3)
