Design failures
===============

Each failure met while the macro was designed, with its cause and the fix. Every figure here is from
the schematic (transistors with junction areas and estimated wire loads), unless its note says that it
is extracted, as the layout notes do. Each names the testbench and corner that gave it, run one at a
time with ``signoff sim`` while designing, unless it says otherwise. Figures from the model say so.

Post scripts found no waveform
------------------------------

The first standby run at tt printed no figure, because its post script looked for the waveform in the
project's root. A post script starts there, while the deck writes into its own run folder. The scripts
now take the folder from ``SIGNOFF_DIR``.

Precharge before the wordline was off at the end of a write
-----------------------------------------------------------

The write testbench at fs (1.08 V, 85 C) showed PCH_N falling 0.25 ns before the written row's wordline.
PCH_N was gated by WLENI, which lies upstream of the row path: WLENI still has to pass the row enable,
the low predecoder, the row gate and the wordline driver before a wordline falls, while PCH_N was only
two gates behind it. The equaliser would then have pulled the written row's low bitline up with the
wordline still on, the failure the design review had found for PRE_N alone. The gate now takes a dummy
wordline instead of WLENI: the same four stages on the row enable alone, with a wordline's gate load, so
it falls no earlier than any real wordline. PCH_N then fell 0.94 ns after the wordline in the same
testbench at fs. The testbench stays as the project's rows precharge_order and write_cell at every corner
(0.55 ns at worst, at ff, in the sign-off run of ``.ci/run``).

Bitline slope far above its budget with a 1 um access device
-------------------------------------------------------------

With the access device near 1 um long, as first planned, the cell sank 12.9 uA in the cell_read testbench
at ss, several times the slope budget of 0.15 to 0.25 V/ns. The bitline also came out near 35 fF rather
than 18 fF, because the sense amplifier's isolation and latch load the data line. The access device was
lengthened to 2.5 um, which gave 0.19 V/ns in cell_read at ss on the measured load.

Cell leakage grows with the access length
-----------------------------------------

On this kit the lv NMOS leaks more as it grows longer. DC runs of single 0.15 um wide devices at ff,
1.32 V and 85 C, made outside the project's testbenches and not kept, gave 0.53 nA at 0.13 um, 6.0 nA at
1 um and 4.2 nA at 2.5 um. With both bitlines precharged in standby, the access device on the 0 side of
every cell leaks about that much, against a budget near 1 nA a cell. The standby testbench at ff gave
7.67 nA a bit in the sign-off run of ``.ci/run``. This is not fixed. The leakage row stays open in
signoff/pending with its figure.

Comparator output floating after STOP
-------------------------------------

Once STOP cut the comparator's tail, its mirror nodes floated to mid-rail and the output inverter drew
18 uA in the cmp testbench at ff. Both mirror nodes are now pulled high while STOP is set as well as
while RDEN is low. The latch's inner stack nodes, which were kicked below ground and leaked about 20 nA
for tens of nanoseconds after each access, got small keepers. A shorter mirror, tried for speed, tripped
up to 60 mV early in the cmp testbench at fs, so the mirror devices are 0.2 um long.

Sense amplifier regenerating before SAE
---------------------------------------

With the tail node of the latch left floating, it discharged through the cross-coupled pair as the data
lines moved, and the latch regenerated before SAE in the sense testbench. The tail node is now precharged
with the latch nodes. Ordinary output detectors also switched while both latch nodes sagged, which raised
the offset sigma in sa_offset (30 samples) to about 10 mV and made it depend on the previous Q. Each
detector now takes its source from the opposite latch node, so it conducts only once the nodes are a
threshold apart.

Split close to 250 mV at tt after the sense amplifier shrank
-------------------------------------------------------------

When the latch pair of the sense amplifier was made smaller, the data line lost about half of its load,
the bitline fell faster, and the split in the read testbench at tt rose to about 228 mV, close to the
250 mV limit, while the replica still carried a copy of the old latch. The replica's copy was updated and
k was raised from 3 to 4, which moves the RBL crossing 25 mV earlier at 1.2 V. The read testbench then
gave 158 to 207 mV at ss, ff and fs at both temperature ends, and 149 to 207 mV over all five corners in
the sign-off run of ``.ci/run``.

Write testbench timing a write that did not flip the cell
----------------------------------------------------------

In the write testbench at tt the cell powered up in the state that the first write was meant to set, so
the write-time measure found no edge and the run was voided. The testbench now writes 0, 1 and 0 and
times only the last two writes, which flip the cell whatever its power-up state.

Testbench control lines that ngspice misread
--------------------------------------------

The first col_read and write decks stopped with errors: ngspice names the current of a source inside a
subcircuit ``v.xs.vcell#branch``, not ``i(xs.vcell)``, and it reads ``<`` in a ``let`` line as an input
redirect. The decks use the branch name and the ``lt`` and ``gt`` operators.

Macro testbenches too slow at a 50 ps step
------------------------------------------

A 40 ns run of the standby deck at tt, run directly in ngspice from its signoff run folder, took about
1.5 s of CPU a simulated nanosecond at a 50 ps maximum step, almost all of it in evaluating the 2,500
transistors. checker64 alone would then have taken over an hour, and checker16 at ss was stopped at its
20 minute limit with no figure. The read testbench at tt and 27 C gave a split of 227 to 234 mV and a
clock to Q of 2.773 to 2.781 ns at 20 ps, 225 to 232 mV and 2.771 to 2.774 ns at 100 ps, and 225 to
232 mV and 2.767 to 2.773 ns at 200 ps. The macro testbenches use 200 ps, checker64 may run 100 minutes
and checker16 60. The whole ``.ci/run`` then took 3,531 s on 8 cores.

Sequencer library built from a failed compile, and $ROOT in a library cell
--------------------------------------------------------------------------

``ngspice vlnggen`` exits 0 when the Verilator build fails, so the Makefile checks that the library
exists. signoff fills in ``$ROOT`` only in decks and the files they include, not in a listed cell, so
d_cosim could not load the library from a cell file. spice/sequencer.sp is therefore included by the
macro testbenches and is not a listed cell.

Sign-off too costly to land
---------------------------

A fresh ``.ci/run`` took 5,284 s on 8 partly busy cores and failed, because checker16 at sf had not
finished within its 60 minutes. Its simulations used about 450 CPU-minutes, with checker64 alone at
87. Almost all of a macro run is spent evaluating the 2,600 PSP devices, about 15 ms a Newton
iteration, so the only lever is the count of iterations. Single runs of the read testbench at tt and
27 C, run directly in ngspice from its signoff run folder on a shared machine, gave:

.. list-table::
   :header-rows: 1

   * - Settings
     - Iterations
     - Time points
     - CPU (s)
     - Split (mV)
     - Clock to Q (ns)
   * - gear, Sparse, 200 ps maximum step (first cut, from ``signoff sim``)
     - 
     - 
     - about 360
     - 179.5 to 186.1
     - 2.576 to 2.584
   * - gear, KLU, 200 ps
     - 15,015
     - 4,274
     - 276
     - 179.4 to 186.3
     - 2.576 to 2.584
   * - trap, KLU, 1 ns, reltol 1e-3
     - 10,799
     - 2,775
     - 180
     - 179.6 to 186.4
     - 2.585 to 2.597
   * - the same, inputs moved onto the falling clock edge
     - 10,158
     - 2,595
     - 185
     - 179.6 to 186.4
     - 2.585 to 2.597
   * - trap, KLU, 1 ns, reltol 5e-3, inputs on the falling edge
     - 6,128
     - 1,260
     - 115
     - 180.6 to 189.2
     - 2.629 to 2.638
   * - trap, KLU, 1 ns, reltol 1e-2
     - 5,102
     - 955
     - 98
     - read failed
     - read failed

Several other settings moved nothing or broke the run. abstol, vntol, itl4, trtol, a 2 ns maximum step
and slower bridge ramps each changed the count by less than 2%. A charge tolerance of 1e-12 halved
the time points but put the split near 210 mV and clock to Q at 5.3 ns on some reads, and one run
read wrong words, so the default stays. With trap, an xmu of 0.3 or a larger adc bridge delay
stopped the run with "timestep too small" at VREF.

The read and standby testbenches now run trap with KLU, a 1 ns maximum step and reltol 1e-3, within
0.5% of the first cut's figures. The checkers judge bits alone and run reltol 5e-3. The testbench
inputs change on the falling clock edge, 10 ns after the access begins, so their burst of time
points joins the edge's own. checker64 at tt then read all 256 bits in 19.1 CPU-minutes through
``signoff sim`` (71,911 iterations, 15,137 time points), against about 87 before.

Cells at mid-rail in the standby operating point
------------------------------------------------

In the leak_blocks testbench at ff, the nodesets on the cells were dropped once gmin stepping began.
Every cell sat near 1.11 V on both nodes, VSSA at 874 mV, and the cells drew 1.82 uA. Each cell's high
node and each output latch of the sense amplifiers now carry an ``.ic``, held during the operating point
and free in the transient. VSSA then settled at 379 mV and the cells drew 78 nA.

Write drivers leaking through the bitlines
------------------------------------------

leak_blocks at ff showed about 21 nA more on the cell supply than the cells explain. With WD low, the
upper device of every write stack was on, so its lower device held the whole supply. The column mux now
gates the write data with WP, so both devices of each stack are off in standby, and the line fell from
78 to 57.5 nA. The write testbench at sf still wrote both values (write_ok 1, precharge_order 1.16 ns).

Long keeper device in the sense amplifier
-----------------------------------------

A DC run of one sense amplifier at ff and 85 C, made outside the project's testbenches and not kept,
showed the keeper's 0.15 by 0.5 um NMOS leaking 5.5 nA while off, because a long lv NMOS leaks more on
this kit. It became two minimum devices in series, and with a longer XPE2 the sense amplifier's standby
current fell from 30 to 22.7 nA. The sense testbench at ss still read both values.

Standby level rejected at ss
----------------------------

The read post script rejected VSSA's level of 631.6 mV at ss, because its upper bound was VDD/2, only
0.54 V at 1.08 V. The bound is now 0.8 VDD in both post scripts.

Footer too slow for the wake-up, or too leaky for the level
-----------------------------------------------------------

In the read testbench at ss and -40 C, VSSA was still 15.8 mV when WL15 crossed 0.35 VDD, against the
10 mV that the plan asks. A 25 um footer reached 6 mV in a wake-up run of the array alone, but
leak_blocks at ff then found the standby level pulled down to 291 mV, below its 0.36 V floor. The footer
stays at 15 um with a faster driver, which gives 13.2 mV and costs the first read 4% of its split
(192.6 against 201 mV). This stays listed in signoff/pending.

Sequencer's standard cells over the standby budget
--------------------------------------------------

The standby testbench now holds the sequencer as the kit cells of its routed netlist
(spice/seq_cells.sp, typed out by scripts/seq_netlist.py from the stock flow's 6_final.v), on a supply
of its own and in its standby state. At ff, 1.32 V and 85 C its 93 cells drew 905 nA against 462 nA for
the rest of the macro, which gives 5.34 nA a bit (leak_whole_na_bit) against the 2.0 nA limit. A run of
the cells alone, made outside the project's testbenches and not kept, put 390 nA in the 19 reset flops,
271 nA in the flow's 41 buffers (30 on the ports, 7 in the clock tree and 4 from placement) and 245 nA
in the other 33 cells. Yosys's own netlist on the typical Liberty, with 50 cells and no port buffers,
drew 566 nA in the same testbench. The output buffers of the sequencer's d_cosim model stay on the
macro supply, so the drivers of its outputs are counted twice, by about 100 nA (leak_buffers_na in
leak_blocks). This is not fixed. Row leakage stays open in signoff/pending.

Sequencer's supply current ringing under trap
---------------------------------------------

After the sequencer's cells took their clock edge, the current of their supply alternated by about
0.1 mA from one time point to the next under trap, and the macro's reset release at 5 ns, whose
breakpoint starts a backward Euler step, cut this only to 60 nA. The clock source of the cells now
holds two points without a change, at 6 and 7 ns, and the ringing was below 0.2 nA across the window
(905 nA, as under gear, for 28 more time points). The standby post script voids a sequencer current
with any sample more than 2% from its mean. leak_blocks runs gear and is averaged over the last 10 ns
by time, because the cells' edges crowd the time points into the first nanoseconds.

Layout: unequal wiring on the sense nodes
-----------------------------------------

The first sense amplifier layout put every PMOS on one side and every NMOS on the other. S and SB had
unequal wiring, and SAE coupled 2 fF into SB against 0.09 fF into S, so the extracted cell's sa
testbench at tt left Q stuck at 0. The cell now has two mirrored rows, the pairs in A B B A order, the
tail split on both sides, the equaliser in the centre and S and SB on their own tracks with empty
tracks beside them. The offset with no mismatch, from the sa_offset testbench on a scratch
configuration at tt, went from 28 mV to 10, 7.7 and then 4.5 mV.

Layout: DRC on implants, grid, vias and tap size
------------------------------------------------

signoff's DRC found four slips while the core was drawn. Adjacent PMOS PCells left their pSD 0.14 um
apart (pSD.b), so one pSD now covers each run of PMOS. A Metal2 track midpoint fell on a 1 nm grid, so
tracks snap to 10 nm. Gates of 0.15 and 0.13 um length drifted 20 nm apart between rows (V1.a), so the
columns align on the first gate's centre and such fingers share one via. A 0.3 um square tap was under
the minimum active area (Act.d) and its contacts ran past the row end (Cnt.c), so taps are at least
0.42 um tall with centred contacts.

Layout: long RBL spines
-----------------------

The replica column's first layout put its Metal3 spines beyond the wider periphery block, so every
dummy cell's tracks ran about 18 um to reach them. RBL carried 82 fF and fell in 1.33 ns in its own rbl
testbench at tt, against 0.42 ns on the schematic. The spines moved beside the cells, which gave 31 fF
and 0.82 ns.

Layout script errors passed silently
------------------------------------

``klayout -zz -r`` exits 0 when the script raises SystemExit, so a failed layout looked built. The
script raises its own exception class instead, which makes KLayout exit non-zero.

Column slice reads a larger split than the macro
------------------------------------------------

At ff, 1.32 V and -40 C, a crossing outside the locked corners, the col_read design testbench split
273.2 mV, over the 250 mV window, while the macro's read testbench split 201.7 to 204.7 mV at the same
point. In the slice the selected wordline carries one cell and its wire, while a macro wordline carries
16 cells with 2.5 um access devices, so the slice's cell turns on early against the replica, whose RWL is
loaded like a real wordline. A copy of the run with 15 more cells on the slice's wordline gave 191.6 mV.
The same testbench's slope window is void at 1.32 V, because BL0 dips 20 mV as RDEN opens, before the
wordline rises. The slice now holds the other 15 cells of row 5, with their bitlines tied to VDD, and
the slope window starts from BL0's level as the wordline reaches half VDD. col_read then split 150.6 to
191.6 mV at every locked corner and crossing, and its bitline capacitance at 1.32 V came out at 31.8 to
33.9 fF. The write testbench shares the slice, and its precharge_order at tt moved from 0.594 to 0.605 ns.

Extracted core misses three limits in the macro
-----------------------------------------------

With the four drawn cells extracted in the macro testbenches (``[[cell]]`` layout entries on a scratch
copy of the configuration, run through ``signoff sim``), and the array's wire loads taken from the
replica column's extraction, clock to Q at ss reached 5.91 ns at 85 C, read energy at tt was 3.02 pJ,
and every sa_offset sample at ss ended on a trial whose Q had not settled 2 ns after SAE. The dummy
cell, 23.3 by 7.9 um in this two-row style, gives RBL 19.1 fF and RWL 10.9 fF of wire and, scaled to
the array, 43.8 fF on every wordline. An earlier drawing put 31.7 fF on RBL and split 266 mV at tt and
-40 C. A column order with both decision detectors beside the output stage cut the sense amplifier's
wiring to 97.6 fF but moved its mean offset at tt to 27.7 mV, through uneven TAIL and SAE coupling onto
S and SB, so the earlier order came back with three spare tracks (mean 7.1 mV). The core and the
extracted wire loads stay out of the macro until a dummy cell of an array cell's size is drawn, and
signoff/pending lists them.

Planted fault voided by a failed operating point
------------------------------------------------

In the first whole ``.ci/run``, the planted precharge fault was not counted as caught. Its write
testbench at ss found no operating point: gmin and source stepping failed, the transient operating point
stopped with "timestep too small", and every node, the VREF divider's first, turned to nan. The clean
write testbench converged at the same corner. The testbench now uses KLU, like the macro testbenches,
and both the clean and the faulted copy then converged at all five corners (precharge_order 0.59 to
1.39 ns clean, -0.34 to -0.17 ns faulted, through ``signoff sim``). A ``.nodeset`` on the divider was
tried first and refused by KLU, which cannot add the matrix elements that it needs.

Layout lost a device after a schematic change
---------------------------------------------

When the sense amplifier's keeper NMOS became two devices in series for leakage, ``make layout`` stopped
with "not placed XNK3", because the layout script places every device by name and fails on one it does
not place. XNK3 is now placed beside XNK2, and the four cells' own configurations passed DRC, LVS and
their rows again at tt, ss and ff.

Rule measurement too slow, and one wrong test
---------------------------------------------

measure/rules.py first grew each substrate tie by a 256-sided disk through KLayout's general Minkowski
sum, which took 18 s for LU.b on one of the kit's SRAM macros, read only to check the layer reading and
not kept. Each box tie's rounded outline is now built directly, with the same area to the unit, and the
whole run takes 9 s. KLayout's rounded_corners was faster still but gave 121 um2 too much area, so it
would pass points beyond 20 um, and it was not used. One early test also expected a Metal1 violation
from a case with a single line and no neighbour. The test was wrong and now expects none.

Faster read path and extracted core together miss the split floor
-----------------------------------------------------------------

Three changes for the stretch clock to Q were worked out on the schematic with the estimated wire loads, apart from
the drawn core. The first gave RWL's dummy load a real row's bias, where every one of its access gates had been
inverted and RWL had carried about 1.7 times a wordline's gate charge. The other two widened the sense amplifier's
output stage and shortened the comparator tail to 0.6 um. Together they brought clock to Q at ss and 85 C from
4.03 to 3.25 ns and the smallest split to 109.4 mV. Separately, the drawn core in the macro was tuned to k = 7
dummy cells on RWL against the old RWL load. With both in the macro and the core extracted, the read testbench
split 79.5 mV at ss and 85 C and 77.8 mV at sf and 85 C, and with k = 5 it split 91.3, 90.5 and 93.4 mV at ss
and 85 C, sf and 85 C and ss and -40 C (signoff sim, one run each). Both miss the 100 mV floor, because the
faster RWL fires the replica earlier against the bitlines. The comparator tail went back to 1.2 um and k to
4, and the read testbench then split at least 111.8 mV at ss and 85 C, 110.4 mV at sf and 85 C, 113.5 mV at ss
and -40 C and 141.3 mV at ff and -40 C, with clock to Q at most 4.38 ns, at ss and 85 C (one ``signoff sim``
each, core extracted).

Offset trials unsettled at ss with the extracted sense amplifier
----------------------------------------------------------------

With the drawn sense amplifier extracted, 8 of the 30 sa_offset samples at ss gave no figure, because
their last trials, within 0.5 mV of the trip point, left Q at 0.75 V of 1.08 V when the run ended 2 ns
after SAE. Near its trip point the extracted latch takes longer to resolve than the schematic one, and
its output stage is slower. The trials now run 4 ns past SAE, and all 30 samples at ss resolve, with a
sigma of 6.57 mV (``signoff sim`` at ss, commit 5ca1c9b, sense amplifier extracted).

Checkers read the wrong word with the extracted core
----------------------------------------------------

With the drawn core extracted, checker64 at tt read 70 of 256 bits right on commit 13b3edf, while
checker16 at ss and the read testbench at every corner run read every bit. In a copy of checker16 at tt that saved the sense
amplifier's nodes (commit 96e027a), the data lines had split by 110 mV the right way when SAE rose, but the simulator
took one 240 ps step across the rise of SAE and the latch came out on the wrong side. The checkers ran
at reltol 5e-3, where nothing limits the step there. At 1e-3 the steps across SAE's rise were 45 to
49 ps and every read of the copy came out right, at 1.7 times the CPU time. At 2e-3 they were 93 to
131 ps, the reads came out right, and the copy took 1.18 times as long. Setting chgtol to 1e-15 gave the
same reads at the same cost as 1e-3, a change of reltol from 5e-3 to 1e-3 between the write and read
phases of one run through ``stop`` and ``resume`` did not take effect, and forced time points every 40
ps around each sense cost as much as 1e-3. Both checkers now run at 2e-3. In the next whole ``.ci/run``
the standby testbench, left at 5e-3 for its quiet leakage window, read a bit of its read-back wrong at
ff, and it runs at 2e-3 as well (leakage 1.804 nA a bit at ff, ``signoff sim``).

Read energy over its limit with the extracted core
--------------------------------------------------

With the core extracted the read energy at tt rose from 2.06 to 2.59 to 2.70 pJ (read testbench
through ``signoff sim`` on commit 13b3edf, with and without the core extracted). A copy of the read
testbench with each block on its own supply, from the same runs, put the rise in the sense amplifiers (0.43 to 0.68 pJ for
the four), the comparator (0.44 to 0.54 pJ, most of it SAE), the data line precharges and the bitline
precharges, in each case the wiring of the drawn cells. The row decoder drew 0.79 pJ, of which the
dummy wordline, driven like a real row into 32 inverted access gates, took about 0.15 pJ. The dummy
wordline now has a third of a row's driver and a third of a row's load, wire included, and the read
energy at tt fell to 2.44 to 2.56 pJ (``signoff sim``, commit 42e9d5c, core extracted). precharge_order
at ff fell from 0.41 to 0.17 ns with it (write testbench, same commit). The sense amplifier and comparator were then redrawn with shorter and spread tracks (82.8 to
61.0 fF and 56.6 to 45.1 fF of wiring), and the read energy at tt fell to 2.25 to 2.36 pJ, with clock
to Q at ss and 85 C down from 4.38 to 4.14 ns (``signoff sim`` on commit d93f4ff, core extracted;
doc/layout.rst).

Layout: offset moved by routing alone
-------------------------------------

While the sense amplifier was redrawn (runs on the way to commit d93f4ff, sense amplifier extracted),
moving the precharge devices of SETN and RSTN beside their
detectors and letting logic tracks share the rows of S and SB moved the mean offset of the 30 sa_offset
samples at tt from -2.5 to -9.6 mV, and a rearrangement of the tracks took it to -14.4 mV. The A B B A
placement maps S onto itself under the mirror, so no symmetry of the cell maps S onto SB, and the two
nodes see different neighbours. Evening out only their capacitances in the extracted netlist brought
the offset to +0.2 mV, and the eight orders of the S and SB tracks gave -21 to +31 mV at tt without
mismatch. The S and SB tracks now swap order between the rows and above the PMOS row, with one more
track above it, and the mean is +2.0 mV at tt and +1.55 mV at ss.

Layout: comparator output wire grew with a reorder
--------------------------------------------------

Moving XT2 and XPU3 right of the comparator's input pair, with the old track packing, took OUT's wiring
from 3.5 to 4.4 fF in the rep_cmp extraction, where each femtofarad costs about 40 ps of firing delay at
ss. The track rearrangement brought it to 3.1 fF, while TX grew from 0.4 to 1.1 fF.

Planted layout fault stopped applying
-------------------------------------

In the whole ``.ci/run`` of commit a7b7730 the precharge configuration ended in SIGNOFF FAIL, because the
patch of its planted fault, which removes the gate contact line of the layout script, no longer found
its context after the sense amplifier and comparator were redrawn. The patch now carries the new
context, and in the runs of commits 64da0be and 58b6c19 lvs caught the fault again.


Model: a DC sweep's points printed empty
----------------------------------------

The model's notes come from runs of model/run.py, made while commit 86190eb was being built, on the
corner headers and block netlist that ``signoff sim`` wrote, with the drawn blocks extracted and the
cells, row decoder and column mux schematic. The model's own figures say so. The model's cell deck sweeps the bitline to two levels and printed each cell's current as an element of
the swept vector. ngspice expands an indexed vector in ``echo`` to nothing, so the model read none of
the 200 currents and stopped. Each point is now copied into a scalar before it is printed.

Model: capacitance steps still moving at ss and -40 C
------------------------------------------------------

The model measures the bitline and RBL capacitance as the charge of a 150 mV or VDD - VREF step. At ss
and -40 C the current decayed with a time constant near 0.25 ns after the step, as the data line charged
through the read gate and the sense amplifier's isolation, and 4.6% of the charge was still flowing at
the end of the window, which the run refuses. The window now ends 1.7 ns after the step, when less than
0.3% remains, and the leakage before and after the step is taken out of the charge, which matters at
ff and 85 C.

Model: steps onto the comparator's trip point
---------------------------------------------

The comparator's own input capacitance, taken off RBL's in the comparator deck, was first stepped to
VREF. With both inputs equal and the tail on, its output drifted and drew current through the gate
overlap, 4.5% of the charge at the window's end at ss, sf and fs. The RBL step, with the comparator
on it, did the same at ff, 1.32 V and 85 C in the whole ``.ci/run`` of commit 86190eb (3.8%), so the
model gave no figure there and row model_split went unjudged. Both steps now stop at 80% of the way to
VREF.

Model: a sense amplifier unresolved at the trip point
-----------------------------------------------------

At ss and -40 C one of the first cut's 16 amplifiers in the offset deck left Q at 0.52 V in the first trial, at
0 mV, because its trip point lay within a millivolt of it. An output between 0.2 and 0.8 VDD now
closes the bracket on that input, since the trip point is there, and the trial runs to 2 ns.

Model: split 20% above the transistors
--------------------------------------

The first comparison at tt and 1.2 V put the model's split at 168.6 mV against 140.9 mV on the
transistors' data lines. The model gives the bitline's split, and the data lines carried 90% of it at
SAE, because DL follows BL0 through the read gate with a lag and the rising wordline kicks BL0 about
11 mV more than BLB0 through the selected access device. model_split is the bitline split, so the
transistor read now compares BLB0 - BL0 at SAE (156.2 mV, 8% below the model, which leaves out the
wordline's rise and these kicks), and the failure chance scales the model's split by the data lines'
share from the same read.

Sequencer: clock to Q longer with the flow's delays
---------------------------------------------------

The d_cosim and bridge delays of spice/sequencer.sp were first read by hand from the kit's Liberty, and
gave 0.70 ns from CLK to WLEN at ss and 85 C. Taken from the routed design of the stock flow at its slow
corner (0.68 ns through d_cosim and 0.18 ns for a strobe to rise), the same stage is 1.05 ns, and clock
to Q rose from 4.14 to 4.476 ns (whole ``.ci/run`` of commit 8613831). The row clk_to_q still holds with
0.52 ns to spare. The routed path from CLK passes the clock tree and the port buffers that the flow
inserts (7 and 30 cells), which the hand reading did not hold. The stretch row moved further out of reach and stays in signoff/pending.

Shortest period: every period read as failed
--------------------------------------------

scripts/min_period.py first took clock to Q from output lines that begin with tcq_ns. ``signoff sim``
prints its figures on one summary line that begins with the bench's name, as tcq_ns=LOW..HIGH, so no
figure was found and every period that read right was reported as failed. The script now finds
tcq_ns=LOW..HIGH or tcq_ns=VALUE anywhere in the output, and tests/test_min_period.py holds both forms
and a failed run.

March: trap stopped in a read at VREF
-------------------------------------

The first March C- runs under trap, on commit a0ecee7, stopped with "timestep too small" at VREF, at tt
after 402 of the 641 cycles, at ss after 196 and at ff after 154, each time 2.4 to 3.4 ns into a read,
near the time the comparator fires. The read and checker testbenches, a fifth of its length or less, had
not stopped. The gear copy first ran at a 200 ps maximum step and reltol 1e-3, which was estimated at
twice the time of trap. It now keeps the march's own reltol of 2e-3 and 1 ns step, at which gear read
right on a cut of checker16 for about 1.4 times the iterations of trap, and ``make march GEAR=1`` runs
it alone where trap is known to stop. A copy of the march with trap damped (xmu 0.45 in place of 0.5),
on commit 5d588a6, run outside the project's testbenches and not kept, read all 1,280 bits at tt in 101
minutes, where plain trap had stopped.

Energy by part: a run stopped by its time limit
-----------------------------------------------

The read_parts testbench, run with ``signoff sim`` at a lower priority beside five march runs and a
whole ``.ci/run`` on commit 8613831, was stopped by its 15-minute limit. Run again once the CI run had
ended, it finished within the limit and gave the figures of the datasheet. Long runs that share the
machine with CI are now held to cores of their own (the CI run of commit 5d588a6 had six cores and two
march runs the other two).

Shortest period from one corner and fixed sequencer delays
----------------------------------------------------------

A period of 5 ns was once given as the macro's shortest, from the read testbench at ss, 1.08 V and 85 C
alone (doc/min_period.txt), where the sequencer in d_cosim has fixed delays and a read that follows a
write passed by a fraction of a nanosecond. With the sequencer's routed cells in place of d_cosim, in
runs made outside the project's testbenches and not kept, a read that follows a write returned the
previous word at that corner, because RDEN fell before the comparator fired. At ss, 1.08 V and -40 C,
never run at 5 ns before, the split of a read that follows a read fell below 100 mV with either
sequencer. The macro is now specified at the 20 ns period alone, and the datasheet gives both failures
at 5 ns.

Checker runs killed on a slower machine
---------------------------------------

In the whole ``.ci/run`` of commit b3de42c, on a machine of 8 cores at 2.0 GHz, every run took about
1.8 times as long as before. checker64 and all five checker16 runs were killed at their time-outs of
30 and 20 minutes, which left rows function_typ and function with no value. Their time-outs had been
set from a faster machine, checker64's at only 1.17 times its 25.6 minutes. signoff's time-outs are
now tripled (patience = 3), and ``scripts/run_times.py``, which had shown the killed runs as runs of
under a minute, lists them as killed. A deck run counts only with ngspice's closing note in its log, a
planted fault's run only with its verdict, and a command testbench's run only with a printed figure.

