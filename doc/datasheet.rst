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

Figures below come from ``signoff run signoff/rotiq.toml`` (``make test`` on a clean clone of this revision
before this text was written) on the schematic netlists with
junction areas and estimated wire loads, with the sequencer in ``d_cosim``. No block is drawn yet, so no
figure is from an extracted layout. The plots were made from that run by ``python3 -m rotiq.plots``.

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
     - residual after the 200 ns readout filter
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
     - removal capacitor trim, binary, code 16 is nominal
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
about 1.3 uA. At 1 uA the fast output falls about 0.2 V below the threshold before dump closes.

.. image:: plots/event_1u.png

Performance
-----------

.. list-table:: Sign-off rows (schematic)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Packet flatness, 10 nA to 1 uA, after trim (%)
     - 1 (0.5 at tt)
     - 0.010
     - 0.011
     - 0.025
     - 0.012
   * - Flatness with three sustained events at 2 uA (%), stretch
     - 1
     - 7.1
     - 5.7
     - 5.2
     - 6.8
   * - Phase margin, lowest of idle, dump and reset (deg)
     - 60 min
     - 74.1
     - 74.6
     - 74.7
     - 73.9
   * - Bias start-up after a 1 us ramp (us)
     - 10
     - 1.44
     - 1.51
     - 1.56
     - 1.38
   * - Removal settling to 0.1 % (ns)
     - 200
     -
     - 45.6
     - 36.7
     -
   * - Noise estimate, 10 us CDS window (e rms)
     - 450
     - 1280
     - 1309
     - 1359
     - 1258
   * - Power, idle and at 1 uA, the larger (mW)
     - 1.1
     - 0.90
     -
     -
     -
   * - Reconstructed charge error, 1 uA for 5 us (%)
     - 1
     - 0.17
     - 0.15
     - 0.08
     - 0.40

The mismatch run of the channel bench at tt gave 0.69 %, 0.40 %, 0.001 %, 0.11 % and 0.02 % over the five
fixed seeds. The noise row is not met. Its breakdown at ss_hot is 284 e from the integrator, filter and
vref, 346 e of removal kT/C added by hand, and 1283 e of replica noise sampled on the plate. The replica term
is bias output noise that reaches ``vpre`` through the precharge sink.

Trim
----

.. list-table:: Trim at 100 nA (packet bench)
   :header-rows: 1

   * - Corner
     - Packet at code 16 (fC)
     - Code
     - Packet after trim (fC)
   * - tt
     - 498.8
     - 16
     - 498.7
   * - ss_cold
     - 556.6
     - 6
     - 498.8
   * - ss_hot
     - 563.1
     - 5
     - 498.9
   * - ff_hot
     - 448.0
     - 28
     - 502.0

One trim step is about 1.0 % of the packet. The reach is -16.3 % (code 0) and +15.0 % (code 31), measured
at tt with the input node held by a source. This is wider than +-12 % because the MIM capacitance alone moves
+-10 % between the cap corners.

.. image:: plots/packet_current.png

Limits of use
-------------

Switch gates see the full ``avdd`` of up to 3.6 V, above the 3.3 V rating of the process. Every switch uses at
least the rated channel length of its device type. The leakage of the open dump switch at 85 C has not been
measured yet. An input pulse large enough to drive ``out_fast`` out of its range, or ``en`` held low at high
current, is not benched yet.
