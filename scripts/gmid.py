#!/usr/bin/env python3
"""Build gm/ID tables for the four SG13G2 MOS types from ngspice DC sweeps."""
import argparse
import csv
import os
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

DEVICES = {
    # name: (polarity, largest |VGS|, |VDS| of the table)
    "sg13_lv_nmos": (1, 1.2, 0.6),
    "sg13_lv_pmos": (-1, 1.2, 0.6),
    "sg13_hv_nmos": (1, 3.3, 1.0),
    "sg13_hv_pmos": (-1, 3.3, 1.0),
}
CORNERS = {"tt": ("mos_tt", 27.0), "ss_cold": ("mos_ss", -20.0), "ff_hot": ("mos_ff", 85.0)}
LENGTHS = {
    "sg13_lv_nmos": [0.13, 0.5, 1.0, 2.0, 5.0, 10.0],
    "sg13_lv_pmos": [0.13, 0.5, 1.0, 2.0, 5.0, 10.0],
    "sg13_hv_nmos": [0.45, 1.0, 2.0, 5.0, 10.0],
    "sg13_hv_pmos": [0.4, 1.0, 2.0, 5.0, 10.0],
}
WIDTH_UM = 10.0
STEP = 0.01
DVDS = 0.01


def deck(device, section, temp, length, out):
    pol, vmax, vds = DEVICES[device]
    sweep = f"dc vg 0 {pol * vmax} {pol * STEP}"
    return f"""gm/ID sweep {device} L={length}u
.lib {KIT}/models/cornerMOSlv.lib {section}
.lib {KIT}/models/cornerMOShv.lib {section}
.temp {temp}
vd d 0 {pol * vds}
vg g 0 0
xm d g 0 0 {device} w={WIDTH_UM}u l={length}u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
{sweep}
let ida = -i(vd)
alter vd {pol * (vds + DVDS)}
{sweep}
let idb = -i(vd)
wrdata {out} dc1.ida dc2.idb
.endc
.end
"""


def sweep(device, corner, length, work):
    section, temp = CORNERS[corner]
    pol = DEVICES[device][0]
    out = work / f"{device}_{corner}_{length}.txt"
    sp = work / f"{device}_{corner}_{length}.sp"
    sp.write_text(deck(device, section, temp, length, out))
    run = subprocess.run(["ngspice", "-b", str(sp)], cwd=work, capture_output=True, text=True)
    if run.returncode != 0 or not out.exists():
        raise RuntimeError(f"ngspice failed for {sp}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    data = np.loadtxt(out, skiprows=1)
    vgs = np.abs(data[:, 0])
    ida = pol * data[:, 1]
    idb = pol * data[:, 2]
    if len(vgs) < 10 or not np.all(np.isfinite(ida)):
        raise RuntimeError(f"short or broken sweep in {out}")
    gm = np.gradient(ida, vgs)
    gds = (idb - ida) / DVDS
    rows = []
    for v, i, g, o in zip(vgs, ida, gm, gds):
        if i <= 0:
            continue
        rows.append((length, round(v, 4), i / WIDTH_UM, g / i, g / o if o > 0 else float("inf")))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as tmp:
        work = Path(tmp)
        (work / ".spiceinit").write_text((KIT / ".spiceinit").read_text())
        os.environ["PDK"] = "ihp-sg13g2"
        jobs = [(d, c, l) for d in DEVICES for c in CORNERS for l in LENGTHS[d]]
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda j: (j, sweep(*j, work)), jobs))
    tables = {}
    for (device, corner, _), rows in results:
        tables.setdefault((device, corner), []).extend(rows)
    for (device, corner), rows in tables.items():
        path = out / f"{device}_{corner}.csv"
        with path.open("w", newline="") as f:
            writer = csv.writer(f)
            writer.writerow(["l_um", "vgs_v", "id_per_um_a", "gm_id_per_v", "gm_gds"])
            for r in rows:
                writer.writerow([r[0], r[1], f"{r[2]:.5e}", f"{r[3]:.4f}", f"{r[4]:.2f}"])
    print(f"{len(tables)} tables in {out}")


if __name__ == "__main__":
    main()
