rotiq datasheet
===============

rotiq is one charge-removal integrating pixel channel on IHP SG13G2. The sensor current is integrated on a
500 fF MIM feedback capacitor. When the integrator output falls to its threshold, a removal capacitor that was
precharged to a level-shifted copy of the input node is connected to the input node and removes a packet of
500 fC, and a 12-bit counter adds one. The collected charge is the count times the packet plus the residual,
read at ``out``.

The precharge level ``vpre`` and the comparator threshold ``vth`` both follow the input node through source
followers. When the input node drifts with current, both move with it, so the packet does not depend on the
current.

Figures below come from ``signoff run signoff/rotiq.toml`` and ``signoff run signoff/core.toml`` (the sign-off
run named in the README), with the removal array and the replica as their extracted layouts and the other
blocks as schematics with junction areas and estimated wire loads, and with the sequencer in ``d_cosim``. The plots were made from that run's folders by ``python3 -m rotiq.plots``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``in``
     - inout
     - input node, held near 2.1 V; the sensor current flows into it
   * - ``out``
     - output
     - residual after the 800 ns readout filter
   * - ``avdd``, ``avss``
     - supply
     - 3.0 to 3.6 V analog supply
   * - ``dvdd``, ``dvss``
     - supply
     - 1.08 to 1.32 V logic supply
   * - ``clk``
     - input
     - 50 MHz clock, 1.2 V logic
   * - ``rst_n``
     - input
     - low: integrator reset closed, counter cleared, precharge closed
   * - ``en``
     - input
     - high: events may start; low: an event in progress finishes
   * - ``trim[4:0]``
     - input
     - removal capacitor trim, binary, code 14 is nominal
   * - ``count[11:0]``
     - output
     - number of removal events, saturates at 4095
   * - ``ovf``
     - output
     - set by an event that arrives at a count of 4095

Operation
---------

A synchronised trip starts an event while ``en`` is high and the sequencer is idle. Precharge opens, dump
closes one clock later for 8 clocks, dump opens, and precharge closes one clock later and stays closed for
6 clocks before the next event may start. One event takes 19 clocks (380 ns), so one array keeps up with
about 1.3 uA. Above that ``out_fast`` saturates, so the packets of the sustained 2 uA run are not
measurements of the packet, and the 2 uA row is a stretch row.

The residual settles through the 800 ns readout filter, so it must be read about 4.4 us after the last event
for 0.1 % of a step.

.. image:: plots/event_1u.png

Performance
-----------

.. list-table:: Sign-off rows
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Packet flatness, 10 nA to 1 uA, after trim (%)
     - 1 (0.5 at tt)
     - 0.097
     - 0.115
     - 0.116
     - 0.082
   * - Phase margin, lowest of idle, dump and reset (deg)
     - 60 min
     - 73.9
     - 74.4
     - 74.5
     - 73.7
   * - Bias start-up after a 1 us ramp (us)
     - 10
     - 2.53
     - 2.65
     - 2.82
     - 2.41
   * - Removal settling to 0.1 % (ns)
     - 200
     -
     - 45.7
     - 34.6
     -
   * - Noise estimate, 10 us CDS window (e rms)
     - 450
     - 390
     - 363
     - 433
     - 430
   * - Power, idle and at 1 uA, the larger (mW)
     - 1.1
     - 1.03
     -
     -
     -
   * - Reconstructed charge error, 1 uA for 5 us (%)
     - 1
     - 0.10
     - 0.40
     - 0.15
     - 0.67

Every bench that contains the removal array or the replica simulates their extracted netlists. Only the
start-up row is a schematic of the bias alone. The mismatch run of the channel bench at tt gave 0.59 %,
0.28 %, 0.16 %, 0.20 % and 0.32 % over the five fixed seeds, with trim codes 13 to 15.

The core bench, the drawn core alone with the bias and phases blocks, gives a packet that changes by 0.067 to
0.091 % between an event after a long idle (as at 10 nA) and events every 500 ns with the input node 2.3 mV
higher (as at 1 uA), and by at most 0.076 % at the sequencer's shortest spacing of 17 clocks.

Noise
-----

The noise row is a ``.noise`` estimate at zero sensor current, weighted for correlated double sampling over a
10 us window, with the removal array's sampled noise added by hand. The removal terms use the capacitance
of a trimmed channel, 500 fC over the level shift at the corner.

.. list-table:: Terms of the noise estimate (e rms)
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Integrator, buffer, readout filter and vref (CDS)
     - 182
     - 168
     - 202
     - 200
   * - Removal kT/C, two samplings, added by hand
     - 288
     - 260
     - 311
     - 319
   * - Replica noise held on the plate
     - 190
     - 189
     - 224
     - 207
   * - Total
     - 390
     - 363
     - 433
     - 430

Trim
----

.. list-table:: Trim at 100 nA (packet bench, extracted core)
   :header-rows: 1

   * - Corner
     - Packet at code 14 (fC)
     - Code
     - Packet after trim (fC)
   * - tt
     - 500.0
     - 14
     - 500.1
   * - ss_cold
     - 563.0
     - 6
     - 497.0
   * - ss_hot
     - 557.8
     - 7
     - 500.1
   * - ff_hot
     - 444.1
     - 24
     - 502.7

One trim step is about 1.45 % of the packet. Every trim unit has its own switch, so the steps at the major
carries lie within 0.91 to 1.28 of the mean step on the extracted core (``trim_reach`` bench). The reach from
code 14 is about -20 % and +25 %, wider than the specification's "about +-12 %", because the MIM moves +-10 %
between its corners and the level shift moves +-9.5 % over the independent crossings of MOS, rppd, MIM,
temperature and AVDD. Over those 49 crossings the packet at code 14 lies between 417 and 597 fC, and the code
that each crossing needs lies at least 1.56 steps inside the reach.

.. image:: plots/packet_current.png

Layout
------

The drawn core is the removal array (1600 um², the four main units and 31 trim units in common centroid
inside a ring of dummies) and the replica (13500 um², most of it the two 5 pF capacitors).

.. image:: plots/removal_layout.png

.. image:: plots/replica_layout.png

Limits of use
-------------

Switch gates see the full ``avdd`` of up to 3.6 V, above the 3.3 V rating of the process. Every switch uses at
least the rated channel length of its device type.

Before the first event the core bench draws 10.1 to 10.6 pA from the input node at every corner, 85 C
included. About 4 pA of it is the simulator's 1 Tohm shunts on the nodes that the holding source feeds, and it
hardly changes with temperature, so the open dump switch's own leakage lies below what the bench resolves. The
whole figure is 0.1 % of the lowest sensor current of 10 nA.

Bursts that saturate the integrator are not reconstructed, because the input node is no virtual ground during
their dumps. Of bursts from 0.2 to 4 pC at zero current, each starting just above the threshold, 1 pC is the
largest reconstructed within 1 % at tt and ss_cold, and larger bursts read low (``make overload``, schematic).
