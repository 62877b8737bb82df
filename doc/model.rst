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

Currents are in uA, voltages in V. While the ring runs, the pump's figures
are interpolated linearly in VRECT between the characterised levels and held
at the end levels.

=====================  ==================================================================
Block                  Model
=====================  ==================================================================
Rectifier              I_rect = (V_th - VRECT) / R_th
Limiter                I_lim = (VRECT - V_knee) / R_clamp above V_knee, else 0
VRECT node             C_rect dVRECT/dt = I_rect - I_lim - I_in
Enable comparator      ring stops when VRECT < k_stop VSTORE or VRECT < V_ring,
                       and starts when VRECT > k_start VSTORE and VRECT >= V_ring
Pump, ring running     I_out = (V_oc(VRECT) - VSTORE) / R_out(VRECT),
                       I_in = g(VRECT) I_out + I_q(VRECT)
Pump, ring stopped     I_out = -G_off VSTORE, I_in = I_off
Reset comparator       NRST rises at VSTORE >= V_rise, falls at VSTORE < V_fall
LDO                    VRAIL = min(V_mid, VSTORE - V_drop), I_LDO = I_MCU + I_q,LDO
Bias and reset comp.   I_side(VSTORE), a table over VSTORE, linear to 0 at 0 V
MCU                    I_MCU = 10 uA released or 2 uA in reset, times tanh(VRAIL / 50 mV)
Storage node           C_store dVSTORE/dt = I_out - I_LDO - I_side, C_store = 10 nF
=====================  ==================================================================

The pump is a 3:1 converter seen from its output, with an open-circuit level
V_oc and an output resistance R_out, and its input current is its output
times a gain near 3 plus its own switching current I_q (ring, clock drivers
and bottom plates). The rectifier's current at VRECT held by a source already
contains the limiter's draw below its knee, so I_lim starts at the knee.

Where the parameters come from
------------------------------

Each run below is a deck that the bench writes into its run folder. The
rectifier is simulated from its extracted netlist, the other blocks from
their schematics.

=====================  ==================================================  ==========================
Parameter              Block run                                           Fit
=====================  ==================================================  ==========================
V_th, R_th             labhar_rect at -3 dBm through the L-match, VRECT    line through the currents
                       held at 0.6 and 0.9 V, 450 ns, average over one     at the two levels
                       200 ns beat
C_rect                 labhar_rect with no RF, VRECT stepped 0.6 to        charge of the step
                       0.7 V in 10 ns
V_knee, R_clamp        same run, VRECT ramped at 5 mV/us from 1.0 to       line through 25 and
                       1.13 V, less the displacement current of C_rect     500 uA of shunt current
V_oc, R_out, g, I_q    osc and pump, VRECT ramped from 0 V in 50 ns to     line in VSTORE for I_out,
                       0.5 to 0.9 V in 0.1 V steps, VSTORE held at VRECT   line in I_out for I_in
                       and at 0.95 VRECT / k_start, averaged over whole
                       clock cycles from 1 to 3 us
V_ring                 same runs                                           lowest level at which the
                                                                           ring runs at both VSTORE
G_off, I_off           osc and pump, VRECT at 0.6 V and VSTORE at 2.0 V,   averages from 0.4 to 0.8 us
                       ring stopped
k_stop, k_start        osc with VSTORE at 2.0 V, VRECT ramped from 0.9     VRECT where the enable
                       down to 0.65 V and back over 3 us each way          crosses half of VRECT
V_rise, V_fall         bias, LDO and reset comparator, VSTORE ramped to    VSTORE where NRST crosses
                       1.9 V, held, ramped to 2.4 V and back to 0 V,       half the rail
                       10 uA on the rail
V_mid, I_q,LDO         same run, plateau at 1.9 V from 440 to 500 us       means on the plateau
V_drop                 same run, rising ramp                               VSTORE - VRAIL where the
                                                                           rail first reaches 98%
I_side                 same run, rising ramp                               mean within 50 mV of 0.5,
                                                                           1.0, 1.5, 1.9 and 2.3 V
=====================  ==================================================  ==========================

The fits are in ``labhar/model_fit.py`` and its tests in
``tests/test_model_fit.py``. Every fit refuses input that it cannot use, such
as a figure missing from a log, a current that does not fall as the voltage
rises, or a ring that stops at a level above one where it runs, and the bench
then exits non-zero.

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
V_oc at 0.8 V (V)          3.324     3.213     2.947
R_out at 0.8 V (kohm)      26.97     65.86     11.04
g at 0.8 V                 2.908     2.922     2.869
I_q at 0.8 V (uA)          42.05     19.39     86.99
V_ring (V)                 0.5       0.5       0.5
G_off (uS)                 0.182     0.118     1.122
I_off (uA)                 2.353     1.320     3.057
k_stop                     0.3641    0.3637    0.3621
k_start                    0.3861    0.3909    0.3800
V_rise (V)                 2.011     2.019     2.004
V_fall (V)                 1.689     1.685     1.692
V_mid (V)                  1.1996    1.1979    1.1999
V_drop (V)                 0.075     0.269     0.021
I_q,LDO (uA)               1.143     0.820     1.814
=========================  ========  ========  ========

V_ring is the lowest level characterised, so the ring ran at every level at
every corner. The rectifier's extracted netlist gives 96.6 uA at 0.6 V and
87.8 uA at 0.9 V at tt, close to a current source over the range where the
loaded chain works.

Charge-up from 0 V
------------------

``signoff sim signoff/labhar.toml model_charge --corner CORNER`` runs the
block characterisation and the model, from an empty storage node and RF at
-3 dBm from t = 0. The storage node is 10 nF. Until NRST rises the MCU is
held in reset and draws 2 uA from the rail, and after that its full 10 uA.
The 2 uA stands for the MCU's leakage with its clocks stopped, the same
figure that the transistor charge testbench uses. The reset must release, and
the node must then pass 2.1 V (the store row's level) with the MCU running
before the reset asserts again. A release that falls back cycles the reset,
and the model looks for a lasting one until its 10 ms limit. A run that ends
there without one prints the level that the node reached and the run's
length as ``t_release_us``, a lower bound that fails the row. The release
time is printed as ``t_release_us`` and held by the project row
model_release at 4160 us, the time in which the store row's 5 uA would lift
10 nF to the highest rising trip point of 2.08 V.

The model writes its waveform to ``charge.dat`` in the run folder every 5 us
and at the release, with columns time_us, vstore_v, nrst_v, vrail_v and
vrect_v. The file is not committed.

From ``signoff sim signoff/labhar.toml model_charge --corner tt,ss_cold,ff_hot
-j 2 --out build/mc_final``, model figures with parameters from the block
runs of the same run folder:

=======  ==========  ===============  ===========  =============  ==============
Corner   Release     Limit            Rail at 98%  Node at 2.1 V  Early charging
=======  ==========  ===============  ===========  =============  ==============
tt       979.3 us    at most 4160 us  570 us       1063.9 us      22.9 uA
ss_cold  1134.4 us   at most 4160 us  785 us       1241.8 us      19.9 uA
ff_hot   916.0 us    at most 4160 us  490 us       1001.0 us      26.1 uA
=======  ==========  ===============  ===========  =============  ==============

The rail column gives the time at which VRAIL first reaches 98% of its
level, and the last column the node's mean charging current between 100
and 200 us. At first the pump pulls VRECT down to about 0.6 V at tt and
0.7 V at ss_cold, and the node rises almost linearly. At ff_hot VRECT sits
at 0.50 to 0.52 V early on, which is the lowest pump level characterised,
so there the start of the charge-up is set by V_ring and not by a figure of
the ring itself. The reset releases within 0.01 V of V_rise, and the node
then takes 85 to 107 us to pass 2.1 V with the MCU running.

Agreement with the transistors
------------------------------

``signoff sim signoff/labhar.toml model --corner CORNER`` runs the same block
characterisation, the model with VSTORE held at 2.0 V (20 us to settle, then
a 50 us average) and the transistor reference. The reference is the whole
core with the extracted rectifier at -3 dBm through the L-match, 10 uA on the
300 pF rail, VSTORE held at 2.0 V by a source through 1 ohm beside 10 nF, and
the reset comparator set released by an initial condition, because 2.0 V is
its rising trip point. The rail and the LDO's nodes get node sets only, so
the rail starts at its regulated level. The hold current is averaged over
whole clock cycles from 2.5 to 3.5 us. The run is void if NRST sits between
20% and 80% of the rail or the rail moves by more than 3 mV over the window.

=======  ============  ============  ==========  ============  ========
Corner   Model         Transistors   Error       VRECT model   VRECT
=======  ============  ============  ==========  ============  ========
tt       +10.059 uA    +9.068 uA     10.94 %     0.745 V       0.755 V
ss_cold  +7.715 uA     +7.677 uA     0.50 %      0.803 V       0.797 V
ff_hot   +11.251 uA    +7.991 uA     40.79 %     0.742 V       0.743 V
=======  ============  ============  ==========  ============  ========

The model's currents are from the model, the transistors' from the schematic
blocks with the extracted rectifier, and both from ``signoff sim
signoff/labhar.toml model --corner tt --out build/m_final_tt`` and
``signoff sim signoff/labhar.toml model --corner ss_cold,ff_hot -j 2 --out
build/m_final``. In every reference run NRST sat at 1.1995 V and the rail at
1.1999 V. The limit is the specification's 20%.

The reference writes VRECT, CLK, the enable and the hold current to
``reference.dat``. At ss_cold the ring runs without a break at 10.1 MHz with
VRECT between 0.772 and 0.835 V. At tt it runs in bursts of four to five
cycles (about 20 MHz) with the enable high 72% of the time, against 78% in
the model, and at ff_hot in bursts of three cycles at 41 MHz with the enable
high 58% of the time.

The model agrees within 1% at ss_cold, where the ring runs without a break.
Where the ring runs in bursts, the model, fed by a table of steady pump runs,
overestimates the current, by 1.0 uA at tt and by 3.3 uA (41%) at ff_hot, so
model_agree stays open. The attempts are recorded in the project's record
Model agreement at ff_hot.

Planted fault
-------------

``tests/faults/pump_caps_at_typical_clock.patch`` sizes the pump's flying
capacitors at 1.9 pF instead of 8 pF. In a copy of the project with the patch applied (``signoff sim
signoff/labhar.toml model_charge --corner tt,ss_cold,ff_hot -j 2``, model),
the reset still released, at 1307.3 us at tt, 1878.2 us at ss_cold and
1350.2 us at ff_hot, because the MCU held in reset draws only 2 uA. With the
MCU running the node then stopped at 1.853 V at ss_cold and 1.908 V at
ff_hot and never passed 2.1 V, so model_release fails at those two corners.
At tt it passed 2.1 V and the row held at 1307.3 us. The model's net current
into 2.0 V fell to +2.88, -2.11 and -1.77 uA. The failure note Model release
row blind to a weak pump tells why the charge run goes on past the release.

What was run and what was not
-----------------------------

Run on this revision, blocks on the schematic and the rectifier extracted:

- model at tt, ss_cold and ff_hot, with the wall times 1091 s, 943 s and
  1378 s (one thread each, three runs on the machine at once),
- model_charge at tt, ss_cold and ff_hot, with 303 s, 231 s and 429 s,
- the planted fault on model_charge at the three corners, in a patched copy,
- ``python3 -m pytest -q tests``.

Not run: the planted fault through ``signoff run --only faults``, which also
runs every clean row and was stopped, the model against the transistors at
another storage level than 2.0 V, the transistor charge-up from 0 V on the
10 nF node (too long for the transistors, which is why the model carries it),
and the crossings. The pump's levels below 0.5 V and the ring's real minimum
supply were not characterised.
