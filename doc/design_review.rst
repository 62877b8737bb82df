Design review
=============

The plan was reviewed twice by reading and hand calculation before any circuit
was drawn. The table keeps each fault that was shown with a failing case, how
the design answers it, and the run that covers it. Figures come from the
schematic runs named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Pump NMOS switches on the grounded substrate see about 0.53 V^0.5 of
       body effect, so their threshold rises above the clock swing and the
       storage node stalls near 2 V.
     - serious
     - The pump NMOS sit in isolated p-wells (the kit's isolbox) with body
       tied to source. Each deep n-well is tied to its own p-well, so the
       well junction never forward-biases at first power-up.
     - pump bench, project row pump_iout (13.5 uA into 1.8 V at each
       corner's vrect); harvest at every corner
   * - R2
     - One limiter stack cannot clamp at 1.1 V at ss_cold and still feed the
       pump at ff_hot.
     - serious
     - The stacks were swept at DC at ss_cold and ff_hot before the
       rectifier was sized (Rectifier limiter, Plain stack sweep). No stack
       fits both loads, so the limiter is a controlled shunt that compares
       0.571 x VRECT with VREF, supplied from VRECT alone, and clamps at 1.05
       to 1.06 V.
     - frontend bench, rows clamp and diode_stress; ``make limiter``
   * - R3
     - A cascode gate near 1 V leaves the LDO's thin-oxide pair in triode,
       so offset grows past the trim range.
     - serious
     - VCASC comes from a replica in labhar_bias (1.35 V at tt, 1.25 V at
       ss_cold, 1.57 V at ff_hot, schematic operating points of the bias).
     - loop bench, project row ota_pair_vds (at least 0.1 V); rail_trim_mc
   * - R4
     - With 5 pF of Miller capacitance the loop has 38 degrees of margin at
       ff_hot and 1 uA.
     - serious
     - The Miller capacitor is a 10 pF cap_cmim, sized at ff_hot.
     - loop bench, rows pm_light and pm_heavy at every corner
   * - R5
     - With RF gone, the cross-coupled pump runs backwards from the storage
       node and the macro exceeds 20 uW.
     - serious
     - An enable comparator in labhar_osc stops the ring unless VRECT is
       above about 0.353 x VSTORE, with the clocks parked so the pump is
       static. A switched divider unit gives it about 35 mV of hysteresis
       (tt), so the ring does not chatter at the threshold.
     - idle bench removes the RF after 2 us and reports the larger of that
       state and the state with no RF ever (row idle_power)
   * - R6
     - A bench that starts inside the reset hysteresis band leaves the
       comparator's state to chance.
     - serious
     - The chain bench sets the hold node to the reset state with an
       initial condition, and the chain and idle benches print NRST and void
       the run when it lies between 20% and 80% of the rail.
     - chain and idle benches
   * - R7
     - A pump sized at typical fails harvest at ss_cold, and a near-zero
       charging current makes the model row meaningless.
     - serious
     - The pump is sized for 8 pF flying capacitors at the ss_cold clock.
     - pump bench (iout_ua, iout2_ua), harvest at every corner
   * - R8
     - The simulation time of the whole-core runs does not fit CI.
     - serious
     - Long benches set ``minutes``, mismatch runs at typical only, and the
       chain's CPU time is recorded in the README.
     - CI wall time and chain CPU time in the README
   * - R9
     - The OTA tail was drawn as a thick-oxide PMOS, which needs its gate
       below ground.
     - minor
     - The tail is an sg13_hv NMOS sink mirrored from NBIAS.
     - loop bench
   * - S1
     - No bench charges the storage node from 0 V, and an enable comparator
       fed from VSTORE could never let the ring start.
     - serious
     - The enable comparator is supplied and biased from VRECT alone, and at
       VSTORE = 0 V its output follows VRECT, so the ring runs.
     - charge bench, project rows charge_from_zero (past 2.08 V) and
       charge_release, at every corner
   * - S2
     - Two limiter devices spread by about 0.30 V between ss_cold and ff_hot,
       and a fallback that compares VRECT/2 with VREF clamps only at 1.2 V.
     - serious
     - The spread does not hold as stated. At 100 uA a stack of two moves
       28 mV between ss_cold and ff_hot, but its slope with current rules it
       out, and the controlled shunt of R2 compares 0.571 x VRECT with VREF,
       as the case suggests (Rectifier limiter, Controlled shunt).
     - frontend bench (clamp, 1.061 V worst), pump bench (storage_max at
       vrect 1.1 V, 3.289 V worst)
