#!/usr/bin/env python3
"""Trim register through the stock ORFS flow on ihp-sg13g2: slack at both libraries and violations."""
import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from labhar.flow_report import (antenna_violations, drc_markers, lvs_errors,  # noqa: E402
                                read_slacks, route_violations, worst_slack)

DESIGN = "labhar_trim"
PLATFORM = "ihp-sg13g2"
FLOW_DIR = ROOT / "flow" / DESIGN
THREADS = 2


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not point at an ORFS flow")
    return Path(home)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, PLATFORM).is_dir():
        raise RuntimeError(f"PDK_ROOT holds no {PLATFORM} kit")
    return Path(root)


def run(command, log, cwd=None, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed with exit code {result.returncode}; see {log}")
    return Path(log).read_text()


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return work / "results" / tail, work / "logs" / tail


def make(work, target, log):
    run(["make", "-C", str(flow_home()), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={work.resolve()}", f"NUM_CORES={THREADS}", target], log)


def build_netlist(work):
    """Run the flow to its final database and netlist in work and return the netlist."""
    # Start clean, because the flow's make would keep stages that a changed
    # configuration or constraint should have redone.
    for stage in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / stage / PLATFORM / DESIGN, ignore_errors=True)
    for folder in ("drc", "lvs"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    make(work, "finish", work / "flow.log")
    results, _ = folders(work)
    netlist = results / "6_final.v"
    if not netlist.is_file():
        raise RuntimeError(f"the flow wrote no {netlist}")
    return netlist


def timing(work):
    results, _ = folders(work)
    lib = flow_home() / "platforms" / PLATFORM / "lib"
    env = dict(os.environ, TRIM_RESULTS=str(results), TRIM_SDC=str(FLOW_DIR / "constraint.sdc"),
               TRIM_SLOW_LIB=str(lib / "sg13g2_stdcell_slow_1p08V_125C.lib"),
               TRIM_FAST_LIB=str(lib / "sg13g2_stdcell_fast_1p32V_m40C.lib"))
    log = run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(FLOW_DIR / "sta.tcl")],
              work / "sta.log", env=env)
    return read_slacks(log)


def drc(work):
    # The kit's own deck with its antenna rules. Density is left to the chip,
    # which is filled as a whole, as the block sign-off leaves it by default.
    results, _ = folders(work)
    deck = pdk_root() / PLATFORM / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    run_dir = work / "drc"
    run(["python3", str(deck), f"--path={results / '6_final.gds'}", f"--topcell={DESIGN}",
         f"--run_dir={run_dir}", f"--mp={THREADS}", "--no_density", "--antenna"], work / "drc.log")
    reports = list(run_dir.glob(f"*_{DESIGN}_full.lyrdb"))
    if len(reports) != 1:
        raise RuntimeError(f"expected one full DRC report in {run_dir}, found {len(reports)}")
    return drc_markers(reports[0].read_text())


def default_out():
    if "SIGNOFF_DIR" in os.environ:
        return Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    return ROOT / "build" / "trim_flow"


def lvs(work):
    # The flow's own lvs target hands the kit's deck variables that it does not
    # read, so it stops with no layout loaded. We take the flow's CDL of the
    # routed database and run the kit's LVS script on the final GDS instead.
    results, _ = folders(work)
    make(work, str(results / "6_final.cdl"), work / "cdl.log")
    cells = flow_home() / "platforms" / PLATFORM / "cdl" / "sg13g2_stdcell.cdl"
    schematic = work / "labhar_trim_lvs.cdl"
    schematic.write_text((results / "6_final.cdl").read_text() + cells.read_text())
    script = pdk_root() / PLATFORM / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    log = run(["python3", str(script), f"--layout={results / '6_final.gds'}", f"--netlist={schematic}",
               f"--topcell={DESIGN}", f"--run_dir={work / 'lvs'}", "--run_mode=deep"], work / "lvs.log")
    return lvs_errors(log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=default_out())
    parser.add_argument("--netlist-only", action="store_true",
                        help="stop at the final netlist and print its path")
    args = parser.parse_args()
    work = args.out.resolve()

    try:
        netlist = build_netlist(work)
        if args.netlist_only:
            print(f"netlist = {netlist}")
            return 0
        slacks = timing(work)
        _, logs = folders(work)
        route_log = (logs / "5_2_route.log").read_text()
        route = route_violations(route_log)
        antenna = antenna_violations(route_log)
        markers = drc(work)
        lvs_count = lvs(work)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim flow: {error}", file=sys.stderr)
        return 1

    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            print(f"{check}_{corner}_ns = {slacks[corner, check]:.4f}")
    print(f"slack_slow_ns = {worst_slack(slacks, 'slow'):.4f}")
    print(f"slack_fast_ns = {worst_slack(slacks, 'fast'):.4f}")
    print(f"route_violations = {route}")
    print(f"drc_markers = {markers}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {route + markers + antenna}")
    print(f"lvs_errors = {lvs_count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
