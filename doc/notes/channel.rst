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

The figures below are schematic, from ``make overload`` (785 s on 4 workers, about 39 CPU minutes). The trim
codes were 15 at tt and 7 at ss_cold, and the readout filter measured 437 ns at tt and 526 ns at ss_cold. The
highest input node is the one at tt. A positive error reads high.

.. list-table:: Reconstructed charge of a burst at zero current (schematic)
   :header-rows: 1

   * - Burst (pC)
     - Events at tt
     - Error at tt (%)
     - Error at ss_cold (%)
     - Highest input node at tt (V)
   * - 0.2
     - 1
     - +1.70
     - -1.24
     - 2.09
   * - 0.5
     - 1
     - +0.48
     - -0.71
     - 2.11
   * - 1
     - 2
     - +0.11
     - -0.82
     - 2.27
   * - 1.5
     - 3
     - -1.96
     - -2.79
     - 2.49
   * - 2
     - 4
     - -4.34
     - -5.16
     - 2.70
   * - 3
     - 6
     - -8.53
     - -9.35
     - 3.13
   * - 4
     - 7
     - -12.65
     - -13.31
     - 3.56

The largest burst reconstructed within 1 % is 1 pC at both corners (``burst_1pct_pc``). The 0.2 pC burst
misses 1 % by 3.4 fC at tt and 2.5 fC at ss_cold. Its one event is removed with ``out_fast`` no lower than
0.62 V, out of saturation, and the miss is within the trimmed packet's own tolerance of 495 to 505 fC. Bursts
above 1 pC saturate ``out_fast`` and read low. At tt the input node stays below AVDD (3.3 V) up to 3 pC, so
the deficit there does not come from the switches conducting at AVDD.

With 1 uA held for 5 us at tt and ``en`` low for 3 us of it, from just before the first event, no event
starts while ``en`` is low and ``out_fast`` saturates. The input node peaks at 3.125 V, below AVDD. All
9 events of the run come after ``en`` is high again, and the charge read after recovery is 5.5 % low
(276 fC less than the 5 pC collected).

Crossings
---------

``make crossings`` (outside CI) runs each block's shortest bench once at each crossing of the specification's
ranges that the sign-off corners leave out: ff and hot at AVDD 3.0 V, ss and cold at AVDD 3.6 V with DVDD
1.08 V, and the rppd corner opposed to the MOS and MIM corners. These are schematic runs of
every block, with the kit's corner files for each crossing, at most four at once. A crossing is given as MOS,
rppd and MIM corner, temperature, AVDD and DVDD. The driver prints one line for each bench and crossing, with
the verdict of each figure that has a row in the locked limits, and fails when a run fails, prints no figure,
or needs the transient fallback for an operating point that its figures rely on. Its runs are in
``build/crossings``, and the whole set took 47 CPU minutes (12 minutes on four workers).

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

Every crossing meets the channel row. At ss with rppd bcs and MIM wcs the operating point of the calibration,
trim and channel runs fell back to a transient one, so that figure (0.98 %) is not a clean measurement, and
the trim search settled one code above the best one (504.6 fC). An earlier run with the whole core as
schematics missed the row at ff with rppd wcs and MIM bcs (5.8 %, code 31 reaching 470.6 fC), because the
schematic lacks the 30 fF of plate wiring that the drawn array adds and that the trim is sized for.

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
