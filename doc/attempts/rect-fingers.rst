Rectifier diodes in fewer fingers
=================================

Magic extracts every gate finger as a device of its own, and the rectifier's 8
diodes of 12 fingers are 96 of the devices in every whole-core run. We redrew
the diodes in fewer, longer fingers and ran the benches that hold the
rectifier. The drawing is now 6 fingers of 10 um (attempt 3).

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

3. The reading of attempt 2 was checked before a third drawing. The model
   bench's held-VRECT deck, copied and run to 1050 ns at 0.6, 0.7, 0.75, 0.8
   and 0.9 V at tt, gave the same current in the windows 250 to 450, 450 to
   650, 650 to 850 and 850 to 1050 ns within 0.02 uA for both drawings, so
   the fit is settled and the 4-finger rectifier does give 1.5 uA less into
   a held VRECT (96.60, 93.40, 91.98, 90.64, 87.78 uA for 12 fingers and
   95.08, 91.93, 90.53, 89.10, 86.32 uA for 4). The transistor reference,
   read burst by burst from its ``reference.dat`` between 1 and 2 us, gave
   8.34, 8.85 and 8.96 uA for 12 fingers, with the burst period moving from
   0.26 to 0.30 us, and a steady 9.08 to 9.09 uA for 4 fingers. The model's
   shortfall at tt is its own: it runs the ring without a break (duty 1)
   at VRECT 0.739 V, where the reference bursts at a duty of 0.70 to 0.80
   about 0.756 V, and it does not follow a drawing whose held current falls
   while the chain's rises.

   Six fingers of 10 um, with the diode rows placed as in attempt 2: DRC,
   LVS, rect_clamp and the layout fault passed (``signoff run
   signoff/labhar_rect.toml``, cell 238.6 by 164.7 um), and the extracted
   rectifier has 48 diode devices. ``signoff sim`` of the model bench at tt
   (tree LDO, run ``/tmp/w6m``) gave 96.17 and 87.50 uA into the held 0.6
   and 0.9 V, the reference 9.37 uA with bursts steady at 9.37 uA, the model
   7.60 uA, and model_agree 18.85%, met. ``make lmatch`` on this extraction
   gave 187.2 - 260.7j ohm at the match's level against 192.1 - 265.1j ohm
   for 12 fingers, which the existing match turns into a reflection of
   0.015 (0.001 dB), so ``benches/lmatch.inc`` stays as it is. The whole
   CI run of this drawing is in the README (This revision).
