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

A 500 us transient operating point with no RF at every corner, as the store
testbench uses, was tried next (CI run of revision aa9a87f). It held the
rail at 1.1999, 1.1995 and 1.2004 V and released the reset, but at ss_cold
the pump's inner nodes then settled into the averaging window: the net
current into the node swung from -22 to +7.4 uA between 0.8 and 1.4 us, the
window's average was 1.59 uA against 7.57 uA before, and model_agree read
375.9%. The store testbench does not show this because it settles for
1.5 us before its window.

The reference now keeps the DC search with the delay capacitor started full
(an initial condition at v_store), which lands at tt and ss_cold, and
``optran 1 1 1 0.1u 500u 0`` makes the fallback where the search fails
(ff_hot) a 500 us transient with no RF, long enough for the rail and the
delay to settle.
