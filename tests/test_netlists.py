import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("block", ["bias", "pwgen"])
def test_generated_netlist_is_up_to_date(block):
    made = subprocess.run([sys.executable, str(ROOT / f"netlist/gen/{block}.py")], capture_output=True, text=True,
                          check=True, cwd=ROOT / "netlist/gen").stdout
    assert made == (ROOT / f"netlist/frotx_{block}.spice").read_text()
