Bias
====

Design
------

The bias block is a beta multiplier on sg13_hv devices. The diode xm1 and the four times wider xm2 carry
2.5 uA each at tt, set by the rppd resistor xrs in the source of xm2. The core current therefore scales
as 1/(mu R^2), and every constant-gm output is a multiple of it. Each PMOS current source is cascoded.
The cascode gate vpc is taken 0.25 V below the mirror gate vp by the rppd resistor xrc in the diode
branch, which leaves the lower device about 0.2 V of drain-source voltage and lets an output hold its
current from 0.2 V up to avdd - 0.3 V.

The temperature-flat current is the sum of two parts that move in opposite directions. The loop of
xmf1 and xmf2 puts the gate-source voltage of xmf1 across the rppd resistor xrf, giving about 1.5 uA
that falls with temperature. The copy xmg of the core current adds about 0.8 uA that rises with
temperature. The sum flows in the cascoded PMOS diode xpq, and ib_flat is twice that branch.

The reference for vref is a copy of the flat current in the rppd resistor xrv (about 840 kohm). The flat
current falls with the rppd sheet, and their product moves by about 2 % over the four corners, so raw
follows neither the sheet resistance nor the threshold. vref reaches the integrator through a filter made of the
PMOS xrx and the 3 pF cap_cmim xcv. xrx sits in subthreshold triode at about 1.2 Gohm because its gate
follows the replica xrr, which is 1000 times stronger and carries 10 to 20 nA. The filter corner
is 32 to 52 Hz over the corners.

A filter this slow would take far longer than a supply ramp to charge xcv, so the PMOS xby shorts it
at power-up. Its gate hold starts at avss and is charged from raw by a current below 1 nA. The bypass
opens about 1 ms after start-up, by which time raw has settled. The hold current is drawn from raw,
which sags by about 0.3 mV while the bypass is closed. vref keeps that error when the bypass opens and
recovers with the filter time constant of about 4 ms.

The start-up leg senses vn. While the core is off, vn and raw are at avss, the pull-up xsu1 holds sx
high, and xsu3 pulls the mirror gates low. Once current flows, xsu2 holds sx near avss. The gate of
xsu1 sits on raw, so the leg draws 4 to 94 nA once the block is running.

Ports
-----

=========  =========  ===============================================================
Port       Direction  Function
=========  =========  ===============================================================
avdd       supply     3.0 to 3.6 V
avss       supply     ground
vref       output     filtered reference for the integrator input gate, no DC load
ib_int     output     10 uA constant-gm current into a diode-connected NMOS
ib_cmp     output     5 uA constant-gm current into a diode-connected NMOS
ib_gm      output     5 uA constant-gm current into a diode-connected NMOS
ib_flat    output     5 uA temperature-flat current into a diode-connected NMOS
=========  =========  ===============================================================

Every current output is a cascoded PMOS from avdd. The receiving blocks take it with a diode-connected
sg13_hv_nmos.

Results
-------

All figures are from the schematic, with junction areas and estimated wire loads. The table comes
from ``signoff sim`` on ``benches/startup.sp`` at the four corners. The other figures are hand runs of
small decks with the same model corners. The output currents and vref are
taken 20 us after the start of the ramp, with every output in a diode-connected NMOS.

========  ========  ==========  =============  ===========  =======  ==========
Corner    time_us   ib_int uA   ib_cmp, ib_gm  ib_flat uA   vref V   supply uA
========  ========  ==========  =============  ===========  =======  ==========
tt        1.44      9.98        4.99           5.04         2.079    36.4
ss_cold   1.51      7.82        3.91           4.65         2.094    29.9
ss_hot    1.56      9.94        4.97           4.63         2.115    35.4
ff_hot    1.38      13.23       6.62           5.57         2.088    46.0
========  ========  ==========  =============  ===========  =======  ==========

ib_cmp and ib_gm are not printed by the bench and come from an operating point with the same loads.
The supply figure includes the 25 uA of the four outputs. The block itself draws 11.4 uA at tt.
The settled operating point of vref is 2.082, 2.102, 2.124 and 2.089 V at tt, ss_cold, ss_hot and
ff_hot. At the crossings it is 2.047 V at ff_hot with avdd 3.0 V and 2.146 V at ss_cold with avdd
3.6 V. From avdd 3.0 to 3.6 V at tt, vref moves from 2.055 to 2.098 V and ib_int from 9.85 to 10.11 uA.

ib_flat at tt is 5.051, 5.038 and 5.047 uA at -20, 27 and 85 C, a spread of 0.26 % peak to peak.

The vref noise from 10 kHz to 10 MHz, from a ``.noise`` hand run, is 2.15, 1.84, 1.95 and 2.75 uV rms at
tt, ss_cold, ss_hot and ff_hot. At about 10 e per uV this is 18 to 28 e at the input.

Hand runs with 3 ms of simulated time check the bypass. At tt, ss_cold and ff_hot it opens 0.7 to
1.4 ms after start-up and leaves vref within 0.3 mV of raw. Supply ramps of 100 us and 1 ms at tt and
ss_cold give the same result. A ramp of 20 ns starts the block as well.

Crossings
~~~~~~~~~

``make crossings`` runs ``benches/startup.sp`` once at each crossing of the specification's ranges that the
sign-off corners leave out. These are schematic runs, with the kit's corner files for each crossing. A
crossing is given as MOS, rppd and MIM corner, temperature, AVDD and DVDD.

===================================  ========  ==========  ===========  =======  ==========
Crossing                             time_us   ib_int uA   ib_flat uA   vref V   supply uA
===================================  ========  ==========  ===========  =======  ==========
ff, typ, typ, 85 C, 3.0 V, 1.08 V    2.65      11.05       4.50         1.977    38.0
ss, typ, typ, -20 C, 3.6 V, 1.08 V   2.42      9.30        5.05         2.186    34.6
ss, bcs, wcs, 27 C, 3.3 V, 1.2 V     2.39      11.92       5.75         2.252    42.8
ff, wcs, bcs, 27 C, 3.3 V, 1.2 V     2.66      8.51        3.99         1.913    30.4
tt, bcs, wcs, 27 C, 3.3 V, 1.2 V     2.38      11.69       5.46         2.141    41.7
tt, wcs, bcs, 27 C, 3.3 V, 1.2 V     2.66      8.66        4.23         2.024    31.2
===================================  ========  ==========  ===========  =======  ==========

Every start-up meets the 10 us row. The core current follows the rppd corner, so ib_int is 8.5 to 8.7 uA
with rppd wcs and 11.7 to 11.9 uA with rppd bcs, and vref spans 1.913 to 2.252 V.

Design notes
------------

Operating point lost to the filter
  The first filter was a pair of diode-connected PMOS devices of about 10^13 ohm. The operating point
  then failed gmin and source stepping, and the transient fallback left output currents several
  percent off. The filter device is now biased from the replica xrr, and the operating point converges
  directly at every corner.

Start-up device left half on
  With its gate on avss, the pull-up xsu1 supplied 0.5 uA against a 1 um wide xsu2, so sx sat near
  0.6 V and xsu3 added current to the core. The gate of xsu1 now sits on raw and xsu2 is 4 um wide.

vref stuck after a slow supply ramp
  The first bypass timer charged hold from avdd. On a 100 us ramp hold followed avdd, the bypass
  opened before raw had risen, and vref stayed near 0.4 V. hold is now charged from raw, so the bypass
  cannot open before raw is up.

Droop while the bypass is closed
  A hold current of 4 nA, drawn from raw through its 840 kohm source, left vref 3 mV low when the bypass
  opened. The current is now below 1 nA and the error about 0.3 mV.

Noise coupled through the filter gate
  A 100 um long filter device coupled the replica node gr into vref through its gate capacitance, for
  6 uV in band. The device is now 20 um long and the replica 40 um wide, for 2 to 3 uV.

Leakage of the bypass
  Once hold has reached raw, xby sits at zero gate-source voltage in parallel with the filter. At 2 um
  by 0.5 um it raised the filter corner at ff_hot to 76 Hz. At 1 um by 1 um it gives 52 Hz while still
  charging xcv within the start-up run.

Integration error in hand runs
  A hand run with the default trapezoidal method and a relative tolerance of 1e-3 showed ib_int
  drifting by 3 % over 100 us after a 20 ns ramp, with every node voltage constant. With
  ``method=gear reltol=1e-4``, as signoff sets them, the current settles in under 1 us.

Ringing of the vgs-over-r loop
  The loop through xmf1 and xmf2 closes on ``fb``, a node that only the cascoded xpf source and the two
  gates load. A 10 fC kick on ``fb`` grew into a 40 MHz oscillation of 0.7 V peak to peak at every corner,
  and in the core deck it started by itself after about 1 us, with 30 mV on ``ib_flat``. None of the
  earlier benches ran long enough after a disturbance to show it. About 100 fF of MIM from ``fb`` to avss
  (``xcf``, 8 um by 8 um) now sets the loop's dominant pole, and the ``bias_kick`` bench shows the kick
  gone within 100 ns at every corner. The cap changes no DC level and leaves the start-up time as it was
  (2.65 us at ss_cold).

Open items
----------

No mismatch run, layout or extraction has been made of this block. Ramps slower than 1 ms were not
simulated. A ramp much slower than the bypass timer would open the bypass before avdd is up, and vref
would then charge through xrx at roughly 0.2 s per volt.
