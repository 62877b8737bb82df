Limiter loop compensation
=========================

The limiter loop testbench found 37.4 degrees of margin at tt and 38.5 degrees
at ss_cold with the pump taking all but 5 uA of the shunt's current, against
the specification's 45 degrees (failure note "Limiter loop margin at light
shunt current"). At that current the shunt's gain into the 35 kohm source is
about 4. The Miller capacitor then splits the gate and VRECT poles only a
little, and the second pole sits near the crossover. We enlarged the Miller
capacitor, so that the crossover falls below the second pole, and kept
24 by 24 um (attempt 2).

Attempts
--------

1. XCM at 16 by 16 um (about 0.38 pF), as drawn. This is the starting point.
2. XCM at 24 by 24 um (576 um2, about 0.86 pF). On the schematic the light
   margin is 58.5 / 60.8 / 76.6 degrees at tt / ss_cold / ff_hot and the
   heavy margin 78.2 / 78.5 / 78.1 degrees. Kept.
3. XCM at 32 by 32 um (1,024 um2). On the schematic the light margin is
   71.2 / 73.1 / 86.2 degrees and the heavy margin 84.8 / 84.8 / 85.0
   degrees, with the light crossover down to 0.39 to 0.53 MHz. Dropped,
   because attempt 2 already meets the row with 12 degrees to spare and the
   smaller capacitor keeps the loop faster.

Two other fixes were not tried. A capacitor from the gate to VSS would make
the amplifier's output dominant, but it also weakens the pole split at heavy
load. A nulling resistor in series with XCM would add a resistor to the
limiter's row and a node to the layout. The larger capacitor needs neither,
and the cell outline did not change.

Extracted figures
-----------------

``signoff sim signoff/labhar.toml limiter_loop --corner tt,ss_cold,ff_hot
-j 2``, before (``build/sim_loop_ext16``) and after
(``build/sim_loop_ext24``):

================  =====================  =====================  =====================
Figure            tt                     ss_cold                ff_hot
================  =====================  =====================  =====================
pm_heavy_deg      60.0 / 77.2            61.3 / 77.6            58.9 / 77.0
f_heavy_hz        2.04 / 1.02 MHz        1.55 / 0.77 MHz        2.71 / 1.37 MHz
pm_light_deg      37.4 / 57.5            38.5 / 60.0            64.1 / 77.3
f_light_hz        1.25 / 0.74 MHz        1.07 / 0.61 MHz        1.35 / 0.81 MHz
ishunt_light_ua   5.2                    5.1                    5.6
dc_light_db       22.4                   24.5                   10.8
================  =====================  =====================  =====================

The operating point and the DC gain do not move with the capacitor. With the
24 um capacitor the gain margin is 14.3 to 19.8 dB, and above 3 MHz the
return ratio stays below -7 dB at every corner.

Clamp and start-up
------------------

``signoff sim signoff/labhar.toml frontend --corner tt,ss_cold,ff_hot -j 2``
with the extracted rectifier, before (``build/sim_frontend16``) and after
(``build/sim_frontend24``). The start-up peak of VRECT comes from copies of
the same decks that write VRECT (``build/sim_overshoot16`` and
``build/sim_overshoot24``).

====================  =====================  =====================  =====================
Figure                tt                     ss_cold                ff_hot
====================  =====================  =====================  =====================
clamp, vrect_v        1.0542 / 1.0542 V      1.0598 / 1.0598 V      1.0467 / 1.0467 V
diode_stress          0.878 / 0.858 V        0.961 / 0.940 V        0.772 / 0.755 V
VRECT start-up peak   1.277 / 1.195 V        1.317 / 1.207 V        1.171 / 1.099 V
====================  =====================  =====================  =====================

The larger capacitor couples more of the rising VRECT onto the shunt gate, so
the start-up peak falls by 0.07 to 0.11 V (at ss_cold it comes at 0.46
instead of 0.50 us). At ss_cold VRECT is within 7 mV of its settled level
from 1.0 us on in both cases, so the clamp windows from 1.8 us are not
affected.
