#!/usr/bin/env python3
"""DC sweep of the rectifier's diode-stack limiter at the process corners."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

KIT = str(Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice")
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", -20),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", 85),
}
CURRENTS_UA = (50, 100, 200)


def corner_header(corner):
    mos, res, cap, temp = CORNERS[corner]
    return "\n".join([
        f".lib {KIT}/models/cornerMOSlv.lib {mos}",
        f".lib {KIT}/models/cornerMOShv.lib {mos}",
        f".lib {KIT}/models/cornerRES.lib {res}",
        f".lib {KIT}/models/cornerCAP.lib {cap}",
        f".temp {temp}",
        ".options method=gear reltol=1e-4",
    ])


def stack_deck(corner, stages, width_um, length_um, out):
    lines = [f"* limiter stack, {stages} x W {width_um}u L {length_um}u, {corner}", corner_header(corner)]
    nodes = ["vrect"] + [f"n{k}" for k in range(1, stages)] + ["0"]
    for k in range(stages):
        top, bottom = nodes[k], nodes[k + 1]
        lines.append(f"XM{k} {top} {top} {bottom} 0 sg13_lv_nmos w={width_um}u l={length_um}u ng=1")
    lines += [
        "ILOAD 0 vrect dc 0",
        ".control",
        "set num_threads=1",
        "dc ILOAD 0 250u 1u",
        f"wrdata {out} v(vrect)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_stack(workdir, corner, stages, width_um, length_um):
    name = f"stack{stages}_{corner}"
    out = workdir / f"{name}.dat"
    deck = workdir / f"{name}.sp"
    deck.write_text(stack_deck(corner, stages, width_um, length_um, out.name))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0 or not out.exists():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice failed on {deck}")
    data = np.loadtxt(out)
    current, voltage = data[:, 0], data[:, 1]
    return [float(np.interp(i * 1e-6, current, voltage)) for i in CURRENTS_UA]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stages", type=int, nargs="+", default=[2, 3])
    parser.add_argument("--width", type=float, default=40.0, help="device width in um")
    parser.add_argument("--length", type=float, default=10.0, help="device length in um")
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "tt", "ff_hot"])
    parser.add_argument("--workdir", default="build/work/rect/limiter")
    args = parser.parse_args()
    if not (Path(KIT) / ".spiceinit").is_file():
        sys.exit(f"no ihp-sg13g2 kit under PDK_ROOT ({os.environ.get('PDK_ROOT', 'unset')})")

    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(KIT) / ".spiceinit"
    (workdir / ".spiceinit").write_text(spiceinit.read_text())

    print(f"W = {args.width} um, L = {args.length} um, body on VSS")
    print("stack corner   " + "  ".join(f"{i:>4d} uA" for i in CURRENTS_UA))
    for stages in args.stages:
        for corner in args.corners:
            volts = run_stack(workdir, corner, stages, args.width, args.length)
            print(f"{stages:5d} {corner:8s} " + "  ".join(f"{v:7.3f}" for v in volts))


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as failure:
        sys.exit(f"error: {failure}")
