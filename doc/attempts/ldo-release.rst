LDO load release
================

The droop testbench steps the MCU load from 10 to 30 uA at 100 us and back
at 200 us. Its plot showed that on the way back the rail first rose by about
52 mV and then fell to 1.048 V at tt, near 211 us, and recovered only by
230 us. The release rose above the slew boost's threshold, the boost lifted
the pass gate with eight times the tail current, and it kept lifting until
the rail was back within its threshold. By then the pass device was off, and
the OTA brings the gate back down at its tail current alone, while the 10 uA
load empties the 300 pF rail at 33 mV/us. The project row release_dip now
holds that dip to the specification's droop bound of 150 mV.

Every attempt below ran the droop and startup testbenches on the schematic,
from the decks that ``signoff sim signoff/labhar.toml droop startup --corner
tt,ss_cold,ff_hot`` writes, with the LDO changed as listed. Dips and peaks
are in mV and V.

=================================  ======  =======  ======  ========  ========  ==============
Change                             Dip tt  Dip ss   Dip ff  Peak tt   Peak ff   Peak ss, 3.3 V
=================================  ======  =======  ======  ========  ========  ==============
none (XMSN 0.65 of the tail)       151.2   93.7     181.9   1.269     1.264     1.296
boost removed                      0       0        0       not run   not run   not run
XMSN 0.8 of the tail               0       37.6     0       1.309     1.311     1.322
boost 2x the tail (XMBO 1 unit)    40.3    22.6     54.4    1.474     1.280     2.112
XMSN 0.7, boost 4x                 58.7    37.6     56.8    1.296     1.282     1.727
XMSN 0.75, boost 4x                30.6    26.7     0       1.309     1.297     1.711
XMSN 0.65, boost 6x                117.2   71.2     140.4   1.274     1.265     1.360
XMSN 0.7, boost 8x (kept)          115.3   81.0     112.5   1.281     1.278     1.302
added pull-down boost              cycled  cycled   cycled  not run   not run   not run
=================================  ======  =======  ======  ========  ========  ==============

A stronger boost and a higher threshold each stop the dip, but the cold
start-up with a full storage node then lifts the rail past 1.32 V, because
its ramp needs the full boost early. A second boost that pulls the gate
down when the rail is low ran against the first as a limit cycle of about
200 mV peak to peak and was dropped. The kept change puts the threshold at 0.7 of the tail current and
leaves the boost at eight times the tail.

With it the whole testbenches gave release_dip 115.3 mV at tt, 81.0 mV at
ss_cold and 112.5 mV at ff_hot, droop unchanged at 66.5 to 67.1 mV, and
startup_rail_peak_cold_full 1.302 V (``signoff sim signoff/labhar.toml droop
startup --corner tt,ss_cold,ff_hot``, schematic). At the four crossings the
dip was 96.3 to 118.3 mV and the highest start-up peak 1.302 V at
ss_cold_fullstore (``signoff sim crossings/labhar_crossings.toml droop
startup``, schematic). The margin of the cold start-up peak fell from 24 to
18 mV. The mismatch of XMSP against XMSN was not run.
