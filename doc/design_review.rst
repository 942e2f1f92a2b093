Design review
=============

The plan was reviewed against the specification before design by reviewers who had no part in it. They worked
cases by hand from the kit's model and corner files. A second review of the plan added three cases. The table
keeps each fault, its severity, the fix or the reason for none, and the test or run that covers it. Serious
faults are named in bold.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - **Level shift moves more than the trim can take back.** SF_p fed from a constant-gm current gives a
       packet near 587 fC at ss_hot, which code 0 cannot bring below 505 fC.
     - serious
     - SF_p is biased near its zero-temperature-coefficient point by the temperature-flat current of the bias,
       and the resistor drop is a ratio of two rppd resistors. The trim LSB is 1.0 % of the array, so the
       reach is -16 % and +15 %, wider than the "about +-12 %" of the specification, because the MIM moves
       +-10 % between the cap corners on its own.
     - ``replica`` bench (``replica.v_ls`` at every corner, a stretch row); ``packet.q_pretrim_fc`` and
       ``packet.code`` at every corner; the model's ``packet_trimmed`` row and ``model.packet_pretrim_fc`` at every corner.
   * - DR-2
     - **Removal noise counted once per event.** The plate is sampled when precharge opens and again when dump
       opens.
     - serious
     - The hand term is kT (C_sw + C_sw || C_node) at the corner's temperature.
     - ``noise`` row at every corner, with ``noise.removal_e`` printed on its own.
   * - DR-3
     - **Noise, settling and power cannot all be met by the loop's own load.**
     - serious
     - A readout filter (R_r, C_r) on the residual output sets the noise bandwidth. The loop keeps about
       1.5 pF.
     - ``noise``, ``settling`` and ``power`` rows on one design point.
   * - DR-4
     - **Reset state has the least phase margin and was not benched.**
     - serious
     - The stability bench runs the idle, dump and reset states, with the reset switch's on-resistance, and
       reports the lowest margin.
     - ``phase_margin`` row.
   * - DR-5
     - **Settling at ss_cold had no margin.**
     - serious
     - Small loop load and the budget taken at ss_cold currents.
     - ``settling`` row at ss_cold and ss_hot.
   * - DR-6
     - **CI time exceeded 30 minutes on 8 cores.**
     - serious
     - The sequencer runs in ``d_cosim``, and the event deck feeds the clock straight to its bridge. Trimmed
       benches trim with one event at code 16 and one at a computed code. Faults aim at short benches, and
       layout slips are judged by LVS.
     - ``.ci/run`` prints the signoff wall time.
   * - DR-7
     - **The output-step packet turns a feedback-capacitor error into false flatness.**
     - serious
     - The effective feedback capacitance is I over the slope of the ramp at 1 uA in the same bench. The channel
       residual uses the same calibration.
     - ``tests/test_waveform.py`` (feedback capacitor 10 % off), ``flatness`` rows.
   * - DR-8
     - The output dips about 0.2 V below the threshold at 1 uA before dump closes.
     - minor
     - Voltage plan floor of 0.85 V.
     - ``channel.out_fast_low_v``
   * - DR-9
     - SF_p recharges the plate more slowly than 100 ns of precharge.
     - minor
     - 12.5 uA in SF_p, N_pre of 6, both parameters.
     - ``channel`` and sustained 2 uA runs.
   * - DR-10
     - A settle deck cut at 200 ns can never fail.
     - minor
     - Dump held 1 us in the settle deck.
     - ``settling`` row.
   * - DR-11
     - One event at 2 uA says nothing about sustained operation.
     - minor
     - Three sustained events at 2 uA.
     - ``flatness_2u`` stretch row.
   * - DR-12
     - ``.ac`` and ``.noise`` decks without a DC path at the input node.
     - minor
     - A DC path of negligible noise, and the operating point printed.
     - ``stability`` and ``noise`` decks.
   * - DR-13
     - SF_p with its body at avss has a gain near 0.82.
     - minor
     - Budgeted.
     - ``flatness`` rows.
   * - DR-14
     - The open dump switch leaks up to about 0.1 nA at 85 C.
     - minor
     - Stated in the datasheet, calibrated at 1 uA.
     - ``core`` bench (``core.leak_pa`` at ss_hot and ff_hot), the datasheet's leakage figure.
   * - DR-15
     - 3.6 V gate drive exceeds the 3.3 V rating.
     - minor
     - Rated lengths, stated in the datasheet.
     - ``make stress``, the datasheet's stress figures.
   * - DR-16
     - DVDD 1.08 V with AVDD 3.6 V at ss and cold was missing from the crossings.
     - minor
     - Added to the crossings.
     - ``sequence`` bench at ss_cold with vdd 3.6 V.
   * - DR-17
     - A pulse over about 2.5 pC, or en low for 3 us at 1 uA, clips the output.
     - minor
     - Range stated, recovery benched.
     - ``make overload``, recorded in the channel note.
   * - DR-18
     - Count and residual read at exactly 5 us can be one packet apart.
     - minor
     - Read after the sequencer is idle.
     - ``channel`` bench.
   * - DR-19
     - The trim reach is asymmetric.
     - minor
     - Both reaches stated.
     - Trim figures.
   * - DR-20
     - The stretch noise of 300 e is below the removal term.
     - minor
     - None, a stretch row.
     - ``noise_low`` stretch row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - **The readout filter loads the integrator.** R_r on out_fast draws about 20 uA after a 1 V step, which
       the loop supplies through an input error of about 30 mV, still 12 mV at 200 ns (0.7 % of the packet).
     - serious
     - A unity-gain buffer with NMOS and PMOS input halves drives R_r from out_fast. Its input capacitance is
       about 55 fF and it adds 72 to 89 e to the noise estimate.
     - ``settling`` row, which measures the removal plate and so sees any input-node tail.
   * - R-2
     - **Replica noise sampled on the removal capacitor was left out.** The precharge sink's noise through
       R_ls adds about twice kT/C_sw.
     - serious
     - The noise deck also runs ``.noise`` at the plate with precharge closed. Its excess over kT/C_sw is
       added to ``noise.enc_e`` and printed as ``noise.replica_e``. The case held and was worse than the review
       found (1200 to 1330 e on the first cut). The replica now drives ``vpre`` from a follower with 5 pF of
       decoupling, and its level-shift current is a gate-source voltage over rppd rather than a mirrored bias
       current, which brings the term to 190 to 224 e.
     - ``noise`` row at every corner.
   * - R-3
     - **V_ls compensation relies on resistor and threshold corners moving together.**
     - serious
     - The case held (+5.8 % and -6.5 % on the first cut with passives opposed). No replica built from
       followers and rppd held +-3 % over the independent crossings, so the trim is sized for the measured
       spread of +-9.5 % instead (replica note, with the designs that were measured).
     - ``trim_reach`` row over every crossing of MOS, rppd, MIM, temperature and AVDD.

Review of the revision after the first cut
------------------------------------------

The revised plan (replica at low impedance, a larger packet swing, the noise budget, the trim reach over
independent crossings, overload and the core bench) was reviewed again against the specification and the
first cut's figures. Two cases were also found by simulating the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-21
     - **The trim could not reach the level-shift tolerance.** With the MIM at its bcs corner and V_ls 3 %
       low the packet needs +14.5 %, beyond the reach of a 0.85 % step centred on code 16.
     - serious
     - The step and the typical code are set from the measured spread over every crossing. The level
       shift moves more than the planned 3 % (see the replica note), so the unit is 4.2 fF, about 1.4 % of
       the packet, with the typical packet at code 14. The reach is then wider than the "about +-12 %" of the
       specification, because the MIM moves +-10 % on its own and the level shift up to +-9 %.
     - ``trim_reach`` row (``trim_reach.margin_lsb`` at least 1 over every crossing of MOS, rppd, MIM,
       temperature and AVDD), with ``trim_reach.spread_pct`` and the level shift printed. The model's
       ``packet_trimmed`` row is not built yet.
   * - DR-22
     - **A higher input node pushes out_fast above its measured range at AVDD 3.0 V.**
     - serious
     - The swing comes from a lower vpre (about 0.3 V), and vref stays near 2.1 V. The settle bench sizes its
       x-ray as C_f,eff times (vref - vth), so that the removal starts at the threshold.
     - ``make headroom`` (DC gain and buffer error against out_fast at ss_cold and at ff with rppd and MIM
       bcs, 85 C, AVDD 3.0 V, recorded in the integrator note); ``out_fast_peak_v`` printed by the packet and
       settle benches.
   * - DR-23
     - The removal term alone is about 316 e at cap wcs, so an amplifier term of 284 e leaves no margin.
     - minor
     - The readout capacitor is 8 pF, and the bias core is larger, which takes its flicker noise out of vref.
     - ``noise`` row with ``noise.amplifier_e``, ``noise.removal_e`` and ``noise.replica_e`` printed.
   * - DR-24
     - An LSB unit near the MIM's minimum width carries a perimeter term that does not follow the MIM
       corner.
     - minor
     - The unit is 1.62 um square, and the step is measured rather than computed from the drawn sizes.
     - ``trim_reach`` bench (steps at both sides of the major carries), trim search with the measured step.
   * - DR-25
     - The CPU table left out the trim reach and core benches.
     - minor
     - Both are short runs of the core alone.
     - ``.ci/run`` prints the signoff wall time.
   * - DR-26
     - A burst's room depends on where out_fast starts, and en low at 1 uA can lift the input node past
       AVDD.
     - minor
     - Bursts start just above the threshold, and the loss is shown.
     - ``make overload``, recorded in the channel note.
   * - DR-27
     - No binding row sees vpre recover at the sequencer's shortest spacing.
     - minor
     - The core bench prints the packet at 17 clocks beside its row.
     - ``core`` bench (``core.shortest_change_pct``).
   * - DR-28
     - **Bursts that saturate the integrator are not reconstructed.** The input node is no virtual ground
       during the dumps, so the packets removed in saturation differ from the trimmed packet.
     - serious
     - None in this architecture. The burst range is measured and stated. On the present replica, whose
       tracking gain is 0.34 to 0.38, bursts above 1 pC read low rather than high.
     - ``make overload``, recorded in the channel note, and the README's burst range.
   * - DR-29
     - **The trim stepped unevenly at its major carries**, because an open unit floats and keeps part of its
       charge, more for the small bits.
     - serious
     - Every trim unit has its own bottom-plate switch, so an open unit's leftover weight scales with the
       bit weight. The steps at 7 to 8, 13 to 15 and 15 to 16 lie within 0.94 to 1.09 of the mean step at the
       four sign-off corners.
     - ``trim_reach`` bench (``trim_reach.step_ratio_min``, ``trim_reach.step_ratio_max``).
   * - DR-30
     - One trim at room temperature drifts over temperature.
     - minor
     - None needed, because the specification trims at each corner. The drift is stated.
     - ``make drift``, the datasheet's drift figure.

Review of the model, logic and measurement runs
-----------------------------------------------

The model, the logic bench, the flow and the datasheet's measurement runs were worked through against the
specification once they ran. The cases below were found by those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-31
     - **The bias block rings at about 40 MHz after a disturbance.** A 10 fC kick on the high-impedance node
       ``fb`` of the loop through xmf1 and xmf2 grew to 0.7 V peak to peak at every corner and never died out,
       and in longer transient runs it started by itself.
     - serious
     - About 100 fF of MIM on ``fb`` (``xcf``) makes it the dominant pole of that loop. The kick then dies
       out within 100 ns, and the start-up time is unchanged.
     - ``bias_kick`` bench, project row ``bias_ringing`` at every corner.
   * - DR-32
     - **The counter's clock gate was a latch and an AND gate**, which the flow cannot time as a clock gate.
     - serious
     - The kit's ``sg13g2_lgcp_1`` gates the counter clock. A behavioural copy stands in for it in Icarus.
     - ``flow`` bench (setup and hold slack at slow and fast with 5 % derate), logic bench.
   * - DR-33
     - The phases block's level shifters overshoot when a dvdd input falls. At AVDD 3.6 V their outputs reach
       about 3.74 V and their pmos gates see up to 4.19 V, 0.9 V above the 3.3 V rating.
     - moderate
     - Mended under DR-37.
     - ``make stress``, ``phases_stress`` bench.
   * - DR-34
     - The replica's follower chain tracks the input node with a gain of 0.34 to 0.38, not 0.6 as its note
       said, so an input drift moves the packet more than budgeted (0.08 % for 2.3 mV).
     - minor
     - The note and DR-28 are corrected. The flatness rows are met with this gain.
     - ``make fixed-precharge``, the model bench's ``tracking`` parameter at every corner.
   * - DR-35
     - The front-end block run of the model lost its operating point at ss_hot and ff_hot, and the transient
       that replaced it left vref about 0.1 V low and moving, which gave a 4 % wrong feedback capacitance.
     - serious
     - The deck runs at reltol 1e-3, as the event deck does, with a nodeset near the reference, and the fit
       reads the output against vref. It converges at all four corners.
     - Model bench (``model.c_f_eff_ff`` at every corner).
   * - DR-36
     - **The trim bits do not add up.** With bit 4 set, bits 2 and 3 add about 10 % less than alone, so a
       model fitted to single bits missed code 31 by 9 fC and code 23 by 4 fC. At ff_hot, whose trimmed code
       is 23, the model then read the packet 4.5 fC high and agreed with the transistors within only 0.96 %.
     - serious
     - The model carries a pair term for each lower bit with bit 4, fitted from codes 17, 18, 20 and 24. On
       the 32 codes at ff_hot it then misses none by more than 0.51 fC. Code 31 stays out of the fit as a check.
     - Model bench (``model.fit_misfit_fc``, ``model.check_code31_fc``, ``model.agreement_pct`` at ff_hot).

Review of the landing with the drawn core, model, logic and flow
----------------------------------------------------------------

The netlists and runs of that landing were read against the specification. These cases were found there,
not in a review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-37
     - **The level shifters overstress their pmos gates.** At AVDD 3.6 V the phases shifters undershoot to
       about -0.6 V and overshoot to about 3.74 V when a dvdd input falls, so pmos gates see up to 4.18 V.
     - serious
     - The pull-downs sit under cascodes, the latch holds its low side with nmos keepers, and every switching
       gate is fed through an RC softener. Rail-to-rail stages still overshot by about 10 mV, so the block's
       3.3 V stages run from an inner rail a pmos threshold below avdd, and the pmos switch drives fall only
       to an inner floor near 0.2 V. The block then reads 3.41 to 3.44 V, the reset and dump switches' gate to
       body, and ``make stress`` finds no gate above AVDD in the channel.
     - ``phases_stress`` bench, project row ``phases_stress`` (at most 3.6 V at AVDD 3.6 V, every corner);
       ``make stress`` for the whole channel.
   * - DR-38
     - **Two crossing runs fall back to a transient operating point.** Settle at ff, 85 C, AVDD 3.0 V read
       927 ns, and the channel at ss with rppd bcs and MIM wcs read 0.98 %. A failed operating point can hide
       a second state of the bias or a latch.
     - serious
     - The front end brought up from a supply ramp from zero reaches the state of its operating point within
       a few millivolts (the reference's power-up bypass), with the bias running and neither the integrator
       nor the replica latched, so there is no second state. The fallback had stopped after 10 us with the
       gigaohm vref filter still moving. The settle and event decks now start Newton near the reference, and
       where Newton still fails the settle deck and the crossing runs take the operating point from a supply
       ramp. Both runs now meet
       their rows: settle 45.8 ns, and the channel 0.81 % with its operating point converged.
     - ``make power-up`` (operating point against the ramped state), ``make crossings``.
   * - DR-39
     - **The replica tracks the input node with a gain of 0.34 to 0.38**, so the packet moves 18.2 fC for
       100 mV on the input node against 27.5 fC with a fixed precharge, and bursts above 1 pC read low.
     - serious
     - A replica with its output follower inside a feedback loop tracks with 0.997 to 0.999 on the schematic
       (replica note). Even with a start-up path its operating point falls back at ss_hot and ff_hot, and its
       cell is not drawn, so the drawn chain stays. Five designs are recorded, and the row is listed as unmet
       with its figures.
     - ``replica`` bench, project row ``tracking_gain`` (at least 0.85, every corner); ``make
       fixed-precharge``.
   * - DR-40
     - No circuit fault was caught on a model figure. The layout slip of the main capacitors moved the
       model's trimmed packet, but its entry was judged by ``trim_reach``.
     - minor
     - A circuit slip, the replica's drop resistor sized at a sixth of its length and drawn to match, is
       judged by ``packet_trimmed``. On the model bench at tt and
       ff_hot the slip leaves a level shift of 1.39 and 1.35 V, and code 31 reaches only 469 and 417 fC.
     - Fault entry ``replica_drop_short.patch`` (``spec:packet_trimmed``).
   * - DR-41
     - On slow silicon a code found at 27 C, AVDD 3.3 V fails the ±1 % packet row at -20 C, AVDD 3.6 V.
     - minor
     - Datasheet and README: find the code at the temperature and supplies of use.
     - None.
