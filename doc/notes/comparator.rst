Comparator
==========

Design
------

The comparator is continuous time, with two gain stages on avdd and a current-mode down shift into
the dvdd domain. trip is high while inp is below inn.

The preamp is a PMOS pair (xpa, xpb) on a 6 uA tail with strong-inversion NMOS diode loads. Its gain
is about 3 and its output nodes never leave the diode law, so it recovers quickly from a large
overdrive. The pair wells are tied to the tail, which keeps the tail in saturation with a 1.8 V common
mode at avdd 3.0 V.

The gain stage is a second PMOS pair (xga, xgb) on a 7 uA tail. Its loads are diodes with a cross
pair at 0.7 of their width, which raises the gain about three times without making the stage bistable.

Copies of both gain stage diodes (xsa, xsb) carry the decision into the dvdd domain. xsa feeds the lv
PMOS mirror xmd and xmo, and xsb pulls against xmo on the node fold, so fold balances where the gain
stage does. The lv PMOS xrp, four times the size of xmd, works against a further copy xrn and switches
sense as soon as fold leaves the rail. Two lv inverters restore full swing on trip. While trip is high,
xhs adds the copy xhn to the pull-down on fold, which sets a hysteresis of 2 to 3 mV and speeds the
edge.

The hv NMOS copies have their drains in the dvdd domain and their gates below 1 V, and every lv device
sees dvdd at most. Only the output stage draws dvdd current, 2 to 4 uA while trip is low and about
6 nA while it is high (tt).

Ports
-----

=========  =========  ==================================================================
Port       Direction  Function
=========  =========  ==================================================================
avdd       supply     3.0 to 3.6 V
avss       supply     analog ground
dvdd       supply     1.08 to 1.32 V
dvss       supply     logic ground
inp        input      out_fast of the integrator
inn        input      vth of the replica, 1.0 to 1.8 V at avdd 3.0 V, up to 2.0 V at 3.6 V
ib         input      5 uA sourced by the bias block, taken by the diode xbd
trip       output     dvss to dvdd, high while inp is below inn
=========  =========  ==================================================================

Results
-------

``benches/comparator.sp`` drives inn from 1.1 V through 20 kohm and inp through 1 kohm, takes ib from the
bias block and loads trip with sg13g2_buf_1. inp first falls at 2 mV/ns (delay_ns), then rises at
0.02 mV/ns until trip releases, and then falls at 0.02 mV/ns (delay_slow_ns). A delay runs from the
crossing of inp and inn to trip at half of dvdd. hysteresis_mv is the difference of inp - inn between
the release and the slow trip, so it includes the lag of both slow edges. supply_ua is the avdd current
of the comparator while trip is low.

The rows at tt, ss_cold and ff_hot come from ``signoff sim``. The other rows are hand runs of the same
deck. All are schematic runs with junction areas and estimated wire loads.

=====================  ========  =============  =============  =========  =======
Corner                 delay_ns  delay_slow_ns  hysteresis_mv  supply_ua  dvdd_ua
=====================  ========  =============  =============  =========  =======
tt                     7.36      6.64           2.41           16.7       3.0
ss_cold                8.51      10.40          2.03           13.1       2.1
ss_hot                 8.43      7.69           2.67           16.2       2.7
ff_hot                 6.33      1.94           3.00           22.0       4.2
ff_hot, avdd 3.0 V     6.49      2.64           2.97           21.1       4.0
ss_cold, avdd 3.6 V    8.24      9.59           2.03           13.8       2.2
tt at -20 C            7.30      7.08           2.12           15.3       2.7
tt at 85 C             7.34      4.86           2.80           18.7       3.4
=====================  ========  =============  =============  =========  =======

With inn at 1.0 and 1.8 V at ss_cold, and at 1.8 V at ss_hot, the delays move by less than 0.3 ns
from the 1.1 V rows. With inn at 2.0 V the delays are 6.36 and 2.83 ns at ff_hot and 8.21 and 9.61 ns at ss_cold
with avdd 3.6 V. trip makes exactly three transitions in the run at tt, ss_cold and ff_hot.

Crossings
~~~~~~~~~

``make crossings`` runs ``benches/comparator.sp`` once at each crossing of the specification's ranges that the
sign-off corners leave out. These are schematic runs, with the kit's corner files for each crossing. A
crossing is given as MOS, rppd and MIM corner, temperature, AVDD and DVDD.

===================================  ========  =============  =============  =========  =======
Crossing                             delay_ns  delay_slow_ns  hysteresis_mv  supply_ua  dvdd_ua
===================================  ========  =============  =============  =========  =======
ff, typ, typ, 85 C, 3.0 V, 1.08 V    7.15      4.73           2.82           18.1       3.3
ss, typ, typ, -20 C, 3.6 V, 1.08 V   7.60      7.52           2.02           15.9       2.5
ss, bcs, wcs, 27 C, 3.3 V, 1.2 V     7.03      4.89           2.35           19.7       3.3
ff, wcs, bcs, 27 C, 3.3 V, 1.2 V     7.61      8.63           2.50           14.4       2.8
tt, bcs, wcs, 27 C, 3.3 V, 1.2 V     6.75      4.57           2.43           19.4       3.4
tt, wcs, bcs, 27 C, 3.3 V, 1.2 V     7.96      8.55           2.42           14.5       2.6
===================================  ========  =============  =============  =========  =======

The comparator has no row of its own. Its bias current follows the rppd corner, so the slow delay is longest
with rppd wcs (8.6 ns) and the supply current lowest there.

Design notes
------------

Collapse of a hysteretic preamp
  The first version put cross-coupled loads with a width ratio above one in the input stage. The low
  node fell to about 0.1 V and had to climb back past the NMOS threshold before the feedback acted,
  which took over 20 ns at 2 mV/ns and over 200 ns at 0.02 mV/ns. The preamp now has plain diode loads, and
  the cross pair in the gain stage stays below regeneration.

Threshold set by the down shifter
  A cross-coupled lv latch pulled down by the gain stage copies decided where the hv copies overcame
  the lv PMOS. Its threshold moved by 1 to 3 mV between corners, and it glitched at ff_hot. Both branch
  currents of the down shift are now copies of the gain stage, with an lv mirror between them.

Hysteresis kick into the preamp
  A hysteresis current switched by trip out of the preamp node on the inn side coupled the trip edge
  through the switch, moved the node the wrong way by several millivolts, and turned trip back off. The hysteresis
  now acts on fold in the dvdd domain as a switched extra copy of the gain stage current.

Slow ramp lag with wire loads
  With 3 fF of wire load on each internal node, delay_slow_ns reached 24 ns at ss_cold, because fold had
  to slew from the rail down to the mirror level before sense switched. xrp was made four times xmd,
  so sense now switches as fold leaves the rail.

Open items
----------

The input offset under mismatch was not simulated. Its random part is expected to be of the order of
millivolts for the 8 um by 0.5 um pair, which moves the trip point but not the packet. No noise run,
layout or extraction has been made of this block.
