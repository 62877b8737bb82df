#!/usr/bin/env python3
"""Logic bench: the trim register's testbench in Icarus on the RTL and on the routed netlist."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from labhar.logic_report import read_result  # noqa: E402

BENCH = ROOT / "benches" / "logic_tb.sv"
SOURCES = [ROOT / "model" / "labhar_ldo.sv"]
RTL = ROOT / "rtl" / "labhar_trim.sv"


def cell_models(work):
    """Run-time copy of the kit's cell models that Icarus can read.

    Icarus stops at the models' ifnone edge paths. They only give zero delays
    again, so we drop each with its path line and keep the rest as the kit has it.
    """
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    text = (folder / "sg13g2_stdcell.v").read_text()
    text, dropped = re.subn(r"^\s*ifnone\s*\n[^\n]*\n", "", text, flags=re.M)
    if dropped == 0:
        raise RuntimeError("no ifnone paths in the cell models; check the kit's Verilog")
    copy = work / "sg13g2_stdcell_icarus.v"
    copy.write_text(text)
    return [copy, folder / "sg13g2_udp.v"]


def final_netlist(work):
    # The routed netlist comes from the flow script, run here into this bench's own folder.
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "trim_flow.py"), "--netlist-only",
                          "--out", str(work / "orfs")], capture_output=True, text=True)
    (work / "flow_netlist.log").write_text(run.stdout + run.stderr)
    match = re.search(r"^netlist = (\S+)$", run.stdout, re.M)
    if run.returncode != 0 or not match:
        raise RuntimeError("the flow gave no final netlist; see flow_netlist.log")
    return Path(match.group(1))


def flop_inputs(netlist, work):
    """Write FLOP_INPUTS, the concatenated D pins of the routed register's flops."""
    names = re.findall(r"^\s*sg13g2_dfrbpq_\w+\s+(\\\S+|\w+)\s*\(", netlist.read_text(), re.M)
    if len(names) != 4:
        raise RuntimeError(f"expected 4 flops in {netlist.name}, found {len(names)}")
    pins = ", ".join(f"dut.{name} .D" for name in names)
    (work / "flop_inputs.svh").write_text(f"`define FLOP_INPUTS {{{pins}}}\n")


def simulate(name, design, work, defines=()):
    image = work / f"{name}.vvp"
    compile_log = work / f"{name}_compile.log"
    build = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", *(f"-D{d}" for d in defines),
                            f"-I{work}", "-o", str(image), str(BENCH),
                            *map(str, SOURCES + design)], capture_output=True, text=True)
    compile_log.write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed on the {name} design; see {compile_log.name}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed on the {name} design; see {name}.log")
    return read_result(run.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        rtl_checks, rtl_failures = simulate("rtl", [RTL], work)
        netlist = final_netlist(work)
        flop_inputs(netlist, work)
        gate_checks, gate_failures = simulate("gate", [netlist, *cell_models(work)], work, ["GATE_LEVEL"])
        if gate_checks != rtl_checks:
            raise RuntimeError(f"the gate run made {gate_checks} checks and the RTL run {rtl_checks}")
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"checks = {rtl_checks}")
    print(f"rtl_failures = {rtl_failures}")
    print(f"gate_failures = {gate_failures}")
    print(f"failures = {rtl_failures + gate_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
