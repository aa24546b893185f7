# Whole dac16 layout

import copy
import json
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from onetile import tech
from onetile.blocks import dac16 as block
from onetile.blocks.dac16_unit import load_sizes
from onetile.checks import centroid as check
from onetile.checks import sizes as size_check
from onetile.tech import LayoutError

from layouts import copy_project, new_layout, region

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("dac16")
    print("building dac16")
    subprocess.run([sys.executable, "-m", "onetile.build", "dac16", "--out", str(out)], cwd=ROOT, check=True)
    return out / "dac16.gds", out / "dac16.json"


def read(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.cell("dac16")


def test_ports_on_metal_in_top_cell(built):
    layout, cell = read(built[0])
    manifest = json.loads(built[1].read_text())
    assert manifest["ports"] == block.PORTS
    for pin in manifest["pins"]:
        box = kdb.DBox(*pin["box"]).to_itype(layout.dbu)
        metal = region(layout, cell, pin["layer"])
        texts = [s.text for s in cell.shapes(tech.layer(layout, pin["layer"], tech.LABEL_PURPOSE)).each()
                 if s.text.string == pin["name"]]
        print(f"{pin['name']} on {pin['layer']}")
        assert (kdb.Region(box) - metal).is_empty()
        assert len(texts) == 1 and box.contains(texts[0].trans.disp)
    assert sorted(p["name"] for p in manifest["pins"]) == sorted(block.PORTS)


def test_data_inputs_along_top_edge(built):
    layout, cell = read(built[0])
    manifest = json.loads(built[1].read_text())
    top = cell.dbbox().top
    data = [p for p in manifest["pins"] if p["name"].startswith("D")]
    assert len(data) == 16
    assert all(p["box"][3] == pytest.approx(top, abs=0.001) for p in data)
    xs = [p["box"][0] for p in sorted(data, key=lambda p: int(p["name"][1:]))]
    assert xs == sorted(xs)


def test_manifest_rings_and_units(built):
    manifest = json.loads(built[1].read_text())
    rings = manifest["rings"]
    print("\n".join(f"{r['tap']}-tap ring on {r['net']} round {', '.join(r['encloses'])}" for r in rings))
    assert all(r["net"] and r["encloses"] for r in rings)
    nets = [r["net"] for r in rings]
    assert nets.count("VDD") >= 1 and nets.count("VSS") >= 3
    assert nets.count("drvlow") == 1
    array = manifest["array"]
    assert list(array["units"]) == block.UNITS
    assert all(len(positions) == 4 for positions in array["units"].values())
    assert array["grid"] == [19, 6] and array["dummies"] == 19 * 6 - 17 * 4
    assert array["gate"] == "IREF" and array["source"] == "VSS"


def test_unit_centroids_exact(built):
    lines, failures = check.check(*built)
    print("\n".join(lines))
    assert failures == []
    assert sum(1 for line in lines if line.endswith(" 0.0 nm off centre  ok")) == 17


def test_core_area_under_limit(built):
    manifest = json.loads(built[1].read_text())
    print(f"core area {manifest['area_um2']} um2")
    assert manifest["area_um2"] < 20000


@pytest.mark.parametrize("row, key, value, message", [
    ("cascode", "device", "nokit_nfet", "unknown device 'nokit_nfet'"),
    ("source", "fingers", 3, "odd count needs the centre position"),
    ("switch", "l", 0.3, "under the minimum 0.5 um"),
])
def test_bad_sizes_refused(row, key, value, message):
    sizes = copy.deepcopy(load_sizes())
    sizes[row][key] = value
    if key == "fingers":
        sizes[row]["w"] = 1.35 * value
    with pytest.raises(LayoutError, match=message):
        block.dac16(new_layout(), sizes)


def test_schematic_sizes(netlist):
    design = json.loads((ROOT / "design" / "sizes.json").read_text())
    text = netlist("dac16")
    for cell in ("dac16", "dac16_slice"):
        mismatches = size_check.compare(text, design, cell)
        print(cell, "\n".join(mismatches))
        assert mismatches == []


def build_patched(tmp_path, patch):
    target = copy_project(tmp_path)
    print("applying", patch)
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=target, check=True)
    subprocess.run([sys.executable, "-m", "onetile.build", "dac16", "--out", "gds"], cwd=target, check=True)
    return target / "gds" / "dac16.gds"


def test_switch_drain_short_drawn(built, tmp_path):
    patched = build_patched(tmp_path, "switch_drain_short.patch")
    layout, cell = read(patched)
    clean_layout, clean_cell = read(built[0])
    added = region(layout, cell, "met2") - region(clean_layout, clean_cell, "met2")
    outp = json.loads(built[1].read_text())
    bus = next(kdb.DBox(*p["box"]) for p in outp["pins"] if p["name"] == "OUTP")
    print("added met2:", added.bbox())

    # The added strap reaches from below up into the OUTP bus
    assert not added.is_empty()
    assert added.bbox().top * layout.dbu > bus.bottom
    vias = region(layout, cell, "via2") - region(clean_layout, clean_cell, "via2")
    assert vias.count() == 1 and bus.contains(vias.bbox().center().to_dtype(layout.dbu))


def test_diffusion_spacing_cut_drawn(built, tmp_path):
    patched = build_patched(tmp_path, "diffusion_spacing_cut.patch")
    spacings = []
    for gds in (built[0], patched):
        layout, cell = read(gds)
        array = layout.cell("dac16_array")
        diff = kdb.Region(array.begin_shapes_rec(tech.layer(layout, "diff")))
        spacings.append(min(pair.distance() for pair in diff.space_check(tech.nm(1.0)).each()))
    print("least diffusion spacing in the array, clean and patched:", spacings)
    assert spacings[0] == tech.rule("hvdifftap.15a")
    assert spacings[1] < tech.rule("hvdifftap.15a")


def test_slice_rules_by_drain_and_kind(netlist):
    design = json.loads((ROOT / "design" / "sizes.json").read_text())
    text = netlist("dac16")

    # The OUTP gate's enable nfet on a drain that no rule names
    moved = text.replace("XM7 p db pa VSS", "XM7 q db pa VSS")
    assert "XM7 q db pa VSS" in moved
    mismatches = size_check.compare(moved, design, "dac16_slice")
    print("\n".join(mismatches))
    assert "XM7: gate db matches no row of sizes.json" in mismatches
    assert "no device with gate DB P NFET (enable_n)" in mismatches

    # The OUTN gate's pull-up at the OUTP gate's size
    resized = text.replace("XM9 n D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.85 W=0.42",
                           "XM9 n D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.5")
    assert resized != text
    assert size_check.compare(resized, design, "dac16_slice") == [
        "XM9 (pull_up_n): W=0.5, sizes.json has 0.42", "XM9 (pull_up_n): L=0.5, sizes.json has 0.85"]


def channel_sizes(gds):
    """(W, L) in um of every channel of dac16, from poly over diffusion."""
    layout, cell = read(gds)
    channels = region(layout, cell, "poly") & region(layout, cell, "diff")
    return [(round(p.bbox().height() * layout.dbu, 3), round(p.bbox().width() * layout.dbu, 3))
            for p in channels.each()]


def test_driver_and_rail_channels_drawn(built):
    sizes = load_sizes()

    # Devices of each slice (XM4 to XM12) and of the driver rail in the top cell
    per_slice = {"drive_inv_p": 1, "drive_inv_n": 1, "pull_up_p": 1, "pull_up_n": 1, "enable_n": 2, "cross_n": 2,
                 "tail_n": 1}
    rail = {"rail_clamp_p": 1, "rail_cap_n": 1, "tail_feed_p": 1, "tail_diode_n": 1}
    expected = Counter()
    for rows, copies in ((per_slice, 16), (rail, 1)):
        for role, count in rows.items():
            row = sizes[role]
            expected[(round(row["w"] / row["fingers"], 3), row["l"])] += count * copies * row["fingers"]

    drawn = Counter(channel_sizes(built[0]))
    for (w, l), count in sorted(expected.items()):
        print(f"{w} um x {l} um: {drawn[(w, l)]} channels drawn, {count} in the schematic")
    assert all(drawn[size] == count for size, count in expected.items())


def test_cascode_l_halved_drawn(built, tmp_path):
    patched = build_patched(tmp_path, "cascode_l_halved.patch")

    # 17 cascodes of two 1.5 um fingers, and the bias branch's upper diode of one
    clean = channel_sizes(built[0])
    halved = channel_sizes(patched)
    print("1.5 um fingers, clean:", sorted(c for c in clean if c[0] == 1.5)[:3], "...")
    assert clean.count((1.5, 1.0)) == 2 * 17 + 1 and clean.count((1.5, 0.5)) == 0
    assert halved.count((1.5, 0.5)) == 2 * 17 and halved.count((1.5, 1.0)) == 1
    assert len(halved) == len(clean)
