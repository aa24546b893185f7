"""Pulse charge, numpy against .measure"""

import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from onetile.checks.pulse_charge import charges, main, read_figures, read_raw, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "dac16.limits.toml"
NS = 1e-9
VDD = 3.3
CURRENT = 10e-6
PERIOD = 20 * NS
START = 10 * NS
STEP = 0.005 * NS
BASELINE_P, BASELINE_N = 80e-6, 90e-6
EDGE_TIMES = {"slow": 0.625 * NS, "fast": 0.125 * NS}
SPACINGS = (" = ", "=", "   =  ")


def locked_limit():
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    return next(spec["max"] for spec in specs if spec["name"] == "pulse_check")


def grid(corners, stop):
    """Uniform samples from 0 to stop with every corner among them."""
    time = np.linspace(0, stop, round(stop / STEP) + 1)
    near = np.min(np.abs(time[:, None] - np.asarray(corners)[None, :]), axis=1) < STEP / 100
    return np.union1d(time[~near], corners)


def case(edge, scale=1.0, fall_delay=0.0, width=PERIOD, current=None, record=None, offsets=(0.0, 0.0), factor=1.0):
    """Waveforms and printed figures of one synthetic pulse.

    D0 rises at START and falls `width` later, both edges linear over the
    edge time. The current follows D0 at `scale` times CURRENT with its fall
    `fall_delay` late, unless `current` gives its own four corners. The
    .measure charges are the exact integral times `factor`, plus `offsets`
    in % of the unit charge on OUTP and OUTN.
    """
    edge_time = EDGE_TIMES[edge]
    d0 = [START, START + edge_time, START + width, START + width + edge_time]
    current = current or [d0[0], d0[1], d0[2] + fall_delay, d0[3] + fall_delay]
    record = record or d0[3] + 15 * NS
    time = grid(d0 + current, record)
    shape = np.interp(time, current, [0, 1, 1, 0])
    amplitude = scale * CURRENT
    vectors = {"time": time, "ip": BASELINE_P + amplitude * shape, "in": BASELINE_N - amplitude * shape,
               "v(d0)": VDD * np.interp(time, d0, [0, 1, 1, 0])}

    # Exact charge of a trapezoid, amplitude times the time between its half points
    exact = amplitude * ((current[2] + current[3]) - (current[0] + current[1])) / 2 * 1e15
    unit = amplitude * PERIOD * 1e15
    figures = {"vdd": VDD, "ip_off": BASELINE_P, "ip_on": BASELINE_P + amplitude, "in_off": BASELINE_N,
               "in_on": BASELINE_N - amplitude, "q_p_fc": exact * factor + offsets[0] * unit / 100,
               "q_n_fc": exact * factor + offsets[1] * unit / 100}
    return vectors, figures


def measured(edge, vectors, figures):
    return charges(edge, vectors["time"], vectors["ip"], vectors["in"], vectors["v(d0)"], figures)


def write_raw(path, vectors, order=None):
    names = order or list(vectors)
    kinds = {"time": "time", "v(d0)": "voltage"}
    header = ["Title: * dac16 pulse bench, synthetic", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kinds.get(name, 'notype')}" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes("\n".join(header).encode() + b"\n" + data)


def write_figures(path, figures):
    lines = [f"{name}{SPACINGS[index % 3]}{value:.10e}" for index, (name, value) in enumerate(figures.items())]
    path.write_text("\n".join(lines) + "\n")


def write_case(folder, edge, vectors, figures, order=None):
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / f"pulse_{edge}.raw", vectors, order)
    write_figures(folder / f"pulse_{edge}.txt", figures)


def good_folder(folder, **options):
    for edge in ("slow", "fast"):
        write_case(folder, edge, *case(edge, **options.get(edge, {})))
    return folder


def run(capsys, argv):
    """Exit status, q_check_pct or None, and the lines of stdout and stderr."""
    earlier = capsys.readouterr().out
    status = main(argv)
    out, err = capsys.readouterr()
    print(earlier + out + err, end="")
    lines = out.splitlines()
    figures = [line for line in lines if "=" in line]
    if status == 0:
        assert figures == [lines[-1]]
        name, value = lines[-1].split("=")
        assert name.strip() == "q_check_pct"
        return status, float(value), lines, err.splitlines()
    assert not figures
    return status, None, lines, err.splitlines()


def assert_fails(capsys, folder, file, reason):
    status, q_check, _, errors = run(capsys, [str(folder)])
    assert status != 0 and q_check is None
    assert len(errors) == 1
    assert file in errors[0] and reason in errors[0]


# Readers

def test_readers_round_trip(tmp_path):
    vectors, figures = case("slow")
    write_case(tmp_path, "slow", vectors, figures, order=["time", "in", "v(d0)", "ip"])
    read = read_raw(tmp_path / "pulse_slow.raw")
    printed = read_figures(tmp_path / "pulse_slow.txt")
    print(f"read {len(read['time'])} points of {', '.join(read)} and {len(printed)} printed values")
    for name, vector in vectors.items():
        assert np.array_equal(read[name], vector)
    assert printed == pytest.approx(figures, rel=1e-10)


# Synthetic pulses

@pytest.mark.parametrize("edge", ["slow", "fast"])
def test_low_pulse_reads_no_error(edge):
    found = measured(edge, *case(edge, scale=0.98))
    for charge in found:
        print(f"{edge} {charge.output}: {charge.numpy:.6f} fC of {charge.unit:.6f} fC, error {charge.numpy_error:+.2e} %")
        assert charge.unit == pytest.approx(196.0, rel=1e-9)
        assert charge.numpy_error == pytest.approx(0, abs=1e-6)
        assert charge.difference == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("edge", ["slow", "fast"])
def test_late_fall_reads_one_percent(edge):
    found = measured(edge, *case(edge, fall_delay=0.2 * NS))
    for charge in found:
        print(f"{edge} {charge.output}: fall 0.2 ns late, error {charge.numpy_error:+.6f} %")
        assert charge.numpy_error == pytest.approx(1.0, abs=1e-6)
        assert charge.measure_error == pytest.approx(1.0, abs=1e-6)
        assert charge.difference == pytest.approx(0, abs=1e-9)


def test_hand_check():
    """One trapezoid worked by hand, on the slow edge (D0 crossings t_rise and
    t_fall = t_rise + 20 ns).

    The 10 uA current rises from t_rise - 0.25 ns to t_rise + 0.25 ns, stays
    flat, and falls from t_fall - 0.25 ns to t_fall + 0.75 ns:

        rise  10 uA x 0.5 ns / 2                      =   2.5 fC
        flat  10 uA x (20 ns - 0.25 ns - 0.25 ns)     = 195.0 fC
        fall  10 uA x 1.0 ns / 2                      =   5.0 fC
        Q                                             = 202.5 fC

    which is 10 uA x (20 ns + 0.25 ns), because the fall is 0.25 ns late on
    average. The unit charge is 10 uA x 20 ns = 200 fC, so the error is
    (202.5 - 200) / 200 = +1.25 %. A .measure charge of 202.51 fC sits
    0.01 / 200 = 0.005 % away.
    """
    rise = START + EDGE_TIMES["slow"] / 2
    fall = rise + PERIOD
    current = [rise - 0.25 * NS, rise + 0.25 * NS, fall - 0.25 * NS, fall + 0.75 * NS]
    vectors, figures = case("slow", current=current)
    figures["q_p_fc"] = figures["q_n_fc"] = 202.51
    for charge in measured("slow", vectors, figures):
        print(f"hand check {charge.output}: {charge.numpy:.6f} fC, error {charge.numpy_error:+.6f} %, "
              f"apart {charge.difference:.6f} %")
        assert charge.unit == pytest.approx(200.0, rel=1e-6)
        assert charge.numpy == pytest.approx(202.5, rel=1e-6)
        assert charge.numpy_error == pytest.approx(1.25, rel=1e-6)
        assert charge.difference == pytest.approx(0.005, rel=1e-6)


# Figure against the locked limit

def test_doubled_measure_exceeds_limit(tmp_path, capsys):
    options = {"fall_delay": 0.08 * NS, "factor": 2.0}
    folder = good_folder(tmp_path / "run", slow=options, fast=options)
    status, q_check, _, _ = run(capsys, [str(folder)])
    print(f"0.4 % pulse, .measure doubled: q_check_pct {q_check:.4f} against {locked_limit()}")
    assert status == 0
    assert q_check == pytest.approx(100.4, rel=1e-6)
    assert q_check > locked_limit()


@pytest.mark.parametrize("offset, passes", [(0.009, True), (0.011, False)])
def test_limit_edges(tmp_path, capsys, offset, passes):
    folder = good_folder(tmp_path / "run", slow={"offsets": (offset, 0.0)})
    status, q_check, _, _ = run(capsys, [str(folder)])
    print(f".measure off by {offset} %: q_check_pct {q_check:.6f}")
    assert status == 0
    assert q_check == pytest.approx(offset, rel=1e-6)
    assert (q_check <= locked_limit()) == passes


@pytest.mark.parametrize("edge, output", [("slow", "OUTP"), ("slow", "OUTN"), ("fast", "OUTP"), ("fast", "OUTN")])
def test_worst_in_either_order(tmp_path, capsys, edge, output):
    options = {name: {"offsets": (0.002, -0.003)} for name in ("slow", "fast")}
    offsets = list(options[edge]["offsets"])
    offsets[output == "OUTN"] = -0.005 if output == "OUTP" else 0.005
    options[edge] = {"offsets": tuple(offsets)}
    folder = good_folder(tmp_path / "run", **options)
    status, q_check, lines, _ = run(capsys, [str(folder)])
    print(f"worst planted on {edge} {output}: q_check_pct {q_check:.6f}")
    assert status == 0
    assert f"worst {edge} {output}" in lines
    assert q_check == pytest.approx(0.005, rel=1e-6)


def test_worst_function():
    slow = measured("slow", *case("slow", offsets=(0.001, 0.004)))
    fast = measured("fast", *case("fast", offsets=(-0.002, 0.0)))
    for found in (slow + fast, fast + slow):
        largest = worst(found)
        print(f"worst of {[charge.edge + ' ' + charge.output for charge in found]}: {largest.edge} {largest.output}")
        assert (largest.edge, largest.output) == ("slow", "OUTN")


# Command line

def test_good_folder(tmp_path, capsys):
    folder = good_folder(tmp_path / "run")
    vectors, figures = case("fast")
    write_case(folder, "fast", vectors, figures, order=["time", "v(d0)", "in", "ip"])

    # Add the header lines that ngspice may repeat or extend
    raw = folder / "pulse_slow.raw"
    lines = b"Flags: real unpadded\nCommand: tran 5p 45n\nCommand: write\nOption: temp = 27\nOption: tnom = 27\n"
    data = raw.read_bytes().replace(b"Flags: real\n", lines, 1).replace(b"\tnotype\n", b"\tnotype color=red\n", 2)
    raw.write_bytes(data)
    status, q_check, lines, errors = run(capsys, [str(folder)])
    print(f"good folder: status {status}, q_check_pct {q_check}")
    assert status == 0 and not errors
    assert q_check == pytest.approx(0, abs=1e-9)
    assert sum(line.startswith(("slow ", "fast ")) for line in lines) == 4


def test_signoff_dir_default(tmp_path, capsys, monkeypatch):
    folder = good_folder(tmp_path / "run", slow={"offsets": (0.003, 0.0)})
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status, q_check, _, _ = run(capsys, [])
    print(f"from SIGNOFF_DIR: q_check_pct {q_check}")
    assert status == 0 and q_check == pytest.approx(0.003, rel=1e-6)

    # Fall back on the current folder
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.chdir(folder)
    status, q_check, _, _ = run(capsys, [])
    print(f"from the current folder: q_check_pct {q_check}")
    assert status == 0 and q_check == pytest.approx(0.003, rel=1e-6)


# Failures

@pytest.mark.parametrize("after", [9 * NS, 9.99 * NS])
def test_truncated_window(tmp_path, capsys, after):
    fall = START + PERIOD + EDGE_TIMES["slow"] / 2
    folder = good_folder(tmp_path / "run", slow={"record": fall + after})
    print(f"raw ends {after / NS:g} ns after the fall")
    assert_fails(capsys, folder, "pulse_slow.raw", "truncated window")


@pytest.mark.parametrize("width", [20.5 * NS, 20.005 * NS, 19.995 * NS])
def test_bad_d0_width(tmp_path, capsys, width):
    folder = good_folder(tmp_path / "run", fast={"width": width})
    print(f"D0 high for {width / NS:g} ns")
    assert_fails(capsys, folder, "pulse_fast.raw", "bad D0 pulse")


def test_missing_raw(tmp_path, capsys):
    folder = good_folder(tmp_path / "run")
    (folder / "pulse_fast.raw").unlink()
    print("no pulse_fast.raw")
    assert_fails(capsys, folder, "pulse_fast.raw", "missing")


def test_committed_garbled_raw(tmp_path, capsys):
    folder = good_folder(tmp_path / "run")
    shutil.copy(CASES / "pulse_garbled_raw.txt", folder / "pulse_slow.raw")
    print("pulse_garbled_raw.txt as pulse_slow.raw")
    assert_fails(capsys, folder, "pulse_slow.raw", "bytes of binary data")


def test_committed_missing_name(tmp_path, capsys):
    folder = good_folder(tmp_path / "run")
    shutil.copy(CASES / "pulse_missing_name.txt", folder / "pulse_fast.txt")
    print("pulse_missing_name.txt as pulse_fast.txt")
    assert_fails(capsys, folder, "pulse_fast.txt", "in_on")


def swap_times(vectors):
    vectors["time"][[100, 101]] = vectors["time"][[101, 100]]


def spoil_current(vectors):
    vectors["ip"][500] = np.nan


@pytest.mark.parametrize("garble, reason", [
    (lambda data: data[:-8], "bytes of binary data"),
    (lambda data: data + data, "one plot"),
    (lambda data: data.replace(b"No. Points: ", b"No. Points: 1"), "bytes of binary data"),
    (lambda data: data.replace(b"\tv(d0)\t", b"\tv(d1)\t"), "no variable v(d0)"),
    (lambda data: data.replace(b"No. Variables: 4", b"No. Variables: 5"), "variable lines"),
    (lambda data: data.replace(b"Binary:\n", b"Values:\n"), "ASCII"),
    (lambda data: data.replace(b"Flags: real", b"Flags: complex"), "not real"),
    (lambda data: data.replace(b"Plotname:", b"Plot name"), "unexpected header line"),
    (lambda data: b"* dac16 pulse bench\n.end\n", "unexpected header line"),
    (lambda data: b"", "no Binary: line"),
    (swap_times, "time is not increasing"),
    (spoil_current, "non-finite"),
])
def test_garbled_raw(tmp_path, capsys, garble, reason):
    folder = good_folder(tmp_path / "run")
    vectors, figures = case("slow")
    path = folder / "pulse_slow.raw"
    if garble in (swap_times, spoil_current):
        garble(vectors)
        write_raw(path, vectors)
    else:
        path.write_bytes(garble(path.read_bytes()))
    print(f"garbled raw, expecting {reason!r}")
    assert_fails(capsys, folder, "pulse_slow.raw", reason)


@pytest.mark.parametrize("change, reason", [
    ({"ip_on": "8.0000000000e-05"}, "not positive"),
    ({"in_on": "9.1000000000e-05"}, "not positive"),
    ({"q_n_fc": "2.0e+02fC"}, "unparsable value"),
    ({"q_p_fc": "nan"}, "unparsable value"),
])
def test_bad_figures(tmp_path, capsys, change, reason):
    folder = good_folder(tmp_path / "run")
    _, figures = case("fast")
    text = "".join(f"{name} = {change.get(name, f'{value:.10e}')}\n" for name, value in figures.items())
    (folder / "pulse_fast.txt").write_text(text)
    print(f"pulse_fast.txt with {change}, expecting {reason!r}")
    assert_fails(capsys, folder, "pulse_fast.txt", reason)
