Integrator
==========

Design
------

The integrator is a folded cascode with an NMOS input pair. The inverting gate (``xinput``) sits on ``in`` and
the non-inverting gate (``xreference``) on ``vref``. The 500 fF feedback capacitor runs from ``in`` to
``out_fast`` with its bottom plate on ``out_fast``, so that its substrate parasitic loads the output and not the
input node. The input pair takes 100 uA from the tail, and each PMOS source carries 65 uA, which leaves 15 uA in
each cascode branch. A wide-swing NMOS mirror with 0.1 V of rppd degeneration folds the two branches into one
output. The cascode gates are set by triode-stacked bias branches, so that the gain stays above 60 dB from about 0.6 V
of ``out_fast`` to about 0.7 V below ``avdd``.

Every internal current is a ratio of ``ib``, which enters a diode-connected 4u/2u NMOS. A 6u/2u PMOS diode fed
with one unit sets the PMOS side. A 150 fF capacitor on ``out_fast`` lowers the crossover to between 37 and 53 MHz.
Settling is far inside its limit, so this speed is given up for phase margin.

The reset switch is a single 0.5u/2u PMOS across the feedback capacitor, driven by ``rst_hb``. ``rst_h`` is not
connected. The switch is about 100 kohm when closed. A switch of a few kohm would put a pole with the input node
near the loop crossover. At 100 kohm the reset loop behaves like the idle loop, and the feedback capacitor is
cleared with a time constant of 45 to 63 ns.

The residual leaves through a unity-gain buffer and the readout filter. The buffer is an NMOS-input and a
PMOS-input transconductor with their outputs tied, so that its input range covers the whole swing of
``out_fast``. The PMOS pair sits in its own well at its source. Each half takes 20 uA. The filter is a 100 kohm
rppd resistor into an 8 pF MIM capacitor (800 ns). It sets the noise bandwidth of ``out`` and is outside the
loop. Its time constant reads 0.83 us at tt and up to 1.01 us at ss_hot (model bench), so the residual must be
read about 7 us after the last event for 0.1 % of a step. The channel bench reads after 4.4 us, which leaves up
to 1.3 % of the last step, about 7 fC against its 5 pC.
The block is drawn (see Layout), so the schematic carries no wire loads and the extracted netlist brings the
wiring.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``avdd``, ``avss``
     - supply
     - 3.0 to 3.6 V analog supply
   * - ``in``
     - inout
     - input node, held at ``vref``, into which the sensor current flows
   * - ``out_fast``
     - output
     - integrator output, falls at I / 500 fF and rises 1.0 V at each removal
   * - ``out``
     - output
     - residual through the buffer and the 800 ns filter
   * - ``vref``
     - input
     - non-inverting gate, high impedance
   * - ``rst_h``, ``rst_hb``
     - input
     - reset drive, where ``rst_hb`` low closes the switch (``rst_h`` is not connected)
   * - ``ib``
     - input
     - 10 uA sourced into the block

Results
-------

The figures below are from the schematic with the bias, replica and removal blocks as transistors. The
comparator inputs are 30 fF capacitors until its netlist exists. The stability and noise rows were run with
``signoff sim`` at every corner. The rest are hand runs of copies of the decks.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - phase margin idle, dump, reset (deg)
     - 75.3, 82.3, 74.7
     - 75.3, 82.7, 76.7
     - 75.3, 82.9, 76.8
     - 75.4, 81.8, 74.5
     - stability bench
   * - crossover idle, dump, reset (MHz)
     - 48, 43, 47
     - 44, 39, 40
     - 42, 37, 39
     - 53, 47, 52
     - stability bench
   * - phase margin by a Tian break at the gate (deg)
     - 70.9, 77.7, 70.1
     - 71.0, 78.2, 71.7
     - 71.2, 78.5, 72.1
     - 70.9, 77.1, 69.8
     - hand run
   * - effective feedback capacitance (fF)
     - 501.9
     - 551.8
     - 552.2
     - 452.1
     - noise bench
   * - amplifier term of the noise estimate (e rms)
     - 257
     - 240
     - 286
     - 280
     - noise bench
   * - removal plate settled to 1.7 mV (ns)
     - 29
     - 44
     - 36
     - 28
     - hand run
   * - supply current with the buffer (uA)
     - 194
     - 151
     - 191
     - 258
     - hand run
   * - gm of the input device (mS)
     - 0.70
     - 0.63
     - 0.61
     - 0.77
     - hand run

The Tian break was also run at the crossings of the specification. Its lowest margin is 70.0 degrees (ss and
cold at 3.6 V), with 70.8 degrees for ff and hot at 3.0 V and at least 70.2 degrees for the passive crossings.
The DC gain stays above 69 dB for ``out_fast`` from 0.85 to 2.2 V at 3.0 V, and above 60 dB from 1.45 to 2.8 V
at 3.6 V with ``vref`` at 2.7 V. Over the same ranges the buffer follows ``out_fast`` within 3.5 mV. Its input
capacitance is about 55 fF.

A hand run with the noise of each device, weighted in the same way, gives 269 e at ss_hot. Of this the
amplifier itself gives 174 e, the readout kT/C 142 e, the bias and ``vref`` 118 e and the buffer 89 e. The
integrator and its buffer therefore give about 195 e against a budget of 130 e. The input pair and the PMOS sources carry most of it, in equal parts thermal and 1/f noise.
In the hand runs no noise generator was negative or undefined, including the closed precharge and trim switches.

Output headroom
~~~~~~~~~~~~~~~

The headroom sweep runs the integrator with the bias block and the reset open. A 1e12 H inductor in series with
a source from ``in`` sets ``out_fast`` at DC, in 20 mV steps from 0.2 V. The DC gain is
``v(out_fast) / (v(vref) - v(in))`` at 10 Hz, where the inductor is open and the gain has reached its
low-frequency value. The buffer error is ``out`` minus ``out_fast`` at the operating point. The sweep ends where
``in`` has moved 10 mV from its level in mid-range, because there the loop no longer holds the input node, and
the highest ``out_fast`` before that point is given as the top of the range. On this circuit the ngspice
operating point sometimes falls back to a transient, which leaves the inductor unsettled and the point off its
DC value. Such a point is rerun up to 2 mV to either side, and the sweep fails if one below the top stays off.

The figures are from ``make headroom`` on the schematic netlists, at AVDD 3.0 V and DVDD 1.08 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, rppd and MIM wcs, -20 C
     - ff, rppd and MIM bcs, 85 C
   * - ``vref`` (V)
     - 2.101
     - 2.038
   * - gain above 69 dB (V of ``out_fast``)
     - 0.510 to 2.396
     - 0.715 to 2.125
   * - buffer error within 3.5 mV (V)
     - 0.511 to 2.290
     - 0.882 to 2.222
   * - both (V)
     - 0.511 to 2.290
     - 0.882 to 2.125
   * - top of the range (V)
     - 2.772
     - 2.650

At ss and cold both limits hold from 0.51 to 2.29 V, and the buffer error sets the top. At ff and hot the
range is narrower than the 0.85 to 2.2 V of the hand runs above. There the buffer error sets the bottom at
0.88 V and the gain sets the top at 2.13 V, 0.09 V above ``vref``. A removal that starts at the threshold ends
about one packet step above it, near the reset level, so the peak of ``out_fast`` after a removal has little
room at this crossing.

Crossings
~~~~~~~~~

``make crossings`` runs the stability and settle benches once at each crossing of the specification's ranges
that the sign-off corners leave out. These are schematic runs, with the kit's corner files for each crossing.
A crossing is given as MOS, rppd and MIM corner, temperature, AVDD and DVDD.

.. list-table::
   :header-rows: 1

   * - Crossing
     - phase margin idle, dump, reset (deg)
     - crossover idle (MHz)
     - settling to 0.1 % (ns)
     - plate step (V)
     - ``out_fast`` peak (V)
   * - ff, typ, typ, 85 C, 3.0 V, 1.08 V
     - 74.5, 80.0, 75.1
     - 47
     - 861, see below
     - 1.699
     - 1.879
   * - ss, typ, typ, -20 C, 3.6 V, 1.08 V
     - 74.4, 80.2, 73.5
     - 50
     - 31.8
     - 1.954
     - 2.080
   * - ss, bcs, wcs, 27 C, 3.3 V, 1.2 V
     - 74.3, 80.6, 75.6
     - 54
     - 26.4
     - 1.991
     - 2.130
   * - ff, wcs, bcs, 27 C, 3.3 V, 1.2 V
     - 74.5, 79.5, 73.5
     - 45
     - 25.7
     - 1.675
     - 1.817
   * - tt, bcs, wcs, 27 C, 3.3 V, 1.2 V
     - 74.3, 80.5, 74.7
     - 54
     - 25.0
     - 1.880
     - 2.033
   * - tt, wcs, bcs, 27 C, 3.3 V, 1.2 V
     - 74.5, 79.6, 73.5
     - 44
     - 31.6
     - 1.788
     - 1.924

The lowest phase margin is 73.5 degrees, in the reset state at ss, cold and 3.6 V and in the reset state with
rppd wcs. Where the settle deck finds its operating point, the plate settles within 32 ns. The settling row is
set at ss_cold and ss_hot only and is given here for comparison.

At ff, typ, typ, 85 C, 3.0 V and 1.08 V the operating point of the settle deck's transient fails gmin and
source stepping, and ngspice falls back to a transient operating point. The bias block and vref are then
still moving during the run (vth drifts by 21 mV over the 1.64 us), so the plate drifts with them during
dump and the 861 ns do not describe the circuit. The driver counts this run as failed.

A rerun of the settle bench with the drawn core as its extracted netlists (``python3 -m rotiq.crossings
channel settle replica``) gives 27.8 to 33.3 ns at the five other crossings, and the same transient fallback
at ff, typ, typ, 85 C, 3.0 V and 1.08 V (927 ns). That case is listed in ``signoff/pending``.

Layout
------

Floorplan
~~~~~~~~~

The cell is drawn by ``layout/integrator.py`` from the kit's PCells, with the drawing helpers of
``layout/sheet.py`` (``make layout``). It is 175.8 um by 80.9 um (14224 um²). The transistors fill a block of
about 68 um by 81 um on the left, in six rows with a channel of horizontal Metal2 tracks between each pair of
rows. From the bottom, the rows are the NMOS sinks off ``ib`` on the avss rail, the input pair, the mirrors,
the mirror cascodes with the NMOS half of the buffer, the PMOS fold cascodes with the reset switch, the PMOS
cascode bias and the buffer's PMOS half, and at the top the PMOS sources off ``bias_p`` under the avdd rail.
The degeneration resistors stand left of the block. A corridor of Metal3 spines runs down its right side, and
right of it a column holds the compensation capacitor, the feedback capacitor and the readout resistor, with
the 8 pF readout capacitor at the right end.

Matching
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pair
     - Drawn as
     - Order along the row
   * - ``xinput``, ``xreference``
     - 12 two-finger units of 10 um, one dummy finger at each end (all terminals on ``tail``)
     - ABBA ABBA ABBA
   * - ``xtop_a``, ``xtop_b``
     - 12 one-finger units of 6.5 um, one dummy at each end (all terminals on ``avdd``)
     - ABBA ABBA ABBA
   * - ``xfold_cascode_a``, ``xfold_cascode_b``
     - 4 one-finger units of 8 um
     - ABBA
   * - ``xmirror_cascode_a``, ``xmirror_cascode_b``
     - 4 one-finger units of 5 um
     - ABBA
   * - ``xmirror_a``, ``xmirror_b``
     - 4 one-finger units of 3 um
     - ABBA
   * - buffer pairs, NMOS and PMOS half
     - 4 one-finger units of 10 um each
     - ABBA
   * - ``xdegeneration_a``, ``xdegeneration_b``
     - two 26 um rppd stripes side by side
     - A B

The mirror, mirror cascode and fold cascode units sit in columns on one pitch (2.78 um), so that the drain of
an A unit meets the A source or drain of the row above at the same x, and each side of a pair has the same
stripe lengths. The finger counts of the netlist are kept, so the schematic did not change. Magic extracts
every finger as a device of its own, and LVS merges them again.

Routing
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Layer
     - Direction
     - Nets
   * - Metal1
     - vertical
     - source, drain and gate drops from each finger to its track, and the avss column left of the block
   * - Metal1
     - horizontal
     - avss rail at the bottom, avdd rail at the top
   * - Metal2
     - horizontal
     - channel tracks, one net a track, drawn from the leftmost to the rightmost connection
   * - Metal3
     - vertical
     - spines between channels (the corridor, ``mirror`` beside its column, ``fold_a`` and ``fold_b`` side by
       side in the middle), and the port lines
   * - Metal5
     - plates
     - bottom plates, with their straps to the avss rail and to ``out_fast``
   * - TopMetal1
     - horizontal
     - tabs from the top plates to their via stacks

The script checks its own drops and spines. Two nets whose Metal1 drops or Metal3 spines would touch stop it,
and a second via of one net on one track closer than the via rules allow is drawn as a Metal1 bridge instead.

.. list-table:: Ports, labelled on Metal3 in the top cell
   :header-rows: 1

   * - Port
     - Drawn as
   * - ``ib``, ``vref``, ``rst_hb``, ``avdd``
     - spine from its track down to the bottom edge
   * - ``avss``
     - 1 um line on the avss rail at the bottom edge
   * - ``rst_h``
     - 1 um stub with no device, because the netlist does not connect it
   * - ``in``, ``out_fast``
     - spine at the tab of the feedback and compensation capacitor
   * - ``out``
     - via stack at the tab of the readout capacitor

Wells and taps
~~~~~~~~~~~~~~

One avdd well covers the two PMOS rows and holds every PMOS with its body on ``avdd``. The buffer's PMOS pair
has its well on ``buffer_p_tail``, 1.84 um from the avdd well, with its own ntap. Each ntap is at least 1.24 um
inside its well. Substrate taps lie along the avss rail and in the mirror rows, where they reach ``avss``
through a track of their own and the avss column. One ThickGateOx shape covers the transistor block, and
none covers the resistors or the capacitors.

Sign-off
~~~~~~~~

``signoff run signoff/integrator.toml`` ends SIGNOFF PASS: DRC with no errors, LVS match, the extracted
netlist (468.7 fF of wiring) and the phase margin row at every corner. The row is the lowest phase margin of
the idle, dump and reset states in ``benches/integrator_loop.sp``, which opens the loop as the channel's
stability bench does, with the sensor's 1 pF, the removal array at code 16, the replica and the comparator
as schematics around the extracted integrator. The schematic column is ``signoff sim signoff/integrator.toml
integrator_loop --schematic`` with the same options.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - phase margin idle, dump, reset, extracted (deg)
     - 68.9, 74.9, 68.5
     - 68.8, 75.2, 71.4
     - 69.0, 75.5, 71.6
     - 69.1, 74.6, 68.2
   * - phase margin idle, dump, reset, schematic (deg)
     - 74.1, 79.9, 73.7
     - 74.2, 80.3, 76.0
     - 74.3, 80.5, 76.2
     - 74.2, 79.5, 73.4
   * - crossover idle, extracted and schematic (MHz)
     - 45.7, 49.3
     - 42.1, 45.4
     - 40.0, 43.1
     - 49.5, 53.4

The drawn block gives up 5 to 6 degrees. Most of the wiring sits on the high-impedance nodes of the fold
(``fold_a`` 44.3 fF and ``fold_b`` 41.2 fF, the tracks along the input pair and the PMOS sources and their
spines), and ``out_fast`` carries 41.2 fF and ``in`` 55.0 fF, each as the sum of the extracted capacitors on
the node.

The configuration takes the options of ``signoff/core.toml`` except for the shunts: ``rshunt=1e13
gmin=1e-15`` in place of ``rshunt=1e12``. The deck starts the operating point at ``vref`` 2.1 V and refuses
an operating point with ``vref`` more than 20 mV from the bias block's ``raw`` or ``in`` more than 20 mV from
``vref``. On all four corners the operating point converges without the transient fallback, with ``vref``
4.2 to 6.0 mV below ``raw``.

.. figure:: ../plots/integrator_layout.png
   :width: 100%

   Drawn integrator cell from ``layout/plot.py`` (layout, not a simulation), in the kit's layer colours:
   Metal1 blue, Metal2 grey, Metal3 red, rppd bodies rust, Activ and NWell green, MIM and TopMetal1
   outlined.

Layout failures
~~~~~~~~~~~~~~~

pSD spacing between PMOS units
   The PMOS units were first placed 0.6 um apart, as the NMOS units are. The PCell draws pSD 0.18 um beyond
   Activ, which left 0.24 um between units (pSD.b, 0.31 um). The PMOS units are now 0.8 um apart.

Fold cascodes far from an ntap
   The fold cascodes at the right end of their row were more than 20 um from any ntap (LU.a). An ntap on
   ``avdd`` was added right of them, which moved the mirror and cascode columns 1.5 um to the left.

Vias of one net side by side
   Where a drop from the row below and one from the row above reached the same track within a few tenths of
   a micrometre (``tail``, ``drive``, and the gate and drain of the ``cascode_p`` diode), their two Via1
   overlapped or came too close (V1.a, V1.b, M1.b). The second drop now joins the first via with a Metal1
   bridge.

``vref`` pulled down by the shunts of the split input pair
   With ``rshunt=1e12``, the first extracted runs found ``vref`` at 1.20 V and ``in`` with it, about 0.94 V
   below ``raw``, or fell back to a transient operating point. The bias block holds ``vref`` through a
   subthreshold device that passes a few picoamperes. Each of the 12 extracted ``xreference`` fingers adds
   its own shunts and gmin conductances where the schematic has one device, and together they draw more than
   that device gives. In an ngspice run with the schematic integrator and only the input pair split into
   fingers, ``vref`` fell to 1.20 V in the same way, with ``rshunt=1e13`` it stayed 6 mV below ``raw``,
   and with the pair unsplit it stayed 19 mV below. The configuration therefore runs with ``rshunt=1e13
   gmin=1e-15`` and the deck's start point and check above.

Open items
----------

- The figures in the Results table above are from the first cut with a 4 pF readout capacitor and the first
  replica. The sign-off run gives the present ones (README).
- With the options of ``signoff/rotiq.toml`` (``rshunt=1e12``), the channel's benches on the extracted
  integrator find ``vref`` pulled down as described under Layout failures. ``signoff sim`` gave no
  operating point for the stability bench at ss_hot, a plate that does not move in the settle bench at
  ss_cold, and 515.5 e with ``out_fast`` at 0.60 V in the noise bench at ss_hot. A copy of that
  configuration with ``rshunt=1e13 gmin=1e-15``, run outside the project, gave the figures below. The
  channel's configuration is unchanged, so its stability, settle and noise rows fail on the extracted
  integrator until its shunt options or the ``vref`` drive of the bias block change.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - extracted integrator
     - schematic integrator
   * - stability, ss_hot: phase margin (deg)
     - 69.0
     - 74.3
   * - settle, ss_cold: settling time (ns)
     - 52.9
     - 46.0
   * - noise, ss_hot: input noise (e rms, .noise estimate)
     - 443.9
     - 448.7

Design notes
------------

**Top PMOS headroom.** The first triode stack for the PMOS cascode gate left 0.7 V on the PMOS sources, and the
gain fell below 55 dB above 2.0 V of ``out_fast`` at ss_hot. The triode device was widened from 1u to 2.5u. This
leaves about 0.5 V on the sources, and the gain holds above 69 dB up to 2.2 V.

**Noise of the first cut.** The first sizes gave about 230 e of integrator noise at ss_hot. Short devices added
1/f noise, the mirror added 56 e on each side, and the rhigh readout resistor moved the filter bandwidth by
25 % over the corners. The input pair and the PMOS sources were lengthened to 1.5u and 2u, and the mirror was
degenerated with 0.1 V of rppd. The readout resistor was changed to rppd, which moves 10 %. The result was
about 200 e. The 130 e of the budget was not reached at this power.

**Mirror pole.** The degeneration slowed the mirror pole, and the idle margin fell to 65 degrees. Smaller
mirror devices (6u/1.5u) brought it back to about 70 degrees.

**Loop break.** ``c_f`` and the inverting gate share ``in`` inside the block, so the stability bench injects
at the non-inverting input and takes the loop gain as ``v(in) / (v(vref) - v(in))``. A hand run with Tian's
double injection at the split gate of a copy reads 4 to 5 degrees lower, which left about 65 degrees. The 150 fF
compensation capacitor was added to keep the Tian figure near 70 degrees.

**Buffer headroom.** With 2u/4u PMOS loads the NMOS half of the buffer lost its output headroom near 2.2 V at
3.0 V. ``out`` then read up to 134 mV low for ff and hot at 3.0 V. Loads of 4u/2u fix it, and the buffer error is within
3.5 mV over the range.

**Input node DC path.** The AC and noise decks close the DC loop with a 1e12 H inductor and a 0.6 V source
from ``out_fast`` to ``in``, which is noiseless and open above a few hertz. The same inductor in a transient
stopped at ss_cold with "timestep too small" at 0.5 ps. A 1e6 H inductor ran, and a 1e11 ohm resistor in its
place found a false operating point with ``out_fast`` at the rail.

**Noise deck and its post step.** The noise post step also reads ``csw_ff``, ``cnode_ff`` and
``noise_plate.txt``. The deck takes the node capacitance as ``c_f`` times ``v(out_fast) / v(in)`` at 10 kHz with
``in`` driven through ``vref``, and the removal capacitance as the change of that figure with dump closed. The
plate noise is taken against ``in``, because slow motion of the input node reaches the plate through the
replica and cancels in the packet.

**Readout filter.** With the replica's noise brought down, the amplifier term of the noise estimate was 232 e
at ss_hot with a 50 kohm and 8 pF filter, and the total 446 e against 450 e. Halving the resistor raised the
term to 269 e. A 100 kohm resistor brings it to 201 e (``signoff sim signoff/rotiq.toml noise --corner
ss_hot``, extracted core), at the cost of a later residual read, so the channel bench reads 4.4 us after the
current stops.
