"""Ring faults of dac16 against the ring check"""

import subprocess
import sys
from pathlib import Path

import pytest

from onetile.checks.rings import check

from layouts import copy_project

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
RINGS = ROOT / "onetile" / "blocks" / "dac16.rings.toml"


def build(target):
    subprocess.run([sys.executable, "-m", "onetile.build", "dac16", "--out", "gds"], cwd=target, check=True)
    return target / "gds" / "dac16.gds", target / "gds" / "dac16.json"


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    print("building clean dac16")
    return build(copy_project(tmp_path_factory.mktemp("clean")))


def test_clean_block_passes(clean):
    report = check(*clean, RINGS)
    print("\n".join(report.lines))
    assert report.passed
    assert len(report.lines) == 8


@pytest.mark.parametrize("patch, ring, says", [
    ("ring_segment_removed.patch", "driver pfets", "is not one closed annulus"),
    ("ring_omitted.patch", "bias pfets", "missing: no n-tap ring holds exactly 1 p 0.42 x 3, 3 p 1.4 x 3"),
])
def test_fault_is_caught(tmp_path, patch, ring, says):
    target = copy_project(tmp_path)
    print("applying", patch)
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=target, check=True)
    report = check(*build(target), RINGS)
    print("\n".join(report.lines))
    assert not report.passed
    failed = [line for line in report.lines if "FAIL" in line]
    assert len(failed) == 1
    assert f"ring {ring}" in failed[0] and says in failed[0]
