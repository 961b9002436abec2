import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import model_records  # noqa: E402


def test_unnulled_offsets_are_read_and_named(tmp_path):
    path = tmp_path / model_records.UNNULLED
    path.write_text("offset_mv,vf_v\n-60,1.247\n-55,1.221\n")
    unnulled = model_records.read_unnulled(path)
    assert unnulled == {-60: 1.247, -55: 1.221}
    text = model_records.unnulled_text("ff_hot", unnulled)
    assert text.startswith("ff_hot: the gain record leaves out -60 mV (vf at 1.247 V), -55 mV (vf at 1.221 V)")


def test_an_empty_record_means_every_offset_nulled(tmp_path):
    path = tmp_path / model_records.UNNULLED
    path.write_text("offset_mv,vf_v\n")
    assert model_records.read_unnulled(path) == {}


@pytest.mark.parametrize("text", ["offset,vf\n-60,1.2\n", "offset_mv,vf_v\n-60,high\n", "offset_mv,vf_v\n-60\n"])
def test_a_garbled_record_fails(tmp_path, text):
    path = tmp_path / model_records.UNNULLED
    path.write_text(text)
    with pytest.raises(ValueError):
        model_records.read_unnulled(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        model_records.read_unnulled(tmp_path / model_records.UNNULLED)


def test_the_page_lists_the_offsets_past_the_range():
    text = model_records.page({}, {}, [], "abc1234", ["ff_hot: the gain record leaves out -60 mV"])
    assert "Offsets past the loop's range:\n\n- ff_hot: the gain record leaves out -60 mV" in text


def test_model_figures_come_from_the_bench_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("gm1_us = 144.01\nmodel_step_up_s = 0.17053\nnote: not a figure\nf_high_error_pct = 1.31\n")
    figures = model_records.log_figures(log, ["model_step_up_s", "f_high_error_pct"], "")
    assert figures["model_step_up_s"] == pytest.approx(0.17053) and figures["gm1_us"] == pytest.approx(144.01)
    with pytest.raises(ValueError, match="model_powerup_s"):
        model_records.log_figures(log, ["model_powerup_s"], "")
    log.write_text("model_step_up_s = 0,17\n")
    with pytest.raises(ValueError):
        model_records.log_figures(log, ["model_step_up_s"], "")
    with pytest.raises(ValueError, match="timestep too small"):
        model_records.log_figures(tmp_path / "absent.log", ["model_step_up_s"], "model tt: ngspice: timestep too small\n")
