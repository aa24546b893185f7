"""Schematic sizes"""

import json
from pathlib import Path

import pytest

from onetile.checks import sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PORTS = ["OUTP", "OUTN", "SWP", "SWN", "VCAS", "VBN", "VSS"]


@pytest.fixture(scope="module")
def design_sizes():
    return json.loads((ROOT / "design" / "sizes.json").read_text())


# The netlist cases are sized against their own table, so that a new sizing
# run leaves them valid.
@pytest.fixture(scope="module")
def case_sizes():
    return json.loads((CASES / "sizes_dac16_unit.json").read_text())


def case(name):
    return (CASES / f"sizes_dac16_unit_{name}.spice").read_text()


def test_dac16_unit_schematic(netlist, design_sizes):
    text = netlist("dac16_unit")

    ports, elements = sizes.parse_subckt(text, "dac16_unit")
    print(f"found {len(elements)} devices")
    assert ports == PORTS
    assert len(elements) == 4

    mismatches = sizes.compare(text, design_sizes, "dac16_unit")
    assert mismatches == []


@pytest.mark.parametrize("name", ["good", "within"])
def test_accepts(name, case_sizes):
    assert sizes.compare(case(name), case_sizes, "dac16_unit") == []


@pytest.mark.parametrize(
    "name, expected",
    [
        ("wide", "XM1 (source): W=23.24, sizes.json has 23"),
        ("long", "XM2 (cascode): L=1.011, sizes.json has 1"),
        ("fingers", "XM4 (switch): nf=2, sizes.json has 1"),
        ("missing", "no device with gate SWN (switch)"),
        ("garbled", "XM2: w=abc is not a number"),
        ("model", "XM1 (source): model sky130_fd_pr__nfet_01v8"),
        ("multiplier", "XM3 (switch): m=2"),
    ],
)
def test_reports(name, expected, case_sizes):
    mismatches = sizes.compare(case(name), case_sizes, "dac16_unit")
    print("\n".join(mismatches))
    assert len(mismatches) == 1
    assert mismatches[0].startswith(expected)


def test_no_subckt(case_sizes):
    with pytest.raises(ValueError, match="no .subckt dac16_unit"):
        sizes.compare(case("no_subckt"), case_sizes, "dac16_unit")
