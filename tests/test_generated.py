import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_bias_netlist_matches_its_generator(tmp_path):
    copy = tmp_path / "bias_gen.py"
    copy.write_text((ROOT / "design/bias_gen.py").read_text())
    subprocess.run([sys.executable, str(copy)], check=True)
    assert (tmp_path / "bias.spice").read_text() == (ROOT / "design/bias.spice").read_text()


def test_pace_sources_match_make_paces(tmp_path):
    # the commands that make paces would run, each writing into tmp_path in place of benches/
    commands = subprocess.run(["make", "-n", "-s", "paces", "PYTHON=" + sys.executable], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.replace("\\\n", " ")
    lines = [line for line in commands.splitlines() if "benches/pace.py" in line]
    assert len(lines) == 2
    for line in lines:
        name = "boost_pace.inc" if "boost_pace.inc" in line else "pace.inc"
        subprocess.run(line.replace(f"benches/{name}", str(tmp_path / name)), shell=True, cwd=ROOT, check=True)
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()
