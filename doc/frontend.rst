Front end testbenches
=====================

Loaded by the pump, the rectifier never reaches its clamp. At -3 dBm it is
close to a current source of 80 to 115 uA, and the ring and pump pull VRECT
down to between 0.5 and 0.8 V, depending on the corner and on VSTORE. The osc
and pump_load testbenches therefore feed the ring and pump from the RF source
(50 ohm, -3 dBm at 915 MHz, open-circuit peak sqrt(8 R P)), the L-match in
``benches/lmatch.inc`` and labhar_rect, for which signoff puts in the
extracted netlist. Every figure below comes from the schematics of the other
blocks with the extracted rectifier.

First power-up (osc)
--------------------

The osc testbench starts the whole core (``labhar_core``, trim pins at code 8)
from an empty state. The RF is on from t = 0, VSTORE sits on 20 pF, the rail
has its 300 pF and the MCU is held in reset (2 uA, and 10 uA once NRST
rises). VSTORE, VRAIL, NRST and VRECT start at 0 V. The run lasts 2.25 us at
50 ps steps, and the testbench writes ``osc.dat`` (VRECT, CLK, the enable,
VSTORE, VRAIL and NRST) into its run folder.

The model's block runs find the ring running from 0.5 V at every corner, so
the supply counts as arrived when VRECT first crosses 0.5 V
(``t_supply_us``). From then on the testbench counts full clock swings for
2 us, each from below 0.2 to above 0.8 of the instantaneous VRECT. A run in
which VRECT never reaches 0.5 V, or reaches it too late for a whole count,
fails.

The same run gives the first charge of the storage node. Without a clock no
path can lift VSTORE above VRECT, because the pump's wells and switches
conduct only from VRECT towards VSTORE. The testbench averages VSTORE and
VRECT over the last 100 ns and prints the difference as ``boost_v``.

The rail only reaches about 0.1 V in this run, so NRST, which comes from an
inverter on the rail, stays low whatever the reset comparator decides. The
testbench therefore judges the reset on the comparator's hold node, which
must follow the storage node once the node can turn its pull-up on, and
prints the largest difference between the two over the last 0.25 us as
``hold_gap_v``. On a copy with the comparator's second stage forced to
release, the figure at tt was 0.782 V. It still prints the highest NRST as
``nrst_max_v``. The run is void unless the core starts empty, because its
operating point comes from ngspice's transient fallback.

Figures from the osc bench in the whole ``.ci/run`` on a clean clone of
revision 904eaba, with the rectifier in 6 fingers and the LDO's trim
divider (schematic with the extracted rectifier):

================  ==============================  ========  =======  ========
Figure            Row (limit)                     tt        ss_cold  ff_hot
================  ==============================  ========  =======  ========
cycles            osc_startup (at least 5)        29        16       58
boost_v           charge_from_zero (at least 0)   0.158 V   0.088 V  0.185 V
hold_gap_v        charge_hold_follow (at most     4.5 mV    9.5 mV   2.6 mV
                  0.1 V)
nrst_max_v        printed only                    0.42 mV   0.48 mV  0.34 mV
t_supply_us       printed only                    0.110     0.143    0.101
vrect_end_v       printed only                    0.627 V   0.732 V  0.522 V
vstore_end_v      printed only                    0.786 V   0.821 V  0.707 V
vrail_end_v       printed only                    0.096 V   0.062 V  0.132 V
================  ==============================  ========  =======  ========

At ss_cold the node ends 57 mV lower than with 12 fingers and the tap tree
(0.877 V, boost_v 0.142 V). The ring made the same swings and VRECT stayed
within 10 mV, but from 1.0 us on the rail came up faster and ended at
0.062 V against 0.057 V; the extra charge on 300 pF is about 80 mV on the
20 pF node. The 4-finger drawing with the same divider gave 0.890 V, so the
shares of the rectifier and of the LDO are not separated by a run.

The waveforms show VRECT passing 0.5 V about 0.1 us after the RF arrives and
the ring running from then on without a stop, because the enable follows
VRECT while VSTORE is low. VSTORE passes VRECT after 0.53 us (ff_hot),
0.75 us (tt) and 1.07 us (ss_cold). By then the LDO's pass device lets the
300 pF rail follow VSTORE, and the node rises by about 60 to 80 mV/us, most
of the charge going to the rail. At ff_hot the pump holds VRECT between 0.49
and 0.54 V for the whole run, on the ring's 0.5 V level, and the ring still
runs without a stop. NRST stays below 0.5 mV throughout.

The charge-up of the 10 nF node to the reset release takes about a
millisecond and stays with the model (model_release, Chain model). This
testbench replaces the charge testbench, which fed the pump from a fit of the
rectifier on 470 pF, and the standalone deck that made the 12 us record in
Harvest at the reset threshold (Start from 0 V). The rectifier's Thevenin fit
(``make rect-thevenin``) is no longer included by any testbench. It stays
for quick scratch runs such as the one in that record.

Pump output (pump_load and pump)
--------------------------------

The pump_load testbench is the rectifier, the ring and the pump into VSTORE
held at 1.8 V by a source. The RF is on from t = 0 and the run lasts 1.8 us
at 50 ps steps. After 1 us the testbench finds the rising edges of the enable
(``v(xosc.en)``, at half of VRECT). Where the ring runs in bursts, it averages
the source's current from the first rising edge to the last, which is a whole
number of burst periods. Where the enable never falls, it averages over whole
clock cycles from the first rising clock edge after 1 us to the last. It
prints the output current (``iout_ua``), the number of burst periods
(``bursts``, 0 for a ring that never stops), the ring's duty and VRECT over
the same window, and writes ``pump_load.dat`` into its run folder.

The pump testbench keeps the open output for the specification's
storage_max: the ring and pump fed from vrect (1.1 V for that row) through
100 ohm, the limiter's clamped output resistance, onto 0.5 pF, for 2.6 us.
The two were first one deck that ran them one after the other. Because
storage_max sets vrect to 1.1 V and pump_iout does not, signoff ran that deck
twice a corner and the costly RF part both times, so they are now two
testbenches. The open output takes about 7 s of CPU a corner.

================  ==============================  ========  ========  ========
Figure            Row (limit)                     tt        ss_cold   ff_hot
================  ==============================  ========  ========  ========
iout_ua           pump_iout (at least 13.5 uA)    21.64 uA  19.52 uA  21.93 uA
vrect_v           printed only                    0.700 V   0.783 V   0.675 V
bursts            printed only                    0         0         3
duty              printed only                    1         1         0.653
window_us         printed only                    0.755     0.718     0.517
vstore_max_v      storage_max at vrect 1.1 V      3.270 V   3.289 V   3.237 V
                  (at most 3.3 V)
================  ==============================  ========  ========  ========

The figures come from the combined deck (``signoff sim signoff/labhar.toml
pump --corner tt,ss_cold,ff_hot -j 3 --out build/sim/pump_final``, schematic
with the extracted rectifier). After the split, ``signoff sim
signoff/labhar.toml pump_load --corner tt --out build/pump_load_tt`` gave
21.637 uA at tt and ``signoff sim signoff/labhar.toml pump --corner
tt,ss_cold,ff_hot --at vrect=1.1 -j 3 --out build/pump_open`` gave 3.2697,
3.2888 and 3.2375 V, the figures above. The README gives both testbenches
at every corner from the whole CI run.

At tt and ss_cold the ring runs without a stop from about 0.5 us on, with
VRECT at 0.70 and 0.78 V, which is where the chain testbench finds it too.
At ff_hot the ring runs in bursts with a period of 0.17 us, on for 0.11 us
of each, and VRECT swings between 0.62 and 0.79 V. Averaged over 0.1 us the
output at tt is steady from 0.6 us on, but at ss_cold it still rises from
16.6 to 19.6 uA between 0.7 and 1.1 us while the flying capacitors settle,
which is why the window starts at 1 us. The old testbench's stiff supply
gave 146 uA at tt and 20.5 uA at ss_cold. The figure now follows what the
rectifier gives, and the margin on 13.5 uA is 45% at ss_cold, the worst
corner.

Limiter loop (limiter_loop)
---------------------------

The limiter is a loop from VRECT through the 0.571 tap, the amplifier and the
shunt back to VRECT. The limiter_loop testbench feeds the extracted rectifier
from its loaded Thevenin source at the corner (``benches/rect_thevenin.inc``,
about 3.9 V behind 29 to 39 kohm) with the RF port quiet, and a DC sink stands
for the pump. The loop stays closed, and the loop gain opened at the
amplifier's input comes from the return ratio, as in the LDO's loop
testbench. The heavy case has no sink, so the whole Thevenin current flows
in the shunt. In the light case the sink takes all but 5 uA, counted above
the limiter's own draw, which the testbench measures first with the shunt
off. The testbench quits when VRECT, the tap or the shunt current show that
the limiter is not clamping.

From ``signoff sim signoff/labhar.toml limiter_loop --corner
tt,ss_cold,ff_hot -j 2 --out build/sim_loop_ext24``, with the 24 um Miller
capacitor:

================  ==========================  =========  =========  =========
Figure            Row (limit)                 tt         ss_cold    ff_hot
================  ==========================  =========  =========  =========
pm_heavy_deg      limiter_pm_heavy (min 45)   77.2       77.6       77.0
f_heavy_hz        printed only                1.02 MHz   0.77 MHz   1.37 MHz
ishunt_heavy_ua   printed only                80.2       66.7       93.7
pm_light_deg      limiter_pm_light (min 45)   57.5       60.0       77.3
f_light_hz        printed only                0.74 MHz   0.61 MHz   0.81 MHz
ishunt_light_ua   printed only                5.2        5.1        5.6
dc_light_db       printed only                22.4       24.5       10.8
================  ==========================  =========  =========  =========

With the earlier 16 um capacitor the light row failed at tt and ss_cold (37.4
and 38.5 degrees, see the failure note "Limiter loop margin at light shunt
current"). Removing the Miller capacitor takes both margins below zero at tt
(-39 and -10 degrees), which is the fault that these rows catch.

Limiter without VREF (limiter_vref, limiter_stack)
--------------------------------------------------

VREF is made from the harvest in the product, so RF arrives first and VREF
may drop and return. Until VREF is valid, a stack of two diode-connected
sg13_lv_nmos clamps VRECT, and a comparator of VREF against 0.43 of VRECT
(plus a 40 mV offset) then releases the shunt's gate at once and the stack
about 3 us later.

The limiter_vref testbench runs the extracted rectifier alone at -3 dBm
through the L-match, with no load, at the rect testbench's 40 ps step and
reltol of 1e-3. With ``vref_top`` at 0 VREF stays absent for 1.8 us. By
default VREF ramps from 0 to 0.6 V through 10 kohm over ``vref_rise`` (10 us),
and the run goes on for 3 us, since at ff_hot the stack lets go only after
the ramp's end. ``vref_delay`` holds VREF at 0 V for a while before it
rises, which ``make limiter-vref`` uses for a late step. The testbench prints
the highest VRECT, the largest diode voltage, the settled VRECT over the last
300 ns (voiding a run that still moves by 10 mV), where vref_low falls, and
the shunt's and the stack's currents from copies of their devices outside
the macro, driven with the macro's node voltages.

On the extracted rectifier (``signoff sim signoff/labhar.toml limiter_vref
--corner tt,ss_cold,ff_hot``, with and without ``--at vref_top=0``):

=========================  =========  =========  =========
Figure                     tt         ss_cold    ff_hot
=========================  =========  =========  =========
VRECT on the stack         1.138 V    1.094 V    1.217 V
stack current              78.5 uA    65.9 uA    91.4 uA
diode stress, no VREF      0.845 V    0.908 V    0.785 V
VREF at the hand-over      0.537 V    0.529 V    0.568 V
highest VRECT, 10 us ramp  1.141 V    1.103 V    1.219 V
VRECT after the ramp       1.055 V    1.060 V    1.047 V
stack current after it     8 nA       7 nA       32 nA
=========================  =========  =========  =========

On the ramp the highest VRECT at ff_hot is the stack's own level before the
hand-over. At the hand-over the shunt pulls VRECT from the stack down to
VREF/0.571, so VRECT dips by about 10% and then follows VREF up to the clamp.
A 40 ps step reads the stack's level 7 to 8 mV lower than 25 ps, where the
shunt's stiff clamp moves by under 0.1 mV. The rows limiter_novref_vrect,
limiter_novref_stress, limiter_ramp_vrect and limiter_ramp_stress hold both
cases to 1.32 V.

The limiter_stack testbench feeds the same extracted rectifier from its
Thevenin fit (``benches/rect_thevenin.inc``) with RF quiet, so a run takes
seconds. It holds VREF at 0 V for 20 us and then ramps it to 0.6 V over
100 us, and then forces VRECT to 1.1 V with VREF at 0.6 V. It prints the
stack's clamp and current without VREF, the VREF at which the stack's enable
falls, and the stack's current with VREF valid. Its rows run 30 mismatch
samples at every corner and carry the planted fault
``tests/faults/stack_switch_wrong_phase.patch``, which drives the stack's
switch from the comparator's output instead of the stack enable. On that
copy the stack is off without VREF and on with it, and the testbench gives
3.20 to 3.33 V without VREF and 67 to 72 uA through the stack with VREF
valid, so both rows fail.

The runs too long for CI are make targets, with their rows in
``limiter/labhar_limiter_vref.toml``:

- ``make limiter-vref`` runs limiter_vref with a 100 us ramp and with a
  step 3 us after the RF's arrival, and the handover testbench (below) with
  VREF stepped and ramped over 10 and 100 us, at three corners.
- ``make limiter-novref`` runs the osc testbench with VREF at 0 V and the
  store testbench at 1.2 V with VREF at 0 V and no MCU load.
- ``make ceiling`` runs the ceiling testbench with VREF absent and present,
  and ``make ceiling-ratio`` runs it once on a copy with the ring enable's
  ratio resistor drawn 1 um long.

The handover testbench runs the rectifier, ring and pump on the real front
end into a node held at 1.2 V, with VREF at 0 V for 2 us and then stepped in
0.1 us or ramped. It prints the highest and lowest VRECT, the net current
into the node before and after, and the number of 200 ns windows in which
the clock swings less than half of VRECT, which must stay 0. The ceiling
testbench charges 2 nF from 2.6 V with the same front end, and voids a run
in which the ring still runs within 5 us of the end, so that its highest
VSTORE is the enable's stop. Both use reltol 1e-3, as the frontend testbench
does. Their figures are in the README.

Run time
--------

Both testbenches run at the project's reltol of 1e-4. We tried 1e-3 on each,
with everything else in the deck the same, and it moved the figures by more
than 1%, so it was dropped. For osc the 1e-3 runs were ``signoff sim
signoff/labhar.toml osc --corner CORNER --out build/sim/osc_r3_CORNER``
against the 1e-4 runs in ``build/sim/osc_r4``:

=============  ================  ================  ================
Figure         tt                ss_cold           ff_hot
=============  ================  ================  ================
cycles         29 / 29           16 / 15           58 / 58
boost_v        0.159 / 0.153 V   0.142 / 0.156 V   0.185 / 0.180 V
nrst_max_v     0.419 / 0.417 mV  0.488 / 0.489 mV  0.342 / 0.341 mV
CPU            559 / 311 s       525 / 323 s       589 / 325 s
=============  ================  ================  ================

Each cell gives reltol 1e-4, then 1e-3. For pump the comparison ran on the
deck with a settling time of 0.8 us, with reltol set to 1e-3 for the
front-end run alone (``signoff sim signoff/labhar.toml pump --corner
tt,ss_cold,ff_hot -j 3 --out build/sim/pump_r3``, runs at vrect 1.1 V) and
at 1e-4 (``signoff sim signoff/labhar.toml pump --corner tt,ss_cold,ff_hot
--at vrect=1.1 -j 3 --out build/sim/pump_r4``). The runs of pump_r3 at the
corner's own vrect were stopped, and its open-output figures were lost to a
deck fault that was then mended. The front end's
iout_ua was 20.59 against 21.63 uA at tt, 18.15 against 19.34 uA at ss_cold
and 21.92 against 21.93 uA at ff_hot. The ss_cold run at 1e-4 was voided by
the open copy's stop (Open pump copy stops on its isolation diode at
ss_cold), after its front-end run had printed that figure. The front-end runs
took 3.0 to 3.4 minutes of CPU at 1e-3 and 5.2 to 6.3 minutes at 1e-4.

The CPU times are from one thread each, with three runs sharing the machine
with other work. At 1e-4 the osc testbench takes 8.8 to 9.8 minutes a corner
and the combined pump deck took 5.5 to 7.0 minutes a run, two runs a corner.
The README's table gives each testbench's time in the whole CI run.
