import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import mains_record  # noqa: E402

FIGURES = {name: 0.5 for name, _, _ in mains_record.ROWS}


def test_a_figure_within_the_limit_passes():
    text, failed = mains_record.page("ss_cold", dict(FIGURES, mains_tran_uvpp=640.0), None, "abc1234")
    assert not failed
    assert "| output referred to the input, 50 Hz component | 640 | uV p-p |" in text


def test_a_figure_above_the_limit_fails():
    _, failed = mains_record.page("ss_cold", dict(FIGURES, mains_tran_uvpp=1001.0), None, "abc1234")
    assert failed


def test_a_run_without_figures_fails():
    text, failed = mains_record.page("ss_cold", None, "the mains run stopped early", "abc1234")
    assert failed
    assert "stopped early" in text
