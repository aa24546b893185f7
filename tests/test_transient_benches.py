"""Pulse and step benches on a behavioural dac16"""

import math
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "dac16.limits.toml"
CELLS = ("dac16", "dac16_slice")
NS = 1e-9
CURRENT = 10e-6
PERIOD = 20 * NS
WINDOW = 10 * NS
EDGE_TIMES = {"slow": 0.625 * NS, "fast": 0.125 * NS}
QUICK = 0.1 * NS
FIGURES = {"pulse": "q_error_pct", "step": "t_settle_ns"}


def locked_limit(row):
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    return next(spec["max"] for spec in specs if spec["name"] == row)


# Behavioural DAC

@dataclass
class Output:
    """One output of the behavioural DAC.

    Element 0 follows D0 with its own rise and fall delays and weight. A
    glitch adds `units` elements from `start` to `stop` after every D0 edge,
    with the sign of the edge. The whole code then passes through a first
    order lag, with tau_up after D rises and tau_down after it falls.
    """
    rise_delay: float = 0.0
    fall_delay: float = 0.0
    weight: float = 1.0
    tau_up: float = QUICK
    tau_down: float | None = None
    glitch: tuple[float, float, float] | None = None


def model(outp=Output(), outn=Output()):
    """A dac16 subcircuit with ideal elements of CURRENT each.

    The element levels are v(D)/v(VDD), so each one follows its D ramp
    linearly. Delays are matched lossless lines, and the lag is a current
    into 1 pF, so every figure can be worked by hand.
    """
    ports = " ".join(f"D{index}" for index in range(16))
    others = " + ".join(f"v(D{index}, VSS)" for index in range(1, 16))
    lines = [f".subckt dac16 {ports} IREF OUTP OUTN VDD VSS",
             "RREF IREF VSS 10k",
             "BLEVEL level VSS V = v(D0, VSS) / v(VDD, VSS)",
             f"BREST rest VSS V = ({others}) / v(VDD, VSS)"]

    def late(delay):
        if delay == 0:
            return "level"
        node = f"late{len(lines)}"
        lines.extend([f"T{node} level VSS {node} VSS Z0=50 TD={delay:.6g}", f"R{node} {node} VSS 50"])
        return node

    # Add each output's code and lag
    for name, output in (("p", outp), ("n", outn)):
        rise, fall = late(output.rise_delay), late(output.fall_delay)
        pick = "max" if output.fall_delay >= output.rise_delay else "min"
        code = f"{output.weight:.6g} * {pick}(v({rise}), v({fall})) + v(rest)"
        if output.glitch:
            units, start, stop = output.glitch
            code += f" + {units:.6g} * (v({late(start)}) - v({late(stop)}))"
        tau_down = output.tau_down or output.tau_up
        lines += [f"BCODE{name} code{name} VSS V = {code}",
                  f"BLAG{name} VSS lag{name} I = (v(code{name}) - v(lag{name}))"
                  f" * (v(code{name}) > v(lag{name}) ? {1e-12 / output.tau_up:.9g} : {1e-12 / tau_down:.9g})",
                  f"CLAG{name} lag{name} VSS 1p"]

    # Sink the lagged code from each output
    lines += [f"BOUTP OUTP VSS I = {CURRENT:.6g} * v(lagp)",
              f"BOUTN OUTN VSS I = {CURRENT:.6g} * (16 - v(lagn))",
              ".ends"]
    return "\n".join(lines) + "\n"


# Deck and run

def prepared(bench, dac, replace=None):
    """The committed deck as sign-off runs it, with `dac` for the cells.

    The .lib line and the deck's own copies of the cells are dropped, as
    sign-off drops them, and every other line is kept. `replace` swaps whole
    lines to garble the deck.
    """
    # Drop the .lib line and the cells
    kept, dropped, inside = [], [], False
    for line in (BENCHES / f"{bench}.sp").read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"] and words[1:2] and words[1] in CELLS:
            inside = True
            dropped.append(words[1])
        if not inside and words[:1] != [".lib"]:
            kept.append(line)
        if words[:1] == [".lib"]:
            dropped.append(".lib")
        if inside and words[:1] == [".ends"]:
            inside = False
    assert sorted(dropped) == [".lib", "dac16", "dac16_slice"], dropped
    while not kept[-1].strip():
        kept.pop()
    assert kept[-1].strip().lower() == ".end"

    # Garble the chosen lines
    for old, new in (replace or {}).items():
        found = [index for index, line in enumerate(kept) if line.startswith(old)]
        assert len(found) == 1, old
        kept[found[0]] = new

    # Place the behavioural cell ahead of .end
    return "\n".join(kept[:-1]) + "\n" + dac + ".end\n"


def simulate(folder, bench, deck):
    """Run ngspice on the deck in its own folder, and return stdout and stderr."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / f"{bench}.sp").write_text(deck)
    print(f"running ngspice on {bench}.sp")
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    return result.stdout, result.stderr


def ngspice_errors(output):
    return [line for line in output.splitlines()
            if line.lstrip().startswith("Error") or line.rstrip().endswith("failed!")]


def figures(stdout, name):
    pattern = re.compile(rf"^\s*{name}\s*=\s*(\S+)\s*$", re.M)
    return [float(value) for value in pattern.findall(stdout)]


def run_pulse(folder, outp=Output(), outn=Output()):
    """q_error_pct and each edge's OUTP and OUTN errors in %."""
    stdout, stderr = simulate(folder, "pulse", prepared("pulse", model(outp, outn)))

    # Sign-off voids a run on any ngspice error or failed measure
    assert not ngspice_errors(stdout + stderr), ngspice_errors(stdout + stderr)
    found = figures(stdout, "q_error_pct")
    assert len(found) == 1, stdout + stderr
    edges = {edge: (float(outp_error), float(outn_error)) for edge, outp_error, outn_error in
             re.findall(r"^(slow|fast) edge: OUTP charge off by (\S+) %,? OUTN by (\S+) %", stdout, re.M)}
    assert set(edges) == set(EDGE_TIMES), stdout
    return found[0], edges


def run_step(folder, outp=Output(), outn=Output()):
    """t_settle_ns and each edge's settling time in ns."""
    stdout, stderr = simulate(folder, "step", prepared("step", model(outp, outn)))

    # Sign-off voids a run on any ngspice error or failed measure
    assert not ngspice_errors(stdout + stderr), ngspice_errors(stdout + stderr)
    found = figures(stdout, "t_settle_ns")
    assert len(found) == 1, stdout + stderr
    edges = {edge: float(value) / NS for edge, value in
             re.findall(r"^(slow|fast) edge: settled in (\S+) s", stdout, re.M)}
    assert set(edges) == set(EDGE_TIMES), stdout
    return found[0], edges


def lag_settling(tau, edge):
    """Time in ns from D's 50 % crossing until a first-order lag of time
    constant tau stays within 1 % of a ramp through the edge time."""
    ramp = EDGE_TIMES[edge]
    return (tau * math.log(100 * tau / ramp * math.expm1(ramp / tau)) - ramp / 2) / NS


# Pulse bench

def test_pulse_ideal(tmp_path):
    q_error, edges = run_pulse(tmp_path)
    print(f"ideal edges: q_error_pct {q_error:.6f}, per edge {edges}")
    assert q_error == pytest.approx(0, abs=0.01)
    for edge in EDGE_TIMES:
        assert (tmp_path / f"pulse_{edge}.raw").stat().st_size > 0
        assert (tmp_path / f"pulse_{edge}.txt").stat().st_size > 0


def test_pulse_late_fall(tmp_path):
    """Both outputs fall 0.2 ns late, so each carries its unit current for
    20.2 ns in place of 20 ns, and the error is 0.2 ns / 20 ns = 1.0 %."""
    late = Output(fall_delay=0.2 * NS)
    q_error, edges = run_pulse(tmp_path, late, late)
    print(f"fall 0.2 ns late: q_error_pct {q_error:.6f}, per edge {edges}")
    assert q_error == pytest.approx(1.0, abs=0.01)
    for outp_error, outn_error in edges.values():
        assert outp_error == pytest.approx(1.0, abs=0.01)
        assert outn_error == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("delay, passes", [(0.19, True), (0.21, False)])
def test_pulse_limit_edges(tmp_path, delay, passes):
    late = Output(fall_delay=delay * NS)
    q_error, _ = run_pulse(tmp_path, late, late)
    print(f"fall {delay} ns late: q_error_pct {q_error:.6f} against {locked_limit('charge_asymmetry')}")
    assert q_error == pytest.approx(100 * delay * NS / PERIOD, abs=0.01)
    assert (q_error <= locked_limit("charge_asymmetry")) == passes


@pytest.mark.parametrize("worse", ["OUTP", "OUTN"])
@pytest.mark.parametrize("sign", [1, -1])
def test_pulse_worse_output(tmp_path, worse, sign):
    """One output is 0.3 ns late on its fall (+1.5 %) or on its rise
    (-1.5 %), the other 0.1 ns late on its fall (+0.5 %). The figure is
    1.5 % whichever output is the worse."""
    bad = Output(fall_delay=0.3 * NS) if sign > 0 else Output(rise_delay=0.3 * NS)
    good = Output(fall_delay=0.1 * NS)
    outp, outn = (bad, good) if worse == "OUTP" else (good, bad)
    q_error, edges = run_pulse(tmp_path, outp, outn)
    print(f"{worse} at {sign * 1.5:+.1f} %: q_error_pct {q_error:.6f}, per edge {edges}")
    assert q_error == pytest.approx(1.5, abs=0.01)
    expected = (sign * 1.5, 0.5) if worse == "OUTP" else (0.5, sign * 1.5)
    for found in edges.values():
        assert found == pytest.approx(expected, abs=0.01)


def test_pulse_copy_error(tmp_path):
    """Element 0 copies 10.2 uA. Its own settled current sets the unit
    charge, so ideal edges still read no error."""
    strong = Output(weight=1.02)
    q_error, edges = run_pulse(tmp_path, strong, strong)
    print(f"element 0 at +2 %: q_error_pct {q_error:.6f}, per edge {edges}")
    assert q_error == pytest.approx(0, abs=0.01)


# Step bench

def test_step_hand_check(tmp_path):
    """Both outputs lag by tau = 1 ns on both edges.

    D ramps linearly over r from t0. Once the ramp ends, a first-order lag
    is short of its final value by (tau/r)(e^(r/tau) - 1) e^(-(t - t0)/tau)
    of the step, which reaches 1 % at t - t0 = tau ln(100 (tau/r)(e^(r/tau) - 1)).
    D crosses 50 % at t0 + r/2.

        slow, r = 0.625 ns   1.6 x (e^0.625 - 1) = 1.38919
                             1 ns x ln(138.919) - 0.3125 ns = 4.93389 - 0.3125 = 4.62139 ns
        fast, r = 0.125 ns   8 x (e^0.125 - 1) = 1.06519
                             1 ns x ln(106.519) - 0.0625 ns = 4.66832 - 0.0625 = 4.60582 ns

    The slow edge sets the figure, 4.62139 ns.
    """
    lag = Output(tau_up=1 * NS)
    settle, edges = run_step(tmp_path, lag, lag)
    print(f"tau 1 ns: t_settle_ns {settle:.5f}, per edge {edges}, by hand 4.62139 and 4.60582")
    assert edges["slow"] == pytest.approx(4.62139, abs=0.003)
    assert edges["fast"] == pytest.approx(4.60582, abs=0.003)
    assert settle == pytest.approx(4.62139, abs=0.003)
    assert lag_settling(1 * NS, "slow") == pytest.approx(4.62139, abs=1e-5)


SLOWER = {
    "OUTP": lambda tau: (Output(tau_up=tau), Output(tau_up=1 * NS)),
    "OUTN": lambda tau: (Output(tau_up=1 * NS), Output(tau_up=tau)),
    "up": lambda tau: (Output(tau_up=tau, tau_down=1 * NS),) * 2,
    "down": lambda tau: (Output(tau_up=1 * NS, tau_down=tau),) * 2,
}


@pytest.mark.parametrize("slower", list(SLOWER))
@pytest.mark.parametrize("tau, passes", [(1.08, True), (1.09, False)])
def test_step_limit_edges(tmp_path, slower, tau, passes):
    """A lag of 1.08 ns settles in 4.9886 ns on the slow edge, and one of
    1.09 ns in 5.0345 ns. Everything else lags by 1 ns."""
    settle, edges = run_step(tmp_path, *SLOWER[slower](tau * NS))
    expected = lag_settling(tau * NS, "slow")
    limit = locked_limit("settling")
    print(f"{slower} slower, tau {tau} ns: t_settle_ns {settle:.5f}, by hand {expected:.5f}, limit {limit}")
    assert settle == pytest.approx(expected, abs=0.003)
    assert edges["fast"] == pytest.approx(lag_settling(tau * NS, "fast"), abs=0.003)
    assert (settle <= limit) == passes


def test_step_never_settles(tmp_path):
    """OUTN lags by 5 ns, so it is still some 14 % short when the window
    closes 10 ns after D crosses, and the figure is the whole window."""
    settle, edges = run_step(tmp_path, Output(), Output(tau_up=5 * NS))
    print(f"OUTN tau 5 ns: t_settle_ns {settle:.5f}, per edge {edges}")
    assert settle == pytest.approx(WINDOW / NS, abs=1e-6)
    assert edges == pytest.approx({edge: WINDOW / NS for edge in EDGE_TIMES}, abs=1e-6)


def test_step_leaves_band(tmp_path):
    """OUTP settles, then two extra elements come on 3 ns after every edge
    and stay on past the window, so OUTP is 12.5 % out when it closes."""
    settle, edges = run_step(tmp_path, Output(glitch=(2, 3 * NS, 12 * NS)))
    print(f"OUTP out again from 3 ns: t_settle_ns {settle:.5f}, per edge {edges}")
    assert settle == pytest.approx(WINDOW / NS, abs=1e-6)


def test_step_returns_to_band(tmp_path):
    """OUTP settles, leaves by two elements from 3 ns to 6 ns after every
    edge, and settles again, so the last entry counts.

    The glitch falls over r from 6 ns after t0 and leaves
    A (tau/r)(e^(r/tau) - 1) e^(-(t - t0 - 6 ns)/tau) behind it, with
    A = 2 elements and tau = 0.1 ns. The band is 0.16 elements.

        slow   2 x 0.16 x (e^6.25 - 1) / 0.16 = 1034.03, 0.1 ns x ln(1034.03) = 0.69412 ns
               6 ns + 0.69412 ns - 0.3125 ns = 6.38162 ns
        fast   2 x 0.8 x (e^1.25 - 1) / 0.16 = 24.903, 0.1 ns x ln(24.903) = 0.32150 ns
               6 ns + 0.32150 ns - 0.0625 ns = 6.25900 ns
    """
    settle, edges = run_step(tmp_path, Output(glitch=(2, 3 * NS, 6 * NS)))
    print(f"OUTP out from 3 ns to 6 ns: t_settle_ns {settle:.5f}, per edge {edges}, by hand 6.38162 and 6.25900")
    assert edges["slow"] == pytest.approx(6.38162, abs=0.003)
    assert edges["fast"] == pytest.approx(6.25900, abs=0.003)
    assert settle == pytest.approx(6.38162, abs=0.003)


# Garbled decks

@pytest.mark.parametrize("bench, source", [
    ("pulse", "VD0 D0 0 DC 0 PULSE("),
    ("step", "VD D 0 DC 0 PULSE("),
])
def test_dead_data_input(tmp_path, bench, source):
    """A D source that never rises leaves nothing to measure, and the bench
    must then print no figure at all."""
    name = source.split()[0]
    deck = prepared(bench, model(), replace={source: f"{name} {source.split()[1]} 0 DC 0"})
    stdout, stderr = simulate(tmp_path, bench, deck)
    found = figures(stdout, FIGURES[bench])
    errors = ngspice_errors(stdout + stderr)
    print(f"{bench} with {name} held low: {len(errors)} error lines, figures {found}")
    assert errors
    assert found == []
