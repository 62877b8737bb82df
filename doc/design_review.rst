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
     - pump_load bench, project row pump_iout (13.5 uA into 1.8 V on the
       real front end); harvest at every corner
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
       above about 0.370 x VSTORE (the ratio of R10), with the clocks parked
       so the pump is static. A switched divider unit gives it hysteresis, so
       the ring does not chatter at the threshold. The model bench's enable
       run at 2.0 V (schematic, CI of revision 6864493) stops the ring at
       0.364 and starts it at 0.386 of VSTORE at tt, 44 mV apart.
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
     - pump_load bench (iout_ua into 1.8 V on the real front end), harvest
       at every corner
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
     - osc bench (the whole core from 0 V on the real front end), project
       rows charge_from_zero and charge_reset_hold at every corner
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

Review of the first cut
-----------------------

The landed first cut was reviewed again by reading and by runs at the three
corners and at the crossings. Its findings and the answers are below. The
figures are in the README's results table, from the run named there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R10
     - Under the 10 uA load, with the storage node held at 2.0 V and the
       reset released, the chain's net charging current was -0.86 uA at
       ff_hot, because VRECT sat on the enable threshold and the ring ran in
       bursts at 36 to 45 MHz.
     - serious
     - The enable comparator's ratio went from 0.353 to 0.370, so the ring
       holds VRECT near 0.78 V at ff_hot, where each clock cycle moves more
       charge for the same switching loss. Halving the ring's bias was tried
       and dropped, because the ring then runs too slowly at ss_cold for
       pump_iout (Harvest at the reset threshold, Attempts).
     - store bench, project row store_past_reset (at least +5 uA into 2.1 V
       at every corner)
   * - R11
     - The charge, pump and osc benches fed the pump from a stiff source at
       the clamp level, so charge_from_zero and charge_release could not fail
       for lack of rectified power.
     - serious
     - The charge bench takes the rectifier as its Thevenin equivalent at
       each corner, fitted by ``make rect-thevenin`` from runs of the
       rectifier alone with VRECT held by a source. pump_iout is described as
       the pump at a stiff supply. One start from 0 V with the real front end
       on 100 pF is recorded.
     - superseded by R18: the charge bench and its Thevenin source are gone,
       and the first power-up runs on the real front end in the osc bench
   * - R12
     - A storage ramp of 35 mV/us, a test ramp about ten times the chain's
       own charge of 10 nF at -3 dBm, drove the rail to 1.78 V at ss, -20 C
       and 3.3 V storage, above the thin-oxide core's 1.32 V.
     - serious
     - A slew boost in the LDO compares a copy of the OTA's feedback-branch
       current with part of its tail and, once the rail is about 60 mV high,
       lifts the pass gate with eight times the tail current. It carries no
       current in regulation. The startup bench ramps at 35 mV/us.
     - startup bench, project rows startup_rail_peak (every corner) and
       startup_rail_peak_cold_full (ss_cold at 3.3 V storage)
   * - R13
     - With VREF arriving after the storage node, the reset released at
       1.8 V, and a low VREF drove the limiter's shunt fully on, which pins
       VRECT near one thick-oxide threshold.
     - serious
     - A thick-oxide NMOS with its gate on VREF sits in series with the
       reset comparator's second stage, so the release needs VREF above about
       0.45 V. In the rectifier a skewed inverter on VREF holds the shunt's
       gate low until VREF passes about 0.3 V. While VREF is absent VRECT is
       then held only by the pump, so VREF must arrive before the storage
       node nears its 3.3 V limit.
     - por_vref bench with VREF arriving at 1.2, 1.5 and 1.8 V, project rows
       reset_rise_late_vref and reset_hold_late_vref
   * - R14
     - The reservoir (13,225 um2) and the LDO's Miller capacitor (6,561 um2)
       were single MIM devices over the kit's 5,625 um2 limit, and the
       coupling capacitors had their top plate on RFIN.
     - serious
     - The reservoir is three 66.5 um units and the Miller capacitor two
       units in the schematic, and the coupling capacitors are written with
       the top plate on the diode node.
     - DRC and LVS of the drawn rectifier (``signoff run
       signoff/labhar_rect.toml``); loop bench for the split Miller capacitor

Review of the second landing
----------------------------

The second landing (rectifier drawn and extracted in every bench, the model,
the trim register and the datasheet) was reviewed by reading the netlists,
benches and model, and by runs of extra decks at the three corners. The rows
below are the ones answered here. The figures are in the README's results
table, from the run named there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R16
     - The model's pump was a straight line through two storage points at
       each VRECT level, used past the pump's ceiling. At ff_hot VRECT sits
       near 0.74 V and the 0.7 V level was extrapolated to 2.0 V, so the
       model gave 41% more net charging current than the transistors.
     - serious
     - The pump is characterised at five VRECT levels and six storage
       points each, up to 2.8 VRECT, with the ring held running, and the
       model interpolates in both (Chain model, Equations). The enable
       divider's own draw is a separate figure. A burst characterisation
       was not needed, because every corner then met 20%.
     - model bench, row model_agree at every corner; ``make model-levels``
       at 1.8 and 2.4 V (tt); attempt 4 in Model agreement at ff_hot
   * - R17
     - The store bench and the model's transistor reference averaged from
       the first to the last clock edge in a window, which gains or loses up
       to two clock cycles of ring-on time where the ring runs in bursts.
     - serious
     - Both average from one rising edge of the enable to a later one, or
       over the whole window where the enable never falls, and print the
       bursts and the ring's duty. The store bench also starts from a settled
       rail and voids a run whose rail is more than 1% from 1.2 V (failure
       note Store testbench at ss_cold with the rail out of regulation).
     - store bench (store_past_reset) and model bench (model_agree) at
       every corner; the store bench held at 1.8 and 2.4 V regulates at
       every corner but ss_cold at 2.4 V, where its operating point fails
       (README, Results)
   * - R18
     - The osc, pump and charge benches fed the ring and pump from a stiff
       source, so pump_iout read 146 uA at tt and the charge rows could not
       fail for lack of rectified power.
     - serious
     - osc runs the whole core from 0 V on the RF source, the L-match and
       the extracted rectifier, and judges osc_startup there. pump_load
       takes pump_iout into 1.8 V on the same front end. charge_from_zero
       (node above VRECT at the end) and charge_reset_hold (NRST held low)
       replace the charge bench's rows, and the model carries the 10 nF
       charge-up (model_release).
     - osc and pump_load benches at every corner (Front end testbenches)
   * - R19
     - The whole CI took 59 minutes and 327 CPU-minutes on 8 cores, past
       the 120-minute cut-off on a machine with 2 cores.
     - serious
     - Each bench's time was measured, a looser reltol kept only where a
       comparison at the three corners left the figures unmoved (rect,
       frontend, idle), settling shortened where the waveform showed it
       settled (store, model reference), the model's block runs run side
       by side, the pump bench split so that the clamp-level run no longer
       repeats the RF run, and both configurations run side by side.
     - the CI run's wall and CPU time in the README (Simulation time):
       46.5 minutes and 319.5 CPU-minutes on a clean clone of revision
       3831855; after the redraw of R25, 27.6 minutes and 186.5
       CPU-minutes on 8 cores (revision 6864493), so the CPU aim is still
       missed by 3.6%; after the 30 ps step cap and the shorter front-end
       runs of the protections revision, 22.9 minutes and 164.0
       CPU-minutes on 8 cores (revision feb29b6), with the 2-core
       emulation not run on that revision
   * - R21
     - charge_reset_hold held NRST under 0.3 V in the osc run, but NRST
       comes from an inverter on a rail that reaches only about 0.1 V
       there, so a comparator stuck in release passed it.
     - serious
     - The row is replaced by charge_hold_follow, which holds the
       comparator's own hold node within 0.1 V of the storage node over
       the last 0.25 us of the same run. The osc bench also voids a run
       that does not start from an empty core.
     - osc bench at every corner. On a copy whose second stage is forced
       to release (XMN2's gate on VSTORE, not a CI fault), the osc bench
       at tt gives the figure recorded in the README (This revision).
   * - R22
     - No transistor run released the reset while the chain itself
       charged the node.
     - serious
     - ``benches/release.sp`` runs the whole core on the RF source, the
       L-match and the extracted rectifier from 1.97 V on 220 pF, with the
       MCU load stepping from 2 to 10 uA at release. It runs 3 us, too
       long for CI, so it is the make target ``make release`` with rows on
       the release level, NRST before it and the node's rise after it.
     - ``make release`` at the three corners, figures in the README
       (The reset on the first power-up and at release), run on revision
       6864493 (6 fingers, trim divider): release at 2.053 / 2.075 /
       2.034 V, all three rows met; rerun on revision feb29b6 with the
       protections, tt and ff_hot met (2.054 and 2.036 V) and the ss_cold
       start landed unpowered, so that corner is open in
       ``signoff/pending``
   * - R25
     - The whole CI emulated on 2 cores took 127 minutes, past the
       120-minute cut-off, and every whole-core run simulated 279 MOS, 96
       of them the rectifier's diode fingers and 68 the LDO's trim tree.
     - serious
     - The rectifier's diodes are drawn in 6 fingers of 10 um (4 of 15 um
       moved model_agree at tt to 20.15%, 3 of 20 um failed LU.a), and the
       LDO's trim shorts binary groups of its divider's top leg with 4 PMOS
       switches, with node sets on the chain's start so that its operating
       point holds at ff_hot. Whole-core runs now simulate 167 MOS. The
       model bench's reference, held-rectifier runs and charge limit were
       shortened where the waveforms showed the figures settled.
     - records Rectifier diodes in fewer fingers and LDO trim with fewer
       devices; labhar_rect SIGNOFF PASS with 6 fingers; each bench's
       figures and CPU before and after in the README (This revision);
       ``.ci/run`` on a clean clone of revision 6864493: 27.6 minutes on
       8 cores and 96.1 minutes emulated on 2 cores, both SIGNOFF PASS

Protections under real conditions
---------------------------------

The review of the third landing found two protections that fail under real
conditions and listed smaller items. The rows below give the answer to each
and the run that covers it. Figures are from the runs named in the README
(This revision: protections under real conditions).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15
     - With VREF ramped from 0 to 0.6 V instead of stepped, the reset
       released at 1.55 to 1.65 V (node held at 1.5 V, 100 us ramp) and
       at 1.80 to 1.82 V with NRST up to 0.57 V before it (1.8 V, 10 us),
       because the late-VREF gate opened near 0.45 V while the released
       tap lies above 0.6 V.
     - serious
     - The gate on VREF became a VREF-valid detector (XMQ against a copy
       of the bias current, with a source resistor whose PTAT drop narrows
       its spread to 0.38 to 0.56 V over the corners). While VREF is below
       it, the detector empties a 2.4 pF MIM capacitor, and a quarter copy
       of the bias current charges it once VREF has passed. The capacitor
       drives XMEN in the release path, so hold and the hysteresis switch
       wait 37 us (ff_hot) to 153 us (ss_cold) after VREF is valid, and a
       VREF that falls back starts the delay again. Four MOS added.
     - por_vref rows reset_rise_late_vref and reset_hold_late_vref with
       VREF stepped and ramped over 10 and 100 us, node held at 1.2, 1.5
       and 1.8 V, every corner; reset_rise_late_vref_mc (30 samples at tt and
       ff_hot, 100 us ramp, 1.8 V); the slowest accepted rise in the
       datasheet (VREF); failure note Reset released by a ramped reference
   * - M1
     - The limiter is a feedback amplifier and no bench showed its
       stability.
     - minor
     - ``benches/limiter_loop.sp`` feeds the extracted rectifier from its
       loaded Thevenin source with RF quiet and opens the loop by the
       return ratio at the amplifier. With the pump taking all but 5 uA of
       the shunt, the first run gave 37.4 degrees at tt and 38.5 at
       ss_cold, because the shunt's gain is too low there for the 0.38 pF
       Miller capacitor to split the poles. The Miller capacitor is now
       24 um square (0.86 pF), drawn in the same place.
     - project rows limiter_pm_heavy and limiter_pm_light at every corner
       (extracted); record Limiter loop margin; failure note Limiter loop
       margin at light shunt current
   * - M2
     - The trim register's inputs had no defined level while the MCU is
       held in reset.
     - minor
     - TRIM_WE and TRIM_D are gated with NRST in the RTL, so the data side
       of every flop sees 0 in reset. CLK is not gated, because the
       asynchronous reset holds the flops and a gated clock would put an
       edge on the release.
     - logic bench (logic_bench): inputs driven to z and x in reset on the
       RTL and the routed netlist; flow rows and trim_lvs
   * - M3
     - R5 gave the enable ratio as 0.353, the merged-wells patch named the
       pump stage, and ``scripts/lmatch.py`` read the kit from a fixed
       path.
     - minor
     - R5 gives 0.370 with the measured stop and start ratios. The patch
       names the rectifier stage. ``scripts/lmatch.py``,
       ``scripts/rect_thevenin.py`` and ``scripts/limiter_sweep.py`` read
       the kit from ``$PDK_ROOT`` and stop if it is missing.
     - reading; the merged-wells fault runs in the rectifier's
       configuration
   * - M4
     - The datasheet said that the pump never takes the node above 3.3 V,
       which holds only with VREF present.
     - minor
     - The datasheet's storage capacitor paragraph now gives the ring's
       enable as what stops the node, with VRECT clamped by the shunt or,
       without VREF, by the stack of R27. Before the stack, nothing clamped
       VRECT with VREF low (3.8 to 4.0 V unloaded, diode stress up to
       1.55 V) and the datasheet asked for VREF before RF power.
     - R27 and R34
   * - R20
     - The LDO's slew boost switched at 0.70 of the tail current, set by
       small unmatched devices. With 30 mismatch samples the rail dipped up
       to 180 mV after a 30 to 10 uA release at tt (3 of 30 over 150 mV),
       and peaked at up to 1.40 V during the cold 3.3 V storage ramp.
     - serious
     - The boost now scales with the storage edge and has no threshold. A
       2.45 pF MIM capacitor charges through a PMOS diode only while VSTORE
       rises, and three units of that diode lift the pass gate at three
       quarters of what the Miller capacitor needs. A second capacitor into
       an NMOS diode adds up to four tail units to the OTA during the ramp.
       On a steady node or a load step neither diode conducts. The LDO has
       16 MOS instead of 18. The whole-core testbenches tie the two sense
       nodes to their rest levels with 1 Gohm, because the operating point
       otherwise ends on the unpowered state at ss_cold (failure note
       Whole-core operating point with the edge-scaled boost).
     - project rows release_dip_mc (30 samples at tt) and
       startup_rail_peak_cold_full_mc (30 samples at ss_cold, 3.3 V), with
       droop, release_dip, the start-up rows, pm_light and pm_heavy; failure
       note Slew boost threshold under mismatch
   * - R27
     - The limiter's shunt needs VREF and was held off while VREF was low,
       so nothing clamped VRECT before VREF arrived. VREF is made from the
       harvest in a battery-less domain, so that is the ordinary first
       power-up. The rectifier alone at -3 dBm with no load reached 3.8 to
       4.0 V and its diodes 1.46 to 1.55 V against their 1.32 V rating
       (extracted, VREF ramped over 10 us).
     - serious
     - The specification's stack of two diode-connected sg13_lv_nmos
       (W 28 um, L 10 um) over an NMOS switch stands beside the shunt. A
       comparator of VREF against 0.43 of VRECT plus a 40 mV offset keeps
       the stack on and the shunt's gate held while VREF is not valid. Once
       it is, the shunt is released at once and the stack about 3 us later
       (failure note Limiter hand-over as VREF comes in, record Limiter
       stack clamp). Without VREF the extracted rectifier settles at 1.09 to
       1.22 V with its diodes at most 0.91 V, and with VREF valid the stack
       draws at most 35 nA at VRECT 1.1 V (ff_hot, 30 samples). The cell
       is redrawn and labhar_rect stays SIGNOFF PASS.
     - project rows limiter_novref_vrect, limiter_novref_stress,
       limiter_ramp_vrect, limiter_ramp_stress, limiter_stack_clamp(_mc)
       and limiter_stack_idle(_mc), with the planted fault
       stack_switch_wrong_phase; ``make limiter-vref``, ``make
       limiter-novref`` (outside CI, figures in the README)
   * - R30
     - The datasheet gave the normal release for a late VREF, but its rows
       hold the node. A node charging on at ss_cold was released at
       2.167 V.
     - minor
     - Datasheet narrowed. The delay stays, because a late release is safe.
     - datasheet (VREF)
