Drawn core
==========

The replica column, the replica comparator, one sense amplifier and one precharge are drawn by
scripts/draw_core.py, a klayout.db script that `make layout` runs. It writes one GDS a cell to
build/gds. Device sizes and terminals are read from the cell's schematic in spice/, so a size change
is made once, in the schematic, and the layout follows it. The script holds the placement of each
cell and nothing else of its circuit.

.. image:: drawn_core.png

The picture is written by scripts/core_picture.py from the GDS of `make layout`.

Cell style
----------

Every cell is two rows of the kit's PCells from SG13_dev, NMOS below and PMOS above, with the PMOS
row mirrored so that both rows face a shared gate channel. A column holds at most one device of each
row, and a CMOS pair in one column has its gates in line. Sources and drains leave the NMOS row
downwards and the PMOS row upwards, each on Metal1, to horizontal Metal2 tracks. Gates get a poly
contact beyond the row and a Metal1 stub to a track in the channel between the rows. A net present
in more than one channel is joined by one vertical Metal3 link. Tracks are shared by nets whose
spans leave Metal2 space between them. Substrate and well taps are placed as columns at most 20 um
apart, and every port is labelled on Metal2 (Metal3 in replica_col) in the top cell.

The script stops with an error when two gate stubs of different nets face each other across the
channel, when a device is left unplaced, or when a row holds two body nets.

Sense amplifier
---------------

Each latch device is split into two equal halves, placed A B B A in common centroid for both the
NMOS pair (XN1, XN2) and the PMOS pair (XP1, XP2). The schematic shows the same halves (XN1A,
XN1B and so on, 1.25 um and 0.75 um each), so that LVS and the mismatch runs see the devices that
are drawn. The tail is split the same way (XNTA, XNTB, 2 um each), one half each side of the pairs.
Every device right of the centre is mirrored, and the S and SB tracks are kept apart from other nets
by empty tracks, because the latch is sensitive to any difference between the two nodes. The
systematic offset of the extracted cell, from the sa_offset testbench at tt without mismatch, was
28 mV before these measures and is 4.5 mV with them (4.0 mV at ff). At ss the same testbench stops
on a trial near the threshold whose output has not settled within its 2 ns.

Replica column
--------------

One dummy cell is drawn and placed 16 times as a column. Its pull-downs return to VSSA and every
NMOS body is on VSS. The column's nets run on Metal3 spines beside the cells, RBL nearest and kept
apart from the others. The via of each cell's wordline goes to RWL for cells 0 to 3 and to VSS for
the others. The bitline precharge and the column's loads (the column mux, the data line and one side
of the sense amplifier) are one block below the cells. The bitline and data line carry no estimated
wire capacitance, since extraction gives it.

Devices of 3 um and more in rep_cmp are drawn as fingers of at most 2.5 um, and their ng in the
schematic says so.

Results
-------

Each cell has a configuration of kind analog, signoff/CELL.toml, with tt, ss (1.08 V, -40 C, wcs) and
ff (1.32 V, 85 C, bcs) and one short testbench on the cell alone. Figures are from the extracted
netlist.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - Row
     - tt
     - ss
     - ff
   * - precharge
     - 20.1
     - 2.8
     - restore_ns, 1.0 or less
     - 0.40
     - 0.57
     - 0.29
   * - sense_amp
     - 910
     - 123
     - resolve_ok, 30 mV either sign
     - 1
     - 1
     - 1
   * - rep_cmp
     - 492
     - 80
     - fire_ns, 0 to 1.0
     - 0.65
     - 0.85
     - 0.57
   * - replica_col
     - 4088
     - 303
     - fall_ns, 1.5 or less
     - 0.82
     - 0.94
     - 0.78
   * - replica_col
     -
     -
     - droop_mv, 20 or less
     - 8.9
     - 7.9
     - 9.2

A planted fault in signoff/precharge.toml leaves out the gate contacts, and lvs catches it.
