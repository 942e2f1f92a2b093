Removal array
=============

Design
------

The removal capacitor is a plate node (``plate``) with the MIM top plates on it. The main array is four
6.32 um squares (about 61 fF each). The trim is binary: bit k switches 2^k units of 1.4 um squares (about
3.2 fF) on their bottom plates to avss. A bottom-plate switch sits at avss when it is on, so it needs no boost
and adds no charge that depends on the signal. An open trim unit floats in series with its bottom-plate and
junction parasitics.

Precharge (``xmpre``) is an NMOS to ``vpre``, which sits near 0.45 V. Dump (``xmdump``) is a PMOS to ``in``,
which sits near 2.1 V, driven by ``dump_hb``. ``pre_hb`` and ``dump_h`` are not used.

.. list-table:: Packet at tt with an ideal input node (hand run, 2.1 V at ``in``)
   :header-rows: 1

   * - Trim code
     - Packet (fC)
   * - 0
     - 418.6
   * - 16
     - 500.2
   * - 31
     - 575.2

One trim step is 5.05 fC (1.01 % of the packet). Opening precharge pulls the plate down by about 15 mV
through the switch's channel charge, which is about 1 % of the packet and constant, so the trim takes it out.

After dump, closing precharge shares 500 fC onto ``vpre``. The line rises to about 1.9 V and the precharge
sink pulls it back, within 5 mV after 100 ns and settled after 200 ns at tt.
