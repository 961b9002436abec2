#!/usr/bin/env python3
"""gm/ID tables of the SG13G2 devices that Malbiq uses, swept from the kit models with ngspice."""

import argparse
import csv
import re
import shutil
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"

# corners of the specification: process, temperature
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", 0), "ss_hot": ("ss", 70), "ff_hot": ("ff", 70)}

# device: kit subcircuit, inner OSDI instance, polarity, corner library, drain bias, lengths
DEVICES = {
    "lv_nmos": ("sg13_lv_nmos", "nsg13_lv_nmos", 1, "cornerMOSlv.lib", 0.3, [0.5, 1, 2, 5, 10, 20]),
    "lv_pmos": ("sg13_lv_pmos", "nsg13_lv_pmos", -1, "cornerMOSlv.lib", 0.3, [0.5, 1, 2, 5, 10, 20]),
    "hv_nmos": ("sg13_hv_nmos", "nsg13_hv_nmos", 1, "cornerMOShv.lib", 0.5, [1, 2, 5, 10, 20]),
    "hv_pmos": ("sg13_hv_pmos", "nsg13_hv_pmos", -1, "cornerMOShv.lib", 0.5, [1, 2, 5, 10, 20]),
}
WIDTH_UM = 10.0
VGS_STEP = 0.01
VGS_MAX = 1.1
NOISE_VGS = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]

COLUMNS = ["l_um", "vgs", "id", "id_wl", "gm_id", "gds_id", "gmb_gm", "gm_gds", "cgg_wl"]
NOISE_COLUMNS = ["l_um", "vgs", "id", "gm_id", "vn_1hz", "vn_1khz", "area_um2"]


def spiceinit(folder):
    lines = [f"osdi '{OSDI / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(device, corner, length, analysis):
    subckt, inner, polarity, lib, vds, _ = DEVICES[device]
    process, temp = CORNERS[corner]
    probe = f"@n.x1.{inner}"
    sign = polarity
    head = [
        f"gm/ID sweep {device} {corner} L={length}u",
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {MODELS / 'cornerMOShv.lib'} mos_{process}",
        f".temp {temp}",
        f"vg g 0 dc 0 ac 1",
        f"vd d 0 {sign * vds}",
        "vb b 0 0",
        f"x1 d g 0 b {subckt} w={WIDTH_UM}u l={length}u",
        "hsense nout 0 vd 1",
        ".control",
        "set num_threads=1",
    ]
    if analysis == "dc":
        stop = sign * VGS_MAX
        step = sign * VGS_STEP
        body = [
            f"save {probe}[ids] {probe}[gm] {probe}[gds] {probe}[gmb] {probe}[cgg]",
            f"dc vg 0 {stop} {step}",
            f"wrdata table.txt {probe}[ids] {probe}[gm] {probe}[gds] {probe}[gmb] {probe}[cgg]",
        ]
    else:
        # one bias point a deck, because ngspice renames plots at every analysis
        body = [
            f"alter vg dc = {sign * analysis}",
            "op",
            f"print abs({probe}[ids]) abs({probe}[gm])",
            "noise v(nout) vg dec 3 1 1k",
            "setplot noise1",
            "print inoise_spectrum[0] inoise_spectrum[9]",
        ]
    return "\n".join(head + body + [".endc", ".end", ""])


def run(device, corner, length, analysis, workdir):
    folder = Path(tempfile.mkdtemp(prefix=f"{device}_{corner}_{length}_{analysis}_", dir=workdir))
    spiceinit(folder)
    (folder / "sweep.sp").write_text(deck(device, corner, length, analysis))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {folder}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    if analysis == "dc":
        return parse_dc(folder / "table.txt", length)
    return parse_noise(result.stdout, length, analysis)


def parse_dc(path, length):
    rows = []
    for line in path.read_text().split("\n"):
        fields = line.split()
        if not fields:
            continue
        values = [float(field) for field in fields]
        # wrdata repeats the sweep value before every vector
        vgs, ids, gm, gds, gmb, cgg = values[0], values[1], values[3], values[5], values[7], values[9]
        ids, gm, gds, gmb = abs(ids), abs(gm), abs(gds), abs(gmb)
        if ids < 1e-15 or gm <= 0:
            continue
        rows.append({
            "l_um": length, "vgs": abs(vgs), "id": ids, "id_wl": ids / (WIDTH_UM / length),
            "gm_id": gm / ids, "gds_id": gds / ids, "gmb_gm": gmb / gm, "gm_gds": gm / gds if gds > 0 else float("inf"),
            "cgg_wl": abs(cgg) / (WIDTH_UM * length),
        })
    if not rows:
        raise RuntimeError(f"no rows in {path}")
    return rows


def parse_noise(stdout, length, vgs):
    values = {}
    for line in stdout.split("\n"):
        match = re.match(r"^(\S+)\s*=\s*(\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    keys = [key for key in values if key.startswith("abs(")]
    spectrum = [values.get("inoise_spectrum[0]"), values.get("inoise_spectrum[9]")]
    if len(keys) != 2 or None in spectrum:
        raise RuntimeError(f"noise run at L={length}, VGS={vgs} printed {sorted(values)}")
    ids = values[next(key for key in keys if "[ids]" in key)]
    gm = values[next(key for key in keys if "[gm]" in key)]
    if ids < 1e-15:
        return []
    return [{"l_um": length, "vgs": vgs, "id": ids, "gm_id": gm / ids,
             "vn_1hz": spectrum[0], "vn_1khz": spectrum[1], "area_um2": WIDTH_UM * length}]


def write(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.6g}" if isinstance(row[key], float) else row[key]) for key in columns})


def sweep(out, jobs):
    out.mkdir(parents=True, exist_ok=True)
    work = out / "runs"
    work.mkdir(exist_ok=True)
    tasks = []
    for device, spec in DEVICES.items():
        for corner in CORNERS:
            for length in spec[5]:
                tasks.append((device, corner, length, "dc"))
                tasks += [(device, corner, length, vgs) for vgs in NOISE_VGS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda task: run(*task, work), tasks))
    tables = {}
    for task, rows in zip(tasks, results):
        kind = "dc" if task[3] == "dc" else "noise"
        tables.setdefault((task[0], task[1], kind), []).extend(rows)
    for (device, corner, analysis), rows in sorted(tables.items()):
        if analysis == "dc":
            write(out / f"{device}_{corner}.csv", COLUMNS, rows)
        else:
            write(out / f"{device}_{corner}_noise.csv", NOISE_COLUMNS, rows)
    shutil.rmtree(work)
    print(f"wrote {len(tables)} tables to {out}")


# LOOKUP

def load(out, device, corner, noise=False):
    path = out / (f"{device}_{corner}_noise.csv" if noise else f"{device}_{corner}.csv")
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def interpolate(rows, key, target, fields):
    """Linear interpolation of fields at key == target on a monotonic stretch of the rows."""
    for low, high in zip(rows, rows[1:]):
        a, b = low[key], high[key]
        if (a - target) * (b - target) <= 0 and a != b:
            share = (target - a) / (b - a)
            return {field: low[field] + share * (high[field] - low[field]) for field in fields}
    raise ValueError(f"{key} = {target} is outside the table")


def lookup(out, device, corner, length, gm_id):
    rows = [row for row in load(out, device, corner) if abs(row["l_um"] - length) < 1e-9]
    if not rows:
        raise ValueError(f"no table at L = {length} um")
    # gm/ID falls with VGS above weak inversion; search from the strong end
    rows.sort(key=lambda row: row["vgs"])
    peak = max(range(len(rows)), key=lambda index: rows[index]["gm_id"])
    return interpolate(rows[peak:], "gm_id", gm_id, ["vgs", "id_wl", "gds_id", "gmb_gm", "gm_gds", "cgg_wl"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build/gmid")
    sub = parser.add_subparsers(dest="command", required=True)
    run_parser = sub.add_parser("sweep")
    run_parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    look = sub.add_parser("lookup")
    look.add_argument("device", choices=DEVICES)
    look.add_argument("corner", choices=CORNERS)
    look.add_argument("length_um", type=float)
    look.add_argument("gm_id", type=float)
    args = parser.parse_args(argv)
    if args.command == "sweep":
        sweep(args.out, args.jobs)
        return 0
    point = lookup(args.out, args.device, args.corner, args.length_um, args.gm_id)
    for key, value in point.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
