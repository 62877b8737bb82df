#!/usr/bin/env python3
"""Datasheet plots from signoff sim runs at the typical corner, into doc/img."""
import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/labhar.toml"
RUNS = ROOT / "build" / "datasheet"
IMAGES = ROOT / "doc" / "img"
CORNER = "tt"
# Below 1.7 V the reset holds the MCU, and above about 2.84 V the enable stops
# the ring for good.
STORE_HOLDS = ["1.8", "2.0", "2.2", "2.4", "2.6", "2.8"]
SCRIPT = "scripts/datasheet_plots.py"

# 640 x 400 px
SIZE = (6.4, 4.0)
DPI = 100

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


def relative(path):
    return path.relative_to(ROOT)


# configuration

def read_config(path):
    """Benches and rows of a configuration and the files it includes."""
    config = tomllib.loads(path.read_text())
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {"bench": list(config.get("bench", [])), "spec": list(config.get("spec", []))}
    for include in includes:
        for key, entries in read_config(ROOT / include).items():
            merged[key] += entries
    return merged


def spec_row(config, name):
    rows = [row for row in config["spec"] if row["name"] == name]
    if len(rows) != 1:
        raise PlotError(f"{CONFIG} has {len(rows)} rows named {name}, expected one")
    return rows[0]


def require_bench(config, bench):
    names = [entry["name"] for entry in config["bench"]]
    if bench not in names:
        raise PlotError(f"{CONFIG} has no bench {bench}, so its plot cannot be drawn "
                        f"(benches: {', '.join(names)})")


# runs

def simulate(bench, out, extra=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", str(relative(out)), *extra]
    print("datasheet_plots: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = out.parent / f"{out.name}.log"
    log.write_text(result.stdout + result.stderr)

    # signoff sim exits 1 for a missed row too, which is still a figure to plot,
    # so only a row that went unmeasured or another exit status stops the plot
    unmeasured = re.search(r"^row \S+, not measured", result.stdout, re.MULTILINE)
    if result.returncode not in (0, 1) or unmeasured:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-8:])
        raise PlotError(f"signoff sim {bench} exited {result.returncode}, log in {relative(log)}:\n{tail}")
    return result.stdout


def run_folder(out, bench, point=CORNER):
    folder = out / "spec" / bench / point
    if not folder.is_dir():
        raise PlotError(f"run folder {relative(folder)} is missing")
    return folder


def netlist_of(out, bench):
    """The netlist signoff names for the bench's rows, from spec/values.csv."""
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{relative(path)} is missing")
    with path.open() as handle:
        kinds = {row["netlist"] for row in csv.DictReader(handle)}
    if len(kinds) != 1 or "" in kinds:
        raise PlotError(f"{relative(path)} gives netlists {sorted(kinds)} for {bench}, expected one")
    return kinds.pop()


def printed(log, name):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log.read_text(), re.MULTILINE)
    if len(values) != 1:
        raise PlotError(f"{relative(log)} holds {len(values)} lines '{name} = value', expected one")
    value = float(values[0])
    if not math.isfinite(value):
        raise PlotError(f"{relative(log)}: {name} is {values[0]}")
    return value


def load_columns(path, columns):
    if not path.is_file():
        raise PlotError(f"{relative(path)} is missing")
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise PlotError(f"{relative(path)} cannot be read: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise PlotError(f"{relative(path)} has {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{relative(path)} holds values that are not numbers")
    return data


def save(figure, name, folder, title):
    path = IMAGES / name
    IMAGES.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={
        "Software": SCRIPT,
        "Title": title,
        "Source": str(relative(folder)),
    })
    plt.close(figure)
    print(f"datasheet_plots: wrote {relative(path)} from {relative(folder)}")


# charge-up of the model

def read_charge(path):
    data = load_columns(path, 5)
    time_us, vstore, nrst, vrail, vrect = data.T
    if np.any(np.diff(time_us) < 0):
        raise PlotError(f"{relative(path)}: time runs backwards")
    half = 0.5 * nrst.max()
    if half <= 0 or nrst[0] >= half:
        raise PlotError(f"{relative(path)}: NRST does not rise from low, so the record holds no release")
    release = int(np.argmax(nrst >= half))
    return time_us, vstore, nrst, vrail, vrect, time_us[release]


def plot_charge(time_us, vstore, nrst, vrail, vrect, release_us, folder):
    title = f"Charge-up from 0 V (model_charge, {CORNER}, model)"
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time_us, vstore, label="VSTORE")
    axes.plot(time_us, vrail, label="VRAIL")
    axes.plot(time_us, vrect, label="VRECT")
    axes.plot(time_us, nrst, label="NRST")
    axes.axvline(release_us, color="grey", linestyle="--", linewidth=1)
    axes.annotate(f"release {release_us:.1f} us", (release_us, 0.05), xytext=(-6, 0),
                  textcoords="offset points", ha="right", fontsize=8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    save(figure, "charge_up.png", folder, title)


def charge(config):
    require_bench(config, "model_charge")
    out = RUNS / "model_charge"
    simulate("model_charge", out)
    folder = run_folder(out, "model_charge")
    # The trace is sampled every 5 us, so the release time is the bench's own figure.
    *trace, _ = read_charge(folder / "charge.dat")
    plot_charge(*trace, printed(folder / "command.log", "t_release_us"), folder)


# net charging current against the storage voltage

def store(config):
    require_bench(config, "store")
    limit = spec_row(config, "store_past_reset")
    trip = spec_row(config, "reset_rise")
    out = RUNS / "store"
    simulate("store", out, ["--at", "v_hold=" + ",".join(STORE_HOLDS), "-j", "2"])
    plot_store(out, limit, trip)


def plot_store(out, limit, trip):
    netlist = netlist_of(out, "store")

    holds, currents = [], []
    for hold in STORE_HOLDS:
        folder = run_folder(out, "store", f"{CORNER}_v_hold_{hold}")
        current = printed(folder / "run.log", "i_store_ua")
        print(f"datasheet_plots: store v_hold = {hold} V: i_store_ua = {current:g}")
        holds.append(float(hold))
        currents.append(current)

    title = f"Net storage current (store, {CORNER}, {netlist})"
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axvspan(trip["min"], trip["max"], color="tab:orange", alpha=0.2,
                 label=f"reset rising trip, {trip['min']:g} to {trip['max']:g} V")
    axes.axhline(limit["min"], color="tab:red", linestyle="--", linewidth=1,
                 label=f"project limit, at least {limit['min']:g} {limit['unit']}")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.plot(holds, currents, marker="o", label="i_store_ua")
    axes.set_xlabel("storage voltage VSTORE (V)")
    axes.set_ylabel("net charging current (uA)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, "store_current.png", out / "spec" / "store", title)


# rail under the load step

def droop(config):
    require_bench(config, "droop")
    out = RUNS / "droop"
    simulate("droop", out)
    folder = run_folder(out, "droop")
    netlist = netlist_of(out, "droop")
    data = load_columns(folder / "droop.dat", 2)
    time_us, rail = data[:, 0] * 1e6, data[:, 1]

    title = f"Rail under a 10 to 30 uA load step and back (droop, {CORNER}, {netlist})"
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(time_us, rail)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VRAIL (V)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "droop.png", folder, title)


# return ratio of the LDO loop

def plot_loop(curves, folder, netlist):
    title = f"LDO return ratio (loop, {CORNER}, {netlist})"
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    notes = []
    for (label, data, crossing, margin), colour in zip(curves, ["tab:blue", "tab:green"]):
        gain.semilogx(data[:, 0], data[:, 1], color=colour, label=label)
        phase.semilogx(data[:, 0], data[:, 3], color=colour)
        gain.axvline(crossing, color=colour, linestyle=":", linewidth=1)
        phase.axvline(crossing, color=colour, linestyle=":", linewidth=1)
        phase.annotate("", (crossing, margin - 180), xytext=(crossing, -180),
                       arrowprops={"arrowstyle": "->", "color": colour})
        notes.append(f"{label}: unity at {crossing / 1e3:.1f} kHz, margin {margin:.1f} deg")
    phase.text(0.02, 0.06, "\n".join(notes), transform=phase.transAxes, fontsize=7)
    gain.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title(title, fontsize=10)
    gain.legend(fontsize=8)
    for axes in (gain, phase):
        axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    save(figure, "loop.png", folder, title)


def loop(config):
    require_bench(config, "loop")
    out = RUNS / "loop"
    simulate("loop", out)
    folder = run_folder(out, "loop")
    netlist = netlist_of(out, "loop")
    log = folder / "run.log"
    crossings = dict(re.findall(rf"^load (\w+): crossover ({NUMBER}) Hz", log.read_text(), re.MULTILINE))

    curves = []
    for load, name, label in [("1u", "light", "1 uA"), ("30u", "heavy", "30 uA")]:
        data = load_columns(folder / f"loop_{name}.dat", 4)
        if not np.array_equal(data[:, 0], data[:, 2]):
            raise PlotError(f"{relative(folder)}/loop_{name}.dat: the two frequency columns differ")
        if load not in crossings:
            raise PlotError(f"{relative(log)} gives no crossover at {load}")
        margin = printed(log, f"pm_{name}_deg")
        curves.append((label, data, float(crossings[load]), margin))
    plot_loop(curves, folder, netlist)


PLOTS = {"droop": (droop, "droop.png"), "loop": (loop, "loop.png"),
         "charge": (charge, "charge_up.png"), "store": (store, "store_current.png")}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", help=f"plots to make, of {', '.join(PLOTS)} (default: all)")
    arguments = parser.parse_args()
    unknown = sorted(set(arguments.plots) - set(PLOTS))
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")
    config = read_config(ROOT / CONFIG)

    failures = []
    for name in arguments.plots or list(PLOTS):
        plot, image = PLOTS[name]

        # an old image would pass for a fresh one if this plot fails
        (IMAGES / image).unlink(missing_ok=True)
        try:
            plot(config)
        except PlotError as error:
            failures.append(name)
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
    if failures:
        print(f"datasheet_plots: FAILED, no plot made for: {', '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
