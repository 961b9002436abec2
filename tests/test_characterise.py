import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import characterise  # noqa: E402

PSRR = (
    "psrr tt: psrr_50hz_db_m50=30.257, psrr_1khz_db_m50=30.162, psrr_50hz_db_zero=19.015, psrr_1khz_db_zero=19.006,"
    " psrr_50hz_db_p50=15.121, psrr_1khz_db_p50=-1.5e-1\n"
    "Not a sign-off. Schematic of bias, gm1_replica, vcm_driver, gm2, gmf and 1 more; runs in build/characterise/psrr_tt/spec\n"
)
OFFSET = "out_offset tt mismatch: out_offset_mv=-3.587..10.032(sigma 6.89)\nNot a sign-off.\n"


def test_figures_of_the_result_line():
    figures, reason = characterise.parse_result("psrr", "tt", PSRR)
    assert reason is None
    assert figures["psrr_50hz_db_zero"] == [pytest.approx(19.015)]
    assert figures["psrr_1khz_db_m50"] == [pytest.approx(30.162)]
    assert figures["psrr_1khz_db_p50"] == [pytest.approx(-0.15)]
    assert len(figures) == 6


def test_figures_over_mismatch():
    figures, reason = characterise.parse_result("out_offset", "tt", OFFSET, mismatch=True)
    assert reason is None
    assert characterise.spread(figures["out_offset_mv"]) == (pytest.approx(-3.587), pytest.approx(10.032))


def test_spread_in_either_order():
    for line in ("out_offset_mv=-3.5..10.0(sigma 6.9)", "out_offset_mv=10.0..-3.5(sigma 6.9)"):
        figures, _ = characterise.parse_result("out_offset", "ss_hot", f"out_offset ss_hot mismatch: {line}\n", mismatch=True)
        assert characterise.spread(figures["out_offset_mv"]) == (pytest.approx(-3.5), pytest.approx(10.0))


def test_a_missing_or_foreign_line_fails():
    with pytest.raises(ValueError):
        characterise.parse_result("psrr", "ss_cold", PSRR)
    with pytest.raises(ValueError):
        characterise.parse_result("psrr", "tt", "")
    with pytest.raises(ValueError):
        characterise.parse_result("out_offset", "tt", OFFSET)
    with pytest.raises(ValueError):
        characterise.parse_result("psrr", "tt", PSRR + PSRR)


def test_a_garbled_line_gives_no_figures():
    for line in (
        "psrr tt: ngspice: error: point_m50.sp failed, see command.log",
        "psrr tt: psrr_50hz_db_m50=nan",
        "psrr tt: psrr_50hz_db_m50=30.2.1",
        "psrr tt: psrr_50hz_db_m50=30..31",
        "psrr tt: ",
    ):
        figures, reason = characterise.parse_result("psrr", "tt", line + "\n")
        assert figures is None
        assert reason


def run(figures, reason=None):
    return figures, reason, "signoff sim ..."


def test_rows_take_typical_from_the_run_without_mismatch():
    results = {0: run({"out_offset_mv": [5.37]}), 30: run({"out_offset_mv": [10.0, -3.5]})}
    table, failed = characterise.rows("out_offset", "tt", results, "commit abc1234")
    assert not failed
    assert table == [[
        "out_offset", "out_offset_mv", "zero", "tt", "-3.5", "5.37", "10", "mV",
        "schematic blocks, extracted Gm1", "signoff sim ... and signoff sim ..., on commit abc1234",
    ]]
    results = {0: run({"out_offset_mv": [12.5]}), 30: run({"out_offset_mv": [10.0, -3.5]})}
    table, _ = characterise.rows("out_offset", "tt", results, "commit abc1234")
    assert table[0][4:7] == ["-3.5", "12.5", "12.5"]


def test_a_failed_run_marks_its_rows_with_the_reason():
    figures, reason = characterise.outcome("psrr", "ff_hot", None, "psrr ff_hot: ngspice: error: timestep too small\n", 0)
    table, failed = characterise.rows("psrr", "ff_hot", {None: run(figures, reason)}, "commit abc1234")
    assert failed and len(table) == 6
    assert all(row[5].startswith("not run: ") and "timestep too small" in row[5] and row[4] == row[6] == "" for row in table)

    figures, reason = characterise.outcome("psrr", "tt", None, PSRR, 1)
    assert figures is None and "exited 1" in reason

    results = {0: run({"out_offset_mv": [5.37]}), 30: run(None, "0 result lines for out_offset at tt over mismatch")}
    table, failed = characterise.rows("out_offset", "tt", results, "commit abc1234")
    assert failed and table[0][5] == "not run: 0 result lines for out_offset at tt over mismatch"


def test_a_figure_missing_from_one_point_is_not_run():
    figures, _ = characterise.parse_result("psrr", "tt", PSRR)
    del figures["psrr_50hz_db_p50"]
    table, failed = characterise.rows("psrr", "tt", {None: run(figures)}, "commit abc1234")
    assert failed
    missing = [row for row in table if row[5].startswith("not run")]
    assert len(missing) == 1 and missing[0][2] == "p50" and "psrr_50hz_db_p50" in missing[0][5]
    assert all(row[5] != "0" for row in table)


def test_a_partial_run_keeps_the_other_benches(tmp_path):
    path = tmp_path / "characterisation.csv"
    old = [["psrr", "psrr_50hz_db", "zero", "tt", "", "75", "", "dB", "s", "commit a"],
           ["thd_2mvpp", "thd_2mvpp_pct", "500u", "tt", "", "0.3", "", "%", "s", "commit a"]]
    path.write_text("\n".join(",".join(row) for row in [characterise.COLUMNS] + old) + "\n")
    new = [["thd_2mvpp", "thd_2mvpp_pct", "500u", "tt", "", "0.29", "", "%", "s", "commit b"]]
    assert characterise.merged(path, new, ["thd_2mvpp"]) == [old[0]] + new
    assert characterise.merged(tmp_path / "absent.csv", new, ["thd_2mvpp"]) == new
    path.write_text("bench,figure\npsrr,psrr_50hz_db\n")
    with pytest.raises(ValueError):
        characterise.merged(path, new, ["thd_2mvpp"])
