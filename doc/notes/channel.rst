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
