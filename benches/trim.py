#!/usr/bin/env python3
"""Trim bench: rail at code 8, the trim routine, rail at the code it returns."""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from labhar.trim import MID_CODE, TARGET_V, code_bits, read_rail, trim_code  # noqa: E402

BENCH = """LABHAR trim: bias and LDO at code {code}
.include {header}
.include {netlist}

* storage ramp, slower than the OTA can slew the pass gate
Vstore store_src 0 PWL(0 0 500u {{vdd}})
Rstore store_src VSTORE 5
Cstore VSTORE 0 10n
Vref vref_src 0 0.6
Rref vref_src VREF 10k

* 10 uA MCU load, fading below 0.1 V
Crail VRAIL 0 300p
Bload VRAIL 0 I=10u*tanh(v(VRAIL)/0.05)

XBIAS VSTORE NBIAS PBIAS VCASC 0 labhar_bias
XLDO VSTORE VREF VRAIL {trim} NBIAS VCASC 0 labhar_ldo

.control
set num_threads=1
save v(VRAIL)
tran 0.2u 800u 0 0.5u
meas tran rail avg v(VRAIL) from=700u to=800u
echo "rail_v = $&rail"
.endc
.end
"""
def simulate(code, work):
    # TRIM0 first, tied to the rail for a one and to ground for a zero
    bits = code_bits(code)[::-1]
    trim = " ".join("VRAIL" if bit else "0" for bit in bits)
    deck = work / f"trim_code{code}.sp"
    deck.write_text(BENCH.format(code=code, header=os.environ["SIGNOFF_HEADER"],
                                 netlist=os.environ["SIGNOFF_NETLIST"], trim=trim))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    (work / f"trim_code{code}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed at code {code}; see trim_code{code}.log")
    return read_rail(run.stdout)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    rail_mid = simulate(MID_CODE, work)
    code = trim_code(rail_mid)
    rail = simulate(code, work)
    print(f"rail_mid_v = {rail_mid:.5f}")
    print(f"code = {code}")
    print(f"rail_err_pct = {100 * abs(rail - TARGET_V) / TARGET_V:.4f}")


if __name__ == "__main__":
    main()
