LABHAR charge from RF: rectifier, osc, pump, bias, LDO and reset from 0 V on a 100 pF storage node, typical corner
* Not a signoff bench, so it carries its own models. Extract the drawn
* rectifier first (signoff extract signoff/labhar_rect.toml labhar_rect), then
* run it from build/ with PDK_ROOT set and the kit's .spiceinit copied there:
* ngspice -b ../benches/charge_rf.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.options method=gear reltol=1e-4
.temp 27
.include ../build/extracted/labhar_rect.spice
.include ../ip/labhar_osc.spice
.include ../ip/labhar_pump.spice
.include ../ip/labhar_bias.spice
.include ../ip/labhar_ldo.spice
.include ../ip/labhar_por.spice
.include ../ip/labhar_core.spice
.include ../benches/lmatch.inc

* available power from 50 ohm, open-circuit peak sqrt(8 R P)
.param vrf_pk={sqrt(8*50*1e-3*10**(-3/10))}
Vrf src_open 0 SIN(0 {vrf_pk} 915e6)
Rsrc src_open src 50
XMATCH src RFIN lmatch

Vref vref_src 0 0.6
Rref vref_src VREF 10k
Cstore VSTORE 0 100p

* MCU: 2 uA while held in reset, 10 uA once released, fading below 0.1 V
Crail VRAIL 0 300p
Bload VRAIL 0 I=tanh(v(VRAIL)/0.05)*(2u + 8u*0.5*(1 + tanh((v(NRST) - 0.6)/0.05)))

XCORE RFIN VREF VSTORE VRAIL NRST 0 0 0 VRAIL 0 labhar_core

.ic v(VSTORE)=0 v(VRAIL)=0 v(NRST)=0

.control
set num_threads=1
save v(VSTORE) v(VRAIL) v(NRST) v(xcore.VRECT)
tran 50p 12u 0 50p
meas tran vstore_3u find v(VSTORE) at=3u
meas tran vstore_6u find v(VSTORE) at=6u
meas tran vstore_9u find v(VSTORE) at=9u
meas tran vstore_12u find v(VSTORE) at=12u
meas tran vrect_6u avg v(xcore.VRECT) from=5.5u to=6u
meas tran vrect_12u avg v(xcore.VRECT) from=11.5u to=12u
meas tran nrst_end avg v(NRST) from=11.5u to=12u
wrdata charge_rf.dat v(VSTORE) v(xcore.VRECT) v(NRST)
.endc
.end
