#!/usr/bin/env python3
"""Model bench: block runs at the corner, the real-number chain model, and the transistor reference."""
import argparse
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from labhar import model_fit  # noqa: E402

DECKS = ROOT / "benches" / "model"

RECT_LEVELS = (0.6, 0.9)
LIMITER_RAMP_START_US = 4.0
PUMP_LEVELS = (0.5, 0.6, 0.7, 0.8, 0.9)
# Each level runs at VSTORE = ratio x VRECT, from an empty node to past the ring's
# stop ratio (about 2.76), where the pump is close to its no-load level.
PUMP_RATIOS = (0.0, 1.5, 2.2, 2.45, 2.65, 2.8)
# the stopped pump sits just below the ring's stop level
PUMP_OFF_SHARE = 0.98
# the store row's level, which the node must pass after the release
V_PAST = 2.1
SUPPLY_LEVELS = (0.5, 1.0, 1.5, 1.9, 2.3)
SUPPLY_PLATEAU = (440e-6, 500e-6)
REFERENCE_SPAN = (0.75e-6, 1.5e-6)


class Bench:
    def __init__(self, work, jobs):
        self.work = work
        self.paths = {"SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
                      "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"], "ROOT": ROOT}
        self.pool = ThreadPoolExecutor(max_workers=jobs)

    def spice(self, name, deck, **params):
        copy = model_fit.deck_copy((DECKS / deck).read_text(), params, self.paths)
        (self.work / f"{name}.sp").write_text(copy)
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.work,
                             capture_output=True, text=True)
        log = run.stdout + run.stderr
        (self.work / f"{name}.log").write_text(log)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed in {name}; see {name}.log")
        return log

    def submit(self, name, deck, names, **params):
        def job():
            return model_fit.read_figures(self.spice(name, deck, **params), names)
        return self.pool.submit(job)

    def icarus(self, mode, v_hold):
        params = self.work / "labhar_chain_params.svh"
        if not params.exists():
            raise RuntimeError("the model's parameters were not written")
        binary = self.work / "labhar_chain.vvp"
        build = subprocess.run(
            ["iverilog", "-g2012", "-I", str(self.work), "-o", str(binary),
             str(ROOT / "model/labhar_ldo.sv"), str(ROOT / "model/labhar_chain.sv"),
             str(ROOT / "model/labhar_chain_tb.sv")],
            capture_output=True, text=True)
        (self.work / "iverilog.log").write_text(build.stdout + build.stderr)
        if build.returncode != 0:
            raise RuntimeError("iverilog failed; see iverilog.log")
        run = subprocess.run(["vvp", "-n", str(binary), f"+mode={mode}", f"+vhold={v_hold}",
                              f"+vpast={V_PAST}"],
                             cwd=self.work, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (self.work / f"model_{mode}.log").write_text(log)
        if run.returncode != 0:
            raise RuntimeError(f"the model failed in mode {mode}; see model_{mode}.log")
        return log


def characterise(bench, v_hold, with_reference):
    """Every block run, side by side in the bench's pool. Returns the fitted parameters,
    the limiter's leak and, when asked, the reference's figures."""
    runs = {}
    if with_reference:
        runs["reference"] = bench.submit("reference", "reference.sp", ["reference_done"],
                                         v_store=v_hold)
    runs["supply"] = bench.submit("supply", "supply.sp", ["supply_done"])
    for level in RECT_LEVELS:
        runs[f"rect_{level}"] = bench.submit(f"rect_{level:.2f}", "rect.sp", ["iout_ua"],
                                             v_held=level)
    runs["enable"] = bench.submit("enable", "enable.sp", ["v_stop", "v_start"], v_store=v_hold)
    runs["limiter"] = bench.submit("limiter", "limiter.sp", ["crect_pf", "leak_ua"])
    for level in PUMP_LEVELS:
        for ratio in PUMP_RATIOS:
            runs[(level, ratio)] = bench.submit(
                f"pump_{level:.2f}_{ratio:.2f}", "pump.sp", ["ring_runs"],
                v_level=level, v_store=round(ratio * level, 4))

    enable = runs["enable"].result()
    off_level = round(PUMP_OFF_SHARE * enable["v_stop"], 3)
    runs["pump_off"] = bench.submit("pump_off", "pump_off.sp", ["iout_ua", "iin_ua", "divider_us"],
                                    v_level=off_level, v_store=v_hold)

    # A level whose ring does not start is stopped in the model.
    points, stopped = [], []
    for level in PUMP_LEVELS:
        if not all(runs[(level, ratio)].result()["ring_runs"] for ratio in PUMP_RATIOS):
            stopped.append(level)
            continue
        for ratio in PUMP_RATIOS:
            log = (bench.work / f"pump_{level:.2f}_{ratio:.2f}.log").read_text()
            figures = model_fit.read_figures(log, ["iout_ua", "iin_ua"])
            points.append((level, ratio, figures["iout_ua"], figures["iin_ua"]))

    limiter = runs["limiter"].result()
    volts, shunt = model_fit.limiter_curve(bench.work / "limiter.dat", limiter["crect_pf"],
                                           LIMITER_RAMP_START_US)
    rect_currents = [runs[f"rect_{level}"].result()["iout_ua"] for level in RECT_LEVELS]
    runs["supply"].result()
    supply = model_fit.supply_figures(bench.work / "supply.dat", SUPPLY_PLATEAU, SUPPLY_LEVELS)
    params = model_fit.chain_params(RECT_LEVELS, rect_currents, volts, shunt, limiter["crect_pf"],
                                    points, stopped, runs["pump_off"].result(), enable, v_hold,
                                    supply)

    reference = None
    if with_reference:
        runs["reference"].result()
        reference = model_fit.reference_figures(bench.work / "reference.dat", *REFERENCE_SPAN)
    return params, limiter["leak_ua"], reference


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("agree", "charge"),
                        help="agree: model and transistors with the storage node held; "
                             "charge: the model's charge-up")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    # signoff sim --at v_hold=1.8 moves the held level off the specification's 2.0 V
    v_hold = float(os.environ.get("SIGNOFF_V_HOLD", "2.0"))
    # The pool follows the CPU affinity rather than the core count, so that a
    # run under taskset sizes it right, and MODEL_JOBS can only narrow it.
    jobs = min(4, len(os.sched_getaffinity(0)), int(os.environ.get("MODEL_JOBS", "4")))
    if jobs < 1:
        raise RuntimeError("MODEL_JOBS must be 1 or more")
    bench = Bench(work, jobs)
    wall = time.time()
    print(f"v_hold = {v_hold:.3f}")

    try:
        params, leak, reference = characterise(bench, v_hold, args.mode == "agree")
    finally:
        bench.pool.shutdown(cancel_futures=True)
    (work / "labhar_chain_params.svh").write_text(model_fit.params_include(params))
    print(f"limit_leak_ua = {leak:.4g}")
    for name, value in params.scalars.items():
        print(f"{name.lower()} = {value:.6g}")

    # model with the storage node held
    at_hold = model_fit.read_figures(bench.icarus("hold", v_hold),
                                     ["i_store_ua", "vrect_v", "ring_duty", "ring_starts"])
    print(f"model_vrect_v = {at_hold['vrect_v']:.4f}")
    print(f"model_ring_duty = {at_hold['ring_duty']:.4f}")
    print(f"model_ring_starts = {at_hold['ring_starts']:.0f}")
    print(f"model_i_store_ua = {at_hold['i_store_ua']:.4f}")

    if args.mode == "charge":
        charge = model_fit.read_charge(bench.icarus("charge", v_hold))
        model_fit.read_trace(work / "charge.dat")
        print(f"model_vstore_end_v = {charge['vstore_v']:.4f}")
        if charge["held"]:
            print(f"t_release_us = {charge['t_release_us']:.2f}")
        else:
            # No lasting release came within the run, so the release time is at
            # least the run's length, which lies beyond the row's bound.
            if charge["t_release_us"] is None:
                print(f"note: the storage node reached only {charge['vstore_v']:.4f} V, below the "
                      f"rising reset threshold of {params.scalars['RESET_RISE_V']:.4f} V")
            else:
                print(f"note: the reset released last at {charge['t_release_us']:.1f} us, but with "
                      f"the MCU running the node fell back before passing {V_PAST} V")
            print(f"vstore_reached_v = {charge['vstore_v']:.4f}")
            print(f"no_lasting_release_before_us = {charge['t_end_us']:.1f}")
            print(f"t_release_us = {charge['t_end_us']:.2f}")
    else:
        print(f"ref_vrect_v = {reference['vrect_v']:.4f}")
        print(f"ref_rail_v = {reference['rail_v']:.4f}")
        print(f"ref_nrst_v = {reference['nrst_v']:.4f}")
        print(f"ref_bursts = {reference['bursts']}")
        print(f"ref_ring_duty = {reference['duty']:.4f}")
        print(f"ref_window_us = {reference['window_us']:.4f}")
        print(f"ref_i_store_ua = {reference['i_store_ua']:.4f}")
        error = model_fit.error_pct(at_hold["i_store_ua"], reference["i_store_ua"])
        print(f"i_store_err_pct = {error:.3f}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"wall_s = {time.time() - wall:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as failure:
        sys.exit(f"error: {failure}")
