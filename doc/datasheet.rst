rotiq datasheet
===============

rotiq is one charge-removal integrating pixel channel for a hybrid X-ray imaging chip on IHP SG13G2. The sensor
current is integrated on a 500 fF MIM feedback capacitor. When the integrator output falls to its threshold, a
removal capacitor that was precharged below the input node is connected to the input node and removes a
packet of 500 fC, and a 12-bit counter adds one. The collected charge is the count times the packet plus the
residual, read at ``out``, so the full well is 4095 packets (2.05 nC).

The precharge level ``vpre`` and the comparator threshold ``vth`` are both level-shifted copies of the input
node, taken by a source-follower replica (dynamic thresholding). When the input node drifts with current or
with a burst, the precharge and the threshold move with it, and nothing in the packet path refers to a fixed
rail. The drawn replica tracks the input node with a gain of only 0.29 to 0.35, below the 0.85 of the
project's tracking_gain row, so the packet moves 18 fC for 100 mV on the input node instead of 27.5 fC with a
fixed precharge (Dynamic thresholding, below).

.. image:: plots/event_1u.png

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - ``in``
     - inout
     - about 2.1 V
     - input node; the sensor current flows into it
   * - ``out``
     - output
     - 0 to 3.2 V
     - residual after the 800 ns readout filter
   * - ``avdd``, ``avss``
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - ``dvdd``, ``dvss``
     - supply
     - 1.08 to 1.32 V
     - logic supply
   * - ``clk``
     - input
     - dvdd
     - 50 MHz clock
   * - ``rst_n``
     - input
     - dvdd
     - low closes the integrator reset, clears the counter and ovf, and closes the precharge
   * - ``en``
     - input
     - dvdd
     - high lets events start; an event in progress when it falls finishes
   * - ``trim[4:0]``
     - input
     - dvdd
     - removal capacitor trim, binary; code 14 is typical; found at the temperature and supplies of use (Trim)
   * - ``count[11:0]``
     - output
     - dvdd
     - removal events since reset, saturating at 4095
   * - ``ovf``
     - output
     - dvdd
     - set by an event that finds the count at 4095, cleared only by reset

Operation
---------

A synchronised trip starts an event while ``en`` is high and the sequencer is idle. Precharge opens, dump
closes one clock later for 8 clocks, dump opens, and precharge closes one clock later and stays closed for 6
clocks before the next event may start. An isolated event takes 19 clocks (380 ns) from the threshold
crossing, and back-to-back events follow every 16 clocks (320 ns), so one array keeps up with at most about
1.56 uA. Above that ``out_fast`` saturates, as the sustained 2 uA run on transistors shows, and the 2 uA row is
a stretch row.

The counter adds one at each event. At 4095 it holds, the next event sets ``ovf``, and removals go on, so the
front end stays in range. The residual settles through the readout filter, whose time constant the model
bench reads as 0.83 us at tt, 0.99 and 1.01 us at ss_cold and ss_hot and 0.68 us at ff_hot, so it must be
read about 7 us after the last event for 0.1 % of a step. The channel and model benches read it after 4.4 us,
which leaves up to 1.3 % of the last step (about 7 fC, 0.14 % of their 5 pC). The collected charge is the
count times 500 fC plus C_f,eff (500 fF at tt) times the fall of ``out`` since the start.

Performance
-----------

Every row of the specification and of the project is listed below at every corner, from the sign-off run
named in the README. The last column says where each figure comes from. Transistor benches simulate the
removal array, the replica and the integrator as their extracted layouts and the other blocks as schematics
with junction areas and estimated wire loads, with the sequencer in ``d_cosim``. The model rows come from the real-number
model fitted at each corner to block runs of that corner. A row judged at tt alone runs its own corners
(trim_reach, flow) or has none (logic).

.. include:: results.rst

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS
     - AVDD (V)
     - DVDD (V)
     - Temperature (C)
     - Resistor, MIM, HBT
   * - tt
     - tt
     - 3.3
     - 1.2
     - 27
     - typical
   * - ss_cold
     - ss
     - 3.0
     - 1.08
     - -20
     - wcs
   * - ss_hot
     - ss
     - 3.0
     - 1.08
     - 85
     - wcs
   * - ff_hot
     - ff
     - 3.6
     - 1.32
     - 85
     - bcs

.. image:: plots/packet_current.png

Model
-----

The real-number model (``model/``, the model design note) is the integrator, replica, removal array and
comparator in SystemVerilog around the sequencer itself, in Icarus. At each corner the model bench fits it to
three block runs of that corner (the front end without the sequencer, the core with the bias at single trim
bits, bit 4 paired with each lower bit and three input levels, and the comparator), runs the trim search on the model, and then integrates 1 uA
for 5 us on the model and on the transistor channel at the same code.

.. list-table:: Model bench at each corner, sign-off run
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Trim code on the model
     - 14
     - 6
     - 7
     - 24
   * - Packet at code 14 (fC)
     - 500.21
     - 563.41
     - 558.77
     - 443.91
   * - Packet after trim (fC)
     - 500.21
     - 497.28
     - 500.73
     - 502.66
   * - Code 31 check (fC)
     - 0.19
     - 0.32
     - 0.30
     - 0.07
   * - C_f,eff (fF)
     - 506.0
     - 555.2
     - 555.4
     - 456.5
   * - V_ls (V)
     - 1.8250
     - 1.8969
     - 1.8804
     - 1.7671
   * - Count, model and transistors
     - 9, 9
     - 9, 9
     - 9, 9
     - 10, 10
   * - Charge, model (pC)
     - 4.9952
     - 5.0199
     - 4.9896
     - 4.9724
   * - Charge, transistors (pC)
     - 4.9972
     - 5.0208
     - 4.9931
     - 4.9768
   * - Agreement (%)
     - 0.039
     - 0.017
     - 0.071
     - 0.089

The trim code that the model finds is the one that the packet bench finds on transistors at three corners,
and one higher at ff_hot, where 500 fC lies between codes 23 and 24 (498.0 and 504.2 fC on the core with the bias,
extracted, in a hand run of every code at ff_hot), so either meets the row. The model fits every core event within 0.04 fC and misses the check at code 31 by at most 0.32 fC. The model has
no noise and no mismatch, and it does not bound the input node at the supplies, so in saturation its figures
describe the charge balance only.

Trim
----

The packet is C_sw(code) times the level shift, and the 5-bit binary trim sets C_sw. One trim step is
about 1.45 % of the packet, with code 14 typical. Every trim unit has its own bottom-plate switch.

.. list-table:: Trim at 100 nA, packet bench, transistors with the core and integrator extracted, sign-off run
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Packet at code 14 (fC)
     - 500.4
     - 563.7
     - 559.0
     - 444.1
   * - Code
     - 14
     - 6
     - 7
     - 23
   * - Packet after trim (fC)
     - 500.5
     - 497.6
     - 500.8
     - 496.5

The packet bench trims on transistors at 100 nA, with one event at code 14 and one at a computed code, and the
model bench trims on the model (Model, above). Both trim at the corner itself. A code holds only near the
temperature and supplies at which it was found, so it is found at those of use. On slow silicon a code found at
27 C and AVDD 3.3 V fails the ±1 % packet row at -20 C and AVDD 3.6 V. That case comes from a hand run of the
front end with the sequencer, not from a bench of the project: no bench here holds a code across temperature and
supplies on slow silicon.

Over the 49 independent crossings of MOS, rppd, MIM, temperature and AVDD (``trim_reach`` bench) the packet at
code 14 lies between 416.8 and 596.5 fC, because the MIM moves +-10 % between its corners and the level shift
moves between 1.651 and 1.997 V (+-9.5 %). The code that each crossing needs lies at least 1.56 steps inside
the reach, whose ends at codes 0 and 31 are about -20 % and +25 % from code 14. That is wider than the
specification's "about +-12 %", which the MIM's own spread already exceeds. The steps at the major carries lie
within 0.94 to 1.28 of the mean step at the four corners.

With one trim at 27 C (code 14 at tt, AVDD 3.3 V, 501.7 fC), the packet of the core with the bias stays
between 501.4 and 504.1 fC from -20 to 85 C, a drift of 0.27 % (``make drift``, extracted core).

.. list-table:: Drift with one trim at 27 C, make drift
   :header-rows: 1

   * - Temperature (C)
     - -20
     - 0
     - 27
     - 50
     - 85
   * - Packet at code 14 (fC)
     - 504.05
     - 502.78
     - 501.71
     - 501.38
     - 501.46
   * - Level shift (V)
     - 1.8292
     - 1.8245
     - 1.8207
     - 1.8192
     - 1.8194

Dynamic thresholding
--------------------

``make fixed-precharge`` compares the replica with a variant whose input follower has its gate on ``vref``
instead of ``in``, so that ``vpre`` is fixed. The input node was held at vref plus offsets through 1 kohm at tt,
with one event at each level, on the schematic replica in both cases.

.. list-table:: Packet against the input node, tt, make fixed-precharge
   :header-rows: 1

   * - Input node offset (mV)
     - Replica (fC)
     - Fixed precharge (fC)
   * - -200
     - 463.50
     - 445.86
   * - -100
     - 482.85
     - 473.34
   * - -50
     - 492.30
     - 487.10
   * - 0
     - 501.56
     - 500.86
   * - +2.3
     - 501.98
     - 501.49
   * - +50
     - 510.62
     - 514.62
   * - +100
     - 519.47
     - 528.38
   * - +200
     - 536.44
     - 555.93

The replica moves the packet by 18.3 fC for 100 mV on the input node, the fixed precharge by 27.5 fC, so the
dynamic thresholding takes out a third of the dependence. The input node moves 2.3 mV from 10 nA to 1 uA,
which changes the packet by 0.084 % with the replica and by 0.126 % with the fixed precharge. The gain is
limited by the followers' bodies at avss. The replica bench's tracking_gain reads 0.352, 0.339, 0.285 and
0.345 at tt, ss_cold, ss_hot and ff_hot (sign-off run of e024982, extracted), against the row's 0.85, and the
two hot figures come from operating points that fell back to ngspice's transient. A replica with its output
follower inside a feedback loop reaches 0.997 to 0.999 on the schematic, but its operating point still falls
back at the hot corners and it is not drawn (replica design note). The extracted replica gives the same
figures within 0.15 fC.

.. image:: plots/fixed_precharge.png

Noise
-----

The noise row is a ``.noise`` estimate at zero sensor current, weighted for correlated double sampling over a
10 us window, with the removal array's sampled noise added by hand. ngspice has no periodic noise analysis,
so the clocked parts are estimates. The removal terms use the capacitance of a trimmed channel, 500 fC over the
level shift at the corner.

.. list-table:: Terms of the noise estimate (e rms), core and integrator extracted, sign-off run
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Integrator, buffer, readout filter and vref (CDS)
     - 185
     - 171
     - 205
     - 204
   * - Removal kT/C, two samplings, added by hand
     - 288
     - 260
     - 310
     - 319
   * - Replica noise held on the plate
     - 204
     - 211
     - 242
     - 214
   * - Total
     - 398
     - 376
     - 444
     - 434

The removal term is kT/C of the trimmed C_sw sampled twice. The replica term is its output noise held on the
plate when precharge opens. The amplifier term is the CDS-weighted output noise of the integrator, buffer,
readout filter and vref.

.. image:: plots/noise_out.png

Linearity and bursts
--------------------

Records too long for the transistor benches run on the model with the parameters fitted at tt
(``make records``, 71 s on 8 workers, code 14, whose packet on the model is 500.9 fC). Each current collects
20 pC, and the charge is read 8.6 us after the last event.

.. list-table:: Linearity on the model, tt
   :header-rows: 1

   * - Current
     - Mean packet (fC)
     - Charge error (%)
   * - 10 nA
     - 500.90
     - -0.17
   * - 100 nA
     - 500.92
     - -0.18
   * - 400 nA
     - 501.04
     - -0.20
   * - 1 uA
     - 501.31
     - -0.25
   * - 1.47 uA
     - 501.52
     - -0.30
   * - 1.7 uA
     - 511.45
     - -2.23
   * - 2 uA
     - 557.93
     - -10.14

The error up to 1.47 uA is the packet's excess over the 500 fC that the reconstruction assumes, 0.9 fC left by
the trim step and 0.6 fC that the input node's rise with current adds. Above about 1.56 uA one array no longer
keeps up (an event every 16 clocks), ``out_fast`` saturates, and the input node rises until larger packets
match the current. The model does not clamp the node at the supply, so its figures above that current and
above about 1.1 pC of burst describe the charge balance only.

.. image:: plots/records_linearity.png

A burst is one 60 ns charge pulse at zero current, started with ``out_fast`` 5 mV above the trip level, the
least room. On the model the largest burst reconstructed within 1 % is 1.1 pC (-0.74 %), and 1.2, 2 and 4 pC
read 1.35, 5.4 and 14.4 % low. On transistors (``make overload``, schematic core) the largest within 1 % is
1 pC at tt and ss_cold, and larger bursts read low as well (the channel design note gives the sweep).

.. image:: plots/records_bursts.png

At 1.4 uA from reset the count reaches 4095 after 1468 us, the next event sets ``ovf``, and removals go on
with the count held (8 more events in the record, packet 501.5 fC).

.. image:: plots/records_ovf.png

Leakage and stress
------------------

Before the first event the core bench (``signoff/core.toml``, extracted, sign-off run) draws 10.4, 10.6, 10.6 and 10.1 pA from the
held input node at tt, ss_cold, ss_hot and ff_hot, and the 85 C figures are no larger than the 27 C one.
About 4 pA of it is the simulator's 1 Tohm shunts on the nodes that the holding source feeds, so the open dump
switch's own leakage at 85 C lies below what the bench resolves. The whole figure is 0.1 % of the lowest sensor
current of 10 nA and does not change the packet.

The phases block drives the switch gates between its inner levels, floor near 0.15 V and rail a pmos threshold
below avdd, and every switch uses at least the rated channel length of its device type. ``make stress`` runs the
channel with the core and the integrator extracted through reset and one event at 1 uA and records every 3.3 V device's largest
terminal voltages.

.. list-table:: Stress at AVDD 3.6 V, 311 devices, make stress
   :header-rows: 1

   * - Condition
     - Gates over 3.3 V
     - Gates over AVDD
     - Largest gate to source (V)
     - Largest gate to drain (V)
     - Largest gate to body (V)
   * - ff, rppd and MIM bcs, 85 C, DVDD 1.32 V
     - 2
     - 0
     - 3.188
     - 3.189
     - 3.441
   * - tt, 27 C, DVDD 1.32 V
     - 2
     - 0
     - 3.046
     - 3.047
     - 3.423

A gate counts as over AVDD when it sees more than AVDD plus 10 mV. The two gates over 3.3 V are the reset and
dump switches, whose bodies are on avdd while their gates sit on floor. The phases block alone, loaded by its
switch gates and with every input toggled (phases_stress bench, schematic, every corner at AVDD 3.6 V), reads
3.407 to 3.444 V against the row's 3.6 V, and the same gate to body is its largest figure.

Layout
------

The drawn core is the removal array (1600 um2, the four main units and 31 trim units in common centroid inside
a ring of dummies) and the replica (13500 um2, most of it the two 5 pF capacitors). ``signoff/core.toml``
judges its DRC, LVS and the core row on the extracted netlist.

The integrator is drawn as well (14224 um2, 175.8 um by 80.9 um). Its input pair is 12 two-finger units in
ABBA order with a dummy at each end, and the fold sources, fold cascodes, mirror cascodes and mirrors are ABBA
groups stacked in columns on one pitch, so each net of a pair meets the next row at the same place. The 8 pF
readout capacitor takes most of the area. ``signoff/integrator.toml`` judges its DRC and LVS and the phase
margin of the extracted cell with its real loads (68.2 to 69.0 degrees over the corners, extracted, sign-off run
of 07264eb).

.. image:: plots/removal_layout.png

.. image:: plots/replica_layout.png

.. image:: plots/integrator_layout.png
