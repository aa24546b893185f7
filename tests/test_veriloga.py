"""dac16 Verilog-A model against the extracted block"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from onetile.checks import veriloga
from onetile.checks.veriloga import (CheckError, Figures, compare_current, compare_settling, main, read_dc,
                                     read_params, read_settling, read_values, solve, worst)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UNIT = 10e-6
NS = 1e-9


# Current bound

def test_off_output_against_zero():
    """An off output carries tens of pA in the block and none in the model."""
    passed = compare_current("off", 35e-12, 0.0)
    print(passed)
    assert passed.passed
    assert passed.bound == pytest.approx(0.01 * UNIT)
    failed = compare_current("off", 35e-12, 35e-12 + 101e-9)
    print(failed)
    assert not failed.passed


@pytest.mark.parametrize("block", [80e-6, 160e-6, 10e-6])
@pytest.mark.parametrize("share, passes", [(0.0099, True), (0.0101, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_current_bound_edges(block, share, passes, sign):
    comparison = compare_current("on", block, block * (1 + sign * share))
    print(comparison)
    assert comparison.passed == passes


@pytest.mark.parametrize("share, passes", [(0.249, True), (0.251, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_settling_bound_edges(share, passes, sign):
    comparison = compare_settling("step", 3 * NS, 3 * NS * (1 + sign * share))
    print(comparison)
    assert comparison.passed == passes


def test_worst_in_either_order():
    near = compare_current("near", 80e-6, 80.6e-6)
    far = compare_settling("far", 3 * NS, 3.6 * NS)
    for order in ([near, far], [far, near]):
        picked = worst(order)
        print(f"{[comparison.name for comparison in order]}: {picked.name} at {picked.used:.3f}")
        assert picked is far
    with pytest.raises(CheckError):
        worst([])


# Inputs that must fail

def test_missing_osdi(tmp_path, capsys):
    netlist = tmp_path / "dac16.spice"
    netlist.write_text(".subckt dac16\n.ends\n")
    status = main(["check", "--run", str(tmp_path / "runs"), "--osdi", str(tmp_path / "none.osdi"),
                   "--netlist", str(netlist)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert "no OSDI file" in printed
    assert printed.strip().endswith("VERILOGA FAIL")
    assert not (tmp_path / "runs").exists()


def test_ngspice_error(tmp_path):
    deck = "* a model that does not exist\nV1 a 0 1\nX1 a 0 nothing\n.control\nop\n.endc\n.end\n"
    with pytest.raises(CheckError) as error:
        veriloga.simulate(tmp_path / "run", deck)
    print(error.value)


def test_missing_netlist(tmp_path):
    with pytest.raises(CheckError, match="no netlist"):
        veriloga.pick_netlist(tmp_path / "none.spice")


@pytest.mark.parametrize("name", ["veriloga_dc_garbled.txt", "veriloga_dc_missing.txt"])
def test_garbled_dc_output(name):
    with pytest.raises(CheckError) as error:
        read_dc((CASES / name).read_text(), name)
    print(error.value)


@pytest.mark.parametrize("name", ["veriloga_step_garbled.txt", "veriloga_step_no_figure.txt"])
def test_garbled_step_output(name):
    with pytest.raises(CheckError) as error:
        read_settling((CASES / name).read_text(), name)
    print(error.value)


@pytest.mark.parametrize("name", ["veriloga_values_garbled.csv", "veriloga_values_schematic.csv"])
def test_fit_refuses_values(name):
    with pytest.raises(CheckError) as error:
        read_values(CASES / name)
    print(error.value)


def test_fit_refuses_missing_run(tmp_path):
    with pytest.raises(CheckError, match="no run folder"):
        veriloga.read_figures_of_run(tmp_path / "none")


def test_garbled_params():
    text = veriloga.PARAMS.read_text().replace("+ tau=", "+ tau=0.6.2")
    with pytest.raises(CheckError):
        read_params(text)


# Fit

def test_fit_meets_its_figures():
    figures = Figures(fs_change=0.04, fs_gain=0.015, settling=2.97 * NS, charge_error=0.24, area_delay=0.8 * NS,
                      iref_voltage=1.469)
    parameters = solve(figures)
    print(parameters)
    skew = parameters["qdiff"] / parameters["inom"]
    assert parameters["td"] + parameters["tau"] == pytest.approx(0.8 * NS)
    assert parameters["td"] + skew / 2 + parameters["tau"] * math.log(100) == pytest.approx(2.97 * NS)
    assert skew == pytest.approx(0.0024 * 20 * NS)
    full_scale = 16 * (UNIT + parameters["gout"] * (1.65 - parameters["vmatch"]))
    assert full_scale / (16 * UNIT) - 1 == pytest.approx(0.00015)
    assert 16 * parameters["gout"] * 0.9 / full_scale == pytest.approx(0.0004)


def test_fit_refuses_negative_delay():
    figures = Figures(fs_change=0.04, fs_gain=0.015, settling=5 * NS, charge_error=0.24, area_delay=0.6 * NS,
                      iref_voltage=1.469)
    with pytest.raises(CheckError, match="no delay"):
        solve(figures)


def test_model_defaults_are_the_fit():
    defaults = dict(re.findall(rf"parameter real (\w+) = ({veriloga.NUMBER}[a-z]?)", veriloga.MODEL.read_text()))
    scales = {"n": 1e-9, "f": 1e-15, "u": 1e-6}
    fitted = read_params(veriloga.PARAMS.read_text())
    assert sorted(defaults) == sorted(fitted)
    for name, text in defaults.items():
        value = float(text[:-1]) * scales[text[-1]] if text[-1] in scales else float(text)
        print(f"{name}: model {value:.6g}, fit {fitted[name]:.6g}")
        assert value == pytest.approx(fitted[name], rel=1e-5)


# Hand check on the model alone

def test_mid_code_by_hand(tmp_path):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    osdi = tmp_path / "dac16.osdi"
    print(f"compiling {veriloga.MODEL}")
    result = subprocess.run(["openvaf", str(veriloga.MODEL), "-o", str(osdi)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    parameters = read_params(veriloga.PARAMS.read_text())

    # Run code 8 at 1.65 V
    wrapper = tmp_path / "dac16_model.spice"
    wrapper.write_text(veriloga.model_wrapper(veriloga.PARAMS))
    levels = " ".join(["VDD"] * 8 + ["0"] * 8)
    deck = "\n".join(["* code 8 at 1.65 V on the model",
                      f".include {wrapper}",
                      f"x1 {levels} IREF OUTP OUTN VDD 0 dac16",
                      "VDD VDD 0 3.3",
                      "IIN VDD IREF 10u",
                      "VOUTP OUTP 0 1.65",
                      "VOUTN OUTN 0 1.65",
                      ".control",
                      "set numdgt=12",
                      "op",
                      "let sink_p = -i(voutp)",
                      "let sink_n = -i(voutn)",
                      "echo dc code 8 vout 1.65",
                      "print sink_p sink_n",
                      ".endc",
                      ".end"]) + "\n"
    print("running ngspice on the model")
    log = veriloga.simulate(tmp_path / "run", deck, osdi)
    line = next(line for line in log.splitlines() if line.startswith("sink_p"))
    print(line)
    outp = float(line.split("=")[1])

    # Hand figure: eight units of IREF and their conductance term
    conductance = 8 * parameters["gout"] * (1.65 - parameters["vmatch"])
    print(f"OUTP {outp * 1e6:.6f} uA, 8 x IREF {80:.6f} uA, conductance term {conductance * 1e9:.3f} nA")
    assert outp == pytest.approx(8 * UNIT + conductance, abs=1e-10)
    assert abs(outp - 8 * UNIT) <= abs(conductance) + 1e-10


def write_steps(folder, values):
    for vout, text in values.items():
        log = folder / f"tt_vout_{vout:g}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)


def test_block_settling_from_the_sign_off_run(tmp_path):
    write_steps(tmp_path, {1.2: "t_settle_ns = 3.0886\n", 1.65: "t_settle_ns = 2.9714\n", 2.1: "t_settle_ns = 2.8729\n"})
    settling = veriloga.run_steps(tmp_path)
    print(settling)
    assert settling == pytest.approx({1.2: 3.0886e-9, 1.65: 2.9714e-9, 2.1: 2.8729e-9})


def test_no_step_runs_means_the_check_runs_them(tmp_path):
    assert veriloga.run_steps(tmp_path) is None


def test_some_step_runs_missing_fail(tmp_path):
    write_steps(tmp_path, {1.2: "t_settle_ns = 3.0886\n", 2.1: "t_settle_ns = 2.8729\n"})
    with pytest.raises(veriloga.CheckError, match="but not"):
        veriloga.run_steps(tmp_path)


def test_garbled_step_run_of_the_sign_off_run_fails(tmp_path):
    write_steps(tmp_path, {1.2: "t_settle_ns = 3.0886\n", 1.65: "t_settle_ns = nan\n", 2.1: "t_settle_ns = 2.8729\n"})
    with pytest.raises(veriloga.CheckError):
        veriloga.run_steps(tmp_path)
