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

A net whose Metal3 link joins its drains to its gate track has the link placed among its drains, so
the tracks below and above the rows stay short and only the gate track runs to the loads. An isolated
net is put on the first tracks of each channel, with an empty track between two isolated nets and a
set number of empty tracks before the other nets (three in the sense amplifier, one in the dummy cell).

The script stops with an error when two gate stubs of different nets face each other across the
channel, when a device is left unplaced, or when a row holds two body nets.

Sense amplifier
---------------

Each latch device is split into two equal halves, placed A B B A in common centroid for both the
NMOS pair (XN1, XN2) and the PMOS pair (XP1, XP2). The schematic shows the same halves (XN1A,
XN1B and so on, 1.25 um and 0.75 um each), so that LVS and the mismatch runs see the devices that
are drawn. The tail is split the same way (XNTA, XNTB, 2 um each), one half each side of the pairs.
Every device right of the centre is mirrored. S and SB are isolated with three empty tracks before
the other nets, and their tracks in each channel span the same length, because the latch is
sensitive to any difference between the two nodes. The extracted wiring is 11.9 fF on S and 12.2 fF
on SB, and 1.2 fF on each of DL and DLB.

The offsets of the 30 mismatch samples of the sa_offset testbench at tt, with the extracted cell in
the macro, have a mean of 7.1 mV and a sigma of 6.5 mV. A column order with both decision detectors
next to the output stage cut the wiring to 97.6 fF, but moved the mean to 27.7 mV, through uneven
coupling of TAIL and SAE onto S and SB, and was dropped.

Replica column
--------------

One dummy cell is drawn and placed 16 times as a column. Its pull-downs return to VSSA and every
NMOS body is on VSS. The column's nets run on Metal3 spines beside the cells, RBL nearest and kept
apart from the others. RWL and VSS are the next two spines, so the wordline track of every cell,
which reaches one or the other, stays short. RBL is isolated inside the dummy cell, where it is a short stub from the access device
to its spine. The via of each cell's wordline goes to RWL for cells 0 to 3 and to VSS for the others.
The bitline precharge and the column's loads (the column mux, the data line and one side of the sense
amplifier) are one block below the cells, with RBL's devices nearest the spines. The bitline and
data line carry no estimated wire capacitance, since extraction gives it.

The dummy cell is 23.3 um by 7.9 um, far larger than an array cell of the same devices would be,
because every device sits in the two rows of this cell style and the tracks run out to the spines.
Its RBL wire is 19.1 fF for the column (31.7 fF on the previous drawing) and RWL's is 10.9 fF.

Array wire loads
----------------

The array is not drawn, and its bitline and wordline capacitance per cell is still the estimate from
the metal geometry in scripts/gen_netlists.py (0.3 fF of bitline and 0.28 fF of wordline a cell). A
script that took both from the replica column's extraction was tried on a separate line of work and is
not in the macro. It summed every capacitor with one end on RBL over the 16 cells and on RWL over the
four cells on RWL, which gave 1.19 fF of bitline and 2.74 fF of wordline a cell. Both err high against
an array cell, because the dummy cell is several times wider and RBL also carries the column's
precharge and load wiring. With those loads the schematic macro's split fell to 101.9 mV at sf and
85 C. The per-cell figures wait for a dummy cell of an array cell's size, and signoff/pending lists
them.

Devices of 3 um and more in rep_cmp are drawn as fingers of at most 2.5 um, and their ng in the
schematic says so.

Results
-------

Each cell has a configuration of kind analog, signoff/CELL.toml, with tt, ss (1.08 V, -40 C, wcs) and
ff (1.32 V, 85 C, bcs) and one short testbench on the cell alone. Figures are from the extracted
netlist, and every configuration ends in SIGNOFF PASS with zero DRC errors and an LVS match. The
replica column grew in area because the isolated RBL track adds height to each dummy cell, and
rep_cmp grew by one track, while the wiring that switches in a read fell.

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
     - 0.58
     - 0.30
   * - sense_amp
     - 892
     - 113
     - resolve_ok, 30 mV either sign
     - 1
     - 1
     - 1
   * - rep_cmp
     - 589
     - 77.2
     - fire_ns, 0 to 1.0
     - 0.73
     - 0.93
     - 0.67
   * - replica_col
     - 4853
     - 306
     - fall_ns, 1.5 or less
     - 0.73
     - 0.83
     - 0.70
   * - replica_col
     -
     -
     - droop_mv, 20 or less
     - 8.8
     - 7.8
     - 9.0

A planted fault in signoff/precharge.toml leaves out the gate contacts, and lvs catches it.

The project's own layout rule measurement (the rules testbench of the macro configuration) finds no
LU.b violation, 16.0 um at most from any N+ active to its substrate tie, and no wide-line spacing
violation on any metal.

Core in the macro
-----------------

The macro testbenches simulate a drawn cell from its extraction once signoff/phetimedsram.toml gives
its layout in a ``[[cell]]`` entry. The four cells are not listed there yet, because the macro misses
three limits with them. The figures below are from ``signoff sim`` with the entries added: the read
testbench at tt, ss and ff, each at -40 C and 85 C and tt also at 27 C, sa_offset with its 30 samples
at tt and ss, and standby at ss. The reads at tt at -40 C and 85 C and the standby run had the
previous sense amplifier drawing (97.6 fF of wiring), dropped for its offset. Every other run had the
cells as now drawn.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - clk_to_q (ns)
     - 5 or less
     - 3.54 to 4.26
     - 5.07 to 5.91
     - 2.79 to 3.43
   * - bl_split (mV)
     - 100 to 250
     - 165 to 199
     - 156 to 175
     - 189 to 202
   * - read_energy (pJ)
     - 2.5 or less, at tt
     - 3.02
     -
     -
   * - sa_offset sigma (mV)
     - 10 or less
     - 6.5
     - no value
     -
   * - retention (bits)
     - 8
     -
     - 8
     -

Clock to Q at ss is over 5 ns at both temperatures, 5.91 ns at 85 C, where the wordline (43.8 fF of
wire from the replica column's extraction) and the replica path are slowest. Read energy at tt is
3.02 pJ against 2.08 pJ with the schematic core in the same testbench before the array took its wire
loads from the extraction. Every one of the 30 sa_offset samples at ss ends on a trial within 0.5 mV
of the trip point whose Q has not settled 2 ns after SAE. There the latch takes about 1.3 ns to
resolve and the detector, output latch and Q driver another 0.75 ns, while the schematic cell gives a
sigma of 5.5 mV in the same testbench.

These runs also carried the array wire loads taken from the replica column's extraction, described
above. With the core left out and those loads kept, the macro simulated the replica column's schematic,
which has no RBL wire, against bitlines of 19.1 fF each. Its split fell to 101.9 mV at sf and 85 C,
103.1 mV at ss and 85 C and 105.5 mV at fs and 85 C, and clock to Q at ss and 85 C rose to 4.35 ns,
so the macro keeps the estimated loads.
