LABHAR model reference: whole core at -3 dBm, VSTORE held, reset released
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/ip/labhar_core.spice
.include $ROOT/benches/lmatch.inc

.param v_store=2.0
.param vrf_pk={sqrt(8*50*1e-3*10**(-3/10))}

Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch
Vref vref_src 0 0.6
Rref vref_src VREF 10k
Crail VRAIL 0 300p
Bload VRAIL 0 I=10u*tanh(v(VRAIL)/0.05)
Vhold hold 0 {v_store}
Rhold VSTORE hold 1
Cstore VSTORE 0 10n
XCORE RFIN VREF VSTORE VRAIL NRST 0 0 0 VRAIL 0 labhar_core

* At 2.0 V the reset sits on its rising trip point, so the released state is
* set here rather than left to the operating point. The rail and the LDO get
* node sets only, because a rail forced by .ic feeds the load from its 300 pF
* for tens of microseconds.
* The reset's delay capacitor starts full, as after a long valid VREF.
.ic v(xcore.xpor.hold)=0 v(xcore.xpor.vref_ok)={v_store}
.nodeset v(VRAIL)=1.2 v(xcore.VRECT)=0 v(xcore.NBIAS)=0.65 v(xcore.PBIAS)=1.2 v(xcore.VCASC)=1.35
+ v(xcore.xldo.gate)=1.47 v(xcore.xldo.fb)=0.6 v(xcore.xldo.tail)=0.42 v(xcore.xldo.mirror)=1.345
+ v(xcore.xldo.drain_ref)=0.63 v(xcore.xldo.drain_fb)=0.63

* LDO sense nodes tied at rest, as in the chain testbench
* Without them the ss_cold search ends with the reset asserted and the rail
* at 1.13 V.
Rsense_p xcore.xldo.sense_p VSTORE 1G
Rsense_n xcore.xldo.sense_n 0 1G

* The bench averages over whole bursts of the enable from 0.75 to 1.5 us.
.control
set num_threads=1

* Where the search for a DC point fails (ff_hot), ngspice falls back to a
* 500 us transient with no RF, long enough for the rail and the reset's delay
* to settle. Its default 10 us fallback ended off regulation there. A
* transient start at every corner is not used, because at ss_cold it leaves
* the pump's inner nodes to settle into the averaging window.
optran 1 1 1 0.1u 500u 0

save v(xcore.VRECT) v(xcore.xosc.en) v(xcore.CLK) v(VRAIL) v(NRST) i(Vhold)
tran 50p 1.5u 0 50p
wrdata reference.dat v(xcore.VRECT) v(xcore.xosc.en) v(xcore.CLK) v(VRAIL) v(NRST) i(Vhold)
echo "reference_done = 1"
.endc
.end
