Core layout
===========

The core's two leaf cells, the removal array and the replica, are drawn by one KLayout script from the kit's
PCells (``make layout``), with one GDS a cell. Both are judged by ``signoff/core.toml``.

Removal cell
------------

Array plan
~~~~~~~~~~

The cell is a grid of sites, 11 columns of 4.1 um by 8 rows of 3.85 um. The site pitch follows the trim unit's
side (1.64 um) with fixed margins of 2.48 um across and 2.23 um up, and every place inside a site is given from
the unit's edges or centre. The outer ring of sites holds dummy units. The four main units (5.36 um MIM squares)
are placed as two blocks of two on either side of a centre channel. The 32 trim sites surround them, in the rows
above and below the main units and in the two columns on each side. Each bit takes pairs of sites that are
point images about the array centre, so the centroids of bits 1 to 4 lie exactly at the centre. Bit 0 is a
single unit. Its image site holds a spare unit with both plates on avss, which keeps the unit pattern complete.
The main units are centred on the same point. The precharge and dump switches sit in the channel at the
centre.

.. table:: Sites from the top row down (D dummy, M main, S spare, C channel, P switches, digits the trim bit)

   ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===
   D    D    D    D    D    D    D    D    D    D    D
   D    3    4    2    S    C    1    4    3    4    D
   D    3    4    M    M    C    M    M    3    4    D
   D    4    2    M    M    P    M    M    4    4    D
   D    4    4    M    M    P    M    M    2    4    D
   D    4    3    M    M    C    M    M    4    3    D
   D    4    3    4    1    C    0    2    4    3    D
   D    D    D    D    D    D    D    D    D    D    D
   ===  ===  ===  ===  ===  ===  ===  ===  ===  ===  ===

No device size was changed from the netlist.

Unit cell
~~~~~~~~~

A trim unit is one cell, placed unchanged at all 32 sites. It contains the 1.64 um MIM square, its
bottom-plate switch (``sg13_hv_nmos``, w 0.5 um, l 0.45 um) beside it and a substrate tap on the avss rail
at the foot of the site. The switch drain reaches the bottom plate through a via stack and a Metal5 tab, and
the source goes straight down to the rail. The gate is brought up on Metal1 across the five trim tracks of the
row. The sites differ only in the Via1 that joins the gate to the track of its bit.

The spare is a trim unit with its gate tied to its source, and with its bottom plate and top plate joined to the
dummy above it. LVS drops it as a shorted dummy.

Dummies
~~~~~~~

A dummy unit is the trim unit's MIM and tap without the switch. The bottom plates of the ring merge into one
Metal5 ring on avss, which reaches the rail of every row through a via stack in each dummy site. Each top plate
is tied to that ring through TopVia1 outside its MIM. The dummy columns carry one TopMetal1 strap each, and the
dummies of the top and bottom rows each tie outward.

Routing
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Layer
     - Direction
     - Nets
   * - Metal1
     - horizontal
     - avss rail of each row, and the short device connections
   * - Metal2
     - horizontal
     - five trim tracks a row (``trim_h0`` to ``trim_h4``), and jogs in the channel
   * - Metal3
     - vertical
     - trim buses outside both dummy columns, and the switch lines in the channel to the cell edges
   * - Metal5
     - plates
     - bottom plates, the dummy ring, and the tabs to the switch drains
   * - TopMetal1
     - vertical
     - plate straps over each column of units, and the dummy top plates
   * - TopMetal2
     - horizontal
     - plate crossing at the array centre

Metal4 carries only via pads. The plate straps join on TopMetal2 at the centre, where one stack takes the plate
down to the drains of both switches. The main bottom plates reach the row rails that pass under them (three
on each side) through stacks on their outer rims. The trim tracks of the top and bottom trim rows run the full
width, so the buses on the two sides are one net per bit.

.. list-table:: Ports, all labelled on Metal3 in the top cell
   :header-rows: 1

   * - Port
     - Edge
     - Drawn as
   * - ``trim_h0`` to ``trim_h4``
     - bottom, left of the ring
     - trim bus
   * - ``pre_h``, ``vpre``, ``avss``
     - bottom, channel
     - line from the precharge gate, its source and its substrate tap
   * - ``in``, ``dump_hb``, ``avdd``
     - top, channel
     - line from the dump source, its gate and its well tap
   * - ``pre_hb``, ``dump_h``
     - bottom and top, channel
     - 1 um stub with no device

LVS needs a labelled shape for every port of the schematic, so ``pre_hb`` and ``dump_h`` are drawn as stubs.

Extracted parasitics
~~~~~~~~~~~~~~~~~~~~

The figures below are from the extracted netlist that ``signoff extract signoff/core.toml removal`` writes.
The plate carries 14.7 fF to avss and 1.2 fF to other nets besides the trim bottom plates. The TopMetal1
straps over the bottom-plate rims add 0.26 to 0.33 fF from the plate to each trim unit's bottom plate
(0.30 fF on average). This coupling switches with its unit, and the sums over the bits scale with their
weights (4.82 fF for bit 4, 0.27 fF for bit 0). Each trim bottom plate carries 1.34 to 1.53 fF in all, on
average 0.51 fF to avss, 0.40 fF to the neighbouring bottom plates, 0.30 fF to the plate and 0.24 fF to the
trim tracks.

.. figure:: ../plots/removal_layout.png
   :width: 100%

   Drawn removal cell from ``make layout-plot`` (layout, not a simulation), in the kit's layer colours: MIM
   green, Metal2 grey, Metal3 red, TopMetal1 pale outlines, TopMetal2 orange.

Replica cell
------------

Floorplan
~~~~~~~~~

The two 5 pF caps (``xhold_drop`` on ``held`` and ``xdecouple`` on ``vpre``, 57 um MIM squares) sit side by
side across the top of the cell. Their bottom plates share one avss track along their lower rims, and each top
plate comes down on a TopMetal1 tab to a via stack under the rim. Below the left cap lies the resistor block,
and below the right cap the transistors, in three rows from the bottom:

* the NMOS sinks, with their sources on the avss rail and their gates on the ``ib_flat`` and ``ib_gm`` buses,
* the NMOS followers, with their sources down to a channel of five tracks (``vpre``, ``shift_a``, ``vth``,
  ``middle``, ``bias_p``) and their drains up to the avdd rail,
* the PMOS, with the sources of ``xbias_p`` and ``xsource_p`` down to the same avdd rail, and a track for
  ``shift_b`` above them.

A column of Metal3 spines between the resistor heads and the transistors carries ``held`` (resistor junction,
follower gates, left cap) and ``shift_b`` (drop resistor, PMOS row), and a third spine takes ``vpre`` up to the
right cap. One ThickGateOx shape covers the whole transistor block and its taps, and none covers the resistors.

Matching
~~~~~~~~

Every transistor is one PCell with the netlist's finger count. The ``ib_flat`` mirror is one row with one gate
bus and one source rail, with the reference between its sinks (``xsink_multiply`` on one side, ``xbias_p_sink``
and ``xsink_in`` on the other). The ``ib_gm`` pair (``xreference_gm``, ``xsink_th``) sits beside it on a bus of
its own. The ``bias_p`` diode and ``xsource_p`` share one avdd well, side by side, with their gates on one
bus. In the netlist the reference, ``xbias_p_sink`` and ``xsink_in`` are single fingers (4, 4 and 8 um),
``xsink_multiply`` has two of 6 um, and ``xbias_p`` and ``xsource_p`` are single fingers of 8 and 16 um. The
devices are therefore interleaved device by device and not finger by finger, which would need other finger
counts in the netlist.

Resistors
~~~~~~~~~

``xdrop`` and ``xmultiply`` are chains of straight 0.5 um rppd stripes in series, drawn by the PCell's serial
segments at a 1.4 um pitch, with 6 stripes of 67.5 um for the drop and 8 of 55.25 um for the multiplier. LVS
merges each chain into one resistor of the netlist's 405 um and 442 um. A bent PCell was not used, because the
PCell's l is the length of one stripe and the kit's model adds the bends to (b + 1) times l, so bends would
need other l and b values in the schematic. ``xload_out`` is a single 48 um stripe of 1 um. The two chains
meet at ``held``, and every head that leaves the block is at its right end.

Each extra stripe adds its two contact heads. An ngspice operating point of each chain against one resistor of
the full length (kit models, typical resistance) gives 0.41 % more for the drop and 0.44 % more for the
multiplier, so their ratio, which sets the drop, moves by 0.03 %.

Wells and taps
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Well
     - Devices
     - Tied to
     - Tap
   * - avdd well
     - ``xbias_p``, ``xsource_p``
     - ``avdd``
     - ntap1 1 um square on the avdd rail
   * - follower well
     - ``xfollow_p``
     - ``shift_b``, its source
     - ntap1 1 um square under the drain finger, joined to a source finger on Metal1

The follower's tap is 1.24 um inside its well on every side, where the buried layer that the DRC deck derives
from the well covers the tap's own nBuLay. Substrate taps (ptap1) lie along the avss rail and in two columns
beside the followers, so every NMOS is within the 20 um of LU.b.

Routing
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Layer
     - Direction
     - Nets
   * - Metal1
     - vertical
     - device stripes extended to their rail or track, and the tap columns
   * - Metal1
     - horizontal
     - avss rail at the bottom, avdd rail between the followers and the PMOS
   * - Metal2
     - horizontal
     - gate buses, the five channel tracks, the ``shift_b`` track and the avss rim track
   * - Metal3
     - vertical
     - spines between rows and to the caps, the avss lines at both cell ends, and the port lines
   * - Metal5
     - plates
     - bottom plates of both caps
   * - TopMetal1
     - vertical
     - tabs from the top plates to their stacks

.. list-table:: Ports, all labelled on Metal3 at the bottom edge of the top cell
   :header-rows: 1

   * - Port
     - Drawn as
   * - ``ib_flat``, ``ib_gm``
     - line from the gate bus of the sink row
   * - ``in``
     - line from the gate bus of ``xfollow_in`` and ``xfollow_th``
   * - ``vth``
     - line from its channel track
   * - ``vpre``
     - spine from the bottom edge past its channel track to the decoupling cap
   * - ``avdd``
     - line from the avdd rail
   * - ``avss``
     - avss line at the right end, from the bottom rail to the cap rim

Netlist and extraction
~~~~~~~~~~~~~~~~~~~~~~

The netlist's wire estimates on ``vpre`` and ``vth`` were removed (see Design failures). The extracted netlist
from ``signoff extract signoff/core.toml replica`` carries 24.0 fF of wiring on ``vpre`` and 4.0 fF on ``vth``.
LVS compares device kinds, widths and lengths but not junction areas, so the netlist's estimated areas stand
in the schematic, and the extracted netlist carries the drawn ones.

.. figure:: ../plots/replica_layout.png
   :width: 100%

   Drawn replica cell from ``klayout -zz -r layout/plot.py -rd cell=replica``, with ``KLAYOUT_PATH`` set as in
   ``make layout`` (layout, not a simulation), in the kit's layer colours: MIM green and TopMetal1 pale, both
   outlined, Metal1 blue, Metal2 grey, Metal3 red, rppd bodies rust, Activ and NWell green.

Sign-off
--------

The run ``signoff run signoff/core.toml`` ends SIGNOFF OPEN. The open row is the core flatness, which has no
bench yet.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
     - DRC (kit decks)
     - LVS
     - Wiring (fF)
   * - removal
     - 1600.2
     - no errors
     - match
     - 333.8
   * - replica
     - 13500
     - no errors
     - match
     - 223.8

The areas are signoff's ``removal.area_um2`` and ``replica.area_um2``, and the wiring is ``CELL.wiring_fF``.

Planted faults
~~~~~~~~~~~~~~

``tests/faults/layout_trim_bottom.patch`` joins the bottom plate of the bit 3 trim unit at column 2 of the
lower trim row to its bit 4 neighbour with a Metal5 bridge. It is listed as a fault with ``make layout`` as its
build, and it must fail LVS. The bridge passes DRC, and LVS finds 31 cap groups against 32 and one net fewer,
because the two caps then sit in parallel on two switches.

``tests/faults/main_unit_width.patch`` draws the four main removal capacitors with the trim unit's width, so
the removal capacitance falls by about 120 fF and even code 31 stays below 500 fC. It is listed in the core
configuration with ``make layout`` as its build, and LVS finds it (``xcmain0`` at 114.92 um2 in the schematic
and 35.16 um2 in the layout, ``signoff run signoff/core.toml`` on a patched copy). In the channel configuration
the model's trimmed packet caught it too, but there it reran the model's four corners.

Design failures
---------------

TopMetal1 notch between the main units
   With the main units shrunk to 5.36 um, the plate straps that cross both units of a column left a 1.2 um
   notch of TopMetal1 in the gap between them (TM1.b, 1.64 um). The gap between the two units' top plates is
   now filled with TopMetal1, which is the plate net on both sides.

Ideal capacitors in the schematic
   LVS refused the removal netlist because it held the plate's 8 fF wire estimate, an ideal capacitor that
   cannot be drawn. The replica netlist failed in the same way on its 5 fF estimates on ``vpre`` and ``vth``
   (``cwire_pre``, ``cwire_th``). The estimates were removed, so the extracted netlists now carry their own
   wiring.

Generated buried layer beside the dump switch
   The first well held the dump PMOS and its tap side by side and was 3.2 um by 3.9 um. The DRC deck generates
   nBuLay under any NWell by shrinking it by 1.5 um and growing it by 0.5 um. That sliver merged with the tap's
   own nBuLay into a shape narrower than 1 um (NBL.a). The tap now sits above the PMOS in a well 2.32 um wide,
   where nothing is generated.

Tap enclosure in thick oxide
   NW.e1 needs 0.62 um of NWell around a tap inside ThickGateOx, more than the 0.24 um that the ntap1 PCell
   draws. The well is drawn 0.62 um beyond the tap's Activ.

Follower well tap
   The replica's follower tap was first drawn under its left source finger, 0.27 um inside the well edge. That
   failed NW.e1, and the generated nBuLay overlapped the tap's own in a sliver under 1 um (NBL.a). The tap
   was moved under the drain finger, 1.24 um inside the well on every side, and is joined to the source on
   Metal1.

Pads under the minimum area
   The gate contacts of the two channel switches and the vpre jog failed M1.d and M2.d. The via_stack PCell
   draws 0.29 um by 0.2 um pads (0.058 um²), below the minimum areas of 0.09 um² (Metal1) and 0.144 um²
   (Metal2 to Metal5). Those pads are grown to 0.5 um by 0.3 um, as the inner pads of every stack already were.
   In the replica, a Metal2-to-Metal3 via where the ``held`` spine ends on its tab stack left a lone Metal2 pad
   (M2.d). That via had no wire below it and was removed.

Channel stubs after the resize
   With the 1.62 um units, the ``dump_h`` stub came 0.17 um from the dump source line (M3.b, 0.21 um). The
   stubs were placed from the channel's edge and the switches from the unit centre, so the wider site moved
   them apart by different amounts. The stubs are now placed from the plate line, as the switches are.

Via counts as strings
   The via_stack PCell stopped with a TypeError when its via counts were given as strings, although cmim and
   the MOS PCells take their sizes as strings (``'1.62u'``). The counts are passed as integers.

Fault caught by DRC too
   The first bridge of the planted fault ended 0.1 um above the drain tab and left a Metal5 notch (M5.b), so the
   fault also failed DRC. The bridge now starts at the tab's lower edge, and only LVS finds it.

Layout plot
   The first plot came out white on white. The last argument of KLayout's ``save_image_with_options`` asks for
   a monochrome image, and the kit's layer colours are made for a dark background. The plot now uses colour on
   black.

KLayout's temporary PCell modules
   The kit's PCell library writes each preprocessed module to the temporary folder under a fixed name, loads
   it and deletes it. The sign-off's faults build two patched copies of the project at once, and in one CI
   run one build deleted the other's file and failed with FileNotFoundError. ``make layout`` now gives
   KLayout a temporary folder under each checkout's ``build/``.
