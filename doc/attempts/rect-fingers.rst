Rectifier diodes in fewer fingers
=================================

Magic extracts every gate finger as a device of its own, and the rectifier's 8
diodes of 12 fingers are 96 of the devices in every whole-core run. We redrew
the diodes in fewer, longer fingers and ran the benches that hold the
rectifier. The drawing stays at 12 fingers for now, because the chain model's
agreement at tt moved past its limit.

Attempts
--------

1. Three fingers of 20 um. The kit's DRC found 8 errors of rule LU.a (failure
   note Rectifier diodes of three 20 um fingers).
2. Four fingers of 15 um, the whole extracted rectifier at 55 MOS instead of
   119. DRC and LVS were clean and the layout fault was caught
   (``signoff run signoff/labhar_rect.toml``). ``signoff sim`` at tt, with
   the LDO's trim divider, gave:

   ===================  =====================  =====================
   Figure               12 fingers (CI run of   4 fingers
                        revision 3831855)
   ===================  =====================  =====================
   rect_clamp           1.0545 V               1.0544 V
   chain store_rise     1.866 mV               1.778 mV
   store i_store        9.35 uA                8.94 uA
   osc cycles, boost    29, 0.159 V            29, 0.156 V
   model_agree          13.6 %                 20.15 % (missed)
   chain CPU            1049 s                 648 s
   store CPU            774 s                  400 s
   ===================  =====================  =====================

   The model's rectifier fit, taken with VRECT held at 0.6 and 0.9 V, lost
   1.5 uA at both levels (95.08 and 86.32 uA against 96.6 and 87.8 uA),
   while the transistor reference gained 1.7% (9.08 against 8.93 uA). The
   model's storage current fell from 7.72 to 7.25 uA at the same VRECT, so
   the error grew from 13.6% to 20.15%. The held-VRECT run averages from
   250 to 450 ns only, and we read this as the fit not following the
   rectifier at the chain's operating point, not as a loss in the chain.
   This is not shown by a run yet.

The 4-finger drawing comes back once the model's rectifier fit agrees with
the chain at the chain's own VRECT.
