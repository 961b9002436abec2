#!/usr/bin/env python3
"""Fits the model to block simulations at one corner and sets its upper edge against the transistors."""

import argparse
import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import malbiq  # noqa: E402
from offset_walk import figures_of, run_point, simulate, split_deck, start_point, write  # noqa: E402

SWING = 0.1
STEP = 0.05
THD_FREQUENCY = 600.0
THD_AMPLITUDES_MVPP = [0.5, 1, 2, 3, 4, 5, 6, 8, 10]
OFFSETS_MV = range(-60, 61, 5)

# The boost bench prints the smaller current of its two sides; the model takes each side.
BOOST_SIDES = ['echo "boost_high_na = $&boost_high"', 'echo "boost_low_na = $&boost_low"']


# BLOCK DECKS


def own_deck(name):
    """benches/NAME.sp without its includes of design/, because the cells come from the run's netlist."""
    title, body, control = split_deck((ROOT / "benches" / f"{name}.sp").read_text())
    design = re.escape(str(ROOT / "design"))
    return title, [line for line in body if not re.match(rf"^\.include\s+{design}/", line.strip())], control


NODESET = re.compile(r"^\.nodeset\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$")

# The Gmf deck starts from the preamplifier's own nodesets, renamed to its instances
GMF_NAMES = {"xdut.xgmf.": "xdut.", "xdut.xbias.": "xbias.", "xdut.xcaps.": "xcaps."}
GMF_NETS = {"xdut.vf": "vf", "xdut.vint": "vint", "xdut.vwell": "vwell", "xdut.vbn": "vbn", "xdut.vbp": "vbp"}


def renamed_nodesets(source, target, prefixes, nets):
    """The nodesets of SOURCE whose nodes lie in PREFIXES or NETS, renamed, written to TARGET."""
    kept = []
    for number, line in enumerate(source.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = NODESET.match(line.strip())
        if not match:
            raise ValueError(f"{source.name}, line {number}: not a nodeset")
        node, value = match.groups()
        float(value)
        if node in nets:
            kept.append(f".nodeset v({nets[node]}) = {value}")
            continue
        prefix = next((prefix for prefix in prefixes if node.startswith(prefix)), None)
        if prefix:
            kept.append(f".nodeset v({prefixes[prefix]}{node[len(prefix):]}) = {value}")
    if not kept:
        raise ValueError(f"{source.name} holds no nodeset of these instances")
    target.write_text("\n".join(kept) + "\n")
    return target


def block_deck(folder, name, parameters=None, extra=(), walk=True, start=None):
    """Runs benches/NAME.sp on the corner's netlist and returns the figures that it prints."""
    title, body, control = own_deck(name)
    for key, value in (parameters or {}).items():
        pattern = re.compile(rf"\b{key}=\S+")
        if not any(pattern.search(line) for line in body if line.lower().startswith(".param")):
            raise ValueError(f"{name} has no parameter {key}")
        body = [pattern.sub(f"{key}={value:.6g}", line) if line.lower().startswith(".param") else line for line in body]
    if walk:
        # a cold operating point of a block with the reference does not converge at every corner,
        # so the deck starts from nodesets walked from 27 C to the corner's temperature
        body = body + [f".include {start_point(folder, title, body, start).name}"]
    write(folder / f"{name}.sp", title, body, control + list(extra))
    figures = figures_of(simulate(folder, f"{name}.sp"))
    if not figures:
        raise RuntimeError(f"{name} printed no figures")
    return figures


def spectrum(path):
    """Frequency and density of a wrdata noise file."""
    if not path.exists():
        raise RuntimeError(f"no spectrum {path.name}")
    table = np.loadtxt(path, ndmin=2)
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2:
        raise RuntimeError(f"{path.name} is not one wrdata vector")
    return table[:, 0], table[:, 1]


def wire_load(name):
    """The estimated wire capacitance on a net of the preamplifier (F)."""
    text = (ROOT / "design" / "preamp.spice").read_text()
    match = re.search(rf"^xwire_{name}\s+{name}\s+\S+\s+cparasitic\s+c=([0-9.]+)f\s*$", text, re.MULTILINE)
    if not match:
        raise RuntimeError(f"design/preamp.spice has no wire load on {name}")
    return float(match.group(1)) * 1e-15


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"missing figures: {', '.join(missing)}")
    return [figures[name] for name in names]


# PARAMETERS


def measure(folder):
    """Every model parameter from the block decks at this corner."""
    gm1 = block_deck(folder, "model_gm1")
    gm1_us, gmpa_us, gout1_ns, cout1_pf, vf_null = need(gm1, "gm1_us", "gmpa_us", "gout1_ns", "cout1_pf", "vf_null")
    gm2_us, cout2_pf = need(block_deck(folder, "model_gm2"), "gm2_us", "cout2_pf")
    # from the default guess the Gmf deck's first point at 27 C found no operating point at ss_cold
    guess = renamed_nodesets(ROOT / "benches" / "preamp_start.inc", folder / "model_gmf_guess.inc", GMF_NAMES, GMF_NETS)
    gmf = block_deck(folder, "model_gmf", {"vf_target": vf_null}, start=guess)
    gmf_ps, high_pa, low_pa, goutf_fs, miller, cinf_pf, cint_pf = need(
        gmf, "gmf_ps", "gmf_full_scale_high_pa", "gmf_full_scale_low_pa", "goutf_fs", "miller_gain", "cinf_pf", "cint_pf"
    )
    cl_pf, cf_pf = need(block_deck(folder, "model_caps", walk=False), "cl_pf", "cf_pf")
    boost = need(
        # the boost bench sets its own bias from the reference's operating point
        block_deck(folder, "boost_block", extra=BOOST_SIDES, walk=False),
        "boost_high_na", "boost_low_na", "boost_edge_high_v", "boost_edge_low_v", "boost_release_high_v", "boost_release_low_v",
        "boost_qualify_high_s", "boost_qualify_low_s",
    )
    boost_high, boost_low, edge_high, edge_low, release_high, release_low, qualify_high, qualify_low = boost

    load = cl_pf + cout1_pf + cout2_pf + cinf_pf + wire_load("out") * 1e12
    blocks = malbiq.Blocks(
        gm1=gm1_us * 1e-6,
        gmpa=gmpa_us * 1e-6,
        gout1=gout1_ns * 1e-9,
        gm2=gm2_us * 1e-6,
        gmf=gmf_ps * 1e-12,
        goutf=goutf_fs * 1e-15 / miller,  # at vint, so divided by the Miller gain
        cl=load * 1e-12,
        cf=cint_pf * 1e-12,
    )
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    slewing = malbiq.Slewing(
        full_scale_high=high_pa * 1e-12,
        full_scale_low=-low_pa * 1e-12,
        boost_high=boost_high * 1e-9,
        boost_low=-boost_low * 1e-9,
        edge_high=edge_high,
        edge_low=-edge_low,
        release_high=release_high,
        release_low=-release_low,
        qualify_high=qualify_high,
        qualify_low=qualify_low,
        swing=SWING,
        vdd=vdd,
    )
    parameters = {
        "gm1_us": gm1_us, "gmpa_us": gmpa_us, "gout1_ns": gout1_ns, "gm2_us": gm2_us, "gmf_ps": gmf_ps,
        "goutf_at_vf_fs": blocks.goutf * 1e15, "cl_total_pf": load, "cl_pf": cl_pf, "cf_pf": cf_pf,
        "cint_pf": cint_pf, "gmf_full_scale_high_pa": high_pa, "gmf_full_scale_low_pa": low_pa,
        "boost_high_na": boost_high, "boost_low_na": boost_low, "boost_edge_high_v": edge_high,
        "boost_edge_low_v": edge_low, "boost_release_high_v": release_high, "boost_release_low_v": release_low,
        "boost_qualify_high_s": qualify_high, "boost_qualify_low_s": qualify_low, "vf_null_v": vf_null,
    }
    return blocks, slewing, vf_null, parameters


def input_noise(folder, blocks):
    frequency, gm1_current = spectrum(folder / "gm1_noise.txt")
    for name in ("gm2_noise.txt", "gmf_noise.txt"):
        other, _ = spectrum(folder / name)
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-6):
            raise RuntimeError(f"{name} is not on the grid of gm1_noise.txt")
    _, gm2_current = spectrum(folder / "gm2_noise.txt")
    _, vf_voltage = spectrum(folder / "gmf_noise.txt")
    return frequency, malbiq.input_noise_density(blocks, gm1_current, gm2_current, vf_voltage)


def transistor_band(folder):
    """Gain and edges of the whole preamplifier from the AC deck, transistors with the extracted Gm1."""
    title, body, control = split_deck((ROOT / "benches" / "ac.sp").read_text())
    start = start_point(folder, title, body, ROOT / "benches" / "preamp_start.inc")
    return need(run_point(folder, title, body, control, "zero", "voffset_split", 0.0, 0.005, start), "gain_db", "f_low_hz", "f_high_hz")


# FIGURES


def model_figures(folder, blocks, slewing, vf_null):
    peak, lower, upper = malbiq.band(blocks)
    frequency, density = input_noise(folder, blocks)
    figures = {
        "model_gain_db": 20 * math.log10(peak),
        "model_f_low_hz": lower,
        "model_f_high_hz": upper,
        "model_noise_uvrms": malbiq.integrated_noise(frequency, density) * 1e6,
    }
    cases = {"model_step_up_s": {"step": STEP}, "model_step_down_s": {"step": -STEP}, "model_powerup_s": {"shift": -vf_null}}
    trajectories = {}
    for name, case in cases.items():
        times, excursions = malbiq.settle(blocks, slewing, duration=2.0, **case)
        recovered = malbiq.recovery_time(times, excursions, slewing.swing)
        if recovered is None:
            raise RuntimeError(f"{name}: out is not back within {slewing.swing:g} V after 2 s")
        figures[name] = recovered
        trajectories[name] = (times, excursions)
    return figures, (frequency, density), trajectories


def label(offset):
    return f"{'m' if offset < 0 else 'p'}{abs(offset)}"


# The offset record's servo keeps vf within the range of the Gmf block's Miller stage, 0.10 V to
# vdd - 0.06 V (gmf_block at tt, where its gain falls to 3), with a gain of 100 so that a vf a few mV
# inside that range still nulls; the specification's offsets must null, wider ones may not
SWEEP_SERVO = "efollow vf_drive 0 vol='(vdd / 2 + 0.02) + (vdd / 2 - 0.08) * tanh(100 * v(integrator) / (vdd / 2 - 0.08))'"
SPEC_OFFSET_MV = 50


def sweep_result(figures, offsets=OFFSETS_MV):
    """Gm1 in siemens at each offset that nulled, and vf at each that did not, from the sweep's figures."""
    nulled, unnulled = {}, {}
    for offset in offsets:
        gm1, vf = figures.get(f"gm1_{label(offset)}"), figures.get(f"unnulled_{label(offset)}")
        if (gm1 is None) == (vf is None):
            raise RuntimeError(f"the offset sweep gives {'no' if gm1 is None else 'two'} results at {offset} mV")
        if gm1 is None:
            if abs(offset) <= SPEC_OFFSET_MV:
                raise RuntimeError(f"output current not nulled at {offset} mV, within the specification's offsets")
            unnulled[offset] = vf
        else:
            if not gm1 > 0:
                raise RuntimeError(f"Gm1 of {gm1:g} uS at {offset} mV")
            nulled[offset] = gm1 * 1e-6
    return nulled, unnulled


def sweep_nodesets(source, target, vdd):
    """SOURCE's nodesets with the integrator's value moved to give the same vf through the sweep's servo."""
    centre, half = vdd / 2 + 0.02, vdd / 2 - 0.08
    lines = source.read_text().splitlines()
    values = {}
    for line in lines:
        match = NODESET.match(line.strip())
        if match and match.group(1) in ("vf", "integrator"):
            values[match.group(1)] = float(match.group(2))
    if set(values) != {"vf", "integrator"}:
        raise RuntimeError(f"{source.name} holds no nodesets for both vf and integrator")
    ratio = (values["vf"] - centre) / half
    if not abs(ratio) < 1:
        raise RuntimeError(f"vf of {values['vf']:g} V lies outside the sweep servo's range")
    integrator = half / 100 * math.atanh(ratio)
    kept = [line for line in lines if not re.match(r"^\.nodeset\s+v\(integrator\)", line.strip())]
    target.write_text("\n".join(kept + [f".nodeset v(integrator) = {integrator:.6g}"]) + "\n")
    return target


def offset_sweep(folder):
    """Gm1 at electrode offsets in fine steps, with vf nulled at each, from the Gm1 deck's own netlist.
    An offset whose output current cannot be nulled with vf in the Miller stage's range is left out."""
    title, body, _ = own_deck("model_gm1")
    start = start_point(folder, title, body, None)
    servo = [index for index, line in enumerate(body) if line.startswith("efollow vf_drive 0 ")]
    if len(servo) != 1:
        raise RuntimeError("the Gm1 deck has no single efollow servo")
    body[servo[0]] = SWEEP_SERVO
    vdd = float(os.environ["SIGNOFF_VDD"])
    body = body + [f".include {sweep_nodesets(start, folder / 'nodeset_sweep.inc', vdd).name}"]
    control = ["set num_threads=1"]
    for offset in OFFSETS_MV:
        control += [
            f"alter vdifference dc = {offset * 1e-3:.6g}",
            "op",
            "if abs(vout#branch) > 1e-9",
            "  let vf_left = v(vf)",
            f'  echo "unnulled_{label(offset)} = $&vf_left"',
            "else",
            "  alter vdifference acmag = 1",
            "  ac lin 1 1 1",
            "  let gm1_us = 1e6 * real(vout#branch)",
            f'  echo "gm1_{label(offset)} = $&gm1_us"',
            "  alter vdifference acmag = 0",
            "end",
        ]
    write(folder / "model_gm1_offset.sp", title, body, control)
    return sweep_result(figures_of(simulate(folder, "model_gm1_offset.sp")))


def records(folder, blocks, slewing, trajectories, noise):
    """Longer records for the datasheet: THD over amplitude, noise density and the settling curves."""
    gm1_curve = np.loadtxt(folder / "gm1_transfer.txt", ndmin=2)
    gm2_curve = np.loadtxt(folder / "gm2_transfer.txt", ndmin=2)
    for name, table in (("gm1_transfer.txt", gm1_curve), ("gm2_transfer.txt", gm2_curve)):
        if table.shape[1] != 2 or len(table) < 10:
            raise RuntimeError(f"{name} is not one DC sweep")
    lines = ["amplitude_mvpp,thd_pct"]
    for amplitude in THD_AMPLITUDES_MVPP:
        thd = malbiq.harmonic_distortion(
            blocks, gm1_curve.T, gm2_curve.T, amplitude * 0.5e-3, frequency=THD_FREQUENCY
        )
        lines.append(f"{amplitude:g},{thd:.6g}")
    (folder / "record_thd.csv").write_text("\n".join(lines) + "\n")

    lines = ["offset_mv,gain_db"]
    nulled, unnulled = offset_sweep(folder)
    for offset, gm1 in nulled.items():
        lines.append(f"{offset},{20 * math.log10(malbiq.midband_gain(replace(blocks, gm1=gm1))):.6g}")
    (folder / "record_gain_offset.csv").write_text("\n".join(lines) + "\n")
    lines = ["offset_mv,vf_v"] + [f"{offset},{vf:.6g}" for offset, vf in unnulled.items()]
    (folder / "record_offset_unnulled.csv").write_text("\n".join(lines) + "\n")

    frequency, density = noise
    lines = ["frequency_hz,density_nv"] + [f"{f:.6g},{d * 1e9:.6g}" for f, d in zip(frequency, density)]
    (folder / "record_noise_psd.csv").write_text("\n".join(lines) + "\n")

    lines = ["case,time_s,out_v"]
    for name, (times, excursions) in trajectories.items():
        case = name.removeprefix("model_").removesuffix("_s")
        keep = np.unique(np.searchsorted(times, np.linspace(0, min(times[-1], 0.5), 501)).clip(0, len(times) - 1))
        lines += [f"{case},{times[index]:.6g},{excursions[index] + slewing.vref:.6g}" for index in keep]
    (folder / "record_recovery.csv").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", action="store_true", help="also write the THD, noise and settling records")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        blocks, slewing, vf_null, parameters = measure(folder)
        figures, noise, trajectories = model_figures(folder, blocks, slewing, vf_null)
        gain_db, f_low_hz, f_high_hz = transistor_band(folder)
        if args.records:
            records(folder, blocks, slewing, trajectories, noise)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.6g}" for name, value in parameters.items()]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"gain_db = {gain_db:.6g}", f"f_low_hz = {f_low_hz:.6g}", f"f_high_hz = {f_high_hz:.6g}"]
    lines.append(f"f_high_error_pct = {100 * abs(figures['model_f_high_hz'] / f_high_hz - 1):.6g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
