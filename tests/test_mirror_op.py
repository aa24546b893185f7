"""Mirror saturation margins"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("mirror_op", ROOT / "benches" / "mirror_op.py")
mirror_op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mirror_op)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="no netlist"):
        mirror_op.main([str(tmp_path / "absent.spice"), "--run", str(tmp_path)])


def test_netlist_without_a_cascode_fails():
    with pytest.raises(SystemExit, match="no finger found for cascode out"):
        mirror_op.fingers((CASES / "mirror_op_no_cascode.spice").read_text())


def test_least_margin_in_either_order():
    low = {"source out": 0.122, "cascode out": 0.156}
    high = {"source out": 0.262, "cascode out": 0.231}
    for results in ({"ss": low, "tt": high}, {"tt": high, "ss": low}):
        assert mirror_op.least(results) == (0.122, "ss", "source out")
    assert mirror_op.least({"tt": {"source out": 0.3, "cascode out": -0.01}}) == (-0.01, "tt", "cascode out")


def test_vds_against_node_voltages(tmp_path, netlist):
    """Each device's vds at tt against the node voltages of the same run, so
    that a swapped terminal or sign shows."""
    text = netlist("prim_mirror")
    print("running the operating point at tt")
    devices, nodes = mirror_op.run(("tt", 3.3, 27), text, mirror_op.fingers(text), 2.05, tmp_path / "tt")
    print(f"nodes {nodes}")
    expected = {
        "source ref": nodes["nref"],
        "source out": nodes["nout"],
        "cascode ref": nodes["IREF"] - nodes["nref"],
        "cascode out": nodes["OUT"] - nodes["nout"],
    }
    for role, (vds, vdsat) in devices.items():
        print(f"{role}: vds {vds:.4f} V, nodes give {expected[role]:.4f} V, vdsat {vdsat:.4f} V")
        # The model's own drain and source resistances take about 1 mV
        assert vds == pytest.approx(expected[role], abs=5e-3)
        assert 0 < vdsat < vds
    assert nodes["OUT"] == pytest.approx(1.2)
