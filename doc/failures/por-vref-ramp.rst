Reset released by a ramped reference
====================================

The late-VREF gate of the reset comparator was a thick-oxide NMOS (XMQ) with its gate on VREF, in series with the hold pull-down. It let the release through once VREF passed about 0.45 V at tt. The released tap (0.353 of the storage node) lies above the final 0.6 V for any storage level above 1.7 V, so a reference that ramps in released the reset on the way up and kept it released. The late-VREF testbench steps VREF in 100 ns and never sat in that window. With VREF ramped from 0 to 0.6 V instead, the release came at 1.649 V (tt) and 1.549 V (ff_hot) over 100 us with the node held at 1.5 V, and at 1.821 V (tt) and 1.800 V (ff_hot) over 10 us at 1.8 V, with NRST up to 0.57 V before it.

XMQ is now a VREF-valid detector against a copy of the bias current, with a source resistor of half the bias resistor. Its output discharges a 2.4 pF MIM capacitor while VREF is low, and a quarter copy of the bias current charges the capacitor once VREF has passed the detector. The capacitor drives a new NMOS (XMEN) in the release path in place of the old gate, so hold cannot fall and the hysteresis switch cannot open before the delay has run. A VREF that falls back below the detector empties the capacitor and the delay starts again. In the scratch testbench a 5 us dip of VREF to 0.2 V emptied it within 1.5 us, and the release then came a whole delay later (80 us at tt, 37 us at ff_hot). The change adds four MOS devices (XMEN, XMDP, XMDIS, XMCH), one rhigh resistor and one MIM capacitor.

The detector threshold follows the thick-oxide threshold, so it spreads over the corners. The source resistor carries a PTAT drop that rises with temperature while the VGS of XMQ falls, which narrows the spread from 0.30 to 0.51 V to 0.38 to 0.56 V. The figures below are from the late-VREF testbench with slow ramps, read from the waveform where the detector output falls through 0.9 V, and from a scratch testbench with the storage node at 2.2 V and VREF stepped in, which times the release after the step.

=========  ===================  ==================  ================================
Corner     Detector threshold   Delay               Release path open in the por run
=========  ===================  ==================  ================================
tt         0.47 to 0.49 V       80 us               1.27 V
ss_cold    0.56 to 0.58 V       153 us              1.65 V
ff_hot     0.38 to 0.40 V       37 us               1.05 V
=========  ===================  ==================  ================================

The delay follows the bias current (51 nA at ss_cold, 188 nA at ff_hot), so it is shortest at ff_hot, where the detector threshold is lowest. The slowest VREF rise that the release accepts is therefore set at ff_hot. A linear rise from 0 to 0.6 V over 160 us still releases at 2.005 V at every corner with the node held at 1.2, 1.5 and 1.8 V, and over 180 us the release comes at 1.800 V at ff_hot with the node at 1.8 V. With 30 mismatch samples at ff_hot and the node at 1.8 V, every sample holds over 120 us, and over 160 us some samples release at 1.800 V. The delay cannot grow much at ss_cold, because the release path must open well before the 1.92 V end of the rising window on the slow storage ramp.

The detector draws the 90 nA of its bias copy while VREF is present, and the idle power at tt rose from 7.54 to 7.77 uW.
