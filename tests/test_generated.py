import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_bias_netlist_matches_its_generator(tmp_path):
    copy = tmp_path / "bias_gen.py"
    copy.write_text((ROOT / "design/bias_gen.py").read_text())
    subprocess.run([sys.executable, str(copy)], check=True)
    assert (tmp_path / "bias.spice").read_text() == (ROOT / "design/bias.spice").read_text()
