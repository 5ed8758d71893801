#!/usr/bin/env python3
"""Generate gm/ID, ID/W and intrinsic gain tables from ngspice runs on the kit."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_g5v0d10v5": {"polarity": 1, "lengths": [0.5, 1.0, 2.0, 4.0], "vds": 2.0, "vmax": 5.0},
    "pfet_g5v0d10v5": {"polarity": -1, "lengths": [0.5, 1.0, 2.0, 4.0], "vds": 2.0, "vmax": 5.0},
    "nfet_01v8": {"polarity": 1, "lengths": [0.15, 0.5, 1.0], "vds": 0.9, "vmax": 1.8},
}
WIDTH = 10.0  # um, one finger
STEP = 0.005  # V
DELTA_VDS = 0.05  # V, for gds


def deck(device, length, vds, polarity, vmax, corner, temp, out):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    sign = "" if polarity > 0 else "-"
    area = WIDTH * 0.29
    perim = 2 * (WIDTH + 0.29)
    return f"""* gm/ID sweep {device} L={length}
.lib {pdk}/libs.tech/combined/sky130.lib.spice {corner}
.temp {temp}
XM1 d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 ad={area} as={area} pd={perim} ps={perim}
VD d 0 {sign}{vds}
VG g 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VG 0 {sign}{vmax} {sign}{STEP}
let idrain = {'-' if polarity > 0 else ''}i(VD)
wrdata {out}_a.txt idrain
alter VD dc = {sign}{vds + DELTA_VDS}
dc VG 0 {sign}{vmax} {sign}{STEP}
let idrain = {'-' if polarity > 0 else ''}i(VD)
wrdata {out}_b.txt idrain
.endc
.end
"""


class SweepError(ValueError):
    pass


def read_sweep(path):
    """Read a two-column wrdata file (VGS, drain current) with its header line."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] < 2:
        raise SweepError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data[:, :2])):
        raise SweepError(f"{path}: value is not finite")
    return np.abs(data[:, 0]), data[:, 1]


def gm_id_rows(vgs, current, current_up, width, delta_vds):
    """Table rows of gm/ID, ID/W and gm/gds from two sweeps delta_vds apart."""
    if not (len(vgs) == len(current) == len(current_up)):
        raise SweepError("the sweeps have different lengths")
    if np.any(np.diff(vgs) <= 0):
        raise SweepError("VGS is not rising")
    gm = np.gradient(current, vgs)
    gds = (current_up - current) / delta_vds
    valid = current > 1e-12
    rows = []
    for v, i, g, o in zip(vgs[valid], current[valid], gm[valid], gds[valid]):
        rows.append({
            "vgs": round(v, 4),
            "id_a": i,
            "gm_id": g / i,
            "id_w_a_per_um": i / width,
            "gm_gds": g / o if o > 0 else float("nan"),
        })
    return rows


def run_paths(workdir, device, length):
    """The stem of a sweep's output files and the path of its deck, one pair per device and length."""
    stem = Path(workdir) / f"{device}_l{length:g}"
    return stem, Path(f"{stem}.sp")


def table(device, length, corner, temp, workdir):
    spec = DEVICES[device]
    stem, deck_path = run_paths(workdir, device, length)
    text = deck(device, length, spec["vds"], spec["polarity"], spec["vmax"], corner, temp, stem)
    deck_path.write_text(text)
    run = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True)
    if run.returncode != 0 or not Path(f"{stem}_a.txt").exists():
        sys.exit(f"gmid: ngspice failed for {device} L={length}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    try:
        vgs, current = read_sweep(f"{stem}_a.txt")
        _, current_up = read_sweep(f"{stem}_b.txt")
        return gm_id_rows(vgs, current, current_up, WIDTH, DELTA_VDS)
    except SweepError as error:
        sys.exit(f"gmid: {device} L={length}: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, length) for device, spec in DEVICES.items() for length in spec["lengths"]]
    with tempfile.TemporaryDirectory() as workdir, ThreadPoolExecutor(os.cpu_count()) as pool:
        sweeps = [pool.submit(table, device, length, args.corner, args.temp, workdir)
                  for device, length in jobs]
        for (device, length), sweep in zip(jobs, sweeps):
            rows = sweep.result()
            if not rows:
                sys.exit(f"gmid: empty sweep for {device} L={length}")
            path = out / f"{device}_l{length:g}.csv"
            with path.open("w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows(rows)
            print(f"wrote {path}")

if __name__ == "__main__":
    main()
