import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/noise_two_blocks.txt"
sys.path.insert(0, str(ROOT / "benches"))
import noise_shares  # noqa: E402


def run(folder, *records):
    result = subprocess.run([sys.executable, str(ROOT / "benches/noise_shares.py"), *records],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def scaled(folder, name, factor):
    lines = []
    for line in CASE.read_text().splitlines():
        key, _, value = line.partition(" = ")
        lines.append(f"{key} = {float(value) * factor:e}")
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return name


def test_shares_of_a_known_case():
    total, devices = noise_shares.read_totals(CASE)
    assert total == pytest.approx(5e-6)
    shares = noise_shares.shares(devices)
    assert shares["gm1"] == pytest.approx(3e-6)
    assert shares["gm2"] == pytest.approx(4e-6)
    assert shares["fixture"] == 0


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_offset_is_kept(tmp_path, order):
    first = scaled(tmp_path, "first.txt", order[0])
    second = scaled(tmp_path, "second.txt", order[1])
    code, figures = run(tmp_path, f"{first}@-50", f"{second}@50")
    assert code == 0
    assert figures["noise_worst_uvrms"] == pytest.approx(10.0)
    assert figures["noise_worst_offset_mv"] == (50 if order[1] > order[0] else -50)
    assert figures["share_gm2_uvrms"] == pytest.approx(8.0)


def test_missing_record_fails(tmp_path):
    code, figures = run(tmp_path, "absent.txt@0")
    assert code != 0 and not figures


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(CASE.read_text().replace("4.000000e-06\ninoise_total_n.xdut.xgm2.xr1.nr1_body", "four\ninoise_total_n.xdut.xgm2.xr1.nr1_body"))
    code, figures = run(tmp_path, "bad.txt@0")
    assert code != 0 and not figures


def test_totals_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(CASE.read_text().replace("inoise_total = 5.000000e-06", "inoise_total = 9.000000e-06"))
    code, _ = run(tmp_path, "bad.txt@0")
    assert code != 0


def test_record_without_offset_fails(tmp_path):
    code, _ = run(tmp_path.parent, f"{CASE.name}")
    assert code != 0
