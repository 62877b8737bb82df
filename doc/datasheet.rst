LABHAR datasheet
================

LABHAR is a hard macro on IHP SG13G2 that powers the always-on domain of a
battery-less microcontroller from a 915 MHz field. A four-stage
pseudo-Schottky Dickson rectifier turns the matched RF input into VRECT, a
ring oscillator and a two-stage charge pump lift VRECT onto an off-chip 10 nF
storage capacitor, and a trimmed LDO regulates the MCU's 1.2 V core rail from
that node. A reset comparator holds the MCU in reset until the storage node
carries enough charge to run it, and a 4-bit trim register on the rail holds
the LDO's divider trim.

Block diagram
-------------

::

   RF --[L-match]--> RFIN --> rectifier --> VRECT --+--> ring osc --> CLK/CLKB --+
        (off chip)           + limiter (VREF)       |      ^ enable              |
                                                    +------+--------> pump <-----+
                                                                        |
   VREF (0.6 V, 10 kohm) --+-------------------------------------> VSTORE (10 nF, off chip)
                           +--> LDO <-- bias <------------------------+
                           |     |  ^ TRIM[3:0]                       |
                           |     v  |                                 |
                           |   VRAIL (1.2 V, 300 pF) --> trim register |
                           +--> reset comparator --> NRST <-----------+

The rectifier's limiter compares a tap of VRECT with VREF and shunts the
excess current, so VRECT stays near 1.05 V without load. Until VREF is
valid a stack of diode-connected NMOS holds VRECT at 1.09 to 1.22 V
instead. The oscillator and
the comparator that enables it run from VRECT alone, so the pump starts with
an empty storage node. The enable comparator stops the ring while VRECT is
below about 0.37 of VSTORE, so the pump never carries charge back from the
storage node when the field fades. The bias, the LDO and the reset comparator
run from VSTORE.

Pins
----

============  =========  ===================  =====================================================
Pin           Direction  Level                Function
============  =========  ===================  =====================================================
RFIN          in         up to about 1 V pk   RF input from the L-match
VREF          in         0.6 V                Reference for the LDO, the limiter and the reset
                                              comparator. Only gates load it.
VSTORE        inout      0 to 3.3 V           Storage node, 10 nF off chip
VRAIL         out        1.2 V                Regulated always-on rail, 300 pF on chip
NRST          out        0 or VRAIL           Active-low MCU reset
CLK           in         VRAIL                Trim clock, rising edge
TRIM_WE       in         VRAIL                Trim write enable
TRIM_D[3:0]   in         VRAIL                Trim code to be written
VSS           ground     0                    Ground and RF return
============  =========  ===================  =====================================================

Operating conditions
--------------------

=================================  ====================================
Condition                          Range
=================================  ====================================
RF input                           -3 dBm available at 915 MHz, 50 ohm
Storage node VSTORE (operating)    1.6 to 3.3 V
Junction temperature               -20 to 85 C
VREF                               0.6 V through 10 kohm
Rail load                          10 uA, with bursts to 30 uA on 2 ns edges
MCU load while held in reset       2 uA (assumed by the model's charge-up)
Storage capacitor                  10 nF
=================================  ====================================

The signoff corners are typical (tt, 2.5 V storage, 27 C), slow and cold
(ss_cold, 1.6 V, -20 C, high resistance and capacitance) and fast and hot
(ff_hot, 3.3 V, 85 C, low resistance and capacitance). Mismatch rows run 30
fixed-seed samples at tt. Four further crossings of process, temperature,
storage voltage and passives were run outside CI and are reported in
Crossings.

Operation
---------

When the field arrives, VRECT rises and the ring starts, and the pump
charges the storage node from 0 V. In the osc testbench, which starts the
whole core from 0 V on the real front end, VRECT passes 0.5 V 0.10 to 0.14 us
after the RF arrives and the ring runs without a stop from then on, while the
pump holds VRECT between about 0.5 and 0.75 V (schematic with the extracted
rectifier, Front end testbenches). Without load VRECT rises to the limiter's
clamp, where the limiter takes over near 1.4 us at ss_cold in the frontend
testbench.
Under load the pump holds VRECT near a third of VSTORE plus its own drop,
well below the clamp, and the limiter then carries no current. The chain
testbench at tt, with the storage node at 1.8 V, holds VRECT at 0.70 V
(``signoff sim signoff/labhar.toml chain --corner tt``, extracted rectifier).
The rectifier behaves there like a source of about 3.9 V behind 28 to
40 kohm (Harvest at the reset threshold, extracted fit), so the chain's output
falls as the storage node rises (see the plot of the net charging current
below).

The bias and the LDO start as the storage node rises, and the rail follows
the storage node until the LDO leaves dropout. The model's fit of the
dropout is 0.07 V at tt (model_charge, tt, model), so the rail regulates
once the storage node passes about 1.3 V. NRST stays low until
the storage node passes the reset's rising trip point of 2.0 V, and the trim
register holds code 8 (1000) all that time. After release the MCU runs from
the rail and writes its trim code. If the storage node falls to the falling
trip point of 1.7 V, NRST is asserted again and the register returns to
code 8.

With no field the macro draws only the quiescent current of the bias, the
LDO, the reset comparator and the enable divider's storage tap.

Electrical characteristics
--------------------------

The table lays the figures of the whole signoff run beside the
specification's limits and the project's own rows. Each figure states
whether it comes from the schematic, the extracted rectifier layout or the
model, and the run that made it is named in the table's first line. Rows
measured at tt only are marked so in their corner columns. The rectifier is
the only block drawn, so every chain figure comes from the other blocks'
schematics with the rectifier's extracted netlist.

.. include:: characteristics.rst

Curves
------

The plots below are made by ``make datasheet`` (``scripts/datasheet_plots.py``),
which names its runs in each title. All are at the typical corner.

.. figure:: img/charge_up.png

   The model's charge-up of the 10 nF storage node from 0 V to reset
   release at -3 dBm, with the MCU held in reset at 2 uA and drawing 10 uA
   once released (model, ``signoff sim signoff/labhar.toml model_charge
   --corner tt``). The model is described in Chain model.

.. figure:: img/store_current.png

   Net charging current into the storage node held at each voltage, -3 dBm,
   10 uA load, reset released, averaged over whole burst periods of the
   ring's enable (schematic with the extracted rectifier, store testbench at
   tt, ``signoff sim signoff/labhar.toml store --corner tt --at
   v_hold=2.0,2.2,2.6,2.8 --out build/store_sweep`` and the 1.8 and 2.4 V
   points of ``build/store_levels``). Above about 2.84 V the enable
   comparator stops the ring for good, so the chain charges the node no
   further. The points scatter by a few tenths of a microampere with the
   bursts that fall in the window (9.35 uA at 2.1 V in the CI run of
   revision 3831855). The sweep was made with the rectifier's diodes in 12
   fingers and the LDO's tap tree, and was not repeated on this revision's
   6 fingers and trim divider, where the CI run of revision 6864493 gives
   9.27 uA at 2.1 V.

.. figure:: img/droop.png

   The rail under a 10 to 30 uA load step and back, 2 ns edges (schematic,
   droop testbench at tt, this revision). The step pulls the rail down by
   67 mV. On the release the rail overshoots to 1.263 V and settles within
   about 50 us without dipping below its level (project rows release_dip
   and release_dip_mc), because the edge-scaled slew boost does not act on
   a load step.

.. figure:: img/loop.png

   The LDO's return ratio at 1 uA and 30 uA (schematic, loop testbench at
   tt).

.. figure:: img/labhar_rect_layout.png

   The drawn rectifier (``layout/labhar_rect.py``), described in Rectifier
   layout.

Integration notes
-----------------

L-match
~~~~~~~

The rectifier needs an off-chip match from 50 ohm. At the loaded chain's
operating point (VRECT 0.78 V, 90 uA, typical, extracted rectifier) its input
is 192 - j265 ohm, which is about 558 ohm in parallel with 0.43 pF. The
project's match is a series capacitor from the source and a shunt inductor
at RFIN:

===============================  ============
Element                          Value
===============================  ============
Series capacitor                 1.185 pF
Shunt inductor                   20.26 nH
Inductor Q at 915 MHz            30 (3.88 ohm)
Loaded Q of the match            about 3.2
===============================  ============

These values come from ``make lmatch`` and are fixed in
``benches/lmatch.inc`` for every corner. The match's tolerance to component
spread was not simulated. The inductor's Q matters, because its loss
resistance carries the whole rectified power. A
board must add its own pad and trace capacitance to the 0.43 pF and resize
the inductor.

Storage capacitor
~~~~~~~~~~~~~~~~~

Use 10 nF rated for at least 6.3 V, with leakage well below 1 uA at 3.3 V,
because the chain delivers only a few microamperes net near the reset
threshold. A larger capacitor holds the MCU up longer through a burst or a
fade but lengthens the first charge-up in proportion. The ring's enable
stops the pump once VRECT falls below 0.370 of VSTORE, so the node stops
near VRECT/0.370, which stays under 3.3 V with VRECT clamped by the shunt
(1.05 V) or by the stack without VREF (at most 1.22 V). The pump's own
open-circuit output, three times a VRECT of 1.1 V, is also under 3.3 V (row
storage_max, pump testbench fed at 1.1 V, schematic).

VREF
~~~~

VREF is expected from a 0.6 V source through about 10 kohm. Only MOS gates
load it, so the source impedance sets no DC error.

The reset comparator holds the MCU in reset until VREF has been valid for a
delay. A detector in labhar_por sees VREF pass about 0.48 V at tt (0.38 V at
ff_hot, 0.56 V at ss_cold), and a bias current into a 2.4 pF capacitor then
opens the release path after about 80 us at tt (37 us at ff_hot, 153 us at
ss_cold). A VREF that falls back below the detector starts the delay again.
With VREF stepped in, or ramped from 0 to 0.6 V over 10 or 100 us while the
storage node is held at 1.2, 1.5 or 1.8 V, the reset releases at the normal
rising trip point at every corner (rows reset_rise_late_vref and
reset_hold_late_vref, and reset_rise_late_vref_mc with 30 mismatch samples at
tt and ff_hot). A node that goes on charging while VREF comes in is released
only once VREF has been valid for the delay. It can then pass the rising trip
point first and be released above it. With a 100 us ramp from 1.8 V at
ss_cold, VREF passes the detector 93 us into the ramp and the delay adds
153 us, so a node charging at the chain's own rate is released above the trip
point's 80 mV window (2.167 V in a schematic run of the bias, LDO and reset
comparator with 300 pF on the rail, the MCU in reset at 2 uA and the node
rising at about 1.5 mV/us, outside the project's testbenches).

The slowest VREF rise that the macro accepts is 120 us from 0 to 0.6 V. It
is set at ff_hot, where the detector is lowest and the delay shortest. There,
with 30 mismatch samples and the node held at 1.2, 1.5 and 1.8 V, every
release over a 120 us rise comes at 1.978 to 2.016 V, while over 160 us two
samples release at 1.80 V with the node at 1.8 V (``make vref-slowest``,
schematic). A slower reference must reach 0.6 V before the storage node
charges.

VREF need not be present before RF. Until VREF is valid, a stack of two
diode-connected NMOS clamps VRECT and the shunt's gate is held low. A
comparator inside the rectifier counts VREF as valid once it passes about
0.43 of VRECT plus 40 mV, which is 0.53 to 0.57 V with the stack clamping,
and then hands the clamp to the shunt. Without VREF the rectifier alone at
-3 dBm with no load settles at 1.09 to 1.22 V and its diodes see at most
0.91 V (rows limiter_novref_vrect and limiter_novref_stress, extracted). As
VREF ramps in over 10 us, VRECT stays at or under 1.22 V, dips by about 10%
as the shunt takes over, and follows VREF up to the shunt's clamp (rows
limiter_ramp_vrect and limiter_ramp_stress). Once VREF is valid the stack
draws under 40 nA at VRECT 1.1 V (row limiter_stack_idle, ff_hot, with
30 mismatch samples). The results of the slower and later VREF, the hand-over
under the pump's load and the storage ceiling are in the README.

If VREF drops out while the field is present, the shunt follows VREF/0.571
down until its thick-oxide gate can no longer hold VRECT, and the stack takes
over again once VREF is below about 0.43 of VRECT. In between VRECT can sit
near one thick-oxide threshold (about 0.7 V), where the ring stops for a
storage node above about 1.9 V.

After a late VREF the rail took about 130 us to regulate at ss_cold in a
scratch run of the late-VREF testbench (schematic) before the VREF-valid
delay was added, as described in the failure note Reset released by a late
reference.

Trim
~~~~

The LDO's trim moves the rail by 0.5 % (about 6 mV) a code, with code
8 at the nominal 1.2 V. The trim register is volatile, so the MCU must write
its code after every release of the reset. The production trim is:

#. Let the reset release, so the register holds code 8.
#. Measure the rail at code 8.
#. Compute the code with ``labhar.trim.trim_code``, which returns
   8 + round(ln(1.2 V / rail) / ln(1.005)), limited to 0 to 15, and refuses a
   rail outside 1.0 to 1.4 V.
#. Store the code in the MCU's non-volatile memory.

In operation the MCU's start-up code writes the stored code: TRIM_D set,
TRIM_WE high, one rising CLK edge, TRIM_WE low. With TRIM_WE low the
register ignores CLK and TRIM_D. The register and its testbench are
described in Trim register.

Start-up sequence
~~~~~~~~~~~~~~~~~

#. The field arrives. VRECT rises and the ring starts within about 0.15 us.
#. The pump charges the storage node. The MCU is held in reset and should
   draw no more than its reset current.
#. The rail rises with the storage node and regulates once the storage node
   passes the rail plus the LDO's dropout.
#. At about 2.0 V on the storage node NRST rises, provided VREF has been
   valid for the reset's delay (37 to 153 us, see VREF). The MCU starts at
   code 8, the untrimmed rail, and writes its trim code. While NRST is low
   the trim register ignores TRIM_WE and TRIM_D.
#. The MCU must keep its average load within what the chain delivers at the
   field strength present. If the storage node falls to about 1.7 V, NRST is
   asserted again and the sequence restarts from step 2.
