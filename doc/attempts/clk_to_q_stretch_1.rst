Clock to Q, stretch row, attempt 1: the row path
================================================

The stretch row clk_to_q_stretch asks for a clock to Q of 3 ns or less at the worst corner, which is
ss at 85 C. Before this attempt the read testbench gave 4.03 ns there, and more than half of it lay
between WLEN and the RBL crossing: the row path took 1.14 ns from WLEN to RWL and RBL took another
0.9 ns to reach VREF.

Change
------

Three changes were made to the row decoder alone.

The replica wordline's hanging load modelled the access gates of the 12 cells that RWL does not reach
as 3.6 um of NMOS gate with source and drain at ground, so every one of them inverted as RWL rose. In a
real row only the access device on the 0 side of each cell inverts, and the other has its source and
drain at VDD. RWL therefore carried about 1.7 times the gate charge of a wordline, rose 0.12 ns behind
WL15 at ss and 85 C, and the bitlines began to discharge before RBL did. The load is now 1.8 um with
source and drain at ground and 1.8 um at VDD, and RWL rises with the wordlines.

The dummy predecode stage lost its two inverters. WLEN already leaves the sequencer an XOR delay after
RA, and from WLEN the path through the NAND2, the EN gate, the NAND3 and the line driver is as deep as
the address's path through two inverters, the NAND2 and the line driver, so EN still trails the
address. At ss and 85 C the predecoded high line PH3 settled 0.31 ns before PL3 rose, and WL0's peak in
the row 0 to row 15 read stayed below 1.1 mV at every corner run. The NAND2 and the EN gate were
widened for the load.

The wordline drivers, those of RWL and of the dummy wordline included, went from a 1.5 um to a 3 um
PMOS at 0.2 um, and their NMOS and the row gates' NMOS from 0.45 and 0.6 um to 0.9 um. The PMOS sets the
start of every read. The NMOS closes the row sooner after STOP, which cut the time from STOP to the
fall of RWL at ss and 85 C from 1.44 to 0.89 ns, and the selected data line now bottoms out at 0.735 V
rather than 0.665 V. These two figures, and the time between PH3 and PL3 above, come from a copy of the
read testbench cut to its first 75 ns and saving more nodes, run directly in ngspice.

Results
-------

Stage delays of the read testbench at ss and 85 C (ns, range over its reads):

.. list-table::
   :header-rows: 1

   * - Stage
     - Before
     - After
   * - CLK to WLEN
     - 0.700 to 0.703
     - 0.708 to 0.712
   * - WLEN to RWL
     - 1.134 to 1.149
     - 0.682 to 0.693
   * - RWL to the RBL crossing
     - 0.894 to 0.905
     - 0.666 to 0.675
   * - RBL crossing to SAE
     - 0.714 to 0.719
     - 0.708 to 0.712
   * - SAE to Q
     - 0.553 to 0.559
     - 0.575 to 0.578
   * - clock to Q
     - 4.000 to 4.028
     - 3.341 to 3.365

The other rows, before and after:

.. list-table::
   :header-rows: 1

   * - Row
     - Testbench, corner
     - Before
     - After
   * - bl_split
     - read, ss at 85 C
     - 154.4 to 156.6 mV
     - 120.9 to 124.5 mV
   * - bl_split
     - read, sf at 85 C
     - 149.7 to 153.0 mV
     - 120.3 to 124.4 mV
   * - bl_split
     - read, ff at -40 C
     - 201.7 to 203.9 mV
     - 158.1 to 161.9 mV
   * - bl_split
     - read, ss at -40 C
     -
     - 122.0 to 138.8 mV
   * - bl_split
     - read, tt at -40, 27 and 85 C
     -
     - 134.0 to 149.1 mV
   * - read_energy
     - read, tt at 27 C
     - 2.08 pJ
     - 1.93 to 2.04 pJ
   * - leakage
     - standby, ff
     - 1.64 nA a bit
     - 1.751 nA a bit
   * - function
     - checker16, ss
     - 128 bits
     - 128 bits
   * - precharge_order (own row)
     - write, ff
     - 0.59 ns
     - 0.36 ns

The figures before the change at tt, for the standby testbench and for the write testbench are those
of the last whole sign-off run, of commit 7cad8a1, which had the same circuits. leak_blocks at ff put
the row decoder at 110.4 nA against 81.3 nA before, because the wider wordline PMOS is off in standby.
The rsnm and sa_offset testbenches hold neither the row decoder nor anything it drives, so this
attempt cannot move them, and they were not rerun for it.

The split fell by a fifth at every corner, most of it from the replica wordline, whose lag had added
about 0.12 ns of discharge to every bitline before RBL began to fall. The smallest split, 120.3 mV at sf
and 85 C, is below the 130 mV that the read-failure budget of the architecture assumed, and the
read-failure model that must show the row read_fail is not built yet.

The first read after standby is the lowest split at ss and -40 C (122.0 mV against 138.8 mV for the
awake reads). The faster wordline meets VSSA earlier in its fall from the standby level, at 21.2 mV
when WL15 crosses 0.35 VDD, where it was near 13 mV before.

Runs
----

Every run was one ``signoff sim`` on the schematic, at commit 3eeaeb1, except the figures before,
which are of commit d3fb899. The times are the wall times of single-threaded runs on a shared machine.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Temperature (C)
     - Time (s)
   * - read
     - ss
     - 85
     - 175
   * - read
     - sf
     - 85
     - 162
   * - read
     - ff
     - -40
     - 181
   * - read
     - ss
     - -40
     - 169
   * - read
     - tt
     - -40, 27, 85
     - 227 for the three
   * - standby
     - ff
     - 85
     - 125
   * - write
     - ff
     - 85
     - 46
   * - checker16
     - ss
     - -40
     - 594
   * - leak_blocks
     - ff
     - 85
     - 34

Outcome
-------

Kept. Clock to Q at ss and 85 C fell from 4.03 to 3.37 ns, still above the 3 ns of the stretch row.
Every row checked still holds. The leakage rose from 1.64 to 1.75 nA a bit against the limit of 2 nA,
and the smallest split fell to 120.3 mV.
