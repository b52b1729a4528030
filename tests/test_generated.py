import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_aux_dac_netlist_matches_its_generator():
    typed = subprocess.run([sys.executable, str(ROOT / "scripts" / "aux_dac_netlist.py")],
                           check=True, capture_output=True, text=True).stdout
    assert (ROOT / "circuits" / "aux_dac.spice").read_text() == typed
