#!/usr/bin/env python3
"""Size the bench L-match from the rectifier's large-signal input impedance at 915 MHz."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

KIT = str(Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice")
ROOT = Path(__file__).resolve().parent.parent
FREQ = 915e6
SOURCE_OHM = 50.0
INDUCTOR_Q = 30.0
AVAILABLE_W = 0.447 ** 2 / (8 * SOURCE_OHM)


def deck(netlist, amplitude, load_ohm, run_ns, out):
    period = 1 / FREQ
    return f"""* labhar_rect input impedance at {amplitude:.4f} V
.lib {KIT}/models/cornerMOSlv.lib mos_tt
.lib {KIT}/models/cornerMOShv.lib mos_tt
.lib {KIT}/models/cornerRES.lib res_typ
.lib {KIT}/models/cornerCAP.lib cap_typ
.temp 27
.options method=gear reltol=1e-4
.include {netlist}

XRECT rfin vrect vref 0 labhar_rect
VRF rfin 0 sin(0 {amplitude} {FREQ})
VREFSRC vrefsrc 0 0.6
RREF vrefsrc vref 10k
RLOAD vrect 0 {load_ohm}

.control
set num_threads=1
save v(rfin) i(VRF) v(vrect)
tran {period / 64} {run_ns}n {run_ns - 40 * period * 1e9}n {period / 40}
linearize v(rfin) i(VRF) v(vrect)
wrdata {out} v(rfin) i(VRF) v(vrect)
.endc
.end
"""


def simulate(workdir, netlist, amplitude, load_ohm, run_ns):
    out = workdir / "zin.dat"
    path = workdir / "zin.sp"
    out.unlink(missing_ok=True)
    path.write_text(deck(netlist, amplitude, load_ohm, run_ns, out.name))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0 or not out.exists() or "error" in result.stdout.lower():
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"ngspice failed at {amplitude} V")
    data = np.loadtxt(out)
    time, volts, amps, vrect = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    return time, volts, -amps, vrect


def fundamental(time, signal):
    """Complex amplitude at FREQ over whole periods, so that x = Re(X exp(jwt))."""
    cycles = int((time[-1] - time[0]) * FREQ)
    keep = time >= time[-1] - cycles / FREQ
    t, x = time[keep], signal[keep]
    phasor = np.exp(-2j * np.pi * FREQ * t)
    return 2 * np.trapezoid(x * phasor, t) / (t[-1] - t[0])


def match(impedance):
    """Series C from the source, shunt lossy L at the rectifier, for 50 ohm at the source."""
    omega = 2 * np.pi * FREQ
    admittance = 1 / impedance
    conductance = admittance.real
    quality = np.sqrt(1 / (conductance * SOURCE_OHM) - 1)

    # the shunt inductor cancels the input capacitance and leaves -Q*G
    def mismatch(inductance):
        coil = 1j * omega * inductance + omega * inductance / INDUCTOR_Q
        node = 1 / (admittance + 1 / coil)
        return node.real - SOURCE_OHM

    guess = 1 / (omega * (admittance.imag + quality * conductance))
    inductance = brentq(mismatch, 0.3 * guess, 3 * guess)
    coil = 1j * omega * inductance + omega * inductance / INDUCTOR_Q
    node = 1 / (admittance + 1 / coil)
    capacitance = 1 / (omega * node.imag)
    return inductance, capacitance, omega * inductance / INDUCTOR_Q, node


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workdir", default="build/work/rect/lmatch")
    parser.add_argument("--output", default=str(ROOT / "benches" / "lmatch.inc"))
    parser.add_argument("--vrect", type=float, default=1.0, help="rectified level to match at, V")
    parser.add_argument("--load-ua", type=float, default=80.0, help="pump load at that level, uA")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "labhar_rect.spice"),
                        help="rectifier netlist, the extracted layout by default")
    parser.add_argument("--run-ns", type=float, default=1500.0)
    parser.add_argument("--steps", type=int, default=6, help="bisection runs")
    args = parser.parse_args()
    if not (Path(KIT) / ".spiceinit").is_file():
        sys.exit(f"no ihp-sg13g2 kit under PDK_ROOT ({os.environ.get('PDK_ROOT', 'unset')})")

    netlist = Path(args.netlist).resolve()
    if not netlist.exists():
        raise RuntimeError(f"no rectifier netlist at {netlist}")
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text((Path(KIT) / ".spiceinit").read_text())
    load_ohm = args.vrect / (args.load_ua * 1e-6)

    # amplitude at RFIN that holds VRECT at the target with the pump load
    low, high = 0.4, 1.0
    for _ in range(args.steps):
        amplitude = 0.5 * (low + high)
        time, volts, amps, vrect = simulate(workdir, netlist, amplitude, load_ohm, args.run_ns)
        level = vrect.mean()
        print(f"amplitude {amplitude:.4f} V  vrect {level:.4f} V")
        if level < args.vrect:
            low = amplitude
        else:
            high = amplitude

    amplitude = 0.5 * (low + high)
    time, volts, amps, vrect = simulate(workdir, netlist, amplitude, load_ohm, args.run_ns)
    print(f"amplitude {amplitude:.4f} V  vrect {vrect.mean():.4f} V, used for the match")

    voltage_phasor = fundamental(time, volts)
    current_phasor = fundamental(time, amps)
    impedance = voltage_phasor / current_phasor
    power = 0.5 * (voltage_phasor * np.conj(current_phasor)).real
    inductance, capacitance, loss, node = match(impedance)
    parallel_r = 1 / (1 / impedance).real
    parallel_c = (1 / impedance).imag / (2 * np.pi * FREQ)

    print(f"zin = {impedance.real:.1f} {impedance.imag:+.1f}j ohm "
          f"({parallel_r:.0f} ohm || {parallel_c * 1e12:.3f} pF) at {abs(voltage_phasor):.3f} V peak")
    print(f"input power {power * 1e6:.1f} uW, available {AVAILABLE_W * 1e6:.1f} uW")
    print(f"series C {capacitance * 1e12:.4f} pF, shunt L {inductance * 1e9:.3f} nH, "
          f"coil loss {loss:.3f} ohm, source sees {node.real:.2f} {node.imag:+.2f}j ohm before C")

    source = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    Path(args.output).write_text(
        f"* generated by scripts/lmatch.py from {source} at the typical corner, fixed for every corner\n"
        f"* rectifier input {impedance.real:.1f} {impedance.imag:+.1f}j ohm at VRECT {args.vrect} V "
        f"with {args.load_ua:g} uA, inductor Q {INDUCTOR_Q:g}\n"
        ".subckt lmatch SRC RFIN\n"
        f"CSERIES SRC RFIN {capacitance:.4e}\n"
        f"LSHUNT RFIN coil {inductance:.4e}\n"
        f"RCOIL coil 0 {loss:.4f}\n"
        ".ends lmatch\n")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as failure:
        sys.exit(f"error: {failure}")
