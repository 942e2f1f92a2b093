Removal array
=============

Design
------

The removal capacitor is a plate node (``plate``) with the MIM top plates on it. The main array is four
5.36 um squares (about 44 fF each). The trim is binary: bit k switches 2^k units of 1.64 um squares (about
4.3 fF) on their bottom plates to avss. Every unit has its own 0.5u/0.45u bottom-plate switch, so an open unit,
which floats in series with its switch's junction and overlap capacitance, keeps the same fraction of its
weight in every bit. The steps then stay even at the major carries. A bottom-plate switch sits at avss when it
is on, so it needs no boost and adds no charge that depends on the signal.

Precharge (``xmpre``) is an NMOS to ``vpre``, which sits 0.25 to 0.4 V above avss. Dump (``xmdump``) is a PMOS
to ``in``, which sits near 2.1 V, driven by ``dump_hb``. ``pre_hb`` and ``dump_h`` are not used.

The drawn cell adds about 30 fF of plate wiring to the schematic's capacitance (the core bench at tt gives 460 fC at
code 14 on the schematic and 502 fC extracted, ``signoff sim signoff/core.toml core``), so the main units are sized
for the extracted array. The typical packet sits at code 14.

Trim
----

The unit is sized from the measured spread of the packet over every crossing (``trim_reach`` bench), not from
the "about +-12 %" of the specification: the MIM moves +-10 % between its corners on its own and the level
shift up to +-9.5 % (see the replica note), so the packet before trim spans about -19 % to +19 % of its typical
value. One step is about 1.45 % of the packet. The reach from code 14 is therefore about -20 % and +25 %, and
the trimmed packet lies within half a step (0.73 %) of the code's ideal.

Opening precharge pulls the plate down through the switch's channel charge. The error is nearly constant, so
the trim takes it out.
