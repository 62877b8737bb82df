Crossings
=========

The signoff corners pair slow transistors with the cold end and the lowest
storage voltage, and fast transistors with the hot end and the highest storage
voltage. The specification's ranges allow other pairings, so we run each
block's shortest testbench once more at four crossings:

=====================  =======  ======  =======  =========
Corner                 Process  Temp    Storage  Passives
=====================  =======  ======  =======  =========
ss_cold_lowres         ss       -20 C   1.6 V    low R, low C (bcs)
ff_hot_highres         ff       85 C    3.3 V    high R, high C (wcs)
ff_hot_lowstore        ff       85 C    1.6 V    low R, low C (bcs)
ss_cold_fullstore      ss       -20 C   3.3 V    high R, high C (wcs)
=====================  =======  ======  =======  =========

The oscillator and pump testbenches take vrect 0.8 V at the slow crossings and
1.1 V at the fast ones. The configuration is ``crossings/labhar_crossings.toml``.
It includes ``signoff/labhar.toml`` and adds these corners, and it lies outside
``signoff/`` so that CI does not run it. The command is::

    make crossings

which runs ``signoff sim crossings/labhar_crossings.toml frontend osc pump
startup loop droop por --corner ss_cold_lowres,ff_hot_highres,ff_hot_lowstore,ss_cold_fullstore``
on 8 cores. The rectifier is simulated from its extracted layout and the other
blocks from their schematics. The run below used ``-j 3 --samples 0``, which
leaves out the reset comparator's mismatch rows.

Figures
-------

All figures are from ``make crossings`` on this revision, except the loop
figures, which are from the rerun after the loop testbench's fix described
below (``signoff sim crossings/labhar_crossings.toml loop`` at the four
crossings), and the frontend figure at ss_cold_lowres, from the rerun after
the frontend testbench's fix.

=====================================  ========  ==============  ==============  ===============  =================
Row (figure)                           Limit     ss_cold_lowres  ff_hot_highres  ff_hot_lowstore  ss_cold_fullstore
=====================================  ========  ==============  ==============  ===============  =================
clamp (frontend vrect_v)               <= 1.1 V  1.061 V         1.045 V         1.047 V          1.060 V
diode_stress (frontend vdiode_max_v)   <= 1.32   0.973 V         0.834 V         0.853 V          0.922 V
osc_startup (osc cycles)               >= 5      32              53              90               20
pump_iout (pump iout_ua)               >= 13.5   23.1 uA         240 uA          290 uA           20.5 uA
storage_max (pump vstore_max_v, 1.1)   <= 3.3 V  3.270 V         3.262 V         3.237 V          3.289 V
ldo_startup (startup rail_err_pct)     <= 3 %    0.009 %         0.026 %         0.002 %          0.025 %
startup_rail_peak (rail_peak_v)        <= 1.32   1.200 V         1.280 V         1.264 V          1.296 V
startup_rail_peak_cold_full (3.3 V)    <= 1.32   1.258 V         1.280 V         1.264 V          1.296 V
droop (droop_mv)                       <= 150    61.2 mV         74.0 mV         67.2 mV          65.9 mV
pm_light (loop pm_light_deg)           >= 45     63.4 deg        66.9 deg        55.5 deg         74.0 deg
pm_heavy (loop pm_heavy_deg)           >= 45     84.7 deg        86.5 deg        82.6 deg         87.5 deg
ota_pair_vds (loop vds_pair_v)         >= 0.1 V  0.244 V         0.220 V         0.248 V          0.162 V
reset_rise (por v_rise)                1.92-2.08 2.012 V         2.011 V         2.004 V          2.019 V
reset_fall (por v_fall)                1.62-1.78 1.691 V         1.688 V         1.692 V          1.685 V
reset_hold (por nrst_early_v)          <= 0.3 V  0.3 mV          0.2 mV          0.1 mV           0.3 mV
=====================================  ========  ==============  ==============  ===============  =================

The osc and pump_iout rows above come from the earlier osc and pump
testbenches, which fed the ring and pump from vrect through 100 ohm. Both
testbenches now run on the real front end (Front end testbenches), and the
crossings have not been run again with them. ``make crossings`` now runs the
osc testbench (the whole core from 0 V), the pump testbench (open output only)
and pump_load (pump_iout).

Every block works at every crossing and every row is met. The pump's worst
current is at ss_cold_fullstore (20.5 uA, against 20.5 uA at ss_cold), where
the slow ring runs at 10 MHz. The rail's start-up peak is highest there too,
with the storage node ramping to 3.3 V in the cold.

Testbench fixes found here
--------------------------

In the first run the loop testbench at ss_cold_lowres found an operating
point that was not the regulated one at 30 uA and failed, and the frontend
testbench's operating point failed at ss_cold_lowres. Both are testbench
faults, described in their failure notes. The loop testbench now runs
ngspice's transient operating point for 400 us, and reran at the four
crossings and at tt, ss_cold and ff_hot with unchanged figures at the corners
that converged before. The frontend testbench now goes straight to a 2 us
transient operating point, which finds the same no-RF state. It reran at
ss_cold_lowres and at tt (``signoff sim crossings/labhar_crossings.toml
frontend --corner ss_cold_lowres,tt --samples 0``), where tt gave a clamp of
1.054 V and a diode stress of 0.876 V.
