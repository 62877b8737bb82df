LABHAR model: bias, LDO and reset comparator on a slow storage ramp, 10 uA on the rail
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* 200 us/V, slower than the OTA can slew the pass gate
* The rail ripples by tens of millivolts while the storage node ramps, so the
* rail and the LDO's own current are taken on a plateau below the trip point.
Vramp VSTORE 0 PWL(0 0 380u 1.9 500u 1.9 600u 2.4 620u 2.4 1100u 0)
Vsense_bias VSTORE store_bias 0
Vsense_ldo VSTORE store_ldo 0
Vsense_por VSTORE store_por 0
Vref vref_src 0 0.6
Rref vref_src VREF 10k
Crail VRAIL 0 300p
Vsense_load VRAIL load 0
Bload load 0 I=10u*tanh(v(VRAIL)/0.05)
Cnrst NRST 0 10f

XBIAS store_bias NBIAS PBIAS VCASC 0 labhar_bias
XLDO store_ldo VREF VRAIL 0 0 0 VRAIL NBIAS VCASC 0 labhar_ldo
XPOR store_por VREF VRAIL NRST PBIAS 0 labhar_por

.control
set num_threads=1
save v(VSTORE) v(VRAIL) v(NRST) i(Vsense_bias) i(Vsense_ldo) i(Vsense_por) i(Vsense_load)
tran 0.2u 1100u 0 0.2u
wrdata supply.dat v(VSTORE) v(VRAIL) v(NRST) i(Vsense_bias) i(Vsense_ldo) i(Vsense_por) i(Vsense_load)
echo "supply_done = 1"
.endc
.end
