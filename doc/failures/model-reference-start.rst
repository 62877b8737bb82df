Model reference start with the reset's delay and the edge-scaled boost
======================================================================

The model bench's transistor reference holds the storage node at 2.0 V with
the reset released and starts from a DC operating point. Once the reset had
its VREF-valid delay capacitor and the LDO its edge-scaled boost, that
search stopped being reliable. At ss_cold it landed with the delay capacitor
empty, so the reset was asserted for the whole run, and the reference's
checks do not look for that (NRST sits at 0 V, outside the band that voids
a run). Starting the capacitor full with an initial condition fixed ss_cold
but moved ff_hot to ngspice's transient fallback, which ended with the rail
at 1.2086 V and falling. The CI run of revision f38357f voided model_agree
there, because the rail drifted by 6.5 mV over the averaging window.

The reference now starts from a 500 us transient operating point with no
RF, as the store testbench does. The delay capacitor fills and the LDO
settles inside it at every corner. In 0.2 us runs of the generated decks the
rail then sat at 1.1999, 1.1995 and 1.2004 V (tt, ss_cold, ff_hot) and moved
by under 3 uV, with NRST released.
