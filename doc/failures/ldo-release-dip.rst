Rail dip on a load release
==========================

After the load stepped back from 30 to 10 uA, the rail dipped 151 mV below its
level at tt and 182 mV at ff_hot (droop testbench, schematic). The droop row
measured only the step up and did not see it. It was found in the datasheet's
plot of the load step.

The LDO's slew boost fired on the 52 mV rise that follows the release and
drove the pass gate past its 10 uA level. Its threshold moved from 0.65 to
0.7 of the tail current, and the dip is now 81 to 115 mV at the corners.
The droop testbench prints it as release_dip_mv, held by the project row
release_dip. The attempts are in LDO load release.
