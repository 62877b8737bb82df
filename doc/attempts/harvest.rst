Harvest at the reset threshold
==============================

The reset releases only once the storage node has passed its rising trip
point, so the chain must still charge VSTORE at about 2.1 V while the MCU
draws its 10 uA from the rail. The store testbench measures exactly that. It
runs the whole core at -3 dBm through the L-match, holds VSTORE at 2.1 V by a
source through 1 ohm, starts the reset comparator released and lets the rail
settle at its regulated level. After 2.5 us it averages the source's current
over whole pump clock cycles up to 3.5 us. The project row store_past_reset
asks for at least +5 uA at every corner.

Under load the pump pins VRECT near VSTORE/3 plus its own drop, far below the
clamp. Over 0.6 to 0.9 V the rectifier is close to a current source, as the
fit below shows, so what the pump delivers is decided by how much of that
current the ring and the clock drivers burn before it reaches the flying
capacitors.

Rectifier at the loaded operating point
---------------------------------------

``make rect-thevenin`` runs labhar_rect alone at -3 dBm through the L-match
with VRECT held by a source, averages the output current over 200 ns after
500 ns, and fits a Thevenin source over 0.6 to 0.9 V. The clamp level is where
the current crosses zero. The script writes ``benches/rect_thevenin.inc``,
which the charge testbench includes. It first ran on the schematic, and the
testbench now takes the extracted netlist (``build/extracted/labhar_rect.spice``).
Both fits are below, from ``make rect-thevenin`` on the schematic and then on
the extracted layout:

=======================  ======  ======  ======  ======  ======  ===========  =========
Corner                   0.6 V   0.7 V   0.8 V   0.9 V   Vth     Rth          Clamp
=======================  ======  ======  ======  ======  ======  ===========  =========
ss_cold, schematic       81.2    78.8    76.4    74.0    3.951   41.25 kohm   1.061 V
tt, schematic            96.2    93.5    90.8    88.2    4.218   37.63 kohm   1.041 V
ff_hot, schematic        114.4   111.1   107.9   104.3   4.034   30.01 kohm   1.035 V
ss_cold, extracted       80.3    77.9    75.4    72.9    3.846   40.38 kohm   1.060 V
tt, extracted            96.6    93.4    90.5    87.8    3.893   34.13 kohm   1.039 V
ff_hot, extracted        115.5   111.9   108.6   104.8   3.856   28.18 kohm   1.035 V
=======================  ======  ======  ======  ======  ======  ===========  =========

Currents are in uA. The rectifier gives the most at ff_hot, so the missing
current at ff_hot is lost behind VRECT, not in front of it.

Quick testbench
---------------

To iterate we fed the osc and pump from that Thevenin source with the 20 pF
reservoir beside it, held VSTORE at 2.1 V and averaged the pump's output over
whole clock cycles after 1.5 us (a scratch deck, about 25 s of CPU a run).
Against the store testbench on the same revision its output current exceeds
i_store_ua by 11.5 uA at ss_cold, 12.2 uA at tt and 13.3 uA at ff_hot, which is
the core's own draw and the MCU load. On the first cut it gave:

=======  ==========  =========  =========  =========
Corner   Pump out    Input      VRECT      Clock
=======  ==========  =========  =========  =========
ss_cold  19.0 uA     76.3 uA    0.805 V    10.4 MHz
tt       18.5 uA     92.1 uA    0.754 V    20.9 MHz
ff_hot   12.4 uA     109.8 uA   0.740 V    36.4 MHz
=======  ==========  =========  =========  =========

At ff_hot the pump delivers 12.4 uA from 110 uA, so about 73 uA of its input
never reaches the output. It goes into the ring, the clock drivers and the
bottom plates at 36 MHz, with VRECT sitting on the enable threshold
(0.741 V at 2.1 V) and only 120 mV of total headroom above VSTORE/3 across the
two stages.

Attempts
--------

Every figure below is i_store_ua from ``signoff sim signoff/labhar.toml store
--corner CORNER`` on the schematic, with VRECT averaged over the same window.

=====================  ====================  ======================  =====================
Revision               ss_cold               tt                      ff_hot
=====================  ====================  ======================  =====================
First cut              +7.53 uA, 0.806 V, 9  +6.22 uA, 0.753 V, 19   -0.86 uA, 0.740 V, 35
1. Ring bias halved    not run (pump fails)  +10.81 uA, 0.779 V, 11  +7.86 uA, 0.752 V, 22
2. Enable ratio 0.370  +7.53 uA, 0.806 V, 9  +9.34 uA, 0.792 V, 11   +6.61 uA, 0.777 V, 20
=====================  ====================  ======================  =====================

Each cell gives i_store_ua, VRECT and the clock cycles in the window.
The rail moved by under 0.01 mV over every window and NRST sat at 1.1995 V.
The first cut and attempt 1 ran before the store testbench had its node sets
on the LDO. Attempt 2 at ss_cold ran on that earlier testbench as well, and at
tt and ff_hot on the final one. The node sets change only where the operating
point lands, and the ss_cold operating point had already found the rail at
1.1998 V. A store run at tt took 463 s of CPU on one thread.

Attempt 1 doubled the ring's bias resistor XRB (220 um long, about 1 uA at
tt), which halves the clock at every corner. The quick testbench predicted
+9.4, +10.7 and +8.2 uA, and the store testbench confirmed tt and ff_hot. At
ss_cold the pump testbench then saw fewer than eight clock cycles between 1.2
and 2.6 us with its stiff 0.8 V supply, so the ring falls below about 5.7 MHz
there and pump_iout cannot hold its 13.5 uA. The frequency cannot come down
at every corner, so we reverted it.

Attempt 2 leaves the ring alone and raises the enable comparator's ratio from
0.353 to 0.370. A 32 um rhigh unit (XRU) above the hysteresis resistor moves
the supply tap from 1/2 to 3/6.29. The ring now stops at 0.777 V with VSTORE
at 2.1 V instead of 0.741 V, so under load VRECT is held higher, where each
clock cycle moves more charge for the same switching loss. Reverse pumping is
further away than before, because the ring stops further above VSTORE/3. With
the clamp near 1.05 V the ring stops for good once VSTORE passes about 2.84 V,
against 2.97 V before, which is inside the storage range of the
specification's operating point. The quick testbench predicted about +7.5,
+9.0 and +6.7 uA (19.0, 21.3 and 20.0 uA of pump output). The waveform at
ff_hot shows the ring running steadily at 24 MHz with VRECT at 0.777 V and one
missed cycle in 1.5 us.

Attempt 2 is the one kept. At ss_cold the enable ratio changes nothing,
because VRECT already sits at 0.806 V there, above the new threshold.

Start from 0 V
--------------

The charge testbench now takes the rectifier as its Thevenin equivalent at the
corner (``benches/rect_thevenin.inc``) with the 20 pF reservoir and a 100 ohm
shunt above the fitted clamp level in place of the limiter, and charges its
470 pF storage node from 0 V with bias, LDO and reset comparator on it. With
attempt 2 (signoff sim, charge, CORNER, schematic):

=======  ==================  ==============  ==========
Corner   Storage node peak   Reset release   Rail peak
=======  ==================  ==============  ==========
ss_cold  2.100 V             76.6 us         1.460 V
tt       2.100 V             68.9 us         1.531 V
=======  ==================  ==============  ==========

The ff_hot run did not finish within its 15 minutes, and the testbench now
has 30.

The reset now releases after tens of microseconds rather than 8.8 us at tt,
because the pump delivers what the loaded rectifier allows.

With the Thevenin fit taken again from the extracted rectifier (table above)
the charge testbench gave a reset release of 63.5 us at tt and 75.0 us at
ss_cold, with the storage node passing 2.08 V and a rail peak of 1.261 and
1.267 V (``signoff sim signoff/labhar.toml charge --corner tt,ss_cold``,
extracted rectifier as its Thevenin equivalent, other blocks schematic).

A deck ``benches/charge_rf.sp``, since removed, started the real front end
from 0 V on a 100 pF storage node at tt (RF source, L-match, extracted
rectifier, osc, pump, bias, LDO and reset comparator, 12 us). It was not a signoff testbench and carried
its own models, and it ran from ``build/`` with PDK_ROOT set and the kit's
``.spiceinit`` copied there, as ``ngspice -b ../benches/charge_rf.sp``, after
``signoff extract signoff/labhar_rect.toml labhar_rect``. Its run on that
revision took 40 minutes of CPU on one thread and gave:

=======  =======  =======  =======
Time     VSTORE   VRECT    NRST
=======  =======  =======  =======
3 us     0.659 V
6 us     0.849 V  0.630 V
9 us     0.985 V
12 us    1.113 V  0.647 V  0.4 uV
=======  =======  =======  =======

VRECT is the mean over the last 0.5 us before each time. The waveform
shows the storage node rising without a stall from 0 V, the ring running
from the first microsecond with VRECT between 0.58 and 0.65 V, and NRST held
low throughout. Over the last 3 us the node still rises by 43 mV/us, about
4.3 uA into 100 pF besides the bias, the LDO and the 2 uA reset load. The run
stops well short of release, which the model covers. The osc testbench now
makes a shorter start of the same kind at every corner on a 20 pF node, and
the deck was removed (Front end testbenches).

Figures of the other testbenches
--------------------------------

With attempt 2, each from ``signoff sim signoff/labhar.toml BENCH --corner
CORNER`` on the schematic:

================================  ==========  ==========  ===========
Figure                            ss_cold     tt          ff_hot
================================  ==========  ==========  ===========
chain store_rise_mv               1.639       1.855       no run
chain rail_err_pct                0.134       0.165       no run
chain ripple_mv                   1.31        1.442       no run
chain_m6 rail_err_pct             0.137       0.082       no run
chain_m6 store_rise_mv            -1.092      -0.623      no run
frontend vrect_v                  no run      1.055       1.047
frontend vdiode_max_v             no run      0.921       0.844
pump iout_ua                      20.49       146.2       290.4
pump vstore_max_v (vrect 1.1 V)   3.289       3.270       3.237
osc cycles                        20          53          90
================================  ==========  ==========  ===========

"No run" means that the operating point failed on this revision, with the
first-cut osc as well (see the failure note on the chain and frontend
operating points). The idle testbench was not run with attempt 2.
