Trim register
=============

``rtl/labhar_trim.sv`` holds the LDO's 4-bit divider trim. It sits on VRAIL
and is built from sg13g2 standard cells. The MCU writes its trim code once
after each release of the reset, and the register then holds it for as long
as the rail is up. TRIM[3:0] drives the gates of the four PMOS switches in
``ip/labhar_ldo.spice`` directly. A zero bit closes its switch and shorts
2^k units of the divider's top leg, so each code above 8 lifts the rail by one divider step (about
0.5 %, 6 mV) and each code below lowers it by the same amount.

Ports
-----

=========== ========= ========================================================
Port        Direction Function
=========== ========= ========================================================
CLK         in        Trim clock from the MCU, rising edge
NRST        in        Active-low reset from the reset comparator, asynchronous
TRIM_WE     in        Write enable, sampled on the rising edge of CLK
TRIM_D[3:0] in        Code to be written
TRIM[3:0]   out       Code held for the LDO's trim switches
=========== ========= ========================================================

Operation and reset
-------------------

While NRST is low the register holds 1000 (code 8, the rail's nominal
1.2 V), whatever CLK, TRIM_WE and TRIM_D do. This is the case at every
power-up, because the reset comparator holds NRST low from an empty storage
node up to about 2.0 V, and again whenever the storage node falls to 1.7 V.

With NRST high, a rising CLK edge with TRIM_WE high loads TRIM_D. With
TRIM_WE low each flop loads its own output, so the code never changes
without a write. This also makes a release of NRST close to a clock edge
harmless: the MCU is itself in reset then and keeps TRIM_WE low, so each flop
sees 1000 on both its reset and its data side, and a missed recovery time
cannot leave a different code.

The MCU's outputs have no defined level while the MCU is itself in reset,
so TRIM_WE and TRIM_D are gated with NRST inside the register, and the write
enable and data seen by the flops are 0 whenever NRST is low. Synthesis folds
the data gate into the enable, which already implies NRST, so the routed
netlist holds one NAND of NRST and TRIM_WE in front of the data multiplexers.
CLK is left ungated. The
asynchronous reset already holds every flop while NRST is low, and a clock
gated with NRST would rise at the release itself whenever CLK is high then,
which puts an edge inside the flops' recovery window.

The synthesised register holds four sg13g2_dfrbpq_1 flops. The kit has no
plain flop with an asynchronous set, so bit 3 is stored inverted and reset to
0 like the others.

Testbench
---------

``benches/logic_tb.sv`` drives the register together with the LDO's
real-number model (``model/labhar_ldo.sv``), so every write can be checked
both on TRIM and on the modelled rail. The model gives 1.2 V at code 8 and
scales it by the divider's step of 0.005 for each code away from 8. The
testbench covers:

- power-up with every input unknown, then reset with the clock running and
  the data still unknown,
- release clear of the clock edge with TRIM_WE low,
- writes in both directions (3 then 12, 15 then 0, 7 then 9) and all 16
  codes in turn, each with its rail checked,
- eight edges with TRIM_WE low and TRIM_D changing,
- an asynchronous reset between edges, held against a write, and a second
  release,
- the MCU in reset with TRIM_WE, TRIM_D and CLK floating (z) and then
  unknown (x), a write attempted with each, unknown inputs with the clock
  running, and a release once TRIM_WE is driven low, which must keep 1000,
- releases 200, 20 and 1 ps before, at, and 1, 20 and 200 ps after a rising
  edge.

In reset the testbench checks that TRIM is 1000 with no unknown bit and
that the data side is defined. The RTL run reads the gated enable and data,
which must be exactly 0, and the next code. The routed netlist keeps none of
these names, so for the gate run ``benches/logic.py`` lists the four flops'
D pins from the netlist into an include file, and none of them may be
unknown. An RTL copy without the gates, and a routed netlist with NRST taken
off the enable's NAND, each count 5 failures in these steps.

Any unknown value on TRIM after the first reset counts as a failure. The
testbench prints ``checks = N`` and ``failures = N`` and ends with
``logic bench done``.

``benches/logic.py`` is the command bench ``logic``. It runs the testbench in
Icarus on the RTL and then on the routed netlist (``6_final.v``) with the
kit's standard-cell models, and prints ``failures`` as the sum of both runs.
Benches share no results, so it runs the flow script itself into its own run
folder and stops at the final netlist. Icarus cannot read the models' ``ifnone``
edge paths, so the bench writes a copy of the models without them into the
run folder. Those paths only carry zero delays, so the simulated function is
the kit's. The bench fails when either run does not compile, does not reach
its end or makes a different number of checks.

Flow
----

``scripts/trim_flow.py`` (``make trim-flow``) runs the register through the
stock OpenROAD flow in ``$FLOW_HOME`` on ihp-sg13g2. Only the design's
configuration, constraints and two small Tcl files live in
``flow/labhar_trim/``, and everything the flow writes goes to the run folder
(``build/trim_flow`` from make). The main settings are:

- a 60 by 60 um core in a 100 by 100 um die, which leaves room for the
  platform's TopMetal rings and one pair of straps,
- the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries as the flow's
  two corners, with a hold margin of 0.1 ns,
- a 10 ns clock, input and output delays of 3 ns (30 % of the period) and a
  derate of 5 % (0.95 early, 1.05 late),
- clock-tree clusters of at most 8 sinks, because the library's fanout limit
  of 8 holds for the tree as well,
- routing tracks on the site's pitches (0.48 by 0.42 um) and a routing
  layer adjustment of 0.3,
- fill with plain filler cells only, because decap cells can break Metal1
  spacing (M1.b).

After the flow the script runs its own OpenSTA pass on the final database
with the extracted parasitics, the design's constraints and both libraries,
and takes the worse of setup and hold at each. DRC runs the kit's KLayout
deck with its antenna rules on the final GDS. Density rules are left out
because they apply to the filled chip, not to a block. The flow's own
``make lvs`` does not work as installed: it passes the kit's deck variable
names that the deck does not read, so the deck stops with no layout loaded.
The script therefore writes the flow's CDL of the routed database and runs
the kit's LVS script on the final GDS against it.

The command bench ``flow`` prints ``slack_slow_ns``, ``slack_fast_ns``,
``violations`` (the router's remaining violations, the DRC markers and the
antenna violations, summed) and ``lvs_errors``.

Results
-------

From ``signoff sim signoff/labhar.toml flow --corner tt --out build/sim_flow``
and ``signoff sim signoff/labhar.toml logic --corner tt --out build/sim_logic``
on the routed layout of the trim register:

================================== ========= ==========
Figure                             Result    Limit
================================== ========= ==========
Setup slack, slow library          6.280 ns
Hold slack, slow library           0.447 ns
Setup slack, fast library          6.698 ns
Hold slack, fast library           0.187 ns
slack_slow_ns                      0.447 ns  at least 0
slack_fast_ns                      0.187 ns  at least 0
violations (route, DRC, antenna)   0         0
lvs_errors                         0         0
failures (RTL and gate)            0         0
Checks in each run                 66
================================== ========= ==========

With the earlier 10-cell register the flow bench took 2 min 45 s of wall
time (3 min 21 s of user CPU, two threads), and the logic bench 44 to 54 s
over two runs, most of it the flow up to the netlist. These times were not
measured again for twelve cells.
Synthesis gives twelve cells before buffering in the 3,600 um2 core.

The deliberate test bug ``tests/faults/trim_reset_zero.patch`` writes the
reset value as 0000. On a patched copy the logic bench counts 27 failures in
each run (54 in all), starting with the reset from power-up.
