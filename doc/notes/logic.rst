Removal sequencer and phases
============================

The removal sequencer is a synchronous state machine at 50 MHz on sg13g2_stdcell. It turns a comparator trip into one precharge and dump cycle of the removal array and counts the events in a 12-bit counter. The phases block shifts its 1.2 V outputs and the five trim pins to 3.3 V switch drives and keeps precharge and dump from overlapping in the analog domain. In the transient benches the sequencer runs as RTL in ngspice's ``d_cosim`` through Icarus, with kit buffers at the analog boundary.

Sequencer
---------

The source is ``rtl/sequencer.sv``. Every input except the clock is asynchronous to it.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 50 MHz clock from the bench
   * - rst_n
     - in
     - active-low reset, asserted asynchronously and released after two clocks
   * - en
     - in
     - allows new events
   * - trip
     - in
     - comparator output, high while ``out_fast`` is below ``vth``
   * - pre
     - out
     - 1 closes the precharge switch
   * - dump
     - out
     - 1 closes the dump switch
   * - rst
     - out
     - 1 closes the integrator reset switch
   * - count[11:0]
     - out
     - number of events since reset, saturating at 4095
   * - ovf
     - out
     - set by an event that finds the count at 4095, cleared only by reset

.. list-table:: Registers
   :header-rows: 1

   * - Register
     - Bits
     - Clock
     - Function
   * - reset_sync
     - 2
     - clk
     - reset release, cleared asynchronously by rst_n
   * - request_sync
     - 2
     - clk
     - synchroniser of trip AND en
   * - state
     - 2
     - clk
     - IDLE, OPEN, DUMP, CLOSE
   * - timer
     - 4
     - clk
     - dump width in DUMP, precharge hold in IDLE
   * - pre, dump
     - 2
     - clk
     - switch commands
   * - count, ovf
     - 13
     - gated clk
     - event counter

Normal operation
~~~~~~~~~~~~~~~~

While the sequencer is idle and the precharge hold has run out, a synchronised request starts an event. The event runs through the states below. The clock counts use the defaults N_DUMP = 8 and N_PRE = 6.

.. list-table:: Event sequence
   :header-rows: 1

   * - State
     - Clocks
     - pre
     - dump
   * - OPEN
     - 1
     - 0
     - 0
   * - DUMP
     - N_DUMP
     - 0
     - 1
   * - CLOSE
     - 1
     - 0
     - 0
   * - IDLE, hold
     - N_PRE
     - 1
     - 0

An event that follows a trip held high starts every N_DUMP + N_PRE + 2 clocks (16 clocks, 320 ns). pre falls on the third clock edge after a trip edge, 40 to 60 ns after it. The counter adds one in the clock in which pre falls. At 4095 it holds, the next event sets ovf, and removals go on, so the front end stays in range after saturation.

Special cases
~~~~~~~~~~~~~

A low rst_n clears reset_sync at once. That holds every other register in reset, so pre goes high, dump low, rst high, and the counter and ovf clear without a clock. Two clocks after rst_n rises the sequencer leaves reset. rst is the inverted output of the second reset flop, so it has no glitch.

The en pin is ANDed with trip in front of the synchroniser. A late or early en therefore reaches the state machine only through two flops, and it cannot leave state and pre disagreeing. An event in progress when en falls runs to its end, and none starts while en is low.

pre and rst come from flops with an inverter behind them, because the kit has no flop with an asynchronous set outside its scan cells. An inverter on a single flop output cannot glitch.

Clock gating
~~~~~~~~~~~~

The counter and ovf are clocked through the kit's latch clock gate ``sg13g2_lgcp_1``, which passes only the clock edge on which an event starts. Its latch is transparent while clk is low, and start changes only after the rising edge, so the gated clock has no runt pulse. The flow and OpenSTA see the cell as an integrated clock gate and time its enable. Icarus cannot read the kit's Verilog models, so ``rtl/sim/sg13g2_lgcp_1.sv`` stands in for the cell in every simulation, and synthesis and the flow take the kit cell itself. Without the gate the first netlist drew 37 uW at tt, over the 30 uW budget.

Build
-----

``make -C rtl`` builds the first two targets below.

.. list-table:: Targets
   :header-rows: 1

   * - Target
     - Output
     - Contents
   * - vvp
     - build/rtl/sequencer.vvp
     - Icarus image for ``d_cosim`` (``simulation="ivlng"``)
   * - synth
     - build/synth/sequencer.v, build/synth/sequencer.spice
     - Yosys netlist on the typical Liberty, and the subcircuit ``sequencer_gates`` of kit cells with dvdd and dvss first
   * - test
     - build/rtl/sequencer_tb.log
     - self-checking testbench ``rtl/sequencer_tb.sv``, which prints ``N passed, N failed``

The synthesis script is ``rtl/synth.tcl``. Yosys's ``write_spice`` knows no supply pins, so the script reads blackbox modules in the kit's pin order without VDD and VSS, and then appends dvdd and dvss to every instance. This relies on every cell in ``sg13g2_stdcell.spice`` having its supplies last.

The synthesised netlist holds 85 cells (1800 um2), of which 25 are sg13g2_dfrbpq_1 flops and one is the sg13g2_lgcp_1 clock gate.

Co-simulation wrapper
---------------------

``ip/sequencer_cosim.sp`` holds the subcircuit ``sequencer_cosim``. Each input passes an sg13g2_buf_1 and an adc_bridge with its threshold at dvdd/2. Each output passes a dac_bridge with levels 0 and dvdd and 100 ps edges, and then an sg13g2_buf_1 that drives the port. The ``d_cosim`` delay is 100 ps and the adc_bridge delays are 1 ps, because XSPICE defaults them to 1 ns.

The Icarus shim of ``d_cosim`` lists the inputs of the top module in declaration order and then its outputs. A bus is given most significant bit first, so count11 comes before count0. The bench confirms this, since count0 toggles at every event.

The model line reads ``$ROOT/build/rtl/sequencer.vvp``. signoff replaces ``$ROOT`` and links the image into the run folder. A hand run needs the path written out.

Note that the Icarus outputs stay unknown until the first input edge, and the dac_bridge drives them at dvdd/2 until then. The phases inputs therefore sit at mid-level for the first nanosecond of a run, which draws a short crowbar current in the shifters. The bench measurements start at 150 ns.

Phases
------

``ip/phases.sp`` contains ``phases`` and its helper subcircuits ``phases_shift``, ``phases_nor``, ``phases_inv``, ``phases_drive`` and ``phases_soft``.

Every hv stage of the block runs between avss and an inner supply ``rail``, which a diode-connected 20u/0.4u pmos takes from avdd and 340 fF of MIM holds. The drives of the two pmos switch gates (dump_hb and rst_hb) fall only to an inner ground ``floor``. A 0.3u/20u pmos from rail passes about 1 uA into 150 kohm of rppd to avss, which sets floor near 0.15 V when idle. A diode-connected 2u/0.45u nmos and 600 fF of MIM take the charge of a falling drive. The same current keeps rail a pmos threshold below avdd when the block is idle. An edge still kicks a held node some 10 mV past the level that holds it, but no device of the block then has one terminal at avss and another at avdd, and the pmos switches, whose bodies are on avdd, never see a gate below avss.

Each input enters ``phases_shift`` through three lv inverters on dvdd. Two of them drive the hv pull-downs, in_d in phase with the input and in_b inverted. Both rise fast through a 1u/0.13u pmos and fall slowly through a 0.15u/2u nmos, so at every input edge the pull-down that takes over is on before the other lets go. A 10 fF MIM capacitor on each holds it near dvss while the input moves. Each pull-down is a 4u/0.45u hv nmos under a 4u/0.45u cascode whose gate is on rail. The two pull-downs set a latch of cross-coupled inverters with 0.3u/0.5u pmos, weak enough that 1.08 V of gate drive wins against them at ss, -20 C and avdd 3.6 V, and 0.5u/0.45u nmos keepers. Each latch node carries 20 fF of MIM. The latch node ``high`` follows the input.

Every hv gate that switches is reached through ``phases_soft`` (40 kohm of rppd and 20 fF of MIM), except the feedback inputs of the NOR gates. For the trim bits the softened latch node drives an inverter to X_hb and, through a second softener, an inverter to X_h. The inverters have 1u/0.45u nmos and 2u/0.4u pmos. For rst the softened latch node drives both an inverter to rst_b, which leads through a softener and an inverter to rst_h, and ``phases_drive`` to rst_hb. ``phases_drive`` is the same inverter with its nmos source on floor.

For pre and dump an inverter after the latch gives the complement of the input, which enters a NOR through a softener. The pre NOR takes the final dump_h and the dump NOR takes the final pre_h, so a phase can rise only after the other has fallen below the NOR threshold at the switch gate itself. The NOR output passes a softener and an inverter to X_hb, and another softener and inverter to X_h. For dump the softened NOR output drives the inverter to dump_b, which leads to dump_h, and ``phases_drive`` to dump_hb, so dump_hb opens the dump switch before dump_h lets the pre NOR go. The NOR's pmos stack node is recharged from rail by ``xp_restore`` while the feedback input is high. Its gate is the feedback inverted after a softener (pre_late, dump_late), so the restore lets go only after ``xp_feedback`` has turned on.

Apart from the 1 uA through rail and floor, no static state has a conducting path from avdd to avss.

Results
-------

``benches/phases_stress.sp`` runs the block alone at avdd 3.6 V and the corner's own dvdd. Each input comes from a source through 1 kohm and an sg13g2_buf_1, as from the sequencer. Every output drives the devices that it drives in the removal array and the integrator, at their sizes there, with the MIM units and the plate, vpre held at 0.3 V, the input node at 2.1 V and 5 fF of wire on each output. The run goes through one event in order, dump requested before precharge opens, precharge requested back before dump opens, both switching at the same instant, rst both ways and every trim bit both ways. ``python3 -m rotiq.phases_stress`` prints the largest voltage between any two terminals of an sg13_hv device of the block or of a gate load (``stress_v``), and the lowest and highest voltage of any node of the block. The delays and the overlap were taken from the waveforms of the same runs, each delay from the input crossing dvdd/2 to the output crossing avdd/2. The overlap is the time during which pre_h is above avdd/2 while dump_hb is below it.

.. list-table:: Phases stress bench, signoff sim, schematic, avdd 3.6 V
   :header-rows: 1

   * - Corner
     - stress_v (V)
     - Lowest node (V)
     - pre to pre_h fall (ns)
     - dump to dump_hb fall (ns)
     - dump to dump_hb rise (ns)
     - pre to pre_h rise (ns)
     - Overlap (ns)
   * - tt, dvdd 1.2 V
     - 3.4222
     - -0.083
     - 5.12
     - 7.54
     - 4.05
     - 8.55
     - 0
   * - ss_cold, dvdd 1.08 V
     - 3.4065
     - -0.085
     - 6.62
     - 8.83
     - 5.41
     - 10.02
     - 0
   * - ss_hot, dvdd 1.08 V
     - 3.4438
     - -0.078
     - 7.21
     - 10.49
     - 5.88
     - 11.71
     - 0
   * - ff_hot, dvdd 1.32 V
     - 3.4412
     - -0.085
     - 4.34
     - 7.14
     - 3.39
     - 7.99
     - 0

The row ``phases_stress`` (at most 3.6 V) is met at every corner. The largest figure is the gate to body voltage of the reset switch in the integrator, whose body is on avdd, while rst_hb sits on floor. Inside the block the largest figure is 2.93 to 3.19 V, about rail minus avss, on a latch device of the rst shifter. The lowest node is in_b or in_d of a shifter, which are on dvdd and drive only the gates of the hv pull-downs, and the highest node is avdd itself. In the same runs rail sits at 2.93 to 3.19 V when idle and falls to 2.56 to 2.67 V at the edges, and floor sits at 0.16 to 0.20 V when idle and rises to 0.33 to 0.42 V after a drive falls.

The synthesised netlist was simulated as transistors by hand at tt (1.2 V, 27 C) for 2.1 us, with a trip every 400 ns. It drew 20.8 uW on average and 14.3 uW while idle, and gave a dump of 160 ns with 20 ns from pre falling to dump rising. The testbench also passes 25 of 25 checks on ``build/synth/sequencer.v`` with the kit's Verilog models, whose specify blocks Icarus cannot read and were removed for that run.

Sequence bench
~~~~~~~~~~~~~~

``benches/sequence.sp`` runs ``sequencer_cosim`` and ``phases`` for 2.1 us from a 50 MHz clock with 0.5 ns edges through 50 ohm onto a 10 fF wire estimate. rst_n rises at 100 ns. Five trips of 80 ns come through 1 kohm. The second falls inside an event and the fourth while en is low, so three events are expected. Trim is code 16. The switch drives are loaded with 20 to 40 fF and the count pins with 5 fF.

.. list-table:: Sequence bench, ``signoff sim signoff/rotiq.toml sequence``, schematic
   :header-rows: 1

   * - Corner
     - dump_ns
     - gap_ns
     - gap2_ns
     - events
   * - tt
     - 155.64
     - 24.12
     - 24.50
     - 3
   * - ss_cold
     - 154.76
     - 24.81
     - 25.66
     - 3
   * - ss_cold, avdd 3.6 V
     - 156.46
     - 23.28
     - 23.64
     - 3
   * - ff_hot
     - 156.20
     - 23.72
     - 23.97
     - 3

Logic bench and reset test
--------------------------

``python3 -m rotiq.logic`` (the ``logic`` bench, ``make logic``) runs two Icarus benches around the channel model of ``model/`` with the parameters fitted at tt (``model/typical.args``), so that the sequencer sees trips from the model's comparator and its removals act on the model's integrator.

``model/logic_tb.sv`` checks on every clock, 1 ns after the rising edge, that precharge and dump are never closed together, that dump closes exactly one clock after precharge opens and stays closed N_DUMP clocks, that precharge closes one clock after dump opens and stays closed at least N_PRE clocks, that events are at least 16 clocks apart, that the count moves by one at each event start and never otherwise, that ovf is set only at a full count, and that no output is unknown. A low rst_n must clear every output at once. Around these checks it runs 1 uA for 5 us, a reset during a dump, en dropped during a dump with the output held below threshold, back-to-back trips at 2 uA (which must reach the 16-clock spacing), a trip forced high on a rising clock edge (the event must start two or three clocks later), and a count at 1.4 uA through 4095 to ovf, with removals going on after it. It prints ``failures``, and a watchdog at 3 ms of simulated time fails a bench that does not finish.

``model/reset_tb.sv`` asserts rst_n at power-up with en unknown, releases it while en is still unknown, then runs events and resets once more. It counts unknown output bits at 263 samples and prints ``reset_unknowns``. The kit's Verilog models do not compile in Icarus 13 (``ifnone`` with an edge-sensitive path), so the reset test runs on the RTL, not on the gate netlist.

.. list-table:: Logic bench, the sign-off run named in the README
   :header-rows: 1

   * - Figure
     - Value
   * - checks
     - 392867
   * - events
     - 4128
   * - failures
     - 0
   * - reset_unknowns
     - 0

The planted fault ``tests/faults/dump_before_precharge.patch`` closes dump on the start clock and opens precharge a clock later. The logic bench then fails 20627 checks (run by hand on a patched copy).

Flow
----

``python3 -m rotiq.flow`` (the ``flow`` bench, ``make flow``) runs the stock OpenROAD flow in ``$FLOW_HOME`` on ``rtl/sequencer.sv`` to detailed routing, with the settings in ``flow/config.mk``: both the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the kit, clock tree clusters of 8, the routing tracks on the cell grid, and timing repair after the tree with the SDC read again (``flow/post_cts.tcl``). The routed design is then timed with OpenSTA at each corner alone, after RC extraction, with a 5 % derate on cells and nets (``flow/timing.tcl``). All folders lie under ``build/flow``.

The SDC (``flow/sequencer.sdc``) sets the 50 MHz clock and gives rst_n, en and trip half the period, because they reach only synchroniser flops. It makes no hold check from them, and it gives every output 10 ns for the level shifters.

.. list-table:: Flow, the sign-off run named in the README (routed layout)
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow
     - 8.79
     - 0.35
   * - fast
     - 9.43
     - 0.08

Detailed routing leaves no violation. The worst hold path ends at the ``dump`` output at the fast corner. The flow took 102 s on two cores in that run.

Design notes
------------

**Unsynchronised enable.** The first cut used en directly in the start condition. An en edge near the clock could set state but not pre, which leads to dump closing while precharge is still closed. en now enters the trip synchroniser.

**Logic power.** The first netlist had 28 flops on the free-running clock and drew 37.0 uW at tt (31.1 uW idle). The counter clock is now gated (first with a latch and an AND gate, which the flow could not time, now with the kit's sg13g2_lgcp_1), rst is taken from the reset flop and en shares the trip synchroniser. The result is 20.8 uW with a trip every 400 ns and 14.3 uW idle.

**Yosys SPICE output.** ``write_spice`` wrote the top module without a ``.subckt`` line while it carried the top attribute, and it named bus bits ``count.N``. The script clears the attribute before writing and renames the nets.

**Unknown test in Icarus.** Icarus 13 returned 1 from ``$isunknown`` on a concatenation of known outputs. The testbench tests a named 16-bit vector of the outputs instead.

**Stuck testbench.** A counter that never reaches 4095 left the saturation test waiting forever. A watchdog now fails the run after 3 ms of simulated time.

**Duplicate helper cells.** signoff drops the bench's copy of ``phases`` but not of its helper subcircuits, so ngspice warns that they are defined twice and keeps the first copy. Both copies come from the same file.

**Shifter overshoot at avdd 3.6 V.** In the first cut the 4u pull-downs drove the latch nodes of the shifters directly from the dvdd inputs. When an input fell, the pull-down released its node while nothing else held it, and its gate-drain and channel charge took the node to -0.53 V. When an input rose, the same capacitance lifted the other node, held only by the weak pmos, to 3.79 V. The pmos gates then saw up to 4.13 V (phases_stress deck, ff_hot). The pull-downs are now cascoded, the latch has nmos keepers, the pull-down gates overlap so that a released node is already being pulled up, and every switching hv gate is driven through a softener. Each step exposed the next coupling path, as the table shows (phases_stress deck at ff_hot, schematic, run in ngspice with the corner's kit files, and signoff sim from the inner rails on). Every stage that swings from avss to avdd overshoots by some 10 mV at its own edges, so the last designs move the levels inward instead. The hv stages now run from rail, and the drives of the pmos switch gates fall only to floor. A floor held by its diode alone idles at 14 mV at ss_cold, which an edge takes to 0.7 mV. A 1 uA bleed lifted it to 0.69 V, where the dump switch is weak enough that settling took 137.8 ns at ss_cold against 62.7 ns (settle bench, signoff sim). The bleed now runs through 150 kohm, which holds floor near 0.15 V.

.. list-table:: Phases designs at avdd 3.6 V
   :header-rows: 1

   * - Design
     - stress_v (V)
     - Limiting node
   * - first cut
     - 4.135
     - latch nodes at -0.53 V and 3.79 V
   * - cascoded pull-downs, gate drives that rise fast and fall slowly
     - 3.692 (4.600 at ss_cold)
     - NOR stack node kicked to -1.0 V at ss_cold when the feedback pmos turns on
   * - latch keepers, NOR stack restore, latch read through an inverter
     - 3.784
     - inverter edges of 60 to 160 ps drive the outputs to -0.18 V and 3.70 V
   * - softener before every switching hv gate
     - 3.847
     - a softened NOR feedback input kicked to -0.25 V by the NOR's own output edge
   * - NOR feedback from X_h, 20 fF on the latch nodes, smaller latch pmos and NOR, 10 fF on in_b and in_d
     - 3.614
     - NOR feedback inputs and latch nodes kicked 11 to 14 mV past avss and avdd
   * - hv stages on rail from a pmos diode, pmos switch gates down to floor from an nmos diode
     - 3.534 (3.599 at ss_cold)
     - floor idles near avss at ss_cold, so rst_hb reaches 0.7 mV and the reset switch sees 3.599 V from gate to body
   * - 1 uA from rail into the floor diode
     - 3.315
     - met, but floor at 0.69 V and settling at 137.8 ns (ss_cold)
   * - the 1 uA into 150 kohm, the floor diode only takes the charge of a falling drive
     - 3.463
     - met, but the power bench stopped on its timestep (see below)
   * - 600 fF on floor in place of 150 fF
     - 3.441
     - present design, the reset switch's gate to body with rst_hb on floor

**Power bench timestep with the inner rails.** With 150 fF on floor the power bench at tt stopped at 1.64 us on a timestep too small at ``clk`` (signoff sim), while the block before the inner rails completed at 1.0536 mW. With 600 fF on floor, or with the floor diode left out, it completes at 1.0475 and 1.0474 mW. The larger capacitor is kept, since it also holds floor lower while a drive falls.

**Settle operating point at ss_hot.** With the first mended block the operating point of the settle bench at ss_hot did not converge, ngspice fell back to a transient operating point, and the settle row read 921 ns (signoff sim, ss_hot). Changes that did not alter any DC level of the block flipped the outcome. The settle deck's fallback now ramps the supplies. With the present block the operating point converges at ss_cold and ss_hot, and the row reads 63.0 and 57.8 ns, against 60.8 and 57.5 ns for the block before the inner rails in the same deck (signoff sim, schematic phases). The same fallback is on the pending list for the crossing at ff, 85 C and AVDD 3.0 V.
