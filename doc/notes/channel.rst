Channel
=======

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
