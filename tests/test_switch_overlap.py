"""Switch overlap study of dac16"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from onetile.checks.pulse_charge import CheckError
from onetile.studies import switch_overlap as study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NS = 1e-9
STEP = 0.005 * NS
VDD = 3.3
RAMP = 0.625 * NS
RISE, FALL = 5 * NS + RAMP / 2, 25 * NS + RAMP / 2
X = 1.58
VT = 1.14
THRESHOLD = X + VT
CURRENT = 10e-6
GATE_LOW = 0.2


def settled(**changes):
    values = {"vdd": VDD, "x_low": X, "vt_n_low": VT, "id_p_low": 1e-21, "id_n_low": CURRENT,
              "ip_low": 80e-6, "in_low": 80e-6, "x_high": X, "vt_p_high": VT, "id_p_high": CURRENT,
              "id_n_high": 1e-21, "ip_high": 90e-6, "in_high": 70e-6}
    values.update(changes)
    return values


def dip(time, centre, depth):
    """Dip of `depth`, flat for 0.1 ns either side of `centre` and gone 0.3 ns away."""
    return depth * np.clip((0.3 * NS - np.abs(time - centre)) / (0.2 * NS), 0, 1)


def waveforms(gate_rise=0.5, gate_fall=0.5, x_rise=0.3, x_fall=0.2, scale_p=1.0, scale_n=1.0, leak_n=1e-21,
              leak_p=1e-21):
    """Synthetic pulse point.

    The higher gate dips to THRESHOLD + gate_rise at D0's rising crossing
    and to THRESHOLD + gate_fall at its falling one, carried by gate_n
    outside the pulse and by gate_p inside it. x dips by x_rise and x_fall
    at the same instants, and each output carries scale times the unit
    current while D0 is high. The off switch carries leak_n while D0 is
    high and leak_p after the pulse.
    """
    time = np.arange(0, 38 * NS + STEP / 2, STEP)
    d0 = VDD * np.interp(time, [5 * NS, 5 * NS + RAMP, 25 * NS, 25 * NS + RAMP], [0, 1, 1, 0])
    higher = VDD - dip(time, RISE, VDD - THRESHOLD - gate_rise) - dip(time, FALL, VDD - THRESHOLD - gate_fall)
    inside = (time >= RISE) & (time < FALL)
    gate_p = np.where(inside, higher, GATE_LOW)
    gate_n = np.where(inside, GATE_LOW, higher)
    node_x = X - dip(time, RISE, x_rise) - dip(time, FALL, x_fall)
    ip = 80e-6 + scale_p * CURRENT * d0 / VDD
    in_ = 80e-6 - scale_n * CURRENT * d0 / VDD
    id_p = np.where(inside, CURRENT, np.where(time >= FALL, leak_p, 1e-21))
    id_n = np.where(inside, leak_n, CURRENT)
    return {"time": time, "node_x": node_x, "gate_p": gate_p, "gate_n": gate_n, "ip": ip, "in": in_, "v(d0)": d0,
            "id_p": id_p, "id_n": id_n}


def figures(values=None, **options):
    vectors = waveforms(**options)
    return study.pulse_figures(*(vectors[name] for name in study.PULSE_VECTORS), values or settled())


def quiet(overlap=0.5, dip=0.3, off=1e-14, q_error=0.1):
    return study.PulseFigures(study.Edge("rise", overlap, dip), study.Edge("fall", overlap + 0.1, dip),
                              off, off, q_error, q_error)


def shares(split=10e-6, **changes):
    found = {study.CORNERS[name]: study.supply_figures(split, 13.8e-6 + split, 13.8e-6, 13.8e-6)
             for name in study.SWEPT + study.CROSSINGS}
    for name, value in changes.items():
        found[study.CORNERS[name]] = study.supply_figures(value, 13.8e-6 + value, 13.8e-6, 13.8e-6)
    return found


def judged(pulses, supply=None, failures=None):
    lines, status = study.judge(pulses, supply or shares(), failures or {}, study.pulse_points())
    for line in lines:
        print(line)
    return lines, status


def every_point(**special):
    """Quiet figures at every point, with the named points replaced."""
    pulses = {point: quiet() for point in study.pulse_points()}
    for point in study.pulse_points():
        if point.name in special:
            pulses[point] = special[point.name]
    return pulses


def write_raw(path, vectors):
    names = list(vectors)
    header = ["Title: * switch overlap study, synthetic", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(vectors['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes("\n".join(header).encode() + b"\n" + data)


def pulse_folder(folder, vectors=None, values=None):
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "pulse.raw", vectors or waveforms())
    (folder / "settled.txt").write_text("".join(f"{name} = {value:.12e}\n" for name, value in (values or settled()).items()))
    (folder / "ngspice.log").write_text("Note: Compatibility modes selected: hs a\n")
    return folder


# Points

def test_points():
    points = study.pulse_points()
    names = [point.name for point in points]
    print(f"{len(points)} pulse points, {len(study.supply_runs())} supply runs")
    assert len(points) == 24 and len(set(names)) == 24
    assert {point.vout for point in points if point.corner.name in study.CROSSINGS} == {2.1}
    assert len(study.supply_runs()) == 12


# Overlap

@pytest.mark.parametrize("margin, status", [(0.001, 0), (-0.001, 1)])
def test_overlap_either_side_of_zero(margin, status):
    found = figures(gate_rise=margin, gate_fall=margin + 0.2)
    print(f"margin {margin:+.3f} V reads {found.overlap:+.6f} V")
    assert found.overlap == pytest.approx(margin, abs=1e-9)
    lines, verdict = judged(every_point(**{"tt_1.2_fast": found}))
    assert verdict == status
    assert lines[-1].startswith("SWITCH OVERLAP PASS" if status == 0 else "SWITCH OVERLAP MISS")


@pytest.mark.parametrize("rise, fall, edge", [(-0.3, -0.1, "rise"), (-0.1, -0.3, "fall")])
def test_lower_edge_in_either_order(rise, fall, edge):
    found = figures(gate_rise=rise, gate_fall=fall)
    print(f"rise {found.rise.overlap:+.3f} V, fall {found.fall.overlap:+.3f} V, least at the {found.least_edge.name}")
    assert found.rise.overlap == pytest.approx(rise, abs=1e-9)
    assert found.fall.overlap == pytest.approx(fall, abs=1e-9)
    assert found.overlap == pytest.approx(-0.3, abs=1e-9)
    assert found.least_edge.name == edge


def test_settled_threshold_not_instant():
    vectors = waveforms(gate_rise=-0.7, x_rise=0.7)
    found = study.pulse_figures(*(vectors[name] for name in study.PULSE_VECTORS), settled())

    # Read the gate against x + VT at the same instant
    higher = np.maximum(vectors["gate_p"], vectors["gate_n"])
    edge = (vectors["time"] > RISE - 1 * NS) & (vectors["time"] < RISE + 10 * NS)
    instant = np.min(higher[edge] - (vectors["node_x"][edge] + VT))
    print(f"instant reading {instant:+.4f} V, settled reading {found.rise.overlap:+.4f} V")
    assert instant == pytest.approx(0, abs=1e-9)
    assert found.rise.overlap == pytest.approx(-0.7, abs=1e-9)


def test_each_edge_uses_its_own_switch():
    values = settled(vt_n_low=1.2, vt_p_high=1.0)
    found = figures(values, gate_rise=0.0, gate_fall=0.0)
    print(f"rise {found.rise.overlap:+.3f} V, fall {found.fall.overlap:+.3f} V")
    assert found.rise.overlap == pytest.approx(-0.06, abs=1e-9)
    assert found.fall.overlap == pytest.approx(0.14, abs=1e-9)


# Dip, off current and pulse charge

@pytest.mark.parametrize("rise, fall", [(0.3, 0.5), (0.5, 0.3)])
def test_dip_larger_edge_in_either_order(rise, fall):
    found = figures(x_rise=rise, x_fall=fall)
    print(f"dips {found.rise.dip:.3f} V and {found.fall.dip:.3f} V, x_dip_v {found.dip:.3f} V")
    assert found.rise.dip == pytest.approx(rise, abs=1e-9)
    assert found.fall.dip == pytest.approx(fall, abs=1e-9)
    assert found.dip == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("low, high", [(2e-9, 1e-9), (1e-9, 2e-9)])
def test_off_current_greater_in_either_order(low, high):
    found = figures(settled(id_p_low=low, id_n_high=high))
    print(f"off {found.off_low:.5f} % with D low, {found.off_high:.5f} % with D high")
    assert found.off_current == pytest.approx(100 * 2e-9 / (CURRENT + 2e-9), rel=1e-9)
    assert max(found.off_low, found.off_high) == found.off_current


@pytest.mark.parametrize("leak_n, leak_p, state", [(3e-9, 1e-9, "high"), (1e-9, 3e-9, "low")])
def test_off_current_at_end_of_state_in_either_order(leak_n, leak_p, state):
    found = figures(leak_n=leak_n, leak_p=leak_p)
    print(f"operating points {found.off_low:.2e} % and {found.off_high:.2e} %, end of the high state "
          f"{found.off_end_high:.5f} %, end of the run {found.off_end_low:.5f} %")
    assert max(found.off_low, found.off_high) < 1e-10
    assert found.off_end_high == pytest.approx(100 * leak_n / (CURRENT + leak_n), rel=1e-9)
    assert found.off_end_low == pytest.approx(100 * leak_p / (CURRENT + leak_p), rel=1e-9)
    assert found.off_current == pytest.approx(100 * 3e-9 / (CURRENT + 3e-9), rel=1e-9)
    assert found.off_current == (found.off_end_high if state == "high" else found.off_end_low)


@pytest.mark.parametrize("scale_p, scale_n, output", [(1.002, 0.997, "OUTN"), (0.997, 1.002, "OUTP")])
def test_pulse_error_worse_output_in_either_order(scale_p, scale_n, output):
    found = figures(scale_p=scale_p, scale_n=scale_n)
    print(f"OUTP {found.error_p:+.4f} %, OUTN {found.error_n:+.4f} %, worse {found.q_error:+.4f} %")
    assert found.error_p == pytest.approx(100 * (scale_p - 1), abs=1e-6)
    assert found.error_n == pytest.approx(100 * (scale_n - 1), abs=1e-6)
    assert found.q_error == pytest.approx(-0.3, abs=1e-6)
    assert found.q_error == (found.error_n if output == "OUTN" else found.error_p)


@pytest.mark.parametrize("point, off, status", [("tt_1.2_slow", 0.0101, 1), ("tt_1.2_slow", 0.0099, 0),
                                                ("tt_1.65_slow", 0.0101, 0)])
def test_off_current_aim_at_low_output(point, off, status):
    lines, verdict = judged(every_point(**{point: quiet(off=off)}))
    assert verdict == status
    assert ("off_current_pct above" in lines[-1]) == (status == 1)


@pytest.mark.parametrize("first, second", [("tt_1.2_slow", "ss_1.2_fast"), ("ss_1.2_fast", "tt_1.2_slow")])
def test_summary_picks_worst_in_either_order(first, second):
    points = {point.name: point for point in study.pulse_points()}
    found = every_point(**{first: quiet(overlap=-0.4, dip=0.7, off=2e-3),
                           second: quiet(overlap=-0.5, dip=0.8, off=3e-3)})
    lines, _ = judged(found)
    summary = lines[-2]
    worst = points[second].label
    assert f"least switch_overlap_v -0.500 V at {worst} (rise)" in summary
    assert f"greatest x_dip_v 0.800 V at {worst}" in summary
    assert f"greatest off_current_pct at 1.2 V 0.003 at {worst}" in summary


def test_summary_picks_greater_share_in_either_order():
    for larger, smaller in (("ff", "ffhot"), ("ffhot", "ff")):
        lines, _ = judged(every_point(), shares(**{larger: 13e-6, smaller: 12e-6}))
        assert f"greatest driver share 13.000 uA at {larger}" in lines[-2]


# Supply cross-check

@pytest.mark.parametrize("split, ratio, passes", [(12e-6, 1.06, False), (12e-6, 0.94, False),
                                                  (12e-6, 1.04, True), (12e-6, 0.96, True)])
def test_supply_agreement_relative(split, ratio, passes):
    static_low, static_high = 13.7e-6, 13.9e-6
    found = study.supply_figures(split, 13.8e-6 + split * ratio, static_low, static_high)
    print(f"split {found.split * 1e6:.3f} uA against {found.difference * 1e6:.3f} uA")
    assert found.difference == pytest.approx(split * ratio, rel=1e-9)
    if passes:
        study.supply_agreement(found)
    else:
        with pytest.raises(CheckError, match="differ by"):
            study.supply_agreement(found)


@pytest.mark.parametrize("difference, passes", [(2.6e-6, False), (1.4e-6, False), (2.4e-6, True), (1.6e-6, True)])
def test_supply_agreement_absolute(difference, passes):
    found = study.supply_figures(2e-6, 13.8e-6 + difference, 13.8e-6, 13.8e-6)
    if passes:
        study.supply_agreement(found)
    else:
        with pytest.raises(CheckError, match="more than 0.500 uA"):
            study.supply_agreement(found)


def test_supply_disagreement_fails_the_study():
    found = {}
    for name in study.SWEPT + study.CROSSINGS:
        corner = study.CORNERS[name]
        difference = 12e-6 * (1.06 if name == "ss" else 1.0)
        found[study.SupplyRun(corner, True)] = (12e-6, 25.8e-6, 13.8e-6, 13.8e-6)
        found[study.SupplyRun(corner, False)] = (0.0, 13.8e-6 + difference, 13.8e-6, 13.8e-6)
    failures = {}
    supply = study.supplies(found, failures)
    assert list(failures) == ["supply_ss"]
    lines, status = judged(every_point(), supply, failures)
    assert status == 2
    assert lines[-1].startswith("SWITCH OVERLAP FAIL")


# Readers

def test_folder_round_trip(tmp_path):
    vectors = waveforms(gate_rise=-0.2, x_fall=0.4)
    folder = pulse_folder(tmp_path / "tt_1.65_slow", vectors)
    found = study.read_pulse(folder, VDD)
    print(study.pulse_line(study.pulse_points()[2], found))
    assert found == study.pulse_figures(*(vectors[name] for name in study.PULSE_VECTORS), settled())


def test_missing_waveform(tmp_path):
    folder = pulse_folder(tmp_path / "point")
    (folder / "pulse.raw").unlink()
    with pytest.raises(CheckError, match="pulse.raw: missing"):
        study.read_pulse(folder, VDD)


def test_garbled_waveform(tmp_path):
    folder = pulse_folder(tmp_path / "point")
    shutil.copy(CASES / "switch_overlap_garbled_raw.txt", folder / "pulse.raw")
    with pytest.raises(CheckError, match=r"pulse.raw: \d+ bytes of binary data, 3939 points need"):
        study.read_pulse(folder, VDD)


@pytest.mark.parametrize("stop, reason", [(19 * NS, "D0 crosses 1.65 V 1 times"), (30 * NS, "truncated window")])
def test_truncated_waveform(tmp_path, stop, reason):
    vectors = waveforms()
    kept = vectors["time"] <= stop
    folder = pulse_folder(tmp_path / "point", {name: values[kept] for name, values in vectors.items()})
    with pytest.raises(CheckError, match=reason):
        study.read_pulse(folder, VDD)


def test_garbled_settled(tmp_path):
    folder = pulse_folder(tmp_path / "point")
    shutil.copy(CASES / "switch_overlap_settled_garbled.txt", folder / "settled.txt")
    with pytest.raises(CheckError, match=r"settled.txt:9: unreadable line '6471e\+00'"):
        study.read_pulse(folder, VDD)


@pytest.mark.parametrize("change, reason", [(lambda text: text.replace("x_high", "x_hi"), "unexpected value x_hi"),
                                            (lambda text: text.replace("vdd = 3.3000", "vdd = 3.0000"), "the point runs at"),
                                            (lambda text: text + "in_high = 7e-05\n", "in_high is given twice"),
                                            (lambda text: "", "no value for vdd")])
def test_bad_settled(tmp_path, change, reason):
    folder = pulse_folder(tmp_path / "point")
    (folder / "settled.txt").write_text(change((folder / "settled.txt").read_text()))
    with pytest.raises(CheckError, match=reason):
        study.read_pulse(folder, VDD)


@pytest.mark.parametrize("log, reason", [("switch_overlap_timestep_log.txt", "Timestep too small"),
                                         ("switch_overlap_no_vector_log.txt", "not available")])
def test_log_errors(tmp_path, log, reason):
    folder = pulse_folder(tmp_path / "point")
    shutil.copy(CASES / log, folder / "ngspice.log")
    with pytest.raises(CheckError, match=reason):
        study.read_pulse(folder, VDD)


def test_missing_log(tmp_path):
    folder = pulse_folder(tmp_path / "point")
    (folder / "ngspice.log").unlink()
    with pytest.raises(CheckError, match="ngspice.log: missing"):
        study.read_pulse(folder, VDD)


def test_no_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="ngspice not found"):
        study.simulate(tmp_path / "point", "* empty\n.end\n", "")


def test_unreadable_runs_fail_the_study(tmp_path, monkeypatch, capsys):
    def simulate(folder, deck, netlist, timeout=study.TIMEOUT):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ngspice.log").write_text("Note: Compatibility modes selected: hs a\n")

    monkeypatch.setattr(study, "simulate", simulate)
    status = study.main(["--netlist", str(CASES / "switch_overlap_top.spice"), "--out", str(tmp_path), "-j", "1"])
    out = capsys.readouterr().out
    print(out)
    assert status == 2
    assert "fail: tt_1.2_slow: " in out and "settled.txt: missing" in out
    assert out.splitlines()[-1].startswith("SWITCH OVERLAP FAIL")


# Netlists and decks

def test_split_copy():
    text = study.assemble(CASES / "switch_overlap_top.spice")
    lines = study.logical_lines(text)
    split = study.subckt(lines, "dac16_split")
    slices = [line for line in split if line.endswith("dac16_slice")]
    print(split[0])
    assert split[0].endswith("VDD VSS VDDS")
    assert len(slices) == 16 and all(line.split()[6] == "VDDS" for line in slices)
    assert "XMB3 VCAS pbias VDD VDD" in " ".join(split)
    assert len(study.subckt(lines, "dac16")) == len(split)


def test_candidate_slice_replaces_the_netlist_slice():
    text = study.assemble(CASES / "switch_overlap_top.spice", CASES / "switch_overlap_slice.spice")
    slices = study.subckt(study.logical_lines(text), "dac16_slice")
    assert any(line.startswith("XM8 n D vlow") for line in slices)


def test_candidate_top_replaces_the_netlist_top(tmp_path):
    candidate = tmp_path / "candidate.spice"
    top = (CASES / "switch_overlap_top.spice").read_text().replace("XMB3", "XMB9")
    candidate.write_text(top)
    text = study.assemble(CASES / "switch_overlap_dac16.spice", candidate)
    assert "XMB9" in text and "XMB3" not in text and "XMS0" not in text


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("x15 D15 s15 OUTP OUTN VCAS VDD", "* x15"), "holds 15 instances"),
    (lambda text: text.replace("x3 D3 s3 OUTP OUTN VCAS VDD", "x3 D3 s3 OUTP OUTN VCAS vdrv"), "x3 takes its VDD pin from vdrv"),
    (lambda text: text.replace("IREF OUTP OUTN VDD VSS", "IREF OUTP OUTN VSS VDD"), "has the ports"),
    (lambda text: text.replace(".subckt dac16_slice", ".subckt dac16_cell"), "0 definitions of .subckt dac16_slice"),
    (lambda text: text.replace("XMB3 VCAS", "XMB3 VDDS"), "already uses the net VDDS"),
    (lambda text: text.replace("x7 D7 s7 OUTP OUTN VCAS VDD", "x7 D7 s7 OUTP OUTN VDD"), "x7 has 6 nodes")])
def test_bad_netlists(tmp_path, change, reason):
    netlist = tmp_path / "dac16.spice"
    netlist.write_text(change((CASES / "switch_overlap_top.spice").read_text()))
    with pytest.raises(CheckError, match=reason):
        study.assemble(netlist)


def test_empty_slice_file(tmp_path):
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(CheckError, match="0 definitions of .subckt dac16_slice"):
        study.assemble(CASES / "switch_overlap_top.spice", tmp_path / "empty.spice")


def test_missing_netlist(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        study.assemble(tmp_path / "dac16.spice")


def test_decks_filled():
    point = study.PulsePoint(study.CORNERS["ss"], 2.1, "fast")
    deck = study.pulse_deck(point)
    print(deck.splitlines()[0])
    assert deck.startswith("* switch overlap study: dac16 element 0 pulsed once at ss 2.10 V fast\n")
    assert "%{" not in deck
    assert "sky130.lib.spice ss\n.temp 125\n" in deck
    assert "PULSE(0 3 5n 0.125n 0.125n 19.875n 1)" in deck and "VOUTN OUTN 0 2.1\n" in deck
    supply = study.supply_deck(study.SupplyRun(study.CORNERS["sscold"], True))
    assert "%{" not in supply and ".temp -40\n" in supply
    assert "IREF OUTP OUTN VDD 0 VDDS dac16_split\n" in supply


# One real run

def test_present_drivers_one_point(tmp_path):
    """tt, 1.65 V and the slow edge of a committed copy of the present schematic.

    Only ngspice can show that the deck's probes, printed values and raw
    file are the ones that the readers expect, so this one point runs.
    """
    point = study.PulsePoint(study.CORNERS["tt"], 1.65, "slow")
    netlist = study.assemble(CASES / "switch_overlap_dac16.spice")
    found = study.run_pulse(point, netlist, tmp_path)
    print(study.pulse_line(point, found))
    assert found.least_edge.name == "rise"
    assert found.rise.overlap == pytest.approx(-1.762, abs=0.002)
    assert found.fall.overlap == pytest.approx(-0.406, abs=0.002)
    assert found.dip == pytest.approx(0.610, abs=0.002)
    assert found.off_current < 1e-10
    assert abs(found.q_error) < 0.3
