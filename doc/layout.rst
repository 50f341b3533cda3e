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

The precharge, the sense amplifier, the comparator and the replica column's periphery are two rows of
the kit's PCells from SG13_dev, NMOS below and PMOS above, with the PMOS row mirrored so that both rows
face a shared gate channel. A column holds at most one device of each row. A CMOS pair in one column
has its gates in line, unless the column moves its NMOS gate aside by a set distance, which lets two
devices of different gate nets share a column. Gates get a poly contact beyond the row and a Metal1
stub to a horizontal Metal2 track in the channel between the rows. Sources and drains reach horizontal
Metal2 tracks laid over their own row, through a via on their contact strip, which is lengthened on
Metal1 where the track lies beyond the device. Tracks that do not fit over the row, the supplies and
the isolated nets lie beyond it. A net present in more than one channel is joined by one vertical
Metal3 link. Tracks are shared by nets whose spans leave Metal2 space between them. Substrate and well
taps are placed as columns at most 20 um apart, and every port is labelled on metal in the top cell.

A net whose Metal3 link joins its drains to its gate track has the link placed among its drains, so
the tracks over the rows stay short and only the gate track runs to the loads. An isolated net is put
on the first tracks beyond its row and on the first tracks of the gate channel, with an empty track
between two isolated nets and a set number of empty tracks before the other nets (one in the sense
amplifier and in the replica's periphery). A PMOS wider than the row's limit (1.5 um in the sense
amplifier) is drawn as parallel fingers, which LVS merges back into the schematic's device.

The script stops with an error when two gate stubs of different nets face each other across the
channel, when a device is left unplaced, or when a row holds two body nets.

The dummy cell of the replica column is drawn apart from this style, in plain shapes, as described
below.

Sense amplifier
---------------

Each latch device is split into two equal halves, placed A B B A in common centroid for both the
NMOS pair (XN1, XN2) and the PMOS pair (XP1, XP2). The schematic shows the same halves (XN1A,
XN1B and so on, 1.25 um and 0.75 um each), so that LVS and the mismatch runs see the devices that
are drawn. The tail is split the same way (XNTA, XNTB, 2 um each), one half each side of the pairs.
Every device right of the centre is mirrored. Each detector has its precharge device (XPX4, XPX5)
beside it, and the tail's precharge (XPP4) closes the latch on the right. The logic follows a tap in
signal order: the SAE inverter, the PREN driver and its gate, the SAED inverter, the set inverter, the
output latch, its keeper and the Q driver.

S and SB are isolated with an empty track between them and one before the other nets. Each keeps
its own span in each channel, lengthened about its middle to the longer of the two, so both tracks
are equally long. A track that stays 1 um clear of both spans may use their rows. Tracks over the
NMOS row are used only under the same 1 um clearance, so TAIL and the detector nets stay below the
row. Tracks over the NMOS row across the latch put TAIL and the detector nets over the latch pairs
and gave a systematic offset of 34 mV in the sa_offset testbench without mismatch.

Two tracks side by side at the 0.5 um pitch couple by 0.18 fF/um under the extraction deck's
sidewall rule, and by 0.06 fF/um with an empty track between them. After packing, the signal
tracks are moved among the rows open to them, and onto two more rows in the gate channel and
one more in each row channel, to the placement with the least such coupling and stub length. Gate
stubs are Metal1 as wide as their contact, with the via's pad at the track.

The A B B A order maps S onto S under the mirror, so no symmetry of the cell maps S onto SB, and the
two nodes are loaded by different neighbours. The order of the two isolated tracks in each channel
sets the balance. Over the eight orders, with one row fewer above the PMOS row than now, the
sa_offset deck run at tt without mismatch, on the extracted cell while it was redrawn for commit
d93f4ff, gave offsets from -21 mV to +31 mV. The drawn order puts
S nearest the row below the NMOS row and above the PMOS row, and SB nearest the NMOS row in the
gate channel. Without mismatch it gave +2.1 mV at tt, +1.6 mV at ss and +3.1 mV at ff. With the 30
mismatch samples the mean is +2.0 mV at tt and +1.6 mV at ss, against -2.5 mV and -2.3 mV for the
previous drawing. S and SB still differ by up to 0.6 fF towards single neighbours (SETN, TAIL and
SAE), and the differences cancel only together, so the offset must be simulated again whenever
the cell is redrawn.

Two column orders that moved the set inverter or the precharge and SAE logic to the other side of the
latch read no 1 in the cell's own resolve testbench, because SET or SAEB and SAED grew long enough to
delay the output latch past its write. The output latch's two write devices share one column with
their gates moved apart.

The extracted wiring of the nets that switch in a read, against the previous drawing (coupling is
counted on both nets):

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - Now (fF)
   * - S
     - 11.3
     - 9.1
   * - SB
     - 12.4
     - 9.9
   * - SETN
     - 11.5
     - 5.8
   * - RSTN
     - 7.7
     - 5.2
   * - PREN
     - 11.2
     - 7.1
   * - PRE
     - 4.9
     - 3.1
   * - SAE
     - 9.4
     - 5.0
   * - SAEB
     - 5.8
     - 4.8
   * - SAED
     - 6.6
     - 4.3
   * - TAIL
     - 6.6
     - 5.6
   * - SET
     - 4.4
     - 2.3
   * - QB
     - 7.2
     - 4.8
   * - QK
     - 4.5
     - 3.0
   * - Q
     - 2.0
     - 1.4

DL and DLB carry 0.5 fF each.

Comparator
----------

The mirror nodes D1 and OUT carry only the tail current, so a femtofarad on OUT costs about 40 ps of
firing delay at ss and one on D1 about 20 ps, in the cmp testbench. Their devices are placed side by
side, each input device in one column with its mirror load, gates moved apart, and the pull-ups on
RDEN and STOPB next to them. The STOPB devices of that group (XPU3, XPU4 and XT2) are right of the
pair, so STOPB's gate track starts there, and XT2 shares a column with XPU4. The arming gates sit
between the two halves of the stop latch, and the STOPB loads (XPF, XPA, XPD1) follow it, because
ARM, ARMN and STOPB switch in every read. Tracks are spread as in the sense amplifier, with one more
row in each row channel, and gate stubs are as narrow. Devices of 3 um and more are drawn as fingers
of at most 2.5 um, and their ng in the schematic says so.

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - Now (fF)
   * - STOPB
     - 15.8
     - 10.3
   * - ARMN
     - 7.9
     - 4.5
   * - ARM
     - 5.9
     - 2.6
   * - D1
     - 5.6
     - 3.8
   * - OUT
     - 3.5
     - 3.1
   * - CS
     - 4.4
     - 2.6
   * - CROSS
     - 2.8
     - 2.3
   * - STOPI
     - 3.8
     - 2.4
   * - STOPA
     - 2.9
     - 2.2
   * - STOPC
     - 3.7
     - 2.7
   * - SAE
     - 2.9
     - 2.6
   * - RDEN
     - 4.7
     - 3.4
   * - WLENI
     - 4.4
     - 2.6
   * - PS1
     - 1.7
     - 2.2
   * - TX
     - 0.4
     - 1.1

TX, the node between the tail devices, gained its wire when XT2 moved to the right of the pair.

Read energy
-----------

The read testbench at tt, 1.2 V and 27 C, with the four drawn cells extracted, gives the figures
below (``signoff sim``, before on commit 96e027a and after on commit d93f4ff). Only the sense amplifier and the comparator differ between the two columns, and every read
now meets the specification's 2.5 pJ.

.. list-table::
   :header-rows: 1

   * - Figure
     - Previous drawing
     - Now
   * - read_pj
     - 2.444 to 2.558
     - 2.252 to 2.364
   * - tcq_ns
     - 2.982 to 2.992
     - 2.842 to 2.850
   * - split_mv
     - 125.6 to 139.6
     - 131.0 to 135.6

At ss and 85 C the read energy is 1.761 to 1.851 pJ (1.919 to 2.008 pJ before), the split 115.3 to
120.0 mV (111.5 to 124.8 mV before) and clock to Q 4.12 to 4.14 ns (4.36 to 4.38 ns before).

Replica column
--------------

The dummy cell is drawn once, in plain shapes, on the footprint that an array cell of the same devices
needs under the kit's logic rules, and placed 16 times as a column at a 4.02 um pitch. It holds four
vertical diffusion strips 3.19 um wide in all. Each outer strip carries the access device, 2.5 um long,
above the pull-down, sharing the storage node's diffusion. The two pull-ups, 3 um long, are in the
middle strips inside an NWell that runs the length of the column. Each pull-down gate continues as a
poly arm to the pull-up of its side, and the gates are contacted on poly flags beside the channels.
RBL runs on Metal2 over the right strip and its VDD partner over the left one. The wordline crosses
the cell on Metal1 to two Metal2 spines beside the column, RWL and VSS, and a via per cell picks one:
RWL for cells 0 to 3 (k = 4) and VSS for the others. VSSA is a Metal3 strap per cell to a spine on the
left, so that no strap crosses RBL. A row of taps, a substrate tie under the RBL side and a well tie,
lies below the first cell, after the eighth and above the last, so no device is more than four cells
from a tie.

The other side of the dummy cell is an array cell's: XN2, XP2 and XA2 share the node QB, which XP2
holds high. The gates of XN1 and XP1 are tied to VDD, so Q is held low.

The bitline precharge and the column's loads (the column mux, the data line and one side of the sense
amplifier) are one block below and left of the column, in the two-row style, with RBL's devices
nearest the column. RBL, VDD and VSS drop to its top tracks on Metal3. RSN, the copy of the sense
node, is isolated there, because its coupling to PCH_N lifted RBL by over 20 mV above VDD when the
precharge ended (hold at 21.5 to 25.5 mV in replica_col's own configuration, extracted, before commit
c95a1cf). The bitline and data line carry no estimated wire
capacitance, since extraction gives it.

The extracted RBL carries 16.8 fF and RWL 15.1 fF. The dummy cell was 23.3 um by 7.9 um before, but
RBL's wire hardly changed with it (19.1 fF then), because most of a bitline's wire is its Metal2 line
and the periphery, not the cell's width.

Array wire loads
----------------

scripts/wire_loads.py takes the array's bitline and wordline capacitance per cell from the replica
column's extraction, build/extracted/replica_col.spice after `signoff extract
signoff/replica_col.toml`, and writes spice/wire_loads.txt, which scripts/gen_netlists.py reads. The
bitline figure is every capacitor with one end on RBL, over 16 cells. The wordline figure is every
capacitor with one end on RWL, over the cells whose access gates are on RWL, counted from the
extraction. Both err high against an array cell: RBL also carries the periphery's wire and RWL its
spine. The figures are 1.052 fF of bitline and 2.161 fF of wordline a cell (the estimate from the
metal geometry was 0.3 and 0.28). About 0.8 fF of the wordline figure is the access devices' poly
beyond their channels. Each bitline gets 16 cells' worth and each wordline 16. RWL gets the wire of
the 16 - k cells of a wordline that it does not reach, as rowdec hangs their gates on it, since the
wire of its own k cells is extracted. `make check-generated` extracts the replica column again and
compares both files.

Results
-------

Each cell has a configuration of kind analog, signoff/CELL.toml, with tt, ss (1.08 V, -40 C, wcs) and
ff (1.32 V, 85 C, bcs) and one short testbench on the cell alone. Figures are from the extracted
netlist. Every configuration ended in SIGNOFF PASS with zero DRC errors and an LVS match in the whole
``.ci/run`` of commit 64da0be, and the area and row figures are from that of commit a7b7730, which had
the same drawing. The wiring is summed from the extraction. The previous drawing's area and wiring are given for comparison.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - Before (um2, fF)
     - Row
     - tt
     - ss
     - ff
   * - precharge
     - 14.8
     - 2.4
     - 20.1, 2.8
     - restore_ns, 1.0 or less
     - 0.40
     - 0.57
     - 0.29
   * - sense_amp
     - 638
     - 61.0
     - 621, 82.8
     - resolve_ok, 30 mV either sign
     - 1
     - 1
     - 1
   * - rep_cmp
     - 376
     - 45.1
     - 359, 56.6
     - fire_ns, 0 to 1.0
     - 0.57
     - 0.71
     - 0.53
   * - replica_col
     - 2246
     - 104
     - 4853, 306
     - fall_ns, 1.5 or less
     - 0.65
     - 0.74
     - 0.63
   * - replica_col
     -
     -
     -
     - droop_mv, 20 or less
     - 12.4
     - 11.1
     - 12.8

A planted fault in signoff/precharge.toml leaves out the gate contacts, and lvs catches it.

The project's own layout rule measurement (the rules testbench of the macro configuration) finds no
LU.b violation, 16.3 um at most from any N+ active to its substrate tie, and no wide-line spacing
violation on any metal.

Core in the macro
-----------------

The four cells have their layout in ``[[cell]]`` entries of signoff/phetimedsram.toml, so every macro
testbench simulates them from their extraction, and the array's bitlines and wordlines carry the wire
per cell taken from the replica column. The README gives the sign-off figures of the macro with the
core extracted. The figures below are single ``signoff sim`` runs of the final drawing on commit
d93f4ff, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Testbench, corner
     - Figure
   * - read, tt at 27 C
     - read energy 2.25 to 2.36 pJ, clock to Q 2.84 to 2.85 ns, split 131.0 to 135.6 mV
   * - read, ss at 85 C
     - clock to Q 4.12 to 4.14 ns, split 115.3 to 120.0 mV
   * - sa_offset, tt
     - sigma 5.92 mV, mean +2.00 mV
   * - sa_offset, ss
     - sigma 5.97 mV, mean +1.55 mV

The first drawing in the macro, with a dummy cell of 23.3 by 7.9 um and the longer tracks, gave a clock
to Q of 5.91 ns at ss and 85 C and a read energy of 3.02 pJ at tt, and left every sa_offset sample at ss
unsettled 2 ns after SAE. doc/failures.rst gives each step from there.
