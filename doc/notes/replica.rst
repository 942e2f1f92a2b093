Replica
=======

Design
------

The replica makes both the precharge level and the comparator threshold from the input node. Two NMOS source
followers (``xsfp``, ``xsft``) have their gates on ``in``, so both outputs follow the input node as it drifts
with sensor current, and the packet C_sw (in - vpre) does not.

The precharge follower carries 12.5 uA from ``ib_flat`` through a 5:2 degenerated mirror. Its 2u/2u size puts it
near the zero-temperature-coefficient point at that current, so its gate-source voltage moves by less than
20 mV from -20 to 85 C. The rppd drop ``xrls`` adds about 0.33 V, for a level shift V_ls of 1.62 V at tt. The
threshold follower carries 8 uA from ``ib_gm`` and gives vth about 1.04 V below ``in``.

Both followers have their bodies at avss, so they track the input node with a gain near 0.82. An input drift
of 11 mV moves V_ls by about 2 mV, or 0.12 % of the packet.

Level shift at the corners
--------------------------

Hand runs of the replica with the bias block and the input node held at 2.1 V gave the following V_ls.

.. list-table::
   :header-rows: 1

   * - Corner (MOS, res, cap, temperature)
     - V_ls (V)
     - Packet factor with the MIM corner
   * - tt, typ, typ, 27 C
     - 1.622
     - 1.000
   * - ss, wcs, wcs, -20 C
     - 1.658
     - 1.124
   * - ss, wcs, wcs, 85 C
     - 1.672
     - 1.134
   * - ff, bcs, bcs, 85 C
     - 1.597
     - 0.886
   * - ss, bcs, wcs, 27 C
     - 1.717
     - 1.164
   * - ff, wcs, bcs, 27 C
     - 1.517
     - 0.842

The trim reaches -16.3 % and +15.0 % (``rem.sp`` hand runs at tt with code 0 and 31 give 418.6 fC and
575.2 fC against 500.2 fC at code 16), so the four sign-off corners are inside its reach. The two crossings
with resistors and capacitors at opposite corners are not. ``ib_flat`` is partly a constant-gm current, so
the rppd drop follows 1/R and does not cancel the threshold's process shift when the resistor corner is
opposed to the MOS corner.

Design failures
---------------

Replica noise on the plate
   The noise deck found about 650 uV rms on the removal plate with precharge closed (ss_hot), against
   121 uV of kT/C for 337 fF. Most of it is noise of the bias block's ``ib_flat`` branch, mirrored into the
   precharge sink and multiplied by the 48 kohm source impedance of ``vpre``. The replica term alone is about
   1300 e rms. It is not fixed yet. A gate filter on the sink was rejected, because the filter capacitor's own
   kT/C reaches ``vpre`` with a gain of about two. The fix needs a lower ``vpre`` impedance with a decoupling
   capacitor, or a sink whose noise the follower does not see.
