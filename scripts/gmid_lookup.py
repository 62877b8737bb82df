#!/usr/bin/env python3
"""Look up a gm/ID table: bias point, current density and gain for a target gm/ID."""
import argparse
import csv
from pathlib import Path

import numpy as np


def load(device, corner, length, tables="build/gmid"):
    path = Path(tables) / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run 'make gmid'")
    rows = [r for r in csv.DictReader(path.open()) if abs(float(r["l_um"]) - length) < 1e-9]
    if not rows:
        raise ValueError(f"no rows for L = {length} um in {path}")
    return {k: np.array([float(r[k]) for r in rows]) for k in rows[0]}


def at_gm_id(table, gm_id):
    """Bias at the strong-inversion side of a gm/ID target, where gm/ID falls with VGS."""
    vgs, gmid = table["vgs_v"], table["gm_id_per_v"]
    peak = int(np.argmax(gmid))
    vgs, gmid = vgs[peak:], gmid[peak:]
    if not gmid.min() <= gm_id <= gmid.max():
        raise ValueError(f"gm/ID {gm_id} is outside {gmid.min():.1f} to {gmid.max():.1f}")
    order = np.argsort(gmid)
    v = float(np.interp(gm_id, gmid[order], vgs[order]))
    pick = lambda key: float(np.interp(v, table["vgs_v"], table[key]))
    return {"vgs_v": v, "id_per_um_a": pick("id_per_um_a"), "gm_gds": pick("gm_gds")}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device")
    parser.add_argument("corner")
    parser.add_argument("length_um", type=float)
    parser.add_argument("gm_id", type=float)
    parser.add_argument("--id", type=float, help="drain current in A, to give the width")
    args = parser.parse_args()
    point = at_gm_id(load(args.device, args.corner, args.length_um), args.gm_id)
    line = f"vgs = {point['vgs_v']:.3f} V  id/w = {point['id_per_um_a']:.3e} A/um  gm/gds = {point['gm_gds']:.1f}"
    if args.id:
        line += f"  w = {args.id / point['id_per_um_a']:.2f} um"
    print(line)


if __name__ == "__main__":
    main()
