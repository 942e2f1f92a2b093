Replica
=======

Design
------

The replica makes both the precharge level ``vpre`` and the comparator threshold ``vth`` from the input node
itself, so that the packet C_sw (in - vpre) does not follow the input node as it drifts with current. The
precharge path is a chain of three source followers:

.. list-table::
   :header-rows: 1

   * - Stage
     - Device
     - Current
     - Role
   * - ``xfollow_in``
     - NMOS 16u/4u, two fingers, body at avss
     - 10 uA
     - gate on ``in``, near its zero-temperature point, 1.07 V at tt
   * - ``xfollow_p``
     - PMOS 16u/2u, two fingers, own well
     - 10 uA less the drop current
     - shifts back up by 0.86 V, so that its threshold cancels most of the NMOS corner
   * - ``xdrop``, ``xmultiply``, ``xfollow_multiply``
     - rppd 405 um and 442 um, NMOS 8u/4u
     - 5 uA
     - the drop of ``xdrop`` is its ratio to ``xmultiply`` times the gate-source voltage of
       ``xfollow_multiply``, about 0.87 V at tt
   * - ``xfollow_out``
     - NMOS 40u/2u, four fingers, 12.5 kohm rppd load
     - about 20 uA
     - drives ``vpre`` at about 2 kohm, decoupled by 5 pF

``held``, the gate of the output follower, carries 5 pF, which sets the tracking bandwidth near 300 kHz and
filters the drop resistors' thermal noise. The drop current is not a mirrored bias current. It is the
multiplier follower's gate-source voltage over ``xmultiply``, so the bias block's current noise does not
reach the plate through a resistor. The output follower's load is a resistor, because ``vpre`` sits 0.25 to
0.4 V above avss and leaves no room for a sink that is quieter than it. The threshold follower carries 8 uA
from ``ib_gm`` and gives ``vth`` about 1.04 V below ``in``.

The followers have their bodies at avss, so the chain tracks the input node with a gain of only 0.34 to 0.38
(the model bench's input steps of the core at the four corners, and 0.34 from ``make fixed-precharge`` at tt).
The packet therefore moves 18.2 fC for 100 mV on the input node, against 27.5 fC with the input follower's gate
on vref, and an input drift of 2.3 mV from 10 nA to 1 uA moves it by about 0.08 %. The replica draws about
65 uA.

After a dump, closing precharge shares 500 fC onto ``vpre``. The 5 pF decoupling limits the step to about
0.1 V, and the follower restores ``vpre`` within the six clocks before the next precharge opens. The core
bench's packet at the sequencer's shortest spacing (17 clocks) lies within 0.07 % of the packet after a long
idle.

Tracking gain
-------------

The row ``tracking_gain`` asks for at least 0.85 from ``in`` to ``vpre`` at every corner. The replica bench
holds a second replica, with the removal array on ``vpre`` and the comparator on ``vth``, 1 kohm behind the
channel's input node plus an offset, with its bias currents copied from the bias block's output branches, and
takes the gain from two operating points 0.1 V apart. The chain above misses the row at every corner (replica
bench of the sign-off run of e024982, core and integrator extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - tracking_gain
     - 0.352
     - 0.339
     - 0.285
     - 0.345

At ss_hot and ff_hot every operating point of the bench falls back to ngspice's transient, which leaves vref
below its settled level, so those two figures are less sure than the others. The bench starts Newton near the
reference, and both of its operating points at ff_hot now start from the same input node.

The followers' body effect cannot be removed in the drawn core, because the kit's LVS in Magic has no
isolated p-well, so an NMOS follower must keep its body at avss. The designs below were measured against the
row on the schematic, in a harness with the core's loads and the input node 1 kohm behind vref. The last one
meets the gain but is not yet the block: its operating point is marginal, and its layout is not drawn.

.. list-table::
   :header-rows: 1

   * - Design
     - Tracking gain
     - What failed
   * - this chain: NMOS follower, PMOS follower, gate-source multiplier, NMOS output follower
     - 0.33 to 0.37
     - body effect of the NMOS stages and the output follower's resistor load
   * - loop: an amplifier forces ``copy`` = vpre + V_ls onto ``in`` through the output follower's gate,
       with two weak-inversion PMOS followers as the lift
     - 1.00
     - V_ls fell 7 % from -20 to 85 C, and the noise row read 534 e at ss_hot
   * - the same loop with a zero-temperature PMOS lift fed by a mirrored bias current
     - 1.00
     - noise row 730 e at ss_hot, the bias block's flicker noise through the lift current
   * - the same loop with the lift current a gate-source voltage over 500 um of rppd, an NMOS pair of
       1u/40u on an rppd tail of about 1.2 Mohm, and 10 pF on the amplifier output (crossover near 60 kHz)
     - 0.997 to 0.999
     - V_ls 1.72 to 1.82 V, noise row 381 to 432 e, settling 31 to 41 ns and 0.999 mW at tt, but the
       channel's operating point then fails source stepping at ss_cold and ss_hot for the correct junction
       areas of the pair, and the fallback leaves the slow loop unsettled (vpre at 0.03 V)

A faster loop recovers from the fallback, but a 2 pF compensation capacitor raised the noise row to 466 e at
ss_hot.

The loop's amplifier output ``drive`` has no dc path while the pair is starved, and Newton then misses the
operating point. A fifth design added a start-up path to the loop: two diode-connected PMOS of 0.3u/2u facing
each other between ``drive`` and ``quiet_level``, which sits about 0.08 V below it, so they pass almost no
current at the operating point. The channel benches also started Newton near the loop's working level. Its
schematic figures (``signoff sim signoff/rotiq.toml BENCH --corner C --schematic``) are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - tracking_gain
     - 0.9975
     - 0.9983
     - no value
     - no value
   * - noise (e rms)
     - 381.2
     - 356.2
     - 433.1
     - 418.2
   * - phase margin (deg)
     - 74.5
     - 74.9
     - 75.1
     - 74.3
   * - packet flatness (%)
     - 0.096
     - 0.110
     - 0.129
     - no value
   * - settling (ns)
     - 42.8
     - 50.1
     - not valid
     - not run

The power row reads 1.012 mW at tt. At ss_hot and ff_hot the replica bench's operating point still falls back
to the transient, at ss_hot the settle bench then starts with ``vpre`` at 0.20 V in place of about 0.32 V, and
at ff_hot the packet bench falls back twice and sees no event after the x-ray pulse. In a reduced deck the
fallback at ss_hot went away once the comparator's input was held by a source in place of ``out_fast``, so
the comparator's input stage is the next place to look. The cell was not drawn, trim_reach and the model
bench were not run, and the netlist stays off the product.

Level shift over the crossings
------------------------------

V_ls is in - vpre. The ``trim_reach`` bench runs the core with the bias at every crossing of MOS (tt, ss,
ff), rppd (wcs, bcs), MIM (wcs, bcs), -20 and 85 C, and AVDD 3.0 and 3.6 V, with the input node held at the
crossing's own vref. On the schematic V_ls lies between 1.65 and 2.00 V (+-9.5 %), against a plan of +-3 %.
The trim is sized for the measured spread instead (see the removal note).

Three designs were measured against the +-3 % before this one was kept:

.. list-table::
   :header-rows: 1

   * - Design
     - V_ls over the crossings
     - Replica noise term at ss_hot
   * - first cut: follower and rppd drop carrying a mirrored ``ib_flat`` current
     - +5.8 % and -6.5 % with the input node at 2.1 V (passives opposed)
     - 1283 e
   * - follower chain with an rppd drop carrying a mirrored ``ib_flat`` current
     - +-3.9 % with the input node at 2.07 V, +-9.7 % at each crossing's vref
     - 805 e, and 219 e with the drop current's gate behind a gigaohm filter
   * - the same chain with isolated followers, or with a difference of PMOS and NMOS gate-source
       voltages over a resistor as the drop current
     - +-8.6 % and +-9 %
     - not run
   * - this design (gate-source multiplier)
     - +-9.5 % (``trim_reach`` run)
     - 190 to 224 e

Every chain that starts with an NMOS gate on ``in`` and ends in an NMOS follower on ``vpre`` carries at least
one net threshold voltage, which moves about +-55 mV between ss and ff. The bias currents follow the rppd
sheet, so each strongly inverted follower moves another 20 to 30 mV between rppd corners, and vref itself moves
from 1.89 to 2.28 V between corners, of which a tracking gain of about 0.36 passes 64 % into V_ls. A level shift within
+-3 % needs a reference that follows neither the MOS nor the rppd corner, such as a bandgap, which is not a
block of this channel. The gigaohm-filtered version was dropped because its operating point fell into the
transient fallback at ss_hot and ff_hot.

Noise
-----

The noise bench's replica term is the plate noise against ``in`` with precharge closed, less the plate's own
kT/C. At ss_hot it is 242 e (noise bench of the sign-off run, core and integrator extracted). Most of
it is the integrator's input noise above the replica's tracking bandwidth, and the bias block's flicker noise
on vref, of which 40 % is not tracked.

Design failures
---------------

Replica noise on the plate
   The first cut's ``vpre`` came out of about 48 kohm, the resistor drop and its current sink, and the bias
   block's current noise reached the plate through it (1283 e at ss_hot). The chain above drives ``vpre`` from
   a follower and takes the drop current from a gate-source voltage instead.

Bias flicker noise
   With the drop current mirrored from ``ib_flat``, the bias block's flicker noise dominated even behind a
   gigaohm filter with a pole near 10 Hz, because 1/f noise above 10 Hz still passed. The bias core and its
   temperature-flat branch were made four times larger in area, which halved that noise in the amplifier
   term too.

Operating point of the gigaohm filter
   A filtered sink gate hung on about 5 Gohm. The operating point then needed a start value, and without one
   the replica and noise benches fell into the transient fallback at ss_hot and ff_hot, with ``vpre`` 0.4 V
   off. The gate-source multiplier needs no filter.

Crossings
---------

``make crossings`` runs ``benches/replica.sp`` once at each crossing of the specification's ranges that the
sign-off corners leave out. These are schematic runs of every block, with the kit's corner files for each
crossing. A crossing is given as MOS, rppd and MIM corner, temperature, AVDD and DVDD.

.. list-table::
   :header-rows: 1

   * - Crossing
     - V_ls (V)
     - ``in`` (V)
     - ``vpre`` (V)
     - in - vth (V)
   * - ff, typ, typ, 85 C, 3.0 V, 1.08 V
     - 1.640, see below
     - 1.876
     - 0.236
     - 0.952
   * - ss, typ, typ, -20 C, 3.6 V, 1.08 V
     - 1.941
     - 2.179
     - 0.238
     - 1.105
   * - ss, bcs, wcs, 27 C, 3.3 V, 1.2 V
     - 1.981
     - 2.246
     - 0.265
     - 1.131
   * - ff, wcs, bcs, 27 C, 3.3 V, 1.2 V
     - 1.661
     - 1.902
     - 0.241
     - 0.946
   * - tt, bcs, wcs, 27 C, 3.3 V, 1.2 V
     - 1.869
     - 2.135
     - 0.265
     - 1.063
   * - tt, wcs, bcs, 27 C, 3.3 V, 1.2 V
     - 1.775
     - 2.014
     - 0.239
     - 1.015

Where the operating point converges, V_ls spans 1.661 to 1.981 V. ss and rppd bcs both raise it, and ff and
rppd wcs both lower it, so it is highest at ss with rppd bcs and lowest at ff with rppd wcs.

At ff, typ, typ, 85 C, 3.0 V and 1.08 V the operating point fails gmin and source stepping and ngspice falls
back to a transient one. vref is then still rising during the run (1.848 V at 1 ns and 1.876 V at 1 us in a
hand run of the same deck), so that row is not a DC figure and the driver counts the run as failed. A hand
run of the same deck at that crossing with DVDD 1.32 V converges and gives V_ls = 1.696 V with ``in`` at
1.970 V.

A rerun with the drawn core as its extracted netlists (``python3 -m rotiq.crossings channel settle replica``)
converges at every crossing, that one included, where V_ls is 1.695 V. Over the six crossings it spans 1.661
to 1.981 V.
