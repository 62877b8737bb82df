Miller capacitor above the MIM area rule
========================================

The LDO's Miller capacitor was one cap_cmim of 81 by 81 um (6,561 um2), above the 5,625 um2 that the PDK's DRC rule MIM.g allows in one device. Splitting it only in the layout would fail LVS, which merges parallel capacitors by area and perimeter. It is now two instances of 72.9 by 45 um in the schematic, 3,280.5 um2 each with the same total area. The added perimeter changes the capacitance by about 6 fF, and the phase margins did not move (pm_light 54.7 deg at ff_hot, `signoff sim signoff/labhar.toml loop --corner ff_hot`, schematic). The planted fault that sizes the capacitor at the typical corner now halves both instances.
