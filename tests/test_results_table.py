import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def table(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return subprocess.run([sys.executable, str(ROOT / "tools" / "results_table.py"), str(path)], capture_output=True, text=True)


def test_statistic_rows_land_at_their_corner(tmp_path):
    result = table(tmp_path, ['f_low_mismatch,"ss_hot, 3sigma of 30 samples",0.2484,Hz,schematic',
                              'f_low_mismatch,"ss_hot, 3sigma of 30 samples",0.3354,Hz,schematic',
                              "gain_db,tt,41.91,dB,schematic", "gain_db,ss_cold,42.43,dB,schematic"])
    assert result.returncode == 0, result.stderr
    row = next(line for line in result.stdout.splitlines() if line.startswith("| f_low_mismatch |"))
    assert "| 0.2484 to 0.3354 |" in row and row.split("|")[4].strip() == ""
    gain = next(line for line in result.stdout.splitlines() if line.startswith("| gain_db |"))
    assert "| 41.91 | 42.43 |" in gain
