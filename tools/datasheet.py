#!/usr/bin/env python3
"""Types out doc/datasheet.md and its curves from a signoff run, the characterisation and the model records."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_curves  # noqa: E402  (sets the Agg backend)
import results_table  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PINS = ["inp", "inn", "vcm", "vref", "out", "vdd", "vss"]
DPI = 100
SIZE = (6, 3.4)
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown"]

# Rows of the configuration, by identifier; an unknown row is printed under its identifier.
PARAMETERS = {
    "gain_db": "Midband gain",
    "gain_change_db": "Gain change over ±50 mV of split offset",
    "noise_uvrms": "Input noise, 1 Hz to 10 kHz, worst offset",
    "f_low_hz": "Lower -3 dB edge",
    "f_high_hz": "Upper -3 dB edge",
    "supply_current_ua": "Supply current",
    "cmrr_db": "CMRR at 50 Hz, worst offset, 30 samples",
    "thd_pct": "THD at 2 mVpp and 600 Hz",
    "function_tt": "Transient gain at tt, +50 mV on one electrode",
    "function": "Transient gain, +50 mV on one electrode",
    "gmf_loop_pm_deg": "Phase margin, offset loop",
    "gm2_loop_pm_deg": "Phase margin, Gm2 loop",
    "startup_us": "Reference start-up, 2 µs and 1 ms ramps",
    "model_f_high_error_pct": "Upper edge of the model against the transistors",
    "thd_stretch": "THD at 2 mVpp and 600 Hz",
    "noise_stretch": "Input noise, 1 Hz to 10 kHz, worst offset",
    "gout1_low": "Gout1 at out = vref - 0.1 V",
    "gout1_high": "Gout1 at out = vref + 0.1 V",
    "vint_leakage": "Leakage into the integrating node",
    "gain_change_single": "Gain change, offset on one electrode",
    "gain_change_bias": "Gain change, offset in the bias electrode",
    "bias_op_current": "Reference current from a plain .op",
    "bias_op_drift": "Drift of that current over 200 µs",
    "bias_dip": "Reference recovery after a dip to 0.6 V",
    "boost_loop_pm_deg": "Phase margin, boosted cascode loop",
    "vcm_loop_pm_deg": "Phase margin, bias-electrode loop",
    "vcm_gain_50hz_db": "Loop gain of the bias electrode at 50 Hz",
    "vcm_loop_pm_absent_deg": "Phase margin, bias-electrode loop, body floating",
    "vcm_loop_pm_400p_deg": "Phase margin, bias-electrode loop, 400 pF body",
    "f_low_mismatch": "Lower -3 dB edge, 30 mismatch samples",
    "f_high_mismatch": "Upper -3 dB edge, 30 mismatch samples",
    "psrr_50hz_db": "PSRR at 50 Hz, worst offset",
    "psrr_1khz_db": "PSRR at 1 kHz, worst offset",
    "mains_uvpp": "Mains test, referred to the input, worst offset",
    "cmrr_intrinsic": "CMRR at 50 Hz, bias-electrode loop open",
    "boost_edge": "Slew boost trip edge",
    "boost_release": "Slew boost release edge",
    "boost_current": "Slew boost current",
}

CHARACTERISATION = {
    "ibias_p_pa": "Input bias current, inp",
    "ibias_n_pa": "Input bias current, inn",
    "zdiff_mohm": "Differential input impedance at 50 Hz",
    "rdiff_gohm": "Differential input resistance",
    "cdiff_pf": "Differential input capacitance",
    "zcm_mohm": "Common-mode input impedance at 50 Hz",
    "rcm_gohm": "Common-mode input resistance",
    "ccm_pf": "Common-mode input capacitance",
    "psrr_50hz_db": "PSRR at 50 Hz",
    "psrr_1khz_db": "PSRR at 1 kHz",
    "out_offset_mv": "Output offset from vref",
    "cmrr_db": "CMRR at 50 Hz, bias-electrode loop closed",
    "cmrr_intrinsic_db": "CMRR at 50 Hz, bias-electrode loop open",
}

PIN_NOTES = {
    "inp": ("input", "Electrode input, DC coupled. Differential DC offset up to ±50 mV, split or on one electrode."),
    "inn": ("input", "Electrode input, as inp."),
    "vcm": ("output", "Drives the body through the bias electrode, so that the input common mode sits where the Gm1 stack needs it."),
    "vref": ("input", "Output reference from the chip. It reaches only the gates of Gm2 and Gmf."),
    "out": ("output", "Output, vref ± 0.1 V for the full input range. It drives the gate of the next stage's input pair."),
    "vdd": ("supply", "Supply."),
    "vss": ("ground", "Ground and substrate."),
}

# Area of the parts that are not drawn yet, from their schematics' gate, resistor and MIM areas (W x L of
# each device line in design/ on commit 898ea10), gates and resistors scaled by the ratio of the drawn
# core to its own schematic (1.57), MIM arrays with 10% added, and no routing between blocks.
AREA_ESTIMATE_MM2 = [
    ("Cf and CL, with 10% for their arrays", 0.086),
    ("replica biases (tail diode and its sink, the line copies, rppd of the replica currents)", 0.092),
    ("bias-electrode driver, Gm2, Gmf and reference, gates and resistors", 0.080),
    ("MIM capacitors of the driver (target bypass, integrator, compensation), Gmf and reference, with 10%", 0.071),
]

BLOCK_NAMES = {"gm1": "Gm1", "gm2": "Gm2", "gmf": "Gmf"}

RECOVERY_CASES = {"step_up": "+50 mV step on one electrode", "step_down": "-50 mV step on one electrode", "powerup": "power-up"}


class InputError(Exception):
    pass


# NUMBERS


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not finite")
    return value


def fmt(value):
    if value == 0:
        return "0"
    if 1e-3 <= abs(value) < 1e6:
        digits = 3 - math.floor(math.log10(abs(value)))
        return f"{round(value, digits):.{max(0, digits)}f}"
    return f"{value:.3e}"


def span(low, high):
    return fmt(low) if fmt(low) == fmt(high) else f"{fmt(low)} to {fmt(high)}"


def summary(points, typical_corner="tt"):
    """(least, typical, greatest) over (corner, low, typical, high) points; typical is a (low, high) pair or None."""
    if not points:
        raise ValueError("no points")
    typicals = [typical for corner, _, typical, _ in points if corner == typical_corner]
    typical = (min(typicals), max(typicals)) if typicals else None
    return min(low for _, low, _, _ in points), typical, max(high for _, _, _, high in points)


def verdict(row, values):
    if not values:
        word = "not measured"
    else:
        word = "met" if all(results_table.meets(row, value) for value in values) else "missed"
    return word + " (stretch)" * bool(row.get("stretch"))


# FILES


def need(path, what):
    if not Path(path).is_file():
        raise InputError(f"missing {what}: {path}")
    return Path(path)


def read_table(path, columns, what):
    need(path, what)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            found = reader.fieldnames or []
            missing = [column for column in columns if column not in found]
            if missing:
                raise InputError(f"{path}: no column {', '.join(missing)} (has {', '.join(found) or 'none'})")
            records = list(reader)
    except (UnicodeDecodeError, csv.Error) as error:
        raise InputError(f"{path}: {error}") from None
    if not records:
        raise InputError(f"{path}: no rows")
    for line, record in enumerate(records, start=2):
        if None in record or any(record[column] is None for column in columns):
            raise InputError(f"{path}, line {line}: the row does not have the header's columns")
    return records


def load_config(path):
    try:
        own = tomllib.loads(need(path, "configuration").read_text())
        limits = tomllib.loads(need(ROOT / own["include"], "limits file").read_text()) if "include" in own else {}
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise InputError(f"{path}: {error}") from None
    corners = limits.get("corner", []) + own.get("corner", [])
    if not corners:
        raise InputError(f"{path}: no [[corner]]")
    return limits.get("spec", []), own.get("spec", []), corners


def corner_of(text, corners):
    """The corner that a run's where or folder name starts with ('tt sample 3', 'ss_cold_tramp_2u')."""
    head = text.split()[0].rstrip(",") if text.split() else ""
    found = [corner for corner in corners if head == corner or head.startswith(corner + "_")]
    if not found:
        raise InputError(f"{text!r} names no corner of {', '.join(corners)}")
    return max(found, key=len)


def signoff_values(path, rows, corners):
    """{row: [(corner, value)]} from spec/values.csv."""
    names = {row["name"] for row in rows}
    values = {}
    for line, record in enumerate(read_table(path, ["row", "where", "value"], "values of the sign-off run"), start=2):
        where = f"{path}, line {line}"
        if record["row"] not in names:
            raise InputError(f"{where}: row {record['row']!r} is not in the configuration")
        corner = corner_of(record["where"], corners)
        values.setdefault(record["row"], []).append((corner, number(record["value"], where)))
    return values


def read_report(path, name):
    try:
        report = json.loads(need(path, "signoff report").read_text())
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not {"verdict", "figures", "checks"} <= report.keys():
        raise InputError(f"{path}: no verdict, figures and checks")
    if report.get("name") != name:
        raise InputError(f"{path}: the report is of {report.get('name')!r}, not {name}")
    return report


def spec_items(report):
    spec = report["checks"].get("spec")
    if not spec:
        raise InputError("the report holds no spec check")
    return {item["name"]: item for item in spec.get("items", [])}


def printed_figures(path):
    """Figures that a bench printed as NAME = VALUE into its command.log."""
    figures = {}
    for line in need(path, "bench log").read_text().splitlines():
        match = re.fullmatch(r"([A-Za-z_]\w*) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    return figures


def bench_source(spec, bench):
    """Which netlists a bench simulated, from the header of the cells.spice of each of its runs."""
    folder = spec / bench
    headers = sorted(folder.glob("*/cells.spice")) if folder.is_dir() else []
    if not headers:
        raise InputError(f"no cells.spice under {folder}")
    sources = set()
    for path in headers:
        text = path.read_text()
        cells = set(re.findall(r"^\* (\w+)\n\.subckt \1\b", text, re.MULTILINE | re.IGNORECASE))
        if not cells:
            raise InputError(f"{path} names no cell")
        extracted = sorted(set(re.findall(r"^\* (\w+), extracted\b", text, re.MULTILINE)) & cells)
        plain = cells - set(extracted)
        if not extracted:
            source = "schematic"
        elif not plain:
            source = "extracted"
        else:
            source = f"extracted {', '.join(BLOCK_NAMES.get(name, name) for name in extracted)}, schematic rest"
        sources.add(source)
    if len(sources) > 1:
        raise InputError(f"the runs of bench {bench} simulated different netlists: {'; '.join(sorted(sources))}")
    source = sources.pop()
    return f"model against {source}" if bench == "model" else source


def node_voltages(path):
    voltages = {}
    for line in need(path, "operating point").read_text().splitlines():
        match = re.match(r"\.(?:ic|nodeset)\s+v\((\w+)\)\s*=\s*(\S+)", line.strip())
        if match:
            voltages[match.group(1)] = number(match.group(2), f"{path}: v({match.group(1)})")
    if not voltages:
        raise InputError(f"{path} holds no node voltage")
    return voltages


def wrdata(path, what):
    try:
        return plot_curves.curve(need(path, what))
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None


def characterisation(path, corners):
    """Records of doc/characterisation.csv, each with its numbers or the reason that it was not run."""
    columns = ["bench", "figure", "point", "corner", "min", "typical", "max", "unit", "source", "run"]
    records, seen = [], set()
    for line, record in enumerate(read_table(path, columns, "characterisation"), start=2):
        where = f"{path}, line {line}"
        for column in ("bench", "figure", "point", "corner", "run"):
            if not record[column].strip():
                raise InputError(f"{where}: no {column}")
        if record["corner"] not in corners:
            raise InputError(f"{where}: {record['corner']!r} is not a corner")
        key = (record["bench"], record["figure"], record["point"], record["corner"])
        if key in seen:
            raise InputError(f"{where}: {' '.join(key)} is there twice")
        seen.add(key)
        cells = [record[column].strip() for column in ("min", "typical", "max", "source")]
        said = next((index for index, cell in enumerate(cells) if cell.lower().startswith("not run")), None)
        entry = {column: record[column].strip() for column in columns}
        if said is not None:
            reason = cells[said][len("not run"):].strip(" :;,.-()")
            if not reason:
                reason = "; ".join(cell for index, cell in enumerate(cells) if cell and index != said and cell.lower() != "not run")
            if not reason:
                raise InputError(f"{where}: not run, with no reason")
            entry.update(reason=reason, values=None)
        else:
            typical = number(entry["typical"], f"{where}, typical")
            low = number(entry["min"], f"{where}, min") if entry["min"] else typical
            high = number(entry["max"], f"{where}, max") if entry["max"] else typical
            if not low <= typical <= high:
                raise InputError(f"{where}: min, typical and max are out of order")
            if not entry["source"]:
                raise InputError(f"{where}: no source")
            entry.update(reason=None, values=(low, typical, high))
        records.append(entry)
    return records


def model_table(folder, name, columns, corners, run, not_run):
    """Rows of a model record with their corner checked, and the runs that made them."""
    path = folder / name
    records = read_table(path, ["corner"] + columns, f"model record {name}")
    labels = set()
    for line, record in enumerate(records, start=2):
        if record["corner"] not in corners:
            raise InputError(f"{path}, line {line}: {record['corner']!r} is not a corner")
        labels.add(record.get("run") or run)
    missing = [corner for corner in corners if corner not in {record["corner"] for record in records} and corner not in not_run]
    if missing:
        raise InputError(f"{path} has no rows at {', '.join(missing)}, and the model records give no reason")
    return records, sorted(labels)


def model_origin(path, corners):
    """The run named by the model records' page, and {corner: reason} for the corners that gave no record."""
    text = need(path, "model records page").read_text()
    origin = re.search(r"from `(make [\w-]+)` on commit ([0-9a-f]{7,40})", text)
    if not origin:
        raise InputError(f"{path} names no make target and commit")
    not_run = {}
    for corner, reason in re.findall(r"^- (\w+), [^:]*: (.+)$", text, re.MULTILINE):
        if corner not in corners:
            raise InputError(f"{path}: {corner!r} is not a corner")
        not_run[corner] = reason.strip()
    return f"{origin.group(1)} on commit {origin.group(2)}", not_run


def numbers_of(records, path, *columns):
    return [tuple(number(record[column], f"{path}: {column}") for column in columns) for record in records]


REST_DRIFT = "rest run drift"
# THD over the input range: bench tag and peak-to-peak amplitude (mV), and the bound that states the range
THD_RANGE = [("2mvpp", 2.0), ("4mvpp", 4.0), ("5mvpp", 5.0)]
RANGE_LIMIT_PCT = 2.0
BEAT_COLUMNS = ["corner", "f_low", "gain", "expected", "shift", "excess", "rest drift at out", "at the input", "share", "status"]


def recovery_page(path, corners):
    """(run, {column: {corner: seconds or None}}) from a page that tools/recovery.py typed out."""
    text = need(path, "recovery record").read_text()
    origin = re.search(r"from `(make [\w-]+)` on commit ([0-9a-f]{7,40})", text)
    if not origin:
        raise InputError(f"{path} names no make target and commit")
    if "extracted Gm1" not in text:
        raise InputError(f"{path} does not say which netlist it ran")
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| corner |"):
        raise InputError(f"{path} holds no corner table")
    columns = [cell.strip() for cell in lines[0].strip("|").split("|")][1:]
    times = {column: {} for column in columns if column != REST_DRIFT}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(columns) + 1 or cells[0] not in corners:
            raise InputError(f"{path}: garbled row {line!r}")
        for column, cell in zip(columns, cells[1:]):
            # the rest run's drift stands beside the times on the page and is no time of its own
            if column == REST_DRIFT:
                continue
            match = re.fullmatch(r"([0-9.]+) ms( \(missed\))?", cell)
            if match:
                times[column][cells[0]] = number(match.group(1), f"{path}, {cells[0]}") * 1e-3
            elif cell == "not run":
                times[column][cells[0]] = None
            else:
                raise InputError(f"{path}: {cell!r} at {cells[0]} is no time")
    for column in times:
        if set(times[column]) != set(corners):
            raise InputError(f"{path}: the column {column!r} lacks a corner")
    return f"{origin.group(1)} on commit {origin.group(2)}", times


def input_range(records, corners):
    """{tag: {corner: THD (%) or None}} and the reasons of runs that gave none, from the thd_TAG benches
    of the characterisation."""
    figures, lost = {}, []
    for tag, amplitude in THD_RANGE:
        found = {record["corner"]: record for record in records if record["bench"] == f"thd_{tag}"}
        if set(found) != set(corners):
            raise InputError(f"the characterisation has no thd_{tag} at {', '.join(c for c in corners if c not in found)}")
        figures[tag] = {}
        for corner in corners:
            record = found[corner]
            figures[tag][corner] = record["values"][1] if record["values"] else None
            if not record["values"]:
                lost.append(f"- {amplitude:g} mVpp, {corner}: not run ({record['reason']})")
    return figures, lost


def largest_within(figures, corners, limit=RANGE_LIMIT_PCT):
    """The largest amplitude (mVpp) up to which every amplitude has a THD within limit at every corner, or None."""
    reached = None
    for tag, amplitude in sorted(THD_RANGE, key=lambda pair: pair[1]):
        values = [figures[tag][corner] for corner in corners]
        if any(value is None or value > limit for value in values):
            break
        reached = amplitude
    return reached


def beats_page(path, corners):
    """(run, {corner: {column: text} or None}) from the page that make beats typed out, or None if it is absent."""
    if not path.exists():
        return None
    text = path.read_text()
    origin = re.search(r"from `(make beats)` on commit ([0-9a-f]{7,40})", text)
    if not origin:
        raise InputError(f"{path} names no make target and commit")
    lines = [line for line in text.splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    if header != BEAT_COLUMNS:
        raise InputError(f"{path} holds no beat table")
    rows = {}
    for line in lines[2:2 + len(corners)]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(BEAT_COLUMNS) or cells[0] not in corners:
            raise InputError(f"{path}: garbled row {line!r}")
        if all(cell == "not run" for cell in cells[1:]):
            rows[cells[0]] = None
            continue
        for column in ("expected", "shift"):
            if not re.fullmatch(r"-?[0-9.]+ uV", cells[BEAT_COLUMNS.index(column)]):
                raise InputError(f"{path}: {cells[BEAT_COLUMNS.index(column)]!r} at {cells[0]} is no shift")
        rows[cells[0]] = dict(zip(BEAT_COLUMNS, cells))
    if set(rows) != set(corners):
        raise InputError(f"{path}: the beat table lacks a corner")
    return f"{origin.group(1)} on commit {origin.group(2)}", rows


def block_diagram(readme):
    text = need(readme, "README").read_text()
    match = re.search(r"^## Block diagram\s*\n+(```\n.*?\n```)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise InputError(f"{readme} has no fenced block diagram under its heading")
    return match.group(1)


def fixture_values(path):
    text = need(path, "bench fixture").read_text()
    patterns = {
        "vref": r"^vreference\s+\S+\s+0\s+(\S+)",
        "rref": r"^rreference\s+\S+\s+vref\s+(\S+)",
        "relectrode": r"^\.param\b.*\brelectrode=(\S+)",
        "celectrode": r"^\.param\b.*\bcelectrode=(\S+)",
        "cbody": r"^cbody\s+body\s+0\s+(\S+)",
        "next": r"^xnext_p\s+.*\bw=(\S+)\s+l=(\S+)",
    }
    found = {}
    for name, pattern in patterns.items():
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise InputError(f"{path}: no {name}")
        found[name] = match.groups() if len(match.groups()) > 1 else match.group(1)
    return found


SPICE_SCALES = {"meg": ("M", 1e6), "k": ("k", 1e3), "": ("", 1.0), "m": ("m", 1e-3), "u": ("µ", 1e-6), "n": ("n", 1e-9),
                "p": ("p", 1e-12), "f": ("f", 1e-15)}


def spice_parts(value):
    match = re.fullmatch(r"([0-9.]+)(meg|[fpnumk]?)", value.lower())
    if not match:
        raise InputError(f"{value!r} is not a SPICE value")
    return match.group(1), *SPICE_SCALES[match.group(2)]


def spice_text(value, unit):
    digits, prefix, _ = spice_parts(value)
    return f"{digits} {prefix}{unit}"


def spice_number(value):
    digits, _, scale = spice_parts(value)
    return number(digits, value) * scale


def preamp_pins(path):
    match = re.search(r"^\.subckt\s+preamp\s+(.*)$", need(path, "top-level netlist").read_text(), re.MULTILINE)
    if not match:
        raise InputError(f"{path} has no .subckt preamp")
    return match.group(1).split()


def drawn_size(path):
    """Width and height (um) of the top cell of a GDS."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(need(path, "drawn layout")))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


# RUNS


class Runs:
    def __init__(self):
        self.labels = []

    def tag(self, label):
        if label not in self.labels:
            self.labels.append(label)
        return str(self.labels.index(label) + 1)

    def tags(self, labels):
        return ", ".join(self.tag(label) for label in labels)

    def cite(self, labels):
        return ("run " if len(labels) == 1 else "runs ") + self.tags(labels)


# CURVES


def finish(figure, axis, path, title, keys=()):
    """keys are (style, label) entries for the legend that name what a line style means."""
    for style, label in keys:
        axis.plot([], [], style, color="grey", label=label)
    axis.set_title(title, fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_gain(path, responses, source, run):
    figure, axis = plt.subplots(figsize=SIZE)
    for colour, (corner, (frequency, gain)) in zip(COLOURS, responses.items()):
        axis.semilogx(frequency, gain, color=colour, label=corner)
    axis.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(10, 45))
    finish(figure, axis, path, f"Gain, {source}, run {run}")


def draw_noise(path, transistor, model, source, run, model_run):
    figure, axis = plt.subplots(figsize=SIZE)
    for colour, corner in zip(COLOURS, transistor):
        frequency, density = transistor[corner]
        axis.loglog(frequency, density * 1e9, color=colour, label=corner)
        if corner in model:
            frequency, density = model[corner]
            axis.loglog(frequency, density, color=colour, linestyle="--")
    axis.set(xlabel="frequency (Hz)", ylabel="input noise (nV/√Hz)")
    finish(figure, axis, path, f"Input noise at zero offset, transistors ({source}, run {run}) and model ({model_run})",
           [("-", "transistors"), ("--", "model")])


def draw_gain_offset(path, model, transistor, source, run, model_run):
    figure, axis = plt.subplots(figsize=SIZE)
    for colour, corner in zip(COLOURS, transistor):
        offsets, gains = zip(*sorted(transistor[corner]))
        axis.plot(offsets, gains, "o", color=colour, markersize=4, label=corner)
        if corner in model:
            offsets, gains = zip(*sorted(model[corner]))
            axis.plot(offsets, gains, color=colour)
    axis.set(xlabel="differential electrode offset (mV)", ylabel="midband gain (dB)")
    finish(figure, axis, path, f"Gain against offset, model ({model_run}) and transistors ({source}, run {run})",
           [("-", "model"), ("o", "transistors")])


def draw_cmrr_offset(path, curves, sources, runs):
    figure, axis = plt.subplots(figsize=SIZE)
    for colour, corner in zip(COLOURS, curves):
        labelled = False
        for figure_name, style in (("cmrr_db", "-o"), ("cmrr_intrinsic_db", "--s")):
            points = sorted(curves[corner].get(figure_name, []))
            if not points:
                continue
            offsets, lows, typicals, highs = zip(*points)
            errors = [[typical - low for low, typical in zip(lows, typicals)], [high - typical for high, typical in zip(highs, typicals)]]
            axis.errorbar(offsets, typicals, yerr=errors, fmt=style, color=colour, markersize=3, capsize=2,
                          label=None if labelled else corner)
            labelled = True
    axis.set(xlabel="differential electrode offset (mV)", ylabel="CMRR at 50 Hz (dB)")
    finish(figure, axis, path, f"CMRR against offset, {sources}, {runs}",
           [("-o", "bias-electrode loop closed"), ("--s", "loop open (intrinsic)")])


def draw_thd(path, model, transistor, limit, source, run, model_run):
    figure, axis = plt.subplots(figsize=SIZE)
    for colour, corner in zip(COLOURS, transistor):
        axis.semilogy([2.0] * len(transistor[corner]), transistor[corner], "o", color=colour, markersize=4, label=corner)
        if corner in model:
            amplitudes, thds = zip(*sorted(model[corner]))
            axis.semilogy(amplitudes, thds, color=colour)
    axis.axhline(limit, color="grey", linestyle=":", label=f"limit at 2 mVpp, {limit:g} %")
    axis.set(xlabel="input amplitude (mVpp, 600 Hz)", ylabel="THD (%)")
    finish(figure, axis, path, f"THD, model ({model_run}) and transistors at 2 mVpp ({source}, run {run})",
           [("-", "model"), ("o", "transistors")])


def draw_recovery(path, corners, trajectories, marks, vref, swing, model_run, transistor_runs):
    cases = list(RECOVERY_CASES)
    figure, axes = plt.subplots(1, len(cases), figsize=(9, 3.4), sharey=True)
    for axis, case in zip(axes, cases):
        axis.axhspan(vref - swing, vref + swing, color="grey", alpha=0.15)
        for colour, corner in zip(COLOURS, corners):
            if corner in trajectories:
                times, out = zip(*[(time, value) for time, value in sorted(trajectories[corner][case]) if time > 0])
                axis.semilogx(times, out, color=colour)
            for style, seconds in marks[case].get(corner, []):
                if seconds is not None:
                    axis.axvline(seconds, color=colour, linestyle=style, linewidth=0.8)
            axis.plot([], [], color=colour, label=corner)
        axis.set_title(RECOVERY_CASES[case], fontsize=8)
        axis.set_xlabel("time (s)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("out (V)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Recovery: model trajectories ({model_run}), transistor recovery times as vertical lines "
                    f"({transistor_runs})", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


# SECTIONS


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |" for cells in rows]


def electrical_rows(rows, values, items, sources, corners, run_tag):
    """Table cells of every row, and the reasons of those that the run did not measure."""
    cells, unmeasured = [], []
    for row in rows:
        found = values.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        if found:
            low, typical, high = summary([(corner, value, value, value) for corner, value in found])
            if typical is None:
                typical_text = f"({', '.join(row.get('corners', []) or sorted({corner for corner, _ in found}))} only)"
            else:
                typical_text = span(*typical)
            numbers = [fmt(low), typical_text, fmt(high)]
            source, run = sources[bench], run_tag
        else:
            item = items.get(row["name"])
            unmeasured.append(f"`{row['name']}`: {item['text'] if item and item.get('text') else 'the run holds no figure of it'}")
            numbers = ["—"] * 3
            source, run = "", run_tag
        status = verdict(row, [value for _, value in found])
        item = items.get(row["name"])
        if found and item and "pending" in item and status.startswith("missed"):
            status += ", open"
        cells.append([PARAMETERS.get(row["name"], row["name"]), f"`{row['name']}`", *numbers,
                      results_table.limit_text(row), row.get("unit", ""), status, source, run])
    return cells, unmeasured


def point_text(point):
    """Readable text of a bench's point label (m50, single_p25, bias_m50); other text is kept."""
    if point == "zero":
        return "0 mV"
    match = re.fullmatch(r"(bias_|single_|split_)?([mp])(\d+)", point)
    if not match:
        return point
    sign = "-" if match.group(2) == "m" else "+"
    where = {"bias_": " in the bias electrode", "single_": " on one electrode"}.get(match.group(1) or "", "")
    return f"{sign}{match.group(3)} mV{where}"


def differential_offset(point):
    """Offset in mV of a differential-offset point (split_m50, zero, "offset -50 mV"), or None for any other point."""
    if point == "zero":
        return 0.0
    match = re.fullmatch(r"(?:split_)?([mp])(\d+)", point)
    if match:
        return float(match.group(2)) * (-1 if match.group(1) == "m" else 1)
    match = re.fullmatch(r"offset ([+-]?\d+(?:\.\d+)?) mV", point)
    return float(match.group(1)) if match else None


def characterisation_rows(records, corners, runs):
    groups = {}
    for record in records:
        # THD over the input range has a section of its own
        if record["bench"].startswith("thd_"):
            continue
        groups.setdefault((record["bench"], record["figure"], record["point"]), []).append(record)
    cells, missing = [], []
    for (bench, figure, point), group in groups.items():
        ran = [record for record in group if record["values"]]
        for record in group:
            if not record["values"]:
                missing.append(f"{CHARACTERISATION.get(figure, figure)}, {point_text(point)}, {record['corner']}: not run ({record['reason']})")
        lost = [corner for corner in corners if corner not in {record["corner"] for record in group}]
        if lost:
            raise InputError(f"characterisation of {figure} at {point} has no row at {', '.join(lost)}")
        if ran:
            low, typical, high = summary([(record["corner"], *record["values"]) for record in ran])
            numbers = [fmt(low), span(*typical) if typical else "not run", fmt(high)]
        else:
            numbers = ["not run"] * 3
        covered = "all" if len(ran) == len(corners) else ", ".join(record["corner"] for record in ran) or "none"
        units = {record["unit"] for record in group if record["values"] or record["unit"]}
        if len(units) != 1:
            raise InputError(f"characterisation of {figure} at {point} has units {', '.join(sorted(units))}")
        sources = sorted({record["source"] for record in ran}) or ["not run"]
        cells.append([CHARACTERISATION.get(figure, figure), point_text(point), *numbers, units.pop(), covered,
                      "; ".join(sources), runs.tags(sorted({record["run"] for record in group}))])
    return cells, missing


def conditions(corners, fixture, vcm_rows, load):
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    dry = sorted({value for row in vcm_rows for value in row.get("at", {}).get("electrode_ohm", [])} - {fixture["relectrode"]},
                 key=spice_number)
    width, length = fixture["next"]
    lines = table(["condition", "value"], [
        ["supply vdd", f"{min(supplies):g} to {max(supplies):g} V"],
        ["temperature", f"{min(temperatures):g} to {max(temperatures):g} °C"],
        ["vref", f"{fixture['vref']} V, from a source of {spice_text(fixture['rref'], 'Ω')}, the same at every corner"],
        ["electrodes", f"{spice_text(fixture['relectrode'], 'Ω')} ∥ {spice_text(fixture['celectrode'], 'F')} on each of inp, inn "
         "and the bias electrode." + (f" The bias-electrode loop rows also cover {' and '.join(spice_text(value, 'Ω') for value in dry)}."
                                      if dry else "")],
        ["electrode DC offset", "up to ±50 mV differential, split or on one electrode, and ±50 mV in the bias electrode"],
        ["body", f"{spice_text(fixture['cbody'], 'F')} to earth, driven from vcm through the bias electrode"],
        ["load on out", f"the gate of one device of the next stage's pMOS pair (sg13_lv, W/L = {width}/{length})"],
    ])
    gm2_us, cl_pf, run = load
    lines += ["", "out is meant to drive a gate. Any conductance at out adds to Gm2, which sets the gain and the upper edge "
              f"with CL, so a load of 0.1 µS lowers the gain by {20 * math.log10(1 + 0.1 / gm2_us):.1f} dB and 1 pF more lowers "
              f"the upper edge by {100 / (cl_pf + 1):.0f}% (model parameters at tt, Gm2 = {fmt(gm2_us)} µS and "
              f"{fmt(cl_pf)} pF at out, {run})."]
    return lines


PROCESS_WORDS = {"tt": "typical", "ss": "slow", "ff": "fast", "sf": "slow nMOS and fast pMOS", "fs": "fast nMOS and slow pMOS"}
PASSIVE_WORDS = {"wcs": "wcs passives", "bcs": "bcs passives"}


def corner_words(corner):
    """Devices, supply, temperature and passives of a [[corner]], in words."""
    kinds = {corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    passives = PASSIVE_WORDS.get(kinds.pop(), "typical passives") if len(kinds) == 1 else \
        ", ".join(f"{key} {corner.get(key, 'typ')}" for key in ("res", "cap", "hbt"))
    return f"{PROCESS_WORDS.get(corner.get('process', 'tt'), corner.get('process'))} devices at {corner['temp']:g} °C and " \
           f"{corner['vdd']:g} V with {passives}"


def worst_point(row, found, printed):
    """The worst of a corner's values of ROW and the bench point that printed it, or None where no point printed it."""
    failing = [value for value in found if not results_table.meets(row, value)] or found
    if "min" in row and any(value < row["min"] for value in failing):
        worst = min(failing)
    elif "max" in row and any(value > row["max"] for value in failing):
        worst = max(failing)
    else:
        worst = min(failing) if "min" in row else max(failing)
    figure = row["figure"].split(".", 1)[1]
    points = {name[len(figure) + 1:]: value for name, value in printed.items() if name.startswith(figure + "_")}
    if not points:
        return worst, None
    point = min(points, key=lambda label: abs(points[label] - worst))
    return worst, point_text(point) if math.isclose(points[point], worst, rel_tol=1e-6) else None


def read_crossing(folder, config):
    """Every row of the crossing configuration at each of its corners: (corner, row, values, status, worst, point)."""
    _, rows, corners = load_config(config)
    read_report(folder.parent / "report.json", "crossing")
    values = signoff_values(folder / "values.csv", rows, [corner["name"] for corner in corners])
    results = []
    for corner in corners:
        for row in rows:
            found = [value for where, value in values.get(row["name"], []) if where == corner["name"]]
            if not found:
                raise InputError(f"the crossing run has no {row['name']} at {corner['name']}")
            bench = row["figure"].split(".")[0]
            worst, point = worst_point(row, found, printed_figures(folder / bench / corner["name"] / "command.log"))
            results.append((corner, row, found, verdict(row, found), worst, point))
    return results


def crossing_section(results, run_tag):
    lines = ["", "The ranges also allow crossings of the sign-off corners. `signoff/crossing.toml` (run "
             f"{run_tag}) holds the rows below at such crossings, each over -50, 0 and +50 mV of offset, split and on one "
             "electrode, on the same netlists as the sign-off (schematic blocks with the extracted Gm1).", ""]
    cells = [[corner_words(corner), f"`{row['name']}`", fmt(min(found)), fmt(max(found)), results_table.limit_text(row),
              row.get("unit", ""), status] for corner, row, found, status, _, _ in results]
    lines += table(["crossing", "row", "least", "greatest", "limit", "unit", "status"], cells)
    missed = [(corner, row, worst, point) for corner, row, _, status, worst, point in results if status.startswith("missed")]
    if not missed:
        return lines + ["", "Every row holds at these crossings."]
    lines += ["", "The preamplifier does not meet the specification at these crossings:", ""]
    for corner, row, worst, point in missed:
        where = f" at {point}" if point else ""
        lines.append(f"- {corner_words(corner)}: {PARAMETERS.get(row['name'], row['name'])} is {fmt(worst)} "
                     f"{row.get('unit', '')}{where}, against {results_table.limit_text(row)}.")
    return lines


# GATHERING


def read_run(spec, rows, corners):
    """Figures, curves and netlist sources of the preamplifier run."""
    report = read_report(spec.parent / "report.json", "preamp")
    values = signoff_values(spec / "values.csv", rows, corners)
    benches = {row["figure"].split(".")[0] for row in rows if row["name"] in values} | {"ac", "noise", "offset", "thd"}
    run = {
        "report": report,
        "items": spec_items(report),
        "values": values,
        "sources": {bench: bench_source(spec, bench) for bench in sorted(benches)},
        "operating": {corner: node_voltages(spec / "ac" / corner / "nodes_zero.txt") for corner in corners},
        "responses": {corner: wrdata(spec / "ac" / corner / "ac_response.txt", "AC response") for corner in corners},
        "noise": {corner: wrdata(spec / "noise" / corner / "noise_density_zero.txt", "noise density") for corner in corners},
        "offset": {},
        "thd": {corner: [value for where, value in values.get("thd_pct", []) if where == corner] for corner in corners},
    }
    if lacking := [corner for corner, found in run["thd"].items() if not found]:
        raise InputError(f"the run has no thd_pct at {', '.join(lacking)}")
    for corner in corners:
        figures = printed_figures(spec / "offset" / corner / "command.log")
        points = [(differential_offset(name.removeprefix("gain_db_")), value) for name, value in figures.items() if name.startswith("gain_db_")]
        points = [(offset, value) for offset, value in points if offset is not None]
        if len(points) < 3:
            raise InputError(f"the offset bench at {corner} printed fewer than three split-offset gains")
        run["offset"][corner] = points
    for pin in ("inp", "inn", "vcm", "vref", "out"):
        if lacking := [corner for corner in corners if pin not in run["operating"][corner]]:
            raise InputError(f"the operating point of the AC testbench has no v({pin}) at {', '.join(lacking)}")
    return run


def read_core(folder):
    """Area (um2), width and height (um) and the LVS status of the drawn Gm1 core."""
    report = read_report(folder / "report.json", "gm1")
    area = report["figures"].get("gm1.area_um2")
    if area is None:
        raise InputError(f"{folder / 'report.json'} holds no gm1.area_um2")
    lvs = report["checks"].get("lvs", {}).get("status")
    if lvs is None:
        raise InputError(f"{folder / 'report.json'} holds no LVS check")
    width, height = drawn_size(folder / "cells" / "gm1" / "flat.gds")
    if abs(width * height / area - 1) > 1e-3:
        raise InputError(f"the drawn box {width:g} x {height:g} um does not give the LVS area {area:g} um2")
    return area, width, height, lvs


def read_model(folder, corners):
    """The model records by corner, with the runs that made them."""
    run, not_run = model_origin(folder / "README.md", corners)
    tables = {
        "parameters": ("parameters.csv", ["name", "value"]),
        "thd": ("thd.csv", ["amplitude_mvpp", "thd_pct"]),
        "gain": ("gain_offset.csv", ["offset_mv", "gain_db"]),
        "psd": ("noise_psd.csv", ["frequency_hz", "density_nv"]),
        "recovery": ("recovery.csv", ["case", "time_s", "out_v"]),
    }
    records, labels = {}, set()
    for key, (name, columns) in tables.items():
        records[key], found = model_table(folder, name, columns, corners, run, not_run)
        labels.update(found)
    ran = [corner for corner in corners if corner not in not_run]
    model = {"runs": sorted(labels), "corners": ran, "not_run": not_run, "parameters": {}, "thd": {}, "gain": {}, "psd": {}}

    path = folder / "parameters.csv"
    for line, record in enumerate(records["parameters"], start=2):
        key = (record["name"], record["corner"])
        if key in model["parameters"]:
            raise InputError(f"{path}, line {line}: {record['name']} at {record['corner']} is there twice")
        model["parameters"][key] = number(record["value"], f"{path}, line {line}")
    model["units"] = {record["name"]: record.get("unit", "") for record in records["parameters"]}
    model["names"] = list(model["units"])
    for name in model["names"]:
        if lacking := [corner for corner in ran if (name, corner) not in model["parameters"]]:
            raise InputError(f"{path} has no {name} at {', '.join(lacking)}")
    for name in ("gm2_us", "cl_total_pf"):
        if (name, "tt") not in model["parameters"]:
            raise InputError(f"{path} has no {name} at tt")

    for key, columns in (("thd", tables["thd"][1]), ("gain", tables["gain"][1]), ("psd", tables["psd"][1])):
        grouped = {corner: [] for corner in ran}
        for record, pair in zip(records[key], numbers_of(records[key], folder / tables[key][0], *columns)):
            grouped[record["corner"]].append(pair)
        model[key] = {corner: sorted(pairs) for corner, pairs in grouped.items()}

    path = folder / "recovery.csv"
    model["trajectories"] = {corner: {case: [] for case in RECOVERY_CASES} for corner in ran}
    for line, record in enumerate(records["recovery"], start=2):
        if record["case"] not in RECOVERY_CASES:
            raise InputError(f"{path}, line {line}: unknown case {record['case']!r}")
        point = (number(record["time_s"], f"{path}, line {line}"), number(record["out_v"], f"{path}, line {line}"))
        model["trajectories"][record["corner"]][record["case"]].append(point)
    for corner in ran:
        for case, points in model["trajectories"][corner].items():
            if len([time for time, _ in points if time > 0]) < 2:
                raise InputError(f"{path} has no {case} trajectory at {corner}")
    return model


def read_recovery(folder, corners):
    """The transistor recovery pages, and the times to mark on each model case."""
    pages = [recovery_page(folder / "powerup.md", corners), recovery_page(folder / "step.md", corners)]
    marks = {case: {} for case in RECOVERY_CASES}
    (_, powerup), (_, step) = pages
    for style, column in zip(("--", ":"), powerup):
        for corner, seconds in powerup[column].items():
            marks["powerup"].setdefault(corner, []).append((style, seconds))
    for column in step:
        case = "step_up" if column.startswith("+50 mV") else "step_down" if column.startswith("-50 mV") else None
        if case is None:
            raise InputError(f"{folder / 'step.md'}: the column {column!r} is no ±50 mV step")
        for corner, seconds in step[column].items():
            marks[case].setdefault(corner, []).append(("--", seconds))
    return pages, marks


# PAGE


def pins_section(run, corner_table, run_tag):
    corners = [corner["name"] for corner in corner_table]
    levels = {}
    for pin in ("inp", "inn", "vcm", "vref", "out"):
        found = [run["operating"][corner][pin] for corner in corners]
        levels[pin] = span(min(found), max(found)) + " V"
    supplies = [corner["vdd"] for corner in corner_table]
    levels["vdd"] = span(min(supplies), max(supplies)) + " V"
    levels["vss"] = "0 V"
    lines = ["## Pins", "",
             f"DC levels are the operating point of the AC testbench at zero offset over the corners ({run['sources']['ac']}, run {run_tag}).", ""]
    return lines + table(["pin", "direction", "DC level", "description"],
                         [[pin, PIN_NOTES[pin][0], levels[pin], PIN_NOTES[pin][1]] for pin in PINS])


def electrical_section(run, rows, own_rows, corners, run_tag):
    lines = [
        "## Electrical characteristics", "",
        f"Min and max are over every corner ({', '.join(corners)}) and every run at a corner (mismatch samples, supply ramps, "
        "electrode impedances). Typical is the tt figure, or its range where tt holds several runs. "
        f"The verdict of run {run_tag} was SIGNOFF {run['report']['verdict']}. Gm1 is the extracted layout in every preamplifier "
        "testbench and the other blocks are schematic, with estimated wire loads. The source column names the netlists that each "
        "testbench simulated.", "",
    ]
    if own_rows:
        lines += [f"The rows from `{own_rows[0]['name']}` on are our own, and a stretch row gates nothing.", ""]
    cells, unmeasured = electrical_rows(rows, run["values"], run["items"], run["sources"], corners, run_tag)
    lines += table(["parameter", "row", "min", "typ", "max", "limit", "unit", "status", "source", "run"], cells)
    if unmeasured:
        lines += ["", f"Rows that run {run_tag} did not measure:", ""] + [f"- {text}" for text in unmeasured]
    return lines


def characterisation_section(records, corners, runs):
    lines = ["## Characterisation", "",
             "These figures lie outside the specification and were measured with the same fixture at every corner. "
             "Min and max are over the corners and the mismatch samples that a row holds.", ""]
    cells, missing = characterisation_rows(records, corners, runs)
    lines += table(["parameter", "point", "min", "typ", "max", "unit", "corners", "source", "run"], cells)
    if missing:
        lines += ["", "Rows that were not run:", ""] + [f"- {text}" for text in missing]
    lines += integrator_notes(records)
    return lines


def integrator_notes(records):
    """What the bias current and the supply rejection mean for a user, from the worst figures."""
    def figures(*names):
        return [value for record in records if record["figure"] in names and record["values"] for value in record["values"]]

    currents, rejections = figures("ibias_p_pa", "ibias_n_pa"), figures("psrr_50hz_db", "psrr_1khz_db")
    if not currents or not rejections:
        raise InputError("the characterisation holds no input bias current or no supply rejection")
    current_na = max(abs(value) for value in currents) / 1e3
    direction = "out of" if all(value < 0 for value in currents) else "into or out of"
    rejection = min(rejections)
    return ["",
            f"The input bias current flows {direction} the pins and reaches {current_na:.1f} nA at worst in the runs above. By hand, through a 10 MΩ "
            f"dry electrode it would drop {current_na * 10:.0f} mV, which adds to the electrode offset that the loop must "
            "cancel within ±50 mV, so a dry electrode must be judged against that range.",
            "",
            f"Supply rejection is {rejection:.1f} dB at worst in the runs above, so 1 mV of ripple on vdd appears as about "
            f"{1e3 / 10 ** (rejection / 20):.0f} µV at the input. It is lowest with an electrode offset, so in-band ripple "
            f"on vdd must stay below about {10 ** (rejection / 20):.0f} µV to add less than 1 µV at the input."]


def recovery_section(pages, runs):
    lines = ["## Recovery", "",
             "The time runs from the start of the supply ramp or from the step until out stays within vref ± 0.1 V, "
             "on schematic blocks with the extracted Gm1, against 0.5 s. Each case names its run under Runs; a run on "
             "an earlier commit than the sign-off run may be of an earlier design, and `signoff/pending` lists the records "
             "that have not run on the present one.", ""]
    cells, lost = [], []
    for label, page in pages:
        tag = runs.tag(label)
        for column, times in page.items():
            found = [seconds for seconds in times.values() if seconds is not None]
            lost += [f"- {column}, {corner}: not run (run {tag})" for corner, seconds in times.items() if seconds is None]
            if not found:
                cells.append([column, "not run", "not run", "not run", "0.5 s", tag])
                continue
            typical = "not run" if times.get("tt") is None else f"{times['tt'] * 1e3:.1f} ms"
            cells.append([column, f"{min(found) * 1e3:.1f} ms", typical, f"{max(found) * 1e3:.1f} ms", "0.5 s", tag])
    lines += table(["case", "min", "typ", "max", "limit", "run"], cells)
    if lost:
        lines += ["", "Min and max leave out these runs, which gave no figure:", ""] + lost
    return lines


def range_section(figures, lost, corners, source, tags):
    lines = ["## Input range", "",
             "THD of a 600 Hz sine on both electrodes at zero offset, harmonics 2 to 9, from the thd_2mvpp, thd_4mvpp "
             f"and thd_5mvpp benches of the characterisation ({source}, {tags}). These are figures of our own and gate "
             "nothing; the specification's THD row is at 2 mVpp.", ""]
    cells = []
    for tag, amplitude in THD_RANGE:
        cells.append([f"{amplitude:g} mVpp"] + ["not run" if figures[tag][corner] is None else f"{figures[tag][corner]:.2f}%"
                                               for corner in corners])
    lines += table(["amplitude"] + corners, cells)
    reached = largest_within(figures, corners)
    smallest = min(amplitude for _, amplitude in THD_RANGE)
    lines.append("")
    if reached is None:
        lines.append(f"THD is not within {RANGE_LIMIT_PCT:g}% at every corner even at {smallest:g} mVpp, so no input range is stated.")
    else:
        lines.append(f"THD stays within {RANGE_LIMIT_PCT:g}% at every corner up to {reached:g} mVpp, the input range that "
                     "this datasheet states.")
        beyond = [(tag, amplitude) for tag, amplitude in THD_RANGE if amplitude > reached]
        if beyond:
            tag, amplitude = beyond[0]
            known = [(value, corner) for corner, value in figures[tag].items() if value is not None]
            if known:
                value, corner = max(known)
                lines.append(f"At {amplitude:g} mVpp it reaches {value:.2f}% at {corner}.")
    if lost:
        lines += ["", "Runs that gave no figure:", ""] + lost
    return lines


def beats_section(page, runs):
    lines = ["## Beat response", ""]
    if page is None:
        lines.append("The beat record (`make beats`) has not been run on this design, so this datasheet gives no beat response.")
        return lines
    label, rows = page
    tag = runs.tag(label)
    lines += ["Baseline shift at the input 0.4 s after an 80 ms triangle of 3 mV peak on one electrode at zero offset, "
              "against the shift of a first-order high-pass at the measured lower edge, from the beat record "
              f"(run {tag}, schematic blocks with the extracted Gm1). The shift may exceed the expected one by at most 10%, "
              "and the rest run's drift must stay below a tenth of the expected shift.", ""]
    cells = []
    for corner, row in rows.items():
        if row is None:
            cells.append([corner] + ["not run"] * 5)
            continue
        cells.append([corner, row["f_low"], row["expected"], row["shift"], row["excess"], row["status"]])
    return lines + table(["corner", "f_low", "expected", "shift", "excess", "status"], cells)


def area_section(core, run_tag):
    area, width, height, lvs = core
    estimate = sum(part for _, part in AREA_ESTIMATE_MM2)
    lines = ["## Area", "",
             f"The drawn Gm1 core takes {area:,.0f} µm² ({width:.1f} × {height:.1f} µm, from LVS, which "
             f"{'passed' if lvs == 'pass' else 'reported ' + lvs}, run {run_tag}). The other blocks are not drawn yet. We estimate "
             "their area from the gate and resistor areas of their schematics, each scaled by the ratio of the drawn core to its own "
             "schematic (1.57), and from their MIM capacitors with 10% for the arrays, with no routing between blocks.", ""]
    return lines + table(["part", "area (mm²)", "source"],
                         [["drawn Gm1 core", f"{area / 1e6:.3f}", f"extracted layout, run {run_tag}"]]
                         + [[name, f"{part:.3f}", "schematic estimate"] for name, part in AREA_ESTIMATE_MM2]
                         + [["whole IP", f"{area / 1e6 + estimate:.2f}", "estimate"]])


def model_section(model, corners, model_tag):
    lines = ["## Model", "",
             f"The Python model takes its parameters from block simulations at each corner, on schematic blocks with the extracted "
             f"Gm1 ({model_tag}). Its upper edge is held to the transistors by the row `model_f_high_error_pct`. The records "
             "below hold its parameters, and the figures that it and the transistors gave in the same runs.", ""]
    parameters, units = model["parameters"], model["units"]
    header = ["parameter"] + ["unit"] * any(units.values()) + corners
    cells = []
    for name in model["names"]:
        values = [fmt(parameters[(name, corner)]) if corner in model["corners"] else "not run" for corner in corners]
        cells.append([name] + [units[name]] * any(units.values()) + values)
    lines += table(header, cells)
    if model["not_run"]:
        lines += ["", "Corners that gave no model record:", ""]
        lines += [f"- {corner}: not run ({reason})" for corner, reason in model["not_run"].items()]
    return lines


def curves_of(run, model, records, marks, fixture, thd_limit, runs, run_tag, model_tag, transistor_tags):
    """(file, caption, drawing) of every curve."""
    sources = run["sources"]
    cmrr = {}
    for record in records:
        offset = differential_offset(record["point"])
        if record["bench"] == "cmrr" and record["values"] and offset is not None:
            cmrr.setdefault(record["corner"], {}).setdefault(record["figure"], []).append((offset, *record["values"]))
    if not cmrr:
        raise InputError("the characterisation holds no CMRR at a split offset")
    measured = [record for record in records if record["bench"] == "cmrr" and record["values"]]
    cmrr_sources = "; ".join(sorted({record["source"] for record in measured}))
    cmrr_runs = runs.cite(sorted({record["run"] for record in measured}))
    psd = {corner: tuple(zip(*pairs)) for corner, pairs in model["psd"].items()}
    vref = number(fixture["vref"], "fixture vref")
    return [
        ("datasheet_gain.png", f"Gain against frequency at every corner ({sources['ac']}, run {run_tag})",
         lambda path: draw_gain(path, run["responses"], sources["ac"], run_tag)),
        ("datasheet_noise.png", f"Input noise density at zero offset, transistors ({sources['noise']}, run {run_tag}) "
         f"and model ({model_tag})",
         lambda path: draw_noise(path, run["noise"], psd, sources["noise"], run_tag, model_tag)),
        ("datasheet_gain_offset.png", f"Midband gain against split electrode offset, model ({model_tag}) and "
         f"transistors ({sources['offset']}, run {run_tag})",
         lambda path: draw_gain_offset(path, model["gain"], run["offset"], sources["offset"], run_tag, model_tag)),
        ("datasheet_cmrr_offset.png", "CMRR at 50 Hz against split electrode offset, typical with the range over samples "
         f"({cmrr_sources}, {cmrr_runs})",
         lambda path: draw_cmrr_offset(path, cmrr, cmrr_sources, cmrr_runs)),
        ("datasheet_thd.png", f"THD against input amplitude at 600 Hz, model ({model_tag}) and transistors at 2 mVpp "
         f"({sources['thd']}, run {run_tag})",
         lambda path: draw_thd(path, model["thd"], run["thd"], thd_limit, sources["thd"], run_tag, model_tag)),
        ("datasheet_recovery.png", f"Recovery of out, model trajectories ({model_tag}) with the transistor recovery times of "
         f"schematic blocks and the extracted Gm1 marked ({transistor_tags}). Dashed lines mark the 10 µs ramp and the steps, "
         "dotted lines the 10 ms ramp",
         lambda path: draw_recovery(path, list(run["noise"]), model["trajectories"], marks, vref, 0.1, model_tag, transistor_tags)),
    ]


def build(args):
    limits_rows, own_rows, corner_table = load_config(args.config)
    corners = [corner["name"] for corner in corner_table]
    rows = limits_rows + own_rows
    thd_limit = next((row.get("max") for row in rows if row["name"] == "thd_pct"), None)
    if thd_limit is None:
        raise InputError("the configuration has no thd_pct row with a max")

    # INPUTS
    run = read_run(args.run / "preamp" / "spec", rows, corners)
    crossing = read_crossing(args.run / "crossing" / "spec", args.crossing_config)
    core = read_core(args.run / "gm1")
    records = characterisation(args.characterisation, corners)
    model = read_model(args.model, corners)
    pages, marks = read_recovery(args.recovery, corners)
    beats = beats_page(args.recovery / "beats.md", corners)
    thd_range, thd_lost = input_range(records, corners)
    range_records = [record for record in records if record["bench"].startswith("thd_")]
    range_source = "; ".join(sorted({record["source"] for record in range_records if record["values"]})) or "not run"
    diagram = block_diagram(args.readme)
    fixture = fixture_values(ROOT / "benches" / "fixture.inc")
    pins = preamp_pins(ROOT / "design" / "preamp.spice")
    if pins != PINS:
        raise InputError(f"the preamp subcircuit has pins {' '.join(pins)}, and the datasheet knows {' '.join(PINS)}")

    # RUN NUMBERS
    runs = Runs()
    run_tag = runs.tag(args.label)
    model_tag = runs.cite(model["runs"])
    transistor_tags = runs.cite([label for label, _ in pages])

    # TEXT
    lines = [
        "# Malbiq preamplifier", "",
        f"Typed out by tools/datasheet.py from run {run_tag} ({args.label}), the signoff run of signoff/preamp.toml, "
        "signoff/gm1.toml and signoff/crossing.toml, with the other records named under Runs.", "",
        "Malbiq is a 1.2 V band-pass biopotential preamplifier for the ECG and EMG channel of a wearable patch chip, on IHP SG13G2. "
        "It is a modified biquad. The input transconductor Gm1 takes the offset feedback through bulk-driven asymmetric pairs "
        "(alpha = 4), Gm2 sets the output conductance, and a picosiemens Gmf integrates the output onto a 100 pF capacitor to block "
        "electrode DC offset. A cascode at each Gm1 output branch keeps Gm1's output conductance a few percent of Gm2, so gain and "
        "band edges hold over process and over the offset being cancelled. A driven bias electrode (vcm) holds the input common mode.",
        "", "## Block diagram", "", diagram, "",
    ]
    lines += pins_section(run, corner_table, run_tag)
    load = (model["parameters"][("gm2_us", "tt")], model["parameters"][("cl_total_pf", "tt")], model_tag)
    vcm_rows = [row for row in rows if row["figure"].startswith("vcm_loop.")]
    lines += ["", "## Conditions of use", "", "Every figure below was measured under these conditions, which are those of the testbench fixture.", ""]
    lines += conditions(corner_table, fixture, vcm_rows, load)
    lines += crossing_section(crossing, run_tag)
    lines += [""] + electrical_section(run, rows, own_rows, corners, run_tag)
    lines += [""] + characterisation_section(records, corners, runs)
    range_tags = runs.cite(sorted({record["run"] for record in range_records}))
    lines += [""] + range_section(thd_range, thd_lost, corners, range_source, range_tags)
    lines += [""] + recovery_section(pages, runs)
    lines += [""] + beats_section(beats, runs)
    lines += [""] + area_section(core, run_tag)
    lines += [""] + model_section(model, corners, model_tag)
    curves = curves_of(run, model, records, marks, fixture, thd_limit, runs, run_tag, model_tag, transistor_tags)
    lines += ["", "## Curves", ""]
    for name, caption, _ in curves:
        lines += [f"![{caption}]({name})", ""]
    lines += ["## Runs", ""] + [f"{index}. {label}" for index, label in enumerate(runs.labels, start=1)] + [""]
    return "\n".join(lines), curves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of the signoff runs, holding preamp/, gm1/ and crossing/ (build/signoff)")
    parser.add_argument("label", help='what the run was, for example "CI run of commit abc1234 on a clean clone"')
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "preamp.toml")
    parser.add_argument("--crossing-config", type=Path, default=ROOT / "signoff" / "crossing.toml")
    parser.add_argument("--characterisation", type=Path, default=ROOT / "doc" / "characterisation.csv")
    parser.add_argument("--model", type=Path, default=ROOT / "doc" / "model")
    parser.add_argument("--recovery", type=Path, default=ROOT / "doc" / "recovery")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    if not args.label.strip():
        parser.error("the run label is empty")
    try:
        text, curves = build(args)
    except (InputError, UnicodeDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # Curves are drawn only once every input has been read, so a failed run leaves the old datasheet whole.
    args.out.mkdir(parents=True, exist_ok=True)
    for name, _, draw in curves:
        draw(args.out / name)
    (args.out / "datasheet.md").write_text(text)
    print(f"wrote {args.out / 'datasheet.md'} and {len(curves)} curves")
    return 0


if __name__ == "__main__":
    sys.exit(main())
