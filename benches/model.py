#!/usr/bin/env python3
"""Model bench: block runs at the corner, the real-number chain model, and the transistor reference."""
import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from labhar import model_fit  # noqa: E402

RECT_LEVELS = (0.6, 0.9)
LIMITER_RAMP_START_US = 4.0
LIMITER_RAMP_END_US = 30.0
PUMP_LEVELS = (0.5, 0.6, 0.7, 0.8, 0.9)
# The upper storage level sits this far inside the enable's start level.
PUMP_START_MARGIN = 0.95
PUMP_SETTLE_NS = 1000
PUMP_STOP_NS = 3000
PUMP_OFF = (0.6, 2.0)
V_HOLD = 2.0
# the store row's level, which the node must pass after the release
V_PAST = 2.1
SUPPLY_LEVELS = (0.5, 1.0, 1.5, 1.9, 2.3)
SUPPLY_PLATEAU = (440e-6, 500e-6)

HEAD = """.include {header}
.include {netlist}
"""

RECT = """LABHAR model: rectifier at -3 dBm through the L-match, VRECT held at {level} V
{head}.include {root}/benches/lmatch.inc
.param vrf_pk={{sqrt(8*50*1e-3*10**(-3/10))}}
Vrf src_open 0 SIN(0 {{vrf_pk}} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch
Vref vref_src 0 0.6
Rref vref_src VREF 10k
Vhold VRECT 0 {level}
XRECT RFIN VRECT VREF 0 labhar_rect

.control
set num_threads=1
save i(Vhold)
tran 50p 450n 0 50p

* The held current beats with a 200 ns period, so the window is exactly one beat.
let charge = 1
meas tran charge integ i(Vhold) from=250n to=450n
if charge > 0.5
  echo "error: the current integral did not run"
  quit 1
end
let iout = charge/200n*1e6
echo "iout_ua = $&iout"
.endc
.end
"""

LIMITER = """LABHAR model: limiter with no RF, VRECT stepped and then ramped by a source
{head}.include {root}/benches/lmatch.inc
Vrf src 0 0
XMATCH src RFIN lmatch
Vref vref_src 0 0.6
Rref vref_src VREF 10k
* step for the capacitance, plateau at 0.8 V for the leak, then 5 mV/us
* above 1 V because the clamp's amplifier lags a faster ramp by over 10 mV
Vhold VRECT 0 PWL(0 0.6 1u 0.6 1.01u 0.7 1.5u 0.8 3u 0.8 4u 1.0 {ramp_end_us}u 1.13)
XRECT RFIN VRECT VREF 0 labhar_rect

* A DC sweep fails its operating points at ss_cold, where the diode nodes
* float on leakage alone, so the limiter is swept in a transient.
.control
set num_threads=1
save v(VRECT) i(Vhold)
tran 2n {ramp_end_us}u 0 10n
let ishunt = -i(Vhold)*1e6
let charge = 1
let before = -1
let leak = -1
meas tran charge integ ishunt from=0.995u to=1.03u
meas tran before avg ishunt from=0.5u to=0.99u
meas tran leak avg ishunt from=2.5u to=3u
if charge > 0.5 | before < -0.5 | leak < -0.5
  echo "error: the step measures did not run"
  quit 1
end
let crect = (charge - before*35n)/0.1*1e6
echo "crect_pf = $&crect"
echo "leak_ua = $&leak"
wrdata limiter.dat v(VRECT) ishunt
.endc
.end
"""

PUMP = """LABHAR model: osc and pump, VRECT held at {vrect} V and VSTORE at {vstore} V
{head}* VRECT rises from 0 V as in the product, because a ring started from its
* operating point can sit on its balance point for the whole run
Vrect VRECT 0 PWL(0 0 50n {vrect})
Vstore VSTORE 0 {vstore}
XOSC VRECT VSTORE CLK CLKB 0 labhar_osc
XPUMP VRECT CLK CLKB VSTORE 0 labhar_pump

.control
set num_threads=1
save v(CLK) i(Vrect) i(Vstore)
tran 0.2n {stop_ns}n 0 1n

* whole clock cycles after the ring and the flying capacitors have settled
let half = {vrect}/2
let t_first = -1
let t_last = -1
meas tran t_first when v(CLK)=half rise=1 from={settle_ns}n
meas tran t_last when v(CLK)=half rise=last

* A ring that does not start at a low level gives the model its minimum
* supply rather than a failed run.
if t_first < 0
  echo "ring_runs = 0"
  quit 0
end
echo "ring_runs = 1"
let span = 0
if t_last > t_first
  let span = t_last - t_first
  let charge_out = 1
  let charge_in = 1
  meas tran charge_out integ i(Vstore) from=t_first to=t_last
  meas tran charge_in integ i(Vrect) from=t_first to=t_last
  if charge_out > 0.5 | charge_in > 0.5
    echo "error: a current integral did not run"
    quit 1
  end
end
if span < {min_span_ns}n
  echo "error: the clock runs for under half the window after settling"
  quit 1
end
let iout = charge_out/span*1e6
let iin = -charge_in/span*1e6
echo "iout_ua = $&iout"
echo "iin_ua = $&iin"
.endc
.end
"""

PUMP_STOPPED = """LABHAR model: osc and pump, VRECT held at {vrect} V below the ring's stop level, VSTORE at {vstore} V
{head}Vrect VRECT 0 {vrect}
Vstore VSTORE 0 {vstore}
XOSC VRECT VSTORE CLK CLKB 0 labhar_osc
XPUMP VRECT CLK CLKB VSTORE 0 labhar_pump

.control
set num_threads=1
save v(CLK) i(Vrect) i(Vstore)
tran 0.2n {stop_ns}n 0 1n

let clock_swing = -1
let iout = 1
let iin = 1
meas tran clock_swing pp v(CLK) from=400n to={stop_ns}n
meas tran iout avg i(Vstore) from=400n to={stop_ns}n
meas tran iin avg i(Vrect) from=400n to={stop_ns}n
if clock_swing < 0 | iout > 0.5 | iin > 0.5
  echo "error: a measure did not run"
  quit 1
end
if clock_swing > 0.5*{vrect}
  echo "error: the ring runs with VRECT below its stop level"
  quit 1
end
let iout = iout*1e6
let iin = -iin*1e6
echo "iout_ua = $&iout"
echo "iin_ua = $&iin"
.endc
.end
"""

ENABLE = """LABHAR model: enable comparator, VRECT ramped down and up with VSTORE held at {vstore} V
{head}Vrect VRECT 0 PWL(0 {high} 0.3u {high} 3.3u {low} 3.6u {low} 6.6u {high})
Vstore VSTORE 0 {vstore}
XOSC VRECT VSTORE CLK CLKB 0 labhar_osc

.control
set num_threads=1
save v(VRECT) v(xosc.en)
tran 0.5n 6.6u 0 2n
let en_mid = v(xosc.en) - 0.5*v(VRECT)
let t_stop = -1
let t_start = -1
meas tran t_stop when en_mid=0 fall=1
meas tran t_start when en_mid=0 rise=1 from=3.3u
if t_stop < 0 | t_start < 0
  echo "error: the enable did not switch both ways"
  quit 1
end
let vrect_stop = -1
let vrect_start = -1
meas tran vrect_stop find v(VRECT) at=t_stop
meas tran vrect_start find v(VRECT) at=t_start
if vrect_stop < 0 | vrect_start < 0
  echo "error: a threshold measure did not run"
  quit 1
end
echo "v_stop = $&vrect_stop"
echo "v_start = $&vrect_start"
.endc
.end
"""

SUPPLY = """LABHAR model: bias, LDO and reset comparator on a slow storage ramp, 10 uA on the rail
{head}* 200 us/V, slower than the OTA can slew the pass gate
* The rail ripples by tens of millivolts while the storage node ramps, so the
* rail and the LDO's own current are taken on a plateau below the trip point.
Vramp VSTORE 0 PWL(0 0 380u 1.9 500u 1.9 600u 2.4 620u 2.4 1100u 0)
Vsense_bias VSTORE store_bias 0
Vsense_ldo VSTORE store_ldo 0
Vsense_por VSTORE store_por 0
Vref vref_src 0 0.6
Rref vref_src VREF 10k
Crail VRAIL 0 300p
Vsense_load VRAIL load 0
Bload load 0 I=10u*tanh(v(VRAIL)/0.05)
Cnrst NRST 0 10f

XBIAS store_bias NBIAS PBIAS VCASC 0 labhar_bias
XLDO store_ldo VREF VRAIL 0 0 0 VRAIL NBIAS VCASC 0 labhar_ldo
XPOR store_por VREF VRAIL NRST PBIAS 0 labhar_por

.control
set num_threads=1
save v(VSTORE) v(VRAIL) v(NRST) i(Vsense_bias) i(Vsense_ldo) i(Vsense_por) i(Vsense_load)
tran 0.2u 1100u 0 0.2u
wrdata supply.dat v(VSTORE) v(VRAIL) v(NRST) i(Vsense_bias) i(Vsense_ldo) i(Vsense_por) i(Vsense_load)
echo "supply_done = 1"
.endc
.end
"""

REFERENCE = """LABHAR model reference: whole core at -3 dBm, VSTORE held at {v_hold} V, reset released
{head}.include {root}/ip/labhar_core.spice
.include {root}/benches/lmatch.inc
.param vrf_pk={{sqrt(8*50*1e-3*10**(-3/10))}}
Vrf src_open 0 SIN(0 {{vrf_pk}} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch
Vref vref_src 0 0.6
Rref vref_src VREF 10k
Crail VRAIL 0 300p
Bload VRAIL 0 I=10u*tanh(v(VRAIL)/0.05)
Vhold hold 0 {v_hold}
Rhold VSTORE hold 1
Cstore VSTORE 0 10n
XCORE RFIN VREF VSTORE VRAIL NRST 0 0 0 VRAIL 0 labhar_core

* At 2.0 V the reset sits on its rising trip point, so the released state is
* set here rather than left to the operating point. The rail and the LDO get
* node sets only, because a rail forced by .ic feeds the load from its 300 pF
* for tens of microseconds.
.ic v(xcore.xpor.hold)=0
.nodeset v(VRAIL)=1.2 v(xcore.VRECT)=0 v(xcore.NBIAS)=0.65 v(xcore.PBIAS)=1.2 v(xcore.VCASC)=1.35
+ v(xcore.xldo.gate)=1.47 v(xcore.xldo.fb)=0.6 v(xcore.xldo.tail)=0.42 v(xcore.xldo.mirror)=1.345
+ v(xcore.xldo.drain_ref)=0.63 v(xcore.xldo.drain_fb)=0.63

.control
set num_threads=1
save v(VRAIL) v(NRST) v(xcore.VRECT) v(xcore.CLK) v(xcore.xosc.en) i(Vhold)
tran 50p 3.5u 0 50p
wrdata reference.dat v(xcore.VRECT) v(xcore.CLK) v(xcore.xosc.en) i(Vhold)

let vrect_mid = 0.5*v(xcore.VRECT)[length(time) - 1]
let t_first = -1
let t_last = -1
meas tran t_first when v(xcore.CLK)=vrect_mid rise=1 from=2.5u
meas tran t_last when v(xcore.CLK)=vrect_mid rise=last
if t_first < 0 | t_last < 0
  echo "error: no clock edge after settling"
  quit 1
end
if t_last - t_first < 0.5u
  echo "error: the clock edges after settling span under 0.5 us"
  quit 1
end
let charge = 1
let rail_start = -1
let rail_end = -1
let vrect_avg = -1
let nrst_avg = -1
meas tran charge integ i(Vhold) from=t_first to=t_last
meas tran rail_start find v(VRAIL) at=t_first
meas tran rail_end find v(VRAIL) at=t_last
meas tran vrect_avg avg v(xcore.VRECT) from=t_first to=t_last
meas tran nrst_avg avg v(NRST) from=t_first to=t_last
if charge > 0.5 | rail_start < 0 | rail_end < 0 | vrect_avg < 0 | nrst_avg < 0
  echo "error: a measure did not run"
  quit 1
end
let i_store = charge/(t_last - t_first)*1e6
let rail_drift = 1000*(rail_end - rail_start)
echo "ref_nrst_v = $&nrst_avg"
echo "ref_rail_v = $&rail_end"
echo "ref_vrect_v = $&vrect_avg"
if nrst_avg > 0.2*rail_end & nrst_avg < 0.8*rail_end
  echo "error: NRST sits between 20% and 80% of the rail"
  quit 1
end
if abs(rail_drift) > 3
  echo "error: the rail drifts by more than 3 mV over the window"
  quit 1
end
echo "i_store_ua = $&i_store"
.endc
.end
"""


class Bench:
    def __init__(self, work):
        self.work = work
        self.head = HEAD.format(header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"])

    def spice(self, name, text):
        deck = self.work / f"{name}.sp"
        deck.write_text(text)
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=self.work,
                             capture_output=True, text=True)
        log = run.stdout + run.stderr
        (self.work / f"{name}.log").write_text(log)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed in {name}; see {name}.log")
        return log

    def figures(self, name, text, names):
        return model_fit.read_figures(self.spice(name, text), names)

    def rectifier(self):
        currents = []
        for level in RECT_LEVELS:
            text = RECT.format(head=self.head, root=ROOT, level=level)
            currents.append(self.figures(f"rect_{level:.2f}", text, ["iout_ua"])["iout_ua"])
        text = LIMITER.format(head=self.head, root=ROOT, ramp_end_us=LIMITER_RAMP_END_US)
        figures = self.figures("limiter", text, ["crect_pf", "leak_ua"])
        volts, shunt = model_fit.limiter_curve(self.work / "limiter.dat", figures["crect_pf"],
                                               LIMITER_RAMP_START_US)
        return currents, volts, shunt, figures

    def pump(self, start_ratio):
        table, stopped = [], []
        for vrect in PUMP_LEVELS:
            points = []
            for vstore in (vrect, round(PUMP_START_MARGIN * vrect / start_ratio, 3)):
                name = f"pump_{vrect:.2f}_{vstore:.2f}"
                text = PUMP.format(head=self.head, vrect=vrect, vstore=vstore,
                                   settle_ns=PUMP_SETTLE_NS, stop_ns=PUMP_STOP_NS,
                                   min_span_ns=(PUMP_STOP_NS - PUMP_SETTLE_NS) // 2)
                log = self.spice(name, text)
                if model_fit.read_figures(log, ["ring_runs"])["ring_runs"] == 0:
                    break
                figures = model_fit.read_figures(log, ["iout_ua", "iin_ua"])
                points.append((vstore, figures["iout_ua"], figures["iin_ua"]))

            # A ring that starts only with the storage node low is taken as stopped
            # at this level, so the model never runs it where the transistors did not.
            if len(points) == 2:
                table.append((vrect, points))
            else:
                stopped.append(vrect)

        vrect, vstore = PUMP_OFF
        text = PUMP_STOPPED.format(head=self.head, vrect=vrect, vstore=vstore, stop_ns=800)
        off = model_fit.read_figures(self.spice("pump_off", text), ["iout_ua", "iin_ua"])
        return table, stopped, off

    def enable(self):
        text = ENABLE.format(head=self.head, vstore=V_HOLD, high=0.9, low=0.65)
        return self.figures("enable", text, ["v_stop", "v_start"])

    def supply(self):
        self.figures("supply", SUPPLY.format(head=self.head), ["supply_done"])
        return model_fit.supply_figures(self.work / "supply.dat", SUPPLY_PLATEAU, SUPPLY_LEVELS)

    def reference(self):
        text = REFERENCE.format(head=self.head, root=ROOT, v_hold=V_HOLD)
        return self.figures("reference", text, ["i_store_ua", "ref_vrect_v", "ref_rail_v", "ref_nrst_v"])

    def icarus(self, mode):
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
        run = subprocess.run(["vvp", "-n", str(binary), f"+mode={mode}", f"+vhold={V_HOLD}",
                              f"+vpast={V_PAST}"],
                             cwd=self.work, capture_output=True, text=True)
        log = run.stdout + run.stderr
        (self.work / f"model_{mode}.log").write_text(log)
        if run.returncode != 0:
            raise RuntimeError(f"the model failed in mode {mode}; see model_{mode}.log")
        return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("agree", "charge"),
                        help="agree: model and transistors at 2.0 V; charge: the model's charge-up")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    bench = Bench(work)
    wall = time.time()

    # block characterisation
    rect_currents, volts, shunt, limiter = bench.rectifier()
    enable = bench.enable()
    pump_table, pump_stopped, pump_off = bench.pump(enable["v_start"] / V_HOLD)
    supply = bench.supply()
    params = model_fit.chain_params(RECT_LEVELS, rect_currents, volts, shunt, limiter["crect_pf"],
                                    pump_table, pump_stopped, pump_off, enable, V_HOLD, supply)
    (work / "labhar_chain_params.svh").write_text(model_fit.params_include(params))
    print(f"limit_leak_ua = {limiter['leak_ua']:.4g}")
    for name, value in params.scalars.items():
        print(f"{name.lower()} = {value:.6g}")

    # model with the storage node held
    at_hold = model_fit.read_figures(bench.icarus("hold"), ["i_store_ua", "vrect_v", "ring_duty"])
    print(f"model_vrect_v = {at_hold['vrect_v']:.4f}")
    print(f"model_ring_duty = {at_hold['ring_duty']:.4f}")
    print(f"model_i_store_ua = {at_hold['i_store_ua']:.4f}")

    if args.mode == "charge":
        charge = model_fit.read_charge(bench.icarus("charge"))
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
        reference = bench.reference()
        print(f"ref_vrect_v = {reference['ref_vrect_v']:.4f}")
        print(f"ref_rail_v = {reference['ref_rail_v']:.4f}")
        print(f"ref_nrst_v = {reference['ref_nrst_v']:.4f}")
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
