Chain model
===========

``model/labhar_chain.sv`` is a real-number SystemVerilog model of the
harvesting chain. It follows two nodes, VRECT on the rectifier's output
capacitance and VSTORE on the 10 nF storage capacitor, in steps of 1 ns, and
every current into them is a fitted block figure. The model bench
``benches/model.py`` simulates the blocks at the corner that signoff gives it
(``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``), fits the parameters, writes
them to ``labhar_chain_params.svh`` in its run folder and runs the model in
Icarus. No transistor figure is typed into the model.

The model is used for two things that are too long for the transistors: the
charge-up of the 10 nF node from 0 V to reset release, which takes about a
millisecond, and a check of the chain's net charging current against the
transistors at 2.0 V.

Equations
---------

Currents are in uA, voltages in V.

=====================  ==================================================================
Block                  Model
=====================  ==================================================================
Rectifier              I_rect = (V_th - VRECT) / R_th
Limiter                I_lim = (VRECT - V_knee) / R_clamp above V_knee, else 0
VRECT node             C_rect dVRECT/dt = I_rect - I_lim - I_in
Enable comparator      ring stops when VRECT < k_stop VSTORE or VRECT < V_ring,
                       and starts when VRECT > k_start VSTORE and VRECT >= V_ring
Pump, ring running     I_out = T_out(VRECT, VSTORE / VRECT),
                       I_in = T_in(VRECT, VSTORE / VRECT), bilinear in the pump table
Pump, ring stopped     I_out = -G_off VSTORE, I_in = I_off
Enable's divider       I_div = G_div VSTORE, whether the ring runs or not
Reset comparator       NRST rises at VSTORE >= V_rise, falls at VSTORE < V_fall
LDO                    VRAIL = min(V_mid, VSTORE - V_drop), I_LDO = I_MCU + I_q,LDO
Bias and reset comp.   I_side(VSTORE), a table over VSTORE, linear to 0 at 0 V
MCU                    I_MCU = 10 uA released or 2 uA in reset, times tanh(VRAIL / 50 mV)
Storage node           C_store dVSTORE/dt = I_out - I_div - I_LDO - I_side, C_store = 10 nF
=====================  ==================================================================

The rectifier's current at VRECT held by a source already contains the
limiter's draw below its knee, so I_lim starts at the knee.

The pump table
--------------

The pump is characterised with the ring running, at five VRECT levels (0.5
to 0.9 V in 0.1 V steps) and, at each level, at six storage voltages VSTORE =
r VRECT with r = 0, 1.5, 2.2, 2.45, 2.65 and 2.8. T_out is the current into
the held VSTORE and T_in the current drawn from the held VRECT by the osc and
the pump together. Taking the storage points as multiples of the level lets the
same ratios serve every level, from an empty node to just past the ratio at
which the enable stops the ring. At r = 2.8 the pump is close to its no-load
level (ideally 3 VRECT), and its output has fallen to 4 to 16% of the
empty-node figure. The points are denser near the top, where the output
bends down towards zero.

The model interpolates bilinearly in VRECT and r between the four
surrounding points. Outside the grid it clamps, so no figure is
extrapolated:

- VRECT above 0.9 V is taken as 0.9 V. This happens only with the storage
  node held above about 2.3 V, where the ring runs with VRECT above 0.85 V.
- r above 2.8 is taken as 2.8. The ring stops at r = 1 / k_stop, about 2.75,
  so a running ring never reaches the clamp.
- Below V_ring the ring does not run in the model.

As an example, the table at tt from the run in ``build/sim/fm_tt`` gives
(uA, T_out / T_in):

=======  ===========  ===========  ===========  ===========  ===========  ===========
VRECT    r = 0        r = 1.5      r = 2.2      r = 2.45     r = 2.65     r = 2.8
=======  ===========  ===========  ===========  ===========  ===========  ===========
0.5 V    8.1 / 34.1   2.4 / 16.7   1.1 / 13.1   0.8 / 12.2   0.5 / 11.6   0.3 / 11.1
0.6 V    31.5 / 111   15.0 / 62.2  8.3 / 42.8   6.0 / 36.2   4.2 / 30.8   2.4 / 25.8
0.7 V    70.2 / 235   42.0 / 152   29.4 / 115   24.0 / 98.8  17.7 / 80.8  9.7 / 57.9
0.8 V    122 / 398    81.1 / 277   61.8 / 221   51.2 / 190   35.2 / 144   17.0 / 92.4
0.9 V    182 / 584    128 / 426    101 / 347    79.9 / 286   49.8 / 200   21.9 / 121
=======  ===========  ===========  ===========  ===========  ===========  ===========

The osc's storage port feeds only the enable comparator's divider. In the
pump runs that port is held at 0 V, so the ring runs steadily at any storage
level and the held VSTORE carries the pump's output alone. The divider's
draw from VSTORE (17 units of 356 kohm, about 0.33 uA at 2.0 V at tt) is
taken in the stopped-pump run on its own sense source, and the model draws it
from VSTORE all the time, as on the chip.

Where the parameters come from
------------------------------

Every block run is a plain ngspice deck in ``benches/model/``. The bench
writes a copy of each into its run folder with the ``.param`` lines set and
the header, netlist and project paths filled in, and runs up to four copies at
once (fewer if ``MODEL_JOBS`` is set lower), each ngspice on one thread. The
rectifier is simulated from its extracted netlist, the other blocks from
their schematics.

=====================  ==================================  ========================================  ==========================
Parameter              Deck and settings                   Run                                       Fit
=====================  ==================================  ========================================  ==========================
V_th, R_th             ``rect.sp``, v_held 0.6 and 0.9     labhar_rect at -3 dBm through the         line through the currents
                                                           L-match, 350 ns, average over one 200 ns  at the two levels
                                                           beat
C_rect                 ``limiter.sp``                      labhar_rect with no RF, VRECT stepped     charge of the step
                                                           0.6 to 0.7 V in 10 ns
V_knee, R_clamp        ``limiter.sp``                      same run, VRECT ramped at 5 mV/us from    line through 25 and
                                                           1.0 to 1.13 V, less the displacement      500 uA of shunt current
                                                           current of C_rect
T_out, T_in            ``pump.sp``, v_level and v_store    osc and pump, VRECT ramped from 0 V in    table of the averages
                       over the grid above (30 runs)       50 ns, osc's storage port at 0 V, 10
                                                           clock cycles to settle, then the average
                                                           over the next 4
V_ring                 same runs                           lowest level at which the ring runs       lowest running level
G_off, I_off, G_div    ``pump_off.sp``, v_level 0.98       osc and pump with the ring stopped by     averages from 0.4 to
                       v_stop, v_store 2.0                 its own enable, divider on its own        0.8 us
                                                           sense source
k_stop, k_start        ``enable.sp``, v_store 2.0          osc, VRECT ramped from 0.45 down to       VRECT where the enable
                                                           0.325 of v_store (0.9 to 0.65 V) and      crosses half of VRECT
                                                           back over 3 us each way
V_rise, V_fall         ``supply.sp``                       bias, LDO and reset comparator, VSTORE    VSTORE where NRST crosses
                                                           ramped to 1.9 V, held, ramped to 2.4 V    half the rail
                                                           and back to 0 V, 10 uA on the rail
V_mid, I_q,LDO         same run                            plateau at 1.9 V from 440 to 500 us       means on the plateau
V_drop                 same run                            rising ramp                               VSTORE - VRAIL where the
                                                                                                     rail first reaches 98%
I_side                 same run                            rising ramp                               mean within 50 mV of 0.5,
                                                                                                     1.0, 1.5, 1.9 and 2.3 V
=====================  ==================================  ========================================  ==========================

The pump runs count clock cycles, not time. The clock runs from about 2 MHz
(0.5 V, ss_cold) to over 40 MHz (0.9 V, ff_hot), so each run goes on in
250 ns pieces until the 14th rising edge of CLK, and fails if it has not come
within 15 us. A run in which the clock never rises marks its level as
stopped.

The fits are in ``labhar/model_fit.py`` and its tests in
``tests/test_model_fit.py``. Every fit refuses input that it cannot use, such
as a figure missing from a log, a pump level lacking a storage point, a pump
output that rises with VSTORE by more than 1% of the level's largest output,
or a ring that stops at a level above one where it runs, and the bench then
exits non-zero. A failed ngspice run fails the bench.

Fitted parameters
-----------------

From the runs named under Agreement with the transistors:

=========================  ========  ========  ========
Parameter                  tt        ss_cold   ff_hot
=========================  ========  ========  ========
V_th (V)                   3.888     3.849     3.830
R_th (kohm)                34.03     40.45     27.96
C_rect (pF)                26.05     28.59     23.55
V_knee (V)                 1.055     1.065     1.041
R_clamp (ohm)              30.3      24.2      44.2
V_ring (V)                 0.5       0.5       0.5
G_off (uS)                 0.0076    0.00001   0.469
I_off (uA)                 3.223     1.896     5.506
G_div (uS)                 0.165     0.119     0.252
k_stop                     0.3641    0.3637    0.3621
k_start                    0.3861    0.3909    0.3800
V_rise (V)                 2.011     2.019     2.004
V_fall (V)                 1.689     1.685     1.692
V_mid (V)                  1.1998    1.1981    1.1999
V_drop (V)                 0.075     0.269     0.021
I_q,LDO (uA)               1.137     0.818     1.814
=========================  ========  ========  ========

V_ring is the lowest level characterised, so the ring ran at every level at
every corner. G_off and I_off are taken with VRECT at 98% of the enable's stop
level, where the ring rests between bursts. At ff_hot the stopped pump lets
0.94 uA flow back from the node at 2.0 V, and at tt and ss_cold almost
nothing. The rectifier's extracted netlist gives 96.6 uA at 0.6 V and
87.8 uA at 0.9 V at tt, close to a current source over the range where the
loaded chain works.

Agreement with the transistors
------------------------------

``signoff sim signoff/labhar.toml model --corner CORNER`` runs the block
characterisation, the model with VSTORE held at 2.0 V (20 us to settle, then
a 50 us average) and the transistor reference. The reference is the whole
core with the extracted rectifier at -3 dBm through the L-match, 10 uA on the
300 pF rail, VSTORE held at 2.0 V by a source through 1 ohm beside 10 nF, and
the reset comparator set released by an initial condition, because 2.0 V is
its rising trip point. The rail and the LDO's nodes get node sets only, so
the rail starts at its regulated level. The run is void if NRST sits between
20% and 80% of the rail or the rail moves by more than 3 mV over the window.

Where the ring runs in bursts, an average from clock edge to clock edge can
gain or lose up to two cycles of ring-on time. The reference therefore writes
its waveform to ``reference.dat`` and the bench averages over whole burst
periods, from the first rising edge of the enable ``v(xcore.xosc.en)`` after
0.75 us to its last rising edge before 1.5 us (the enable is high above half
of VRECT; 1 to 2 us on a 2 us run before the revision with the 6-finger
rectifier). Where the enable never falls in that span, as at ss_cold, the average
runs over the whole span. The bench prints the number of bursts in the window
and the ring's duty (enable high time over the window) beside the figure.

=======  ==========  ===========  =======  ==========  ===========  ===========  ======  =========
Corner   Model       Transistors  Error    Model duty  Model VRECT  Trans VRECT  Bursts  Ring duty
=======  ==========  ===========  =======  ==========  ===========  ===========  ======  =========
tt       +7.715 uA   +8.933 uA    13.63 %  1.000       0.739 V      0.756 V      2       0.697
ss_cold  +7.673 uA   +7.743 uA    0.91 %   1.000       0.804 V      0.796 V      0       1.000
ff_hot   +7.967 uA   +8.058 uA    1.13 %   0.591       0.740 V      0.745 V      6       0.570
=======  ==========  ===========  =======  ==========  ===========  ===========  ======  =========

Model duty is the time the model's ring runs over its 50 us window. Bursts
and ring duty are the transistors' (whole bursts in the window, and the enable's
high time over it). Trans VRECT is the transistors' mean VRECT over the same
window.

The model's currents are from the model, the transistors' from the schematic
blocks with the extracted rectifier, each corner from ``MODEL_JOBS=3 signoff
sim signoff/labhar.toml model --corner CORNER --out build/sim/fm_CORNER``.
In every reference run NRST sat at 1.1994 to 1.1995 V and the rail at 1.1998
to 1.1999 V. The limit is the specification's 20%. The whole CI run on a
clean clone of revision 3831855 gave the same errors (13.633%, 0.905% and
1.129%) and release times (970.95, 1122.76 and 943.20 us).

These figures are from the 12-finger rectifier and the LDO's tap tree. With
the rectifier in 6 fingers and the trim divider, the whole CI run on a clean
clone of revision 904eaba (reference 2 us, window from 1 us) gave:

=======  ==========  ===========  =======  ======  =========
Corner   Model       Transistors  Error    Bursts  Ring duty
=======  ==========  ===========  =======  ======  =========
tt       +7.603 uA   +9.370 uA    18.86 %  2       0.797
ss_cold  +7.628 uA   +7.625 uA    0.03 %   0       1.000
ff_hot   +7.854 uA   +7.953 uA    1.23 %   6       0.567
=======  ==========  ===========  =======  ======  =========

At tt the reference rose by 0.44 uA and the model fell by 0.11 uA. Read
burst by burst from ``reference.dat``, the 12-finger reference gave 8.34,
8.85 and 8.96 uA in its last three bursts, with its burst period moving from
0.26 to 0.30 us, while the 6-finger one gives 9.37 uA in every burst from
0.72 us on. The same reader on the 904eaba waveforms, over 0.75 to 1.5 us,
gives 9.370, 7.567 and 7.952 uA, the figures of this revision's shorter
reference; at ss_cold, where the ring never stops, the held current swings
between about 6.6 and 8.5 uA in 125 ns blocks, so the whole-span average
moves by 0.8% with the span. The figures of this revision's own run are in
the README.

At ff_hot the ring runs in bursts of three clock cycles of 24 ns, every
127 ns, with VRECT swinging from 0.68 to 0.86 V. The model switches its ring
inside the enable's hysteresis band instead (2272 starts in its 50 us
window), but its duty (0.591) and mean VRECT (0.740 V) are close to the
transistors' (0.570 and 0.745 V), and so is the current. What the pump makes
of the rectifier's current is set by its efficiency (T_out / T_in) near the
operating point, which the table now carries.

At tt the transistors run bursts of four cycles of 59 ns every 300 ns or so,
with VRECT from 0.69 to 0.90 V. In the model the rectifier's current meets
the pump's steady draw at 0.739 V, above the stop level of 0.728 V, so its
ring never stops and the node gets 1.2 uA less. The transistors gain from
pumping at the top of each swing, where the pump is more efficient, and the
model's steady operating point does not carry that. The row holds there at
13.6%. At ss_cold the ring runs without a break in both.

Settling and window
~~~~~~~~~~~~~~~~~~~

The reference first ran to 3.5 us and averaged from 2.5 to 3.5 us. Its
waveform settles well before 1 us. At ff_hot the hold current, averaged over
pairs of bursts, stays between 8.055 and 8.065 uA from 0.35 us on, and at
ss_cold VRECT stays within 1 mV of 0.7965 V from 0.5 us on. The shorter run
(1 to 2 us) was chosen from these waveforms, and the same reader gives on the
3.5 us waveforms:

=======  =====================  =====================  =======================================
Corner   Window 2.5 to 3.5 us   Window 1 to 2 us       Run (3.5 us reference)
=======  =====================  =====================  =======================================
tt       8.9318 uA, 2 bursts    8.9327 uA, 2 bursts    ``build/sim/r2_tt``
ss_cold  7.6753 uA, no burst    7.7430 uA, no burst    ``build/sim/r2_ss``
ff_hot   8.0596 uA, 7 bursts    8.0576 uA, 6 bursts    ``build/sim/new1_ff``
=======  =====================  =====================  =======================================

At ss_cold the held current wobbles by about 2% between blocks of 250 ns, so
fixed 1 us windows differ by up to 0.9%. The 3.5 us runs were
made with ``signoff sim signoff/labhar.toml model --corner CORNER --out
build/sim/...`` on revision d5f0d35, whose reference deck ran to 3.5 us (the
ff_hot run used the same reference deck, with a seven-ratio pump grid that
does not affect the reference).

Looser tolerance
~~~~~~~~~~~~~~~~

The reference is most of the bench's time. With ``.options reltol=1e-3``
added to the reference copy of the ff_hot run in ``build/sim/new1_ff`` and
run by hand with ``ngspice -b`` (3.5 us), the figure moved from 8.060 to
7.136 uA (-11.5%, duty 0.570 to 0.551) for 449 s of CPU against about 1000 s.
The figure is not unmoved, so the reference keeps the header's reltol of
1e-4, and tt and ss_cold were not compared.

Time
~~~~

The bench prints its CPU time (``cpu_s``, every ngspice, iverilog and vvp
run it waited for) and its wall time (``wall_s``). From the runs named above,
each with a pool of three ngspice runs (``MODEL_JOBS=3``) while other work
shared the 8-core machine:

=======  ================  ================  =====================  =====================
Corner   model CPU         model wall        model_charge CPU       model_charge wall
=======  ================  ================  =====================  =====================
tt       627 s (10.5 min)  413 s             259 s (4.3 min)        108 s
ss_cold  685 s (11.4 min)  409 s             294 s (4.9 min)        123 s
ff_hot   773 s (12.9 min)  532 s             275 s (4.6 min)        109 s
=======  ================  ================  =====================  =====================

The block runs and the model take 4.3 to 4.9 CPU minutes a corner, about
half of it the 30 pump runs. The reference takes 6.5 to 8.7 minutes for
2 us of the whole core with the RF at 915 MHz, and it sets the model bench's
wall time, because it runs from the start beside the block runs. Before these
changes the two benches took 943 to 1378 s and 231 to 429 s of wall time, one
run after another. The model bench misses 10 CPU minutes a corner by 0.5 to
2.9 minutes. The reference is the part to shorten, and the looser tolerance
that would roughly halve it moved the figure by 11% at ff_hot.

Other storage levels
~~~~~~~~~~~~~~~~~~~~

``make model-levels`` runs the same bench at tt with the storage node held at
1.8 and 2.4 V (``signoff sim signoff/labhar.toml model --corner tt --at
v_hold=1.8,2.4 --out build/model_levels``). signoff hands the level to the
bench as ``SIGNOFF_V_HOLD``, and the enable's thresholds, the stopped pump,
the model and the reference are all taken at that level. It is outside CI and
no row holds it.

=======  ==========  ===========  =======  ===========  ===========  ======  =========
Level    Model       Transistors  Error    Model VRECT  Trans VRECT  Bursts  Ring duty
=======  ==========  ===========  =======  ===========  ===========  ======  =========
1.8 V    +9.739 uA   +9.493 uA    2.59 %   0.705 V      0.699 V      0       1.000
2.0 V    +7.715 uA   +8.933 uA    13.63 %  0.739 V      0.756 V      2       0.697
2.4 V    +7.473 uA   +7.940 uA    5.89 %   0.894 V      0.897 V      5       0.507
=======  ==========  ===========  =======  ===========  ===========  ======  =========

The 1.8 V row is from ``MODEL_JOBS=1 make model-levels`` (folder
``build/model_levels``, run on revision bf04baf). In that run the 2.4 V
level failed in the enable run, whose VRECT ramp (0.9 to 0.65 V) did not
reach the start level of 0.92 V, so the bench stopped. The ramp now scales
with the held level (it is unchanged at 2.0 V, where the run gives the same
thresholds to the last digit), and the 2.4 V row is from ``MODEL_JOBS=2
signoff sim signoff/labhar.toml model --corner tt --at v_hold=2.4 --out
build/model_levels_24`` on revision 4480ad0. The 2.0 V row is the tt run
above. At 1.8 V the ring runs without a break in both. At 2.4 V both burst,
the transistors with VRECT from 0.82 to 1.03 V, and the model's VRECT goes
above the top pump level of 0.9 V, where the table is clamped.

Charge-up from 0 V
------------------

``signoff sim signoff/labhar.toml model_charge --corner CORNER`` runs the
block characterisation and the model, from an empty storage node and RF at
-3 dBm from t = 0. The storage node is 10 nF. Until NRST rises the MCU is
held in reset and draws 2 uA from the rail, and after that its full 10 uA.
The 2 uA stands for the MCU's leakage with its clocks stopped, the same
figure that the osc testbench uses for the first power-up. The reset must release, and
the node must then pass 2.1 V (the store row's level) with the MCU running
before the reset asserts again. A release that falls back cycles the reset,
and the model looks for a lasting one until its 4.2 ms limit, just past the
row's bound (10 ms before this revision). A run that ends
there without one prints the level that the node reached and the run's
length as ``t_release_us``, a lower bound that fails the row. The release
time is printed as ``t_release_us`` and held by the project row
model_release at 4160 us, the time in which the store row's 5 uA would lift
10 nF to the highest rising trip point of 2.08 V.

The model writes its waveform to ``charge.dat`` in the run folder every 5 us
and at the release, with columns time_us, vstore_v, nrst_v, vrail_v and
vrect_v. The file is not committed.

Each corner is from ``MODEL_JOBS=3 signoff sim signoff/labhar.toml
model_charge --corner CORNER --out build/sim/fc_CORNER``, model figures with
parameters from the block runs of the same run folder:

=======  ==========  ===============  ===========  =============  ==============
Corner   Release     Limit            Rail at 98%  Node at 2.1 V  Early charging
=======  ==========  ===============  ===========  =============  ==============
tt       970.95 us   at most 4160 us  560 us       1094.0 us      23.1 uA
ss_cold  1122.76 us  at most 4160 us  775 us       1232.1 us      20.0 uA
ff_hot   943.20 us   at most 4160 us  475 us       1063.4 us      26.5 uA
=======  ==========  ===============  ===========  =============  ==============

The rail column gives the time at which VRAIL first reaches 98% of its
level in the 5 us trace, and the last column the node's mean charging current
between 100 and 200 us. At first the pump pulls VRECT down to about 0.61 V
at tt and 0.71 V at ss_cold, and the node rises almost linearly. At ff_hot
VRECT sits at 0.50 to 0.51 V early on, which is the lowest pump level
characterised, so there the start of the charge-up is set by V_ring and not
by a figure of the ring itself. The reset releases within 0.01 V of V_rise,
and the node then takes 109 to 123 us to pass 2.1 V with the MCU running.

Planted fault
-------------

``tests/faults/pump_caps_at_typical_clock.patch`` sizes the pump's flying
capacitors at 1.9 pF instead of 8 pF. The patch still applies as it is. In a
copy of the project with the patch applied by ``patch -p1`` and ``make build``
run there, ``MODEL_JOBS=1 signoff sim signoff/labhar.toml model_charge
--corner CORNER --out build/sim/fault_CORNER`` gave (model):

=======  ============================================  ===============  ==============
Corner   Charge-up                                     t_release_us     Model at 2.0 V
=======  ============================================  ===============  ==============
tt       released at 1243.74 us, passed 2.1 V          1243.74, met     +4.04 uA
ss_cold  released at 1792.3 us, fell back at 1.769 V   10000, missed    -1.40 uA
ff_hot   released at 1251.9 us, fell back at 1.920 V   10000, missed    -1.85 uA
=======  ============================================  ===============  ==============

The reset still releases at every corner, because the MCU held in reset draws
only 2 uA. With the MCU running the node then stops below 2.1 V at ss_cold and
ff_hot, so model_release fails at those two corners. The failure note Model
release row blind to a weak pump tells why the charge run goes on past the
release.

What was run and what was not
-----------------------------

Run with the blocks on the schematic and the rectifier extracted, on
revision bf04baf unless named otherwise (later revisions changed only the
enable run's ramp, which is the same at 2.0 V, the make target and the
documents):

- model at tt, ss_cold and ff_hot, one corner at a time with
  ``MODEL_JOBS=3`` (``build/sim/fm_CORNER``),
- model_charge at tt, ss_cold and ff_hot, the same way
  (``build/sim/fc_CORNER``),
- the planted fault on model_charge at the three corners, in a patched copy,
- ``make model-levels`` at tt, and the 2.4 V level again on revision 4480ad0,
- the 3.5 us references named under Settling and window, and the reference
  at reltol 1e-3 at ff_hot,
- ``python3 -m pytest -q tests``.

Not run: the planted fault through ``signoff run --only faults``, a whole
``signoff run``, the model against the transistors at other storage levels
than 2.0 V at ss_cold and ff_hot, the reference at reltol 1e-3 at tt and
ss_cold, a burst characterisation of the pump (no corner needed it), the
transistor charge-up from 0 V on the 10 nF node (too long for the
transistors, which is why the model carries it) and the crossings. The ring's real minimum supply below
0.5 V was not characterised, and no pump level above 0.9 V was run.
