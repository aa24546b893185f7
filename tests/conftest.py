# Shared test helpers

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def netlist(tmp_path):
    """Netlist one xschem cell with a HOME of its own, and return the text."""
    def run(cell):
        home = tmp_path / "home"
        home.mkdir(exist_ok=True)
        output = tmp_path / f"{cell}.spice"
        print(f"netlisting {cell}")
        result = subprocess.run(
            [str(ROOT / "xschem" / "netlist.sh"), cell, str(output)],
            cwd=ROOT,
            env=dict(os.environ, HOME=str(home)),
            capture_output=True,
            text=True,
        )
        print(result.stdout, end="")
        assert result.returncode == 0, result.stderr
        return output.read_text()
    return run
