Channel
=======

Overload
--------

While ``out_fast`` is saturated, the input node is no virtual ground. A removal then shares its charge with
the input node, which moves during the dump after vpre was sampled, so packets removed in saturation are not
500 fC. Above AVDD the open dump and reset PMOS switches conduct as well.

The overload bench (``make overload``, outside CI) runs the whole channel on transistors at tt and ss_cold,
each trimmed at 1 uA as in the channel bench. A burst is a 60 ns charge pulse at zero held current. Before it,
a pulse sized from the 1 uA calibration run, as the packet bench sizes its x-ray pulses, leaves ``out_fast``
about 7 mV above the threshold, so every burst starts with the least room. A run with this pulse alone gives
the settled start level of ``out`` and the readout filter's time constant. Count and residual are read once
the sequencer is idle and ``out`` is within 1 mV of its final value. The collected charge is the count times
500 fC plus C_f,eff times the fall of ``out``.

The figures below are schematic, from ``make overload`` (1590 s on 4 workers), with every block as its
schematic, so the integrator here carries no wiring at all. The trim codes were 21 at tt and 13 at ss_cold,
and the readout filter measured 828 ns at tt and 994 ns at ss_cold. The highest input node is the one at tt.
A positive error reads high.

.. list-table:: Reconstructed charge of a burst at zero current (schematic)
   :header-rows: 1

   * - Burst (pC)
     - Events at tt
     - Error at tt (%)
     - Error at ss_cold (%)
     - Highest input node at tt (V)
   * - 0.2
     - 1
     - +2.04
     - +1.42
     - 2.10
   * - 0.5
     - 2
     - +1.62
     - +1.10
     - 2.12
   * - 1
     - 3
     - +0.84
     - +0.65
     - 2.28
   * - 1.5
     - 3
     - -1.85
     - -1.77
     - 2.50
   * - 2
     - 4
     - -4.34
     - -4.23
     - 2.71
   * - 3
     - 6
     - -8.76
     - -8.68
     - 3.14
   * - 4
     - 7
     - -12.97
     - -13.02
     - 3.57

The largest burst reconstructed within 1 % is 1 pC at both corners (``burst_1pct_pc``). The 0.2 and 0.5 pC
bursts miss 1 % by 4.1 and 3.1 fC at tt and 2.8 and 1.9 fC at ss_cold. Their one or two events are removed
with ``out_fast`` out of saturation, and the misses are within the trimmed packet's own tolerance of 495 to
505 fC. Bursts above 1 pC saturate ``out_fast`` and read low, because the replica's tracking gain of about
0.35 lets the packet shrink as the input node rises. At tt the input node stays below AVDD (3.3 V) up to
3 pC, so the deficit there does not come from the switches conducting at AVDD.

With 1 uA held for 5 us at tt and ``en`` low for 3 us of it, from just before the first event, no event
starts while ``en`` is low and ``out_fast`` saturates. The input node peaks at 3.138 V, below AVDD. All
9 events of the run come after ``en`` is high again, and the charge read after recovery is 6.1 % low
(307 fC less than the 5 pC collected).

Crossings
---------

``make crossings`` (outside CI) runs each block's shortest bench once at each crossing of the specification's
ranges that the sign-off corners leave out: ff and hot at AVDD 3.0 V, ss and cold at AVDD 3.6 V with DVDD
1.08 V, and the rppd corner opposed to the MOS and MIM corners. The drawn blocks are their extracted netlists
and the others schematics, with the kit's corner files for each crossing, at most four at once. A crossing is
given as MOS, rppd and MIM corner, temperature, AVDD and DVDD. The driver prints one line for each bench and
crossing, with the verdict of each figure that has a row in the locked limits, and fails when a run fails or
prints no figure. Where Newton finds no operating point, ngspice's fallback is set to ramp the supplies from
zero over 10 us and hold them to 60 us, as the chip starts, and the line and the summary name such runs. Its
runs are in ``build/crossings``. The tables below were made before the integrator was drawn, except where
they say otherwise, and the whole set then took 47 CPU minutes (12 minutes on four workers).

.. list-table:: Sequence bench at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - dump_ns
     - gap_ns
     - gap2_ns
     - events
   * - ff, typ, typ, 85 C, 3.0 V, 1.08 V
     - 160.64
     - 19.36
     - 19.36
     - 3
   * - ss, typ, typ, -20 C, 3.6 V, 1.08 V
     - 160.37
     - 19.64
     - 19.63
     - 3
   * - ss, bcs, wcs, 27 C, 3.3 V, 1.2 V
     - 160.56
     - 19.44
     - 19.43
     - 3
   * - ff, wcs, bcs, 27 C, 3.3 V, 1.2 V
     - 160.49
     - 19.52
     - 19.51
     - 3
   * - tt, bcs, wcs, 27 C, 3.3 V, 1.2 V
     - 160.51
     - 19.49
     - 19.48
     - 3
   * - tt, wcs, bcs, 27 C, 3.3 V, 1.2 V
     - 160.51
     - 19.49
     - 19.48
     - 3

Every crossing gives the three events that the sequence bench expects. At ss, -20 C, AVDD 3.6 V and DVDD
1.08 V, where the up-shifters have the least gate drive against their pull-ups, the dump lasts 160.37 ns and
precharge and dump are 19.6 ns apart at both edges.

.. list-table:: Noise bench at the crossings (schematic)
   :header-rows: 1

   * - Crossing
     - enc_e
     - amplifier_e
     - removal_e
     - replica_e
     - C_f,eff (fF)
     - trimmed C_sw (fF)
   * - ff, typ, typ, 85 C, 3.0 V, 1.08 V
     - 429
     - 200
     - 325
     - 197
     - 502.9
     - 295.3
   * - ss, typ, typ, -20 C, 3.6 V, 1.08 V
     - 347
     - 167
     - 256
     - 163
     - 502.2
     - 258.0
   * - ss, bcs, wcs, 27 C, 3.3 V, 1.2 V
     - 392
     - 189
     - 277
     - 203
     - 552.6
     - 252.8
   * - ff, wcs, bcs, 27 C, 3.3 V, 1.2 V
     - 370
     - 174
     - 300
     - 129
     - 452.5
     - 301.7
   * - tt, bcs, wcs, 27 C, 3.3 V, 1.2 V
     - 392
     - 188
     - 284
     - 193
     - 552.5
     - 267.9
   * - tt, wcs, bcs, 27 C, 3.3 V, 1.2 V
     - 367
     - 175
     - 291
     - 139
     - 452.5
     - 282.3

Every crossing meets the 450 e row, the highest estimate being 429 e at ff, typ, typ, 85 C and 3.0 V. No
crossing meets the 300 e stretch row.

The channel rows come from ``python3 -m rotiq.crossings channel settle replica`` with the drawn core as its
extracted netlists (``signoff extract signoff/core.toml removal replica``) and the other blocks as schematics,
the way the sign-off runs simulate it (98 CPU minutes on 4 workers for the three benches).

.. list-table:: Channel bench at the crossings, 1 uA for 5 us (extracted core)
   :header-rows: 1

   * - Crossing
     - Trim code
     - Packet at code 14 (fC)
     - Trimmed packet (fC)
     - Count
     - Charge error (%)
   * - ff, typ, typ, 85 C, 3.0 V, 1.08 V
     - 19
     - 466.7
     - 499.0
     - 10
     - 0.26
   * - ss, typ, typ, -20 C, 3.6 V, 1.08 V
     - 10
     - 534.4
     - 503.2
     - 9
     - 0.58
   * - ss, bcs, wcs, 27 C, 3.3 V, 1.2 V
     - 4
     - 590.6
     - 504.6
     - 9
     - 0.98
   * - ff, wcs, bcs, 27 C, 3.3 V, 1.2 V
     - 29
     - 419.0
     - 500.6
     - 10
     - 0.13
   * - tt, bcs, wcs, 27 C, 3.3 V, 1.2 V
     - 7
     - 557.3
     - 499.7
     - 9
     - 0.03
   * - tt, wcs, bcs, 27 C, 3.3 V, 1.2 V
     - 23
     - 447.4
     - 500.1
     - 10
     - 0.05

Every crossing meets the channel row. The run at ss with rppd bcs and MIM wcs had needed ngspice's transient
fallback for its operating point. With the drawn integrator and Newton started at 2.2 V on the reference,
the input node and ``out_fast`` (``benches/event.sp``), its operating point converges, and the run reads
0.81 % at code 3 with a trimmed packet of 496.0 fC and 9 events (``python3 -m rotiq.crossings channel --crossing ss_rbcs_cwcs_27C_3.3V_1.2V``, drawn blocks extracted). An
earlier run with the whole core as schematics missed the row at ff with rppd wcs and MIM bcs (5.8 %, code 31
reaching 470.6 fC), because the schematic lacks the 30 fF of plate wiring that the drawn array adds and that
the trim is sized for.

Power-up at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~

A failed operating point can hide a second state, such as a bias at zero current or a latched integrator or
replica. ``make power-up`` brings the front end up from a supply ramp from zero (10 us, read 30 us later),
with the sequencer's reset outputs, and compares that state with the operating point of the same circuit, at
the two crossings whose runs had needed the fallback (drawn blocks extracted).

.. list-table:: Operating point against the state after the ramp (make power-up)
   :header-rows: 1

   * - Crossing
     - in (V)
     - vth (V)
     - vpre (V)
     - Supply (uA)
   * - ff, typ, typ, 85 C, 3.0 V, 1.08 V
     - 1.9754 / 1.9795
     - 1.0058 / 1.0091
     - 0.2763 / 0.2777
     - 328.97 / 328.98
   * - ss, bcs, wcs, 27 C, 3.3 V, 1.2 V
     - 2.2509 / 2.2546
     - 1.1186 / 1.1217
     - 0.2670 / 0.2682
     - 355.76 / 355.72

Both reach the state of their operating point with the bias running and neither the integrator nor the
replica latched. The ramped state lies 3.7 to 4.0 mV high, because the reference's power-up bypass is still
closed 30 us after the ramp. There is no second state. The earlier fallback had held the supplies for only
10 us, with the gigaohm vref filter still moving, which is what the 927 ns settling figure at ff, 85 C and
AVDD 3.0 V measured. With the supply-ramp start the settle bench reads 45.8 ns there (``python3 -m
rotiq.crossings settle --crossing ff_rtyp_ctyp_85C_3V_1.08V``, drawn blocks extracted), and the settle deck now takes its
transient operating point the same way wherever Newton fails.

Design failures
---------------

Operating point of the whole channel
   The first event runs stopped with "Transient op failed, timestep too small", and a forced operating point
   left the input node at 0 V with ``out_fast`` at the rail. Icarus cannot run before the operating point, so
   ``d_cosim`` reported every sequencer output as 0, which opened the integrator reset, and the integrator
   then has no DC path. The sequencer wrapper now repeats the asynchronous path of ``rst_n`` with XSPICE
   gates, so pre and rst are high and dump is low while ``rst_n`` is low, as the reset flops give in silicon.
   The operating point then converges without gmin or source stepping.

Simulation time
   A 1.6 us event run of the whole channel took about 3 minutes with a 0.2 ns step limit and reltol 1e-4. A
   1 ns step limit and reltol 1e-3 bring it to under 2 minutes. The packet of a 1 uA event moved by 0.01 %
   between the two tolerances.

Settle bench out of range
   The first settle runs started the removal from the reset level. The output then stepped 1 V above it, past
   the top of its swing at avdd 3.0 V, and at ss_hot the loop let go of the input node. An x-ray pulse of one
   packet now brings ``out_fast`` down to the threshold first, where a removal starts in operation.

vref off its DC value at 85 C
   At ss_hot the operating point needed ngspice's transient fallback, which cannot settle the gigaohm filter
   of vref. The removal then settled on a vref that moved 30 mV/us. A 1 Tohm shunt on every node
   (``rshunt``, in the sign-off options) lets the ordinary operating point converge. It leaks 2 pA from the
   input node and moves vref by about 2 mV.

Power bench time
   With the logic as stdcell transistors, a 2.5 us run with a 0.2 ns step limit took over 20 CPU minutes. A
   1 ns limit over 1.7 us failed with a time step too small on ``clk``, which had no capacitance beside the
   50 ohm source. A 10 fF wire estimate on the clock line was added.

Clock edges on the analog matrix
   The 50 MHz clock reached the sequencer's bridge through a stdcell input buffer, whose 50 ps edges ngspice
   resolved with the whole channel, although the clock drives no analog node. The packet bench's code-14 deck
   at tt (core and integrator extracted) took 4208 time points and 20322 iterations, and in the sign-off run of 07264eb the channel, packet and
   model benches took 590 to 950 s a corner. The clock now goes from its 50 ohm source with 0.5 ns edges and a
   10 fF wire estimate straight to the bridge. The same deck then takes 3515 points and 10476 iterations, and the
   sign-off's packet, model and channel runs about 400, 400 and 320 s a corner (run of 36f81cd). The power
   bench keeps the clock into the sequencer's stdcells, since their supply current is part of its row.
