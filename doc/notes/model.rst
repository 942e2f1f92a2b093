Real-number model
=================

The model under ``model/`` is the channel in real-number SystemVerilog around the very ``rtl/sequencer.sv``. It runs in Icarus on a fixed step of 0.5 ns and serves the trim search, the logic bench and records too long for transistors. Every block is one file and updates on the rising edge of a common step clock. Each block reads its parameters as plusargs through the function of ``model/parameters.sv``, which stops the run when one is missing, and the benches share the channel instance of ``model/channel_harness.svh``.

Equations
---------

The integrator (``integrator.sv``) keeps the charge Q that the sensor and the removal plate have moved into the input node since the reset switch opened. With the loop closed, the output swing x = out_fast - out_reset moves towards -Q / C_f_eff with the closed-loop time constant tau, limited to slew_up and slew_down, and is clipped to the range out_low to out_high. The input node follows from the charge on the node and across the feedback capacitor,

    v_in = v_ref + (Q + C_f x) / C_total,  with  C_f = C_f_eff - C_total / A,

so at equilibrium the node moves by -x / A, and with the output clipped it takes every further charge over C_total. That is the charge sharing of the overload case. While ``rst`` is high, Q and x are held at zero. ``out`` is out_fast through a first-order filter of tau_read plus the buffer offset.

The replica (``replica.sv``) gives vpre = vpre_op + g (v_in - v_in_op) through a first-order lag tau_held, the held node of the follower chain, and vth = vth_op + g_th (v_in - v_in_op) without lag.

The removal array (``removal.sv``) has C_sw = C_0 plus the capacitance of each set trim bit, plus a pair term for each lower bit that is set together with bit 4. While precharge is closed its plate settles to vpre, and while dump is closed to v_in, both with tau_switch. The charge that flows in the dump is taken from the input node, and the switches' own charge Q_inject is taken once an event. The packet is therefore C_sw (v_in - vpre) + Q_inject with the levels of that moment.

The comparator (``comparator.sv``) trips when out_fast - vth falls below the offset, releases above the offset plus the hysteresis, and passes its decision after a transport delay.

Parameters
----------

The model bench (``python3 -m rotiq.model``) makes three block runs at its corner through the sign-off header and cells, with the removal array and the replica extracted.

.. list-table:: Block runs
   :header-rows: 1

   * - Run
     - Deck
     - What it gives
   * - front end without the sequencer
     - ``benches/model_frontend.sp``
     - a 1 uA ramp (C_f_eff, A), 500 fC steps up and down (tau, slew), 2 uA into saturation low and back into saturation high (out_low, out_high, C_total), and the readout (tau_read, offset)
   * - core with the bias
     - ``benches/model_core.sp``
     - events at codes 0, 1, 2, 4, 8, 16, 17, 18, 20, 24, 31 and 14 with the input held at vref, then at code 14 after input steps of +0.2 V and -0.2 V (C_0, each bit, the pair terms and Q_inject by least squares, g, g_th and tau_held from the first step)
   * - comparator
     - ``benches/comparator.sp``
     - offset, hysteresis and delay at the threshold level of the core run

tau_switch is not fitted. It is set to 10 ns, the plate's time constant through its switch and the replica's output, because both phases last at least 120 ns and the figure shapes only the edges.

The fitted set at tt is committed as ``model/typical.args`` (``make model-args``), which the logic bench and the long records read. The committed set was fitted before the integrator was drawn and the phases block moved to its inner rails. On the sign-off run the model bench fits those netlists at every corner itself, so only the logic bench and the records use the older set.

Trim search and agreement
-------------------------

The trim search runs on the model. A first code comes from the fitted C_sw and the operating level shift, and the search then steps to a neighbouring code while the model's packet of one event at 100 nA from reset comes nearer 500 fC. The bench prints the packet at the typical code 14 (``model.packet_pretrim_fc``) and at the code found (``model.packet_trimmed_fc``).

At that code the model and the channel on transistors (``benches/event.sp``) each integrate 1 uA for 5 us, and both are read 4.4 us after the current stops. The charge is the count times 500 fC plus C_f_eff times the fall of ``out`` from the start of the current to the read, with the same C_f_eff from the front-end run for both. ``model.agreement_pct`` is their difference over the transistors' charge.

Limits
------

The model holds no noise and no mismatch. In saturation the input node is not bounded by the supplies, so records with the output saturated for microseconds describe the charge balance, not the node's level.

The trim bits do not add up exactly. At ff_hot, where every code was run once on the core (46 s on six workers), bits 2 and 3 add 25.5 and 50.5 fC alone but 22.6 and 45.6 fC with bit 4 set, and a fit of single bits alone misses code 31 by 8.8 fC and code 23 by 3.9 fC. A likely cause, which was not checked, is that the floating bottom plate of an open unit couples to its neighbours, and bit 4's 16 units neighbour most of the others. With the four pair terms, fitted from codes 17, 18, 20 and 24, the same fit predicts all 32 codes within 0.51 fC. Code 31 is left out of the fit and printed as a check (``model.check_code31_fc``), and ``model.fit_misfit_fc`` is the largest miss of the events that enter it.

Design failures
---------------

Record image shared by the corners
   The model bench compiled its Icarus image into ``build/model/channel_tb.vvp``, which the sign-off's four
   corners wrote at the same time. In one sign-off run in CI, ``packet_trimmed`` failed at a corner whose log
   was not printed. The shared image was the one file that four corners wrote at once, so the cause is likely
   but not shown. Each run of the bench now builds its own image in its run folder.
