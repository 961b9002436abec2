import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
import recovery  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
GAINS = {"tt": 42.0, "ss_cold": 41.9, "ss_hot": 41.3, "ff_hot": 41.8}
LABEL = "CI run of commit abc1234 on a clean clone"
CELLS_MIXED = "* The cells of bench ac\n* gm1, extracted by the project\n* gm1\n.subckt gm1 a b\n.ends\n* gm2\n.subckt gm2 a b\n.ends\n"
CELLS_SCHEMATIC = "* The cells of bench gmf_block\n* gmf\n.subckt gmf a b\n* BIAS\n.ends\n"


# FAKE RUN


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def curve(path, frequencies, values):
    write(path, "".join(f" {f:.10e}  {v:.10e} \n" for f, v in zip(frequencies, values)))


def gds(path, width, height):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("flat")
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, width, height))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def fake_tree(base):
    run = base / "signoff"
    spec = run / "preamp" / "spec"
    values = ["row,where,value,unit,netlist"]
    values += [f"gain_db,{corner},{GAINS[corner]},dB,schematic" for corner in CORNERS]
    values += [f"thd_pct,{corner},{0.25 + index * 0.05},%,schematic" for index, corner in enumerate(CORNERS)]
    values += ["cmrr_db,tt sample 1,76.2,dB,schematic", "cmrr_db,tt sample 2,75.9,dB,schematic"]
    values += ["vint_leakage,ff_hot,0.0071,pA,configured"]
    write(spec / "values.csv", "\n".join(values) + "\n")
    frequency = np.logspace(-2, 5, 50)
    for corner in CORNERS:
        write(spec / "ac" / corner / "cells.spice", CELLS_MIXED)
        write(spec / "ac" / corner / "nodes_zero.txt", "* Intermediate\n.ic v(vdd) = 1.2\n.ic v(vref) = 0.45\n.ic v(vcm) = 0.706\n"
              ".ic v(inp) = 0.7063\n.ic v(inn) = 0.7063\n.ic v(out) = 0.4512\n")
        curve(spec / "ac" / corner / "ac_response.txt", frequency, GAINS[corner] - 3 * np.log10(1 + (frequency / 1e4) ** 2))
        write(spec / "noise" / corner / "cells.spice", CELLS_MIXED)
        curve(spec / "noise" / corner / "noise_density_zero.txt", frequency, 30e-9 * (1 + 1 / frequency))
        write(spec / "thd" / corner / "cells.spice", CELLS_MIXED)
        write(spec / "offset" / corner / "cells.spice", CELLS_MIXED)
        write(spec / "offset" / corner / "command.log", "gain_db_split_m50 = 41.5\ngain_db_split_m25 = 41.8\ngain_db_zero = 42\n"
              "gain_db_split_p25 = 41.8\ngain_db_split_p50 = 41.4\ngain_db_single_p50 = 41.3\ngain_change_db = 0.6\n")
    for sample in (1, 2):
        write(spec / "cmrr" / f"tt_sample_{sample}" / "cells.spice", CELLS_MIXED)
    write(spec / "gmf_block" / "ff_hot" / "cells.spice", CELLS_SCHEMATIC)
    items = [{"name": "gain_db", "status": "pass", "text": ""},
             {"name": "model_f_high_error_pct", "status": "fail", "text": "there is no [[bench]] named model yet", "pending": "not built"}]
    write(run / "preamp" / "report.json", json.dumps({"name": "preamp", "verdict": "OPEN", "figures": {"spec.gain_db": 41.3},
                                                       "checks": {"spec": {"status": "open", "items": items}}}))
    write(run / "gm1" / "report.json", json.dumps({"name": "gm1", "verdict": "PASS", "figures": {"gm1.area_um2": 197193.2096},
                                                    "checks": {"lvs": {"status": "pass", "items": []}}}))
    gds(run / "gm1" / "cells" / "gm1" / "flat.gds", 351.04, 561.74)

    rows = ["bench,figure,point,corner,min,typical,max,unit,source,run"]
    for corner in CORNERS:
        rows.append(f"psrr,psrr_50hz_db,zero,{corner},,19.0,,dB,extracted gm1 and schematic rest,work tree at abc1234")
        rows.append(f"input,ibias_p_pa,zero,{corner},,-2043,,pA,extracted gm1 and schematic rest,work tree at abc1234")
        for point, value in (("offset -50 mV", 76.0), ("offset 0 mV", 108.0), ("offset +50 mV", 75.9)):
            rows.append(f"cmrr,cmrr_db,{point},{corner},{value - 0.3},{value},{value + 0.3},dB,extracted gm1 and schematic rest,"
                        "work tree at abc1234")
        rows.append(f"input,zdiff_mohm,zero,{corner},,"
                    + ("not run: ngspice timestep too small,,,," if corner == "ss_cold" else "850,,MOhm,extracted gm1,")
                    + "work tree at abc1234")
    for tag, point, value in (("2mvpp", "500u", 0.3), ("4mvpp", "1m", 1.5), ("5mvpp", "1250u", 12.0)):
        for index, corner in enumerate(CORNERS):
            rows.append(f"thd_{tag},thd_{tag}_pct,{point},{corner},,{value + index * 0.1:g},,%,extracted gm1 and schematic rest,"
                        "work tree at abc1234")
    characterisation = write(base / "characterisation.csv", "\n".join(rows) + "\n")

    model = base / "model"
    write(model / "README.md", "# Model records\n\nTyped out by tools/model_records.py from `make model-records` on commit 36a69ee, "
          "2026-12-24.\n")
    write(model / "parameters.csv", "corner,name,value,unit\n" + "".join(
        f"{corner},gm2_us,1.15,uS\n{corner},cl_total_pf,18.6,pF\n" for corner in CORNERS))
    write(model / "thd.csv", "corner,amplitude_mvpp,thd_pct\n" + "".join(
        f"{corner},{amplitude},{0.06 * amplitude ** 2}\n" for corner in CORNERS for amplitude in (0.5, 1, 2, 4, 8)))
    write(model / "gain_offset.csv", "corner,offset_mv,gain_db\n" + "".join(
        f"{corner},{offset},{42 - offset ** 2 / 4000}\n" for corner in CORNERS for offset in (-50, 0, 50)))
    write(model / "noise_psd.csv", "corner,frequency_hz,density_nv\n" + "".join(
        f"{corner},{f:g},{30 * (1 + 1 / f):g}\n" for corner in CORNERS for f in (1, 10, 100, 1000, 10000)))
    write(model / "recovery.csv", "corner,case,time_s,out_v\n" + "".join(
        f"{corner},{case},{time:g},{0.45 + 0.3 * math.exp(-time / 0.005)}\n"
        for corner in CORNERS for case in ("step_up", "step_down", "powerup") for time in (0, 0.001, 0.01, 0.1, 0.5)))

    pages = base / "recovery"
    ok = {corner: ({"powerup_fast_s": 0.0097, "powerup_slow_s": 0.0166, "powerup_rest_drift_mv": 1.5}, None)
          for corner in CORNERS}
    write(pages / "powerup.md", recovery.page("powerup", ok, "9f563f9")[0])
    steps = {corner: ({"step_up_s": 0.0042, "step_down_s": 0.011, "step_rest_drift_mv": -2.0}, None) for corner in CORNERS}
    steps["ss_hot"] = (None, "timestep too small")
    write(pages / "step.md", recovery.page("step", steps, "9f563f9")[0])

    readme = write(base / "README.md", "# Malbiq\n\n## Block diagram\n\n```\n inp --> Gm1 --> out\n```\n\n## Results\n")
    crossing = fake_crossing(base, run)
    return ["--characterisation", str(characterisation), "--model", str(model), "--recovery", str(pages),
            "--readme", str(readme), "--out", str(base / "doc"), "--crossing-config", str(crossing)], run


CROSSING = """kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "ff_hot_wcs_low"
process = "ff"
vdd = 1.14
temp = 70
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot_typical"
process = "ff"
vdd = 1.26
temp = 70

[[spec]]
name = "f_low_hz"
figure = "ac.f_low_hz"
min = 0.2
max = 1.0
unit = "Hz"

[[spec]]
name = "noise_uvrms"
figure = "noise.noise_uvrms"
max = 4.0
unit = "uVrms"
"""


def fake_crossing(base, run):
    """A crossing run whose lower edge misses at -50 mV with wcs passives and holds with typical ones."""
    spec = run / "crossing" / "spec"
    write(spec / "values.csv", "row,where,value,unit,netlist\n"
          "f_low_hz,ff_hot_wcs_low,0.3048,Hz,schematic\nf_low_hz,ff_hot_wcs_low,0.1147,Hz,schematic\n"
          "f_low_hz,ff_hot_typical,0.21,Hz,schematic\nf_low_hz,ff_hot_typical,0.39,Hz,schematic\n"
          "noise_uvrms,ff_hot_wcs_low,3.95,uVrms,schematic\nnoise_uvrms,ff_hot_typical,3.9,uVrms,schematic\n")
    write(spec / "ac" / "ff_hot_wcs_low" / "command.log", "f_low_hz_m50 = 0.1147\nf_low_hz_zero = 0.2509\nf_low_hz_p50 = 0.3048\n"
          "f_low_hz_single_m50 = 0.11475\nf_low_hz = 0.3048\nf_low_hz = 0.1147\n")
    write(spec / "ac" / "ff_hot_typical" / "command.log", "f_low_hz_m50 = 0.21\nf_low_hz_p50 = 0.39\n")
    for corner, value in (("ff_hot_wcs_low", 3.95), ("ff_hot_typical", 3.9)):
        write(spec / "noise" / corner / "command.log", f"noise_uvrms_m50 = {value}\nnoise_uvrms_zero = 3.3\nnoise_uvrms = {value}\n")
    write(run / "crossing" / "report.json", json.dumps({"name": "crossing", "verdict": "OPEN", "figures": {},
                                                         "checks": {"spec": {"status": "open", "items": []}}}))
    return write(base / "crossing.toml", CROSSING)


@pytest.fixture
def tree(tmp_path):
    options, run = fake_tree(tmp_path)
    return tmp_path, options, run


# FIGURES


def test_min_typical_max_over_corners_in_either_order():
    points = [("ss_cold", 5.0, 5.0, 5.0), ("tt", 2.0, 2.0, 2.0), ("ff_hot", -1.0, -1.0, -1.0)]
    for order in (points, points[::-1]):
        assert datasheet.summary(order) == (-1.0, (2.0, 2.0), 5.0)


def test_typical_is_the_range_of_several_tt_runs():
    points = [("tt", 76.3, 76.3, 76.3), ("tt", 75.9, 75.9, 75.9)]
    assert datasheet.summary(points) == (75.9, (75.9, 76.3), 76.3)
    assert datasheet.summary([("ff_hot", 0.007, 0.007, 0.007)])[1] is None


def test_a_limit_met_and_missed():
    floor = {"name": "cmrr_db", "min": 60}
    ceiling = {"name": "noise_uvrms", "max": 4.0}
    assert datasheet.verdict(floor, [61.0, 75.0]) == "met"
    assert datasheet.verdict(floor, [75.0, 59.9]) == "missed"
    assert datasheet.verdict(ceiling, [3.9, 3.2]) == "met"
    assert datasheet.verdict(ceiling, [3.2, 4.1]) == "missed"
    assert datasheet.verdict({"name": "gain_db", "min": 37, "max": 43}, [36.9, 42]) == "missed"
    assert datasheet.verdict({"name": "noise_stretch", "max": 2.5, "stretch": True}, [3.3]) == "missed (stretch)"
    assert datasheet.verdict(ceiling, []) == "not measured"


def test_corner_of_samples_ramps_and_folders():
    assert datasheet.corner_of("tt sample 3", CORNERS) == "tt"
    assert datasheet.corner_of("ss_cold tramp=2u", CORNERS) == "ss_cold"
    assert datasheet.corner_of("ss_hot_sample12", CORNERS) == "ss_hot"
    assert datasheet.corner_of("ff_hot_tramp_1m", CORNERS) == "ff_hot"
    assert datasheet.corner_of("ss_hot, 3sigma of 30 samples", CORNERS) == "ss_hot"
    with pytest.raises(datasheet.InputError):
        datasheet.corner_of("fs_cold", CORNERS)


def test_numbers_keep_four_digits():
    assert datasheet.fmt(10331.4) == "10330"
    assert datasheet.fmt(41.9969) == "42.00"
    assert datasheet.fmt(-0.05) == "-0.05000"
    assert datasheet.span(75.88, 76.27) == "75.88 to 76.27"


# INPUTS


def test_values_of_the_run(tmp_path):
    rows = [{"name": "gain_db", "min": 37}, {"name": "cmrr_db", "min": 60}]
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\ngain_db,ss_hot,41.27,dB,schematic\n"
                 "cmrr_db,tt sample 2,75.9,dB,schematic\ncmrr_db,tt sample 1,76.2,dB,schematic\n")
    values = datasheet.signoff_values(path, rows, CORNERS)
    assert values == {"gain_db": [("ss_hot", 41.27)], "cmrr_db": [("tt", 75.9), ("tt", 76.2)]}


@pytest.mark.parametrize("text", [
    "row,where,value\ngain_db,tt,forty\n",
    "row,where,value\ngain_db,tt,nan\n",
    "row,where\ngain_db,tt\n",
    "row,where,value\nfoo_db,tt,1\n",
    "row,where,value\ngain_db,slow,41\n",
    "row,where,value\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = write(tmp_path / "values.csv", text)
    with pytest.raises(datasheet.InputError):
        datasheet.signoff_values(path, [{"name": "gain_db", "min": 37}], CORNERS)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.InputError, match="missing"):
        datasheet.signoff_values(tmp_path / "values.csv", [], CORNERS)


def test_source_from_the_cells_of_a_bench(tmp_path):
    write(tmp_path / "ac" / "tt" / "cells.spice", CELLS_MIXED)
    write(tmp_path / "gmf_block" / "tt" / "cells.spice", CELLS_SCHEMATIC)
    write(tmp_path / "model" / "tt" / "cells.spice", CELLS_MIXED)
    assert datasheet.bench_source(tmp_path, "ac") == "extracted Gm1, schematic rest"
    assert datasheet.bench_source(tmp_path, "gmf_block") == "schematic"
    assert datasheet.bench_source(tmp_path, "model") == "model against extracted Gm1, schematic rest"
    write(tmp_path / "ac" / "ss_hot" / "cells.spice", CELLS_SCHEMATIC)
    with pytest.raises(datasheet.InputError, match="different netlists"):
        datasheet.bench_source(tmp_path, "ac")
    with pytest.raises(datasheet.InputError):
        datasheet.bench_source(tmp_path, "noise")


def test_characterisation_not_run_keeps_its_reason(tmp_path):
    header = "bench,figure,point,corner,min,typical,max,unit,source,run\n"
    path = write(tmp_path / "c.csv", header + "psrr,psrr_1khz_db,p50,ff_hot,,not run (no operating point),,dB,,work tree\n"
                 "psrr,psrr_1khz_db,p50,tt,18.2,19.5,21,dB,extracted gm1,work tree\n")
    records = datasheet.characterisation(path, CORNERS)
    assert records[0]["values"] is None and records[0]["reason"] == "no operating point"
    assert records[1]["values"] == (18.2, 19.5, 21.0)
    write(path, header + "psrr,psrr_1khz_db,p50,ff_hot,,not run,,dB,,work tree\n")
    with pytest.raises(datasheet.InputError, match="no reason"):
        datasheet.characterisation(path, CORNERS)


@pytest.mark.parametrize("row", [
    "psrr,psrr_1khz_db,p50,tt,18,nineteen,21,dB,extracted gm1,work tree",
    "psrr,psrr_1khz_db,p50,tt,21,19,18,dB,extracted gm1,work tree",
    "psrr,psrr_1khz_db,p50,slow,18,19,21,dB,extracted gm1,work tree",
    "psrr,psrr_1khz_db,p50,tt,18,19,21,dB,extracted gm1,",
    "psrr,psrr_1khz_db,p50,tt,18,19",
])
def test_garbled_characterisation_fails(tmp_path, row):
    path = write(tmp_path / "c.csv", "bench,figure,point,corner,min,typical,max,unit,source,run\n" + row + "\n")
    with pytest.raises(datasheet.InputError):
        datasheet.characterisation(path, CORNERS)


def test_recovery_page_of_tools_recovery(tmp_path):
    results = {corner: ({"step_up_s": 0.0042, "step_down_s": 0.011 + index * 1e-3, "step_rest_drift_mv": -2.0}, None)
               for index, corner in enumerate(CORNERS)}
    results["ss_cold"] = (None, "timestep too small")
    path = write(tmp_path / "step.md", recovery.page("step", results, "9f563f9")[0])
    run, times = datasheet.recovery_page(path, CORNERS)
    assert run == "make step on commit 9f563f9"
    assert times["-50 mV on one electrode"]["ff_hot"] == pytest.approx(0.014)
    assert times["+50 mV on one electrode"]["ss_cold"] is None
    assert set(times) == {"+50 mV on one electrode", "-50 mV on one electrode"}
    write(path, path.read_text().replace("| ff_hot | 4.2 ms", "| ff_hot | 4,2 ms"))
    with pytest.raises(datasheet.InputError):
        datasheet.recovery_page(path, CORNERS)


def range_figures(two, four, five):
    return {"2mvpp": dict(zip(CORNERS, two)), "4mvpp": dict(zip(CORNERS, four)), "5mvpp": dict(zip(CORNERS, five))}


def test_input_range_stops_at_the_first_amplitude_over_the_bound_in_either_order():
    within = [0.3, 0.4, 0.5, 0.45]
    assert datasheet.largest_within(range_figures(within, [1.5, 1.9, 1.2, 1.0], [12, 3, 1, 1]), CORNERS) == 4
    assert datasheet.largest_within(range_figures(within, [1.0, 1.2, 1.9, 2.1], [1, 1, 1, 1]), CORNERS) == 2
    assert datasheet.largest_within(range_figures(within, [2.1, 1.9, 1.2, 1.0], [1, 1, 1, 1]), CORNERS) == 2
    assert datasheet.largest_within(range_figures([0.3, 2.5, 0.5, 0.4], [1, 1, 1, 1], [1, 1, 1, 1]), CORNERS) is None
    # a corner without a figure ends the range there
    assert datasheet.largest_within(range_figures(within, [1.5, None, 1.2, 1.0], [1, 1, 1, 1]), CORNERS) == 2


def test_input_range_of_the_characterisation(tree):
    base, options, _ = tree
    records = datasheet.characterisation(base / "characterisation.csv", CORNERS)
    figures, lost = datasheet.input_range(records, CORNERS)
    assert figures["4mvpp"]["ss_cold"] == pytest.approx(1.6) and not lost
    failed = [dict(record, values=None, reason="timestep too small") if record["bench"] == "thd_5mvpp" and record["corner"] == "ff_hot"
              else record for record in records]
    figures, lost = datasheet.input_range(failed, CORNERS)
    assert figures["5mvpp"]["ff_hot"] is None and lost == ["- 5 mVpp, ff_hot: not run (timestep too small)"]
    with pytest.raises(datasheet.InputError):
        datasheet.input_range([record for record in records if record["corner"] != "tt" or record["bench"] != "thd_4mvpp"], CORNERS)


def beat_page(tmp_path, results):
    return write(tmp_path / "beats.md", recovery.beats_page(results, "abc1234")[0])


def test_beats_page_of_tools_recovery(tmp_path):
    figures = {"gain_db": 41.9, "f_low_hz": 0.399, "beat_shift_uv": -104.0, "beat_expected_uv": -100.0, "beat_excess_pct": 4.0,
               "rest_drift_mv": 0.25, "rest_drift_uv": 2.0, "rest_drift_share_pct": 2.0}
    for size in recovery.BEAT_SIZES:
        figures.update({f"shift_{size}mv_uv": -30.0, f"expected_{size}mv_uv": -29.0, f"excess_{size}mv_pct": 3.4,
                        f"swing_{size}mv_mv": 120.0})
    results = {corner: (figures, None) for corner in CORNERS}
    results["ss_hot"] = (None, "timestep too small")
    label, rows = datasheet.beats_page(beat_page(tmp_path, results), CORNERS)
    assert label == "make beats on commit abc1234"
    assert rows["tt"]["shift"] == "-104.0 uV" and rows["tt"]["expected"] == "-100.0 uV" and rows["ss_hot"] is None
    assert datasheet.beats_page(tmp_path / "absent.md", CORNERS) is None
    path = tmp_path / "beats.md"
    write(path, path.read_text().replace("| tt | 0.399 Hz | 41.90 dB | -100.0 uV", "| tt | 0.399 Hz | 41.90 dB | -100,0 uV"))
    with pytest.raises(datasheet.InputError):
        datasheet.beats_page(path, CORNERS)


# WHOLE DATASHEET


def test_whole_datasheet(tree):
    base, options, run = tree
    assert datasheet.main([str(run), LABEL, *options]) == 0
    text = (base / "doc" / "datasheet.md").read_text()
    assert text.startswith("# Malbiq preamplifier\n\nTyped out by tools/datasheet.py")
    assert f"1. {LABEL}" in text.split("## Runs")[1]
    assert "| Midband gain | `gain_db` | 41.30 | 42.00 | 42.00 | ≥ 37 and ≤ 43 | dB | met | extracted Gm1, schematic rest | 1 |" in text
    assert "| `cmrr_db` | 75.90 | 75.90 to 76.20 | 76.20 | ≥ 60 |" in text
    assert "| `vint_leakage` | 0.007100 | (ff_hot only) | 0.007100 | ≤ 0.1 | pA | met | schematic | 1 |" in text
    assert "- `model_f_high_error_pct`: there is no [[bench]] named model yet" in text
    assert "- +50 mV on one electrode, ss_hot: not run (run 4)" in text
    assert "Differential input impedance at 50 Hz, 0 mV, ss_cold: not run (ngspice timestep too small)" in text
    assert "| CMRR at 50 Hz, bias-electrode loop closed | offset -50 mV | 75.70 | 76.00 | 76.30 | dB | all |" in text
    assert "| Differential input impedance at 50 Hz | 0 mV | 850.0 | 850.0 | 850.0 | MOhm | tt, ss_hot, ff_hot |" in text
    assert "197,193 µm² (351.0 × 561.7 µm" in text
    assert "| whole IP | 0.53 |" in text
    assert "| -50 mV on one electrode | 11.0 ms | 11.0 ms | 11.0 ms | 0.5 s |" in text
    assert "inp --> Gm1 --> out" in text
    assert "| vcm | output | 0.7060 V |" in text and "| vdd | supply | 1.140 to 1.260 V |" in text
    assert "a load of 0.1 µS lowers the gain by 0.7 dB and 1 pF more lowers the upper edge by 5%" in text
    assert "4. make step on commit 9f563f9" in text and "2. make model-records on commit 36a69ee" in text and "(run 2)" in text
    assert "| cl_total_pf | pF | 18.60 | 18.60 | 18.60 | 18.60 |" in text
    assert "| 4 mVpp | 1.50% | 1.60% | 1.70% | 1.80% |" in text
    assert "THD stays within 2% at every corner up to 4 mVpp" in text and "At 5 mVpp it reaches 12.30% at ff_hot." in text
    assert "The beat record (`make beats`) has not been run on this design" in text
    assert "| fast devices at 70 °C and 1.14 V with wcs passives | `f_low_hz` | 0.1147 | 0.3048 | ≥ 0.2 and ≤ 1 | Hz | missed |" in text
    assert "| fast devices at 70 °C and 1.26 V with typical passives | `noise_uvrms` | 3.900 | 3.900 | ≤ 4 | uVrms | met |" in text
    assert "- fast devices at 70 °C and 1.14 V with wcs passives: Lower -3 dB edge is 0.1147 Hz at -50 mV, against ≥ 0.2 and ≤ 1." in text
    assert text.count("\n- fast devices at 70 °C") == 1
    for name in ("gain", "noise", "gain_offset", "cmrr_offset", "thd", "recovery"):
        png = base / "doc" / f"datasheet_{name}.png"
        assert png.stat().st_size > 5000 and f"(datasheet_{name}.png)" in text


@pytest.mark.parametrize("lost", [
    "signoff/preamp/spec/values.csv", "signoff/preamp/report.json", "signoff/gm1/report.json",
    "signoff/preamp/spec/offset/ss_hot/command.log", "signoff/preamp/spec/noise/tt/noise_density_zero.txt",
    "characterisation.csv", "model/thd.csv", "model/recovery.csv", "model/README.md", "recovery/powerup.md",
    "signoff/crossing/spec/values.csv", "signoff/crossing/report.json", "signoff/crossing/spec/ac/ff_hot_typical/command.log",
])
def test_a_missing_input_fails(tree, lost, capsys):
    base, options, run = tree
    (base / lost).unlink()
    assert datasheet.main([str(run), LABEL, *options]) == 1
    assert Path(lost).name in capsys.readouterr().err
    assert not (base / "doc" / "datasheet.md").exists()


def drop_corner(path, corner):
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith(corner + ",")) + "\n")


def test_a_model_corner_needs_rows_or_a_reason(tree, capsys):
    base, options, run = tree
    drop_corner(base / "model" / "gain_offset.csv", "ss_hot")
    assert datasheet.main([str(run), LABEL, *options]) == 1
    assert "no rows at ss_hot" in capsys.readouterr().err
    for name in ("parameters", "thd", "gain_offset", "noise_psd", "recovery"):
        drop_corner(base / "model" / f"{name}.csv", "ss_hot")
    with open(base / "model" / "README.md", "a") as handle:
        handle.write("\nRuns that gave no record:\n\n- ss_hot, model: ngspice failed on model_gmf.sp\n")
    assert datasheet.main([str(run), LABEL, *options]) == 0
    text = (base / "doc" / "datasheet.md").read_text()
    assert "| cl_total_pf | pF | 18.60 | 18.60 | not run | 18.60 |" in text
    assert "- ss_hot: not run (ngspice failed on model_gmf.sp)" in text


def test_model_records_name_their_run(tree, capsys):
    base, options, run = tree
    (base / "model" / "README.md").write_text("# Model records\n")
    assert datasheet.main([str(run), LABEL, *options]) == 1
    assert "names no make target" in capsys.readouterr().err


def notes_records(currents, rejections):
    records = [{"figure": "ibias_p_pa", "values": (value, value, value)} for value in currents]
    return records + [{"figure": "psrr_50hz_db", "values": (value, value, value)} for value in rejections]


def test_integrator_notes_take_the_worst_in_either_order():
    for currents, rejections in (([-2000, -6600], [19.0, 30.0]), ([-6600, -2000], [30.0, 19.0])):
        text = " ".join(datasheet.integrator_notes(notes_records(currents, rejections)))
        assert "out of the pins and reaches 6.6 nA" in text and "drop 66 mV" in text
        assert "19.0 dB at worst" in text and "about 112 µV" in text


def test_integrator_notes_without_a_bias_current_fail():
    with pytest.raises(datasheet.InputError):
        datasheet.integrator_notes(notes_records([], [19.0]))


def test_whole_datasheet_with_beats(tree):
    base, options, run = tree
    figures = {"gain_db": 41.9, "f_low_hz": 0.399, "beat_shift_uv": -104.0, "beat_expected_uv": -100.0, "beat_excess_pct": 4.0,
               "rest_drift_mv": 0.25, "rest_drift_uv": 2.0, "rest_drift_share_pct": 2.0}
    for size in recovery.BEAT_SIZES:
        figures.update({f"shift_{size}mv_uv": -30.0, f"expected_{size}mv_uv": -29.0, f"excess_{size}mv_pct": 3.4,
                        f"swing_{size}mv_mv": 120.0})
    beat_page(base / "recovery", {corner: (figures, None) for corner in CORNERS})
    assert datasheet.main([str(run), LABEL, *options]) == 0
    text = (base / "doc" / "datasheet.md").read_text()
    assert "| tt | 0.399 Hz | -100.0 uV | -104.0 uV | +4.0% | met |" in text and "make beats on commit abc1234" in text


def test_a_characterisation_without_a_range_bench_fails(tree, capsys):
    base, options, run = tree
    path = base / "characterisation.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("thd_4mvpp")) + "\n")
    assert datasheet.main([str(run), LABEL, *options]) == 1
    assert "thd_4mvpp" in capsys.readouterr().err


# CROSSINGS


def test_worst_point_takes_the_failing_value_in_either_order():
    row = {"name": "f_low_hz", "figure": "ac.f_low_hz", "min": 0.2, "max": 1.0}
    printed = {"f_low_hz_m50": 0.1147, "f_low_hz_p50": 1.2, "f_low_hz_zero": 0.25}
    for found in ([0.1147, 0.25], [0.25, 0.1147]):
        assert datasheet.worst_point(row, found, printed) == (0.1147, "-50 mV")
    for found in ([0.25, 1.2], [1.2, 0.25]):
        assert datasheet.worst_point(row, found, printed) == (1.2, "+50 mV")


def test_worst_point_of_a_max_row_and_of_a_span():
    row = {"name": "noise_uvrms", "figure": "noise.noise_uvrms", "max": 4.0}
    assert datasheet.worst_point(row, [4.16], {"noise_uvrms_m50": 4.16, "noise_uvrms_single_p50": 3.99}) == (4.16, "-50 mV")
    assert datasheet.worst_point(row, [3.99], {"noise_uvrms_m50": 4.16, "noise_uvrms_single_p50": 3.99}) == (3.99, "+50 mV on one electrode")
    span_row = {"name": "gain_change_db", "figure": "offset.gain_change_db", "max": 1.0}
    assert datasheet.worst_point(span_row, [1.2], {"gain_change_db": 1.2, "gain_db_zero": 41.0}) == (1.2, None)


def test_corner_words():
    corner = {"name": "x", "process": "ff", "vdd": 1.14, "temp": 70, "res": "wcs", "cap": "wcs", "hbt": "wcs"}
    assert datasheet.corner_words(corner) == "fast devices at 70 °C and 1.14 V with wcs passives"
    assert datasheet.corner_words({"name": "y", "process": "ss", "vdd": 1.26, "temp": 0}) == \
        "slow devices at 0 °C and 1.26 V with typical passives"
    mixed = datasheet.corner_words({"name": "z", "process": "ss", "vdd": 1.2, "temp": 27, "res": "bcs"})
    assert "res bcs, cap typ, hbt typ" in mixed


def test_a_crossing_corner_without_a_row_fails(tree, capsys):
    base, options, run = tree
    drop_corner(run / "crossing" / "spec" / "values.csv", "noise_uvrms,ff_hot_typical")
    assert datasheet.main([str(run), LABEL, *options]) == 1
    assert "no noise_uvrms at ff_hot_typical" in capsys.readouterr().err


def test_a_garbled_crossing_value_fails(tree, capsys):
    base, options, run = tree
    path = run / "crossing" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("0.1147,Hz", "low,Hz"))
    assert datasheet.main([str(run), LABEL, *options]) == 1
    assert "is not a number" in capsys.readouterr().err
