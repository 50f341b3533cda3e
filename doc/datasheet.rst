phetimedsram datasheet
======================

phetimedsram is a synchronous single-port SRAM of 64 words by 4 bits on IHP SG13G2 sg13_lv devices,
for 1.08 to 1.32 V and -40 to 85 C. The 256 cells sit in 16 rows of 16 columns, and a 4:1 column mux
selects one column of four for each bit. One access is made in each clock cycle, in the high phase of
CLK. A read is timed by a replica bitline. Four dummy cells discharge RBL, a comparator against VREF
sets a stop latch when RBL crosses it, and the latch turns the wordline off and fires the sense
amplifiers, so the read follows the cells' own current at every corner. In standby the cells' common
ground VSSA rises to a retention level that cuts the array's leakage.

The macro is the subcircuit phetimedsram of spice/phetimedsram.sp. Its sequencer is rtl/seq.sv, run
in ngspice through d_cosim in every macro testbench. Everything else is transistors.

Sources of the figures
----------------------

Unless a table names another run, the figures come from ``signoff run signoff/phetimedsram.toml`` in
the whole ``.ci/run`` of commit 8613831 on a fresh clone with an empty HOME. read_fail, which runs at
both temperature ends, comes from ``signoff sim signoff/phetimedsram.toml model`` on commit 276615b,
which has the same circuit. Each figure is marked by the netlist that gave it:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Mark
     - Netlist
   * - extracted
     - the macro with its drawn core (replica column, comparator, sense amplifiers and precharges)
       simulated from its extraction, and the cells, row decoder, column mux, bias and kit buffers as
       schematic with junction areas and the wire loads of the replica column's extraction
   * - schematic
     - transistor schematic with junction areas and estimated wire loads
   * - model
     - the read model of doc/model.rst, from block simulations that it runs itself at each corner
   * - routed
     - the sequencer routed by the kit's stock OpenROAD flow and timed by OpenSTA on the kit's
       Liberty (slow 1.08 V and 125 C, fast 1.32 V and -40 C) with a 5% derate
   * - estimate
     - a figure worked out by hand from other figures, with no simulation or layout of its own

signoff labels every row of a macro testbench "met on the schematic", because part of the netlist
has no layout.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - supply
     - ground and substrate
   * - VREF
     - input
     - replica bitline reference, 0.75 VDD (0.81 V at 1.08 V), from the resistor ladder described
       below the table. It drives only the comparator's gate, and the ladder's current is not the
       macro's.
   * - CLK
     - input
     - clock, 20 ns period at 50% duty. Inputs are registered at the rising edge, and an access ends
       at the falling edge.
   * - RSTN
     - input
     - reset, asserted low, asynchronous. It clears the sequencer's registers and strobes and puts
       the macro in standby. Q is not cleared.
   * - CE
     - input
     - chip enable, registered at the rising edge
   * - WE
     - input
     - write enable, registered at the rising edge
   * - A5 to A0
     - input
     - word address. A5 to A2 select the row, A1 and A0 the column of each bit's four.
   * - D3 to D0
     - input
     - write data
   * - Q3 to Q0
     - output
     - read data. Each output latch loads only at a read and holds its value until the next one.
       Q is undefined until the first read after power-up.

Bit b of a word lies in columns 4b to 4b+3. The testbenches drive every input through a kit buffer
(sg13g2_buf_1, sg13g2_buf_2 on CLK) with 0.1 ns source edges, and load each Q with a kit inverter and
10 fF.

Every testbench takes VREF from a ladder of four of the kit's rppd resistors, 0.5 by 20 um each, on a
supply equal to VDD, with one resistor above VREF and three below. The ladder is about 38 to 46 kOhm
over the resistor corners, so VREF sees 7.0 to 8.6 kOhm and the ladder draws 24 to 35 uA (estimate, from
the kit's sheet resistance). Every figure of this datasheet holds with that source. A much weaker source
fails clock to Q at ss, 1.08 V and 85 C, as a divider of 1 MOhm seen from VREF did in whole-macro runs
made outside the project's testbenches and not kept. The comparator's tail node is held at VDD between
reads, so when RDEN turns the tail on, the input pair draws charge from VREF and pulls it down just as
RBL crosses it.

Operation
---------

.. list-table::
   :header-rows: 1
   :widths: 10 18 10 62

   * - RSTN
     - CE at rising CLK
     - WE
     - Operation
   * - 0
     - any
     - any
     - reset. Every strobe is low, the wordlines are off and the array stands by.
   * - 1
     - 1
     - 0
     - read of word A. Q takes the word within the clock to Q time.
   * - 1
     - 1
     - 1
     - write of D into word A. Q holds.
   * - 1
     - 0
     - any
     - no access. The macro stands by from this edge, and Q holds.

At the rising edge with CE high the sequencer registers A, D and WE and raises WLEN, and one wordline
rises. In a read the stop latch ends the wordline once RBL crosses VREF and fires the sense amplifiers.
If the falling edge comes first, the sequencer drops the wordline, and the read is lost. In a write
the write driver of the selected column pulls one bitline low for the high phase of CLK. At the
falling edge the sequencer ends the access, and the bitlines and data lines are precharged once the
wordline is off.

Standby
-------

The macro stands by from the first rising edge of CLK with CE low, and stays in standby whether the
clock then runs or stops. The sequencer registers CE into AWAKE at every rising edge. While AWAKE is
low, the footer of array_bias is off and a two-diode clamp holds VSSA at a retention level (384 mV at
ff, 1.32 V and 85 C, 632 mV at ss and -40 C, read testbench, extracted). The bitlines stay precharged,
every wordline is low and the comparator is off.

A clock gate in front of the macro must pass one rising edge with CE low before it stops the clock.
Without that edge AWAKE stays high and the array leaks with VSSA at ground, about 1.25 uA at ff and
85 C by the design review's estimate.

The first access after standby may be a read. AWAKE rises a flop delay after its edge and the footer
pulls VSSA down before the wordline reaches the cells' threshold (9 to 24 mV left on VSSA at that
point). That read meets the split and clock to Q rows at every corner, and draws more energy than an
awake read (Read energy, below).

Timing
------

Setup and hold at the pins are the sequencer's, from the routed netlist of the stock flow timed by
OpenSTA (``make pin-timing`` after ``scripts/seq_flow.py`` on commit 8613831, routed), as the worst over
each pin group. A negative hold time means
the input may change before the edge. RSTN is timed for recovery and removal against the rising edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Setup, slow (ns)
     - Hold, slow (ns)
     - Setup, fast (ns)
     - Hold, fast (ns)
   * - CE
     - 0.671
     - -0.006
     - 0.277
     - -0.006
   * - WE
     - 0.275
     - 0.077
     - 0.108
     - 0.029
   * - A5 to A0
     - 0.364
     - 0.079
     - 0.142
     - 0.032
   * - D3 to D0
     - 0.151
     - 0.076
     - 0.056
     - 0.031
   * - RSTN release
     - 10.523
     - -0.061
     - 10.215
     - -0.020

The latest path of RSTN ends at a falling-edge flop, because the falling-edge copies of the strobes
are reset too. RSTN must therefore rise at least 0.52 ns (slow) before a falling edge of CLK, which
the table gives as 10.52 ns before the next rising edge at the 20 ns period. The testbenches release
RSTN while CLK is held low before its first edge.

Clock to Q runs from CLK at the macro's pin to the last bit of Q that changes, both at half VDD. It
is the worst of every read of the read testbench (extracted), which starts with a read from standby.
The sequencer's delays in d_cosim (spice/sequencer.sp) are those of its routed design at the slow
Liberty corner, at every corner, so the figures away from ss are upper bounds and not the macro's
least clock to Q.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Temperature (C)
     - Clock to Q (ns)
     - Split at SAE (mV)
   * - tt
     - 1.20
     - -40
     - 2.943
     - 132.9 to 140.3
   * - tt
     - 1.20
     - 85
     - 3.443
     - 129.0 to 132.2
   * - ss
     - 1.08
     - -40
     - 3.913
     - 114.0 to 129.4
   * - ss
     - 1.08
     - 85
     - 4.476
     - 114.8 to 120.5
   * - ff
     - 1.32
     - -40
     - 2.421
     - 147.7 to 152.0
   * - ff
     - 1.32
     - 85
     - 2.865
     - 143.5 to 146.8
   * - sf
     - 1.08
     - -40
     - 3.484
     - 116.9 to 128.9
   * - sf
     - 1.08
     - 85
     - 3.991
     - 113.4 to 119.8
   * - fs
     - 1.08
     - -40
     - 3.313
     - 127.7 to 134.2
   * - fs
     - 1.08
     - 85
     - 3.819
     - 120.0 to 124.9

At ss and 85 C the clock to Q of 4.476 ns splits into 1.05 ns from CLK to WLEN (bridges, the sequencer's
flop, XOR and kit buffer), 0.76 ns from WLEN to RWL through the predecode and wordline driver, 1.09 ns
for RBL to fall to VREF, 0.89 ns through the comparator, stop latch and SAE driver, and 0.68 ns from
SAE to Q.

The macro is specified and tested at a 20 ns clock period with 50% duty, and every figure of this
datasheet is at that period. No shorter period is specified. At a 5 ns period a read that follows a
write returns the previous word at ss, 1.08 V and 85 C, because RDEN, which falls after the falling edge
of CLK, turns the comparator off before it fires, so SAE never rises. At ss, 1.08 V and -40 C the
precharge after each access starts late, and the split of a read that follows a read falls below the
100 mV floor. Both failures come from whole-macro runs made outside the project's testbenches and not
kept, the first with the sequencer's routed cells in place of d_cosim. tb/read_period.sp is the read
testbench at 5 ns, and doc/min_period.txt is its record at ss and 85 C alone, with the sequencer in
d_cosim, where it read right down to 5 ns. Neither sets a period for the macro.

Characteristics
---------------

Every row of the specification and of the project, from the CI run. The margin is the distance from
the worst figure to the limit, negative where the row is missed.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 12 12 12 14

   * - Row
     - Limit
     - Figure
     - Margin
     - Worst at
     - Mark
     - Testbench
   * - function_typ, whole macro at 50 MHz, all 64 words
     - 256 bits
     - 256
     - 0
     - tt
     - extracted
     - checker64
   * - function, one word a row, every column select, 50 MHz
     - 128 bits
     - 128 at every corner
     - 0
     -
     - extracted
     - checker16
   * - clk_to_q
     - 5 ns or less
     - 4.476 ns
     - 0.524 ns
     - ss, 85 C
     - extracted
     - read
   * - clk_to_q_stretch (stretch)
     - 3 ns or less
     - 4.476 ns
     - -1.476 ns
     - ss, 85 C
     - extracted
     - read
   * - bl_split
     - 100 to 250 mV
     - 113.4 to 152.0 mV
     - 13.4 mV
     - sf, 85 C
     - extracted
     - read
   * - sa_offset, sigma of 30 samples
     - 10 mV or less
     - 6.02 mV
     - 3.98 mV
     - fs
     - extracted (sense amplifier)
     - sa_offset
   * - rsnm, mean minus 3 sigma of 30 samples
     - 90 mV or more
     - 224.5 mV
     - 134.5 mV
     - fs
     - schematic (cell)
     - rsnm
   * - leakage, whole macro with the sequencer's cells, comparator off, ff, 1.32 V, 85 C
     - 2 nA a bit or less
     - 5.34 nA
     - -3.34 nA
     - ff
     - extracted, sequencer's routed cells
     - standby
   * - read_energy, awake read, tt
     - 2.5 pJ or less
     - 2.25 to 2.362 pJ
     - 0.138 pJ
     - tt
     - extracted
     - read
   * - read_fail at 1.08 V, -40 and 85 C
     - 1e-9 a bit or less
     - 1.7e-26 (10.6 sigma)
     - 4.6 sigma
     - ss, 85 C
     - model
     - model
   * - model_split, model against a column read
     - 15% or less
     - 9.37%
     - 5.63 points
     - ff
     - model
     - model
   * - seq_bench, failed checks of 558,148
     - 0
     - 0
     - 0
     -
     - logic
     - seq_tb
   * - seq_reset, unknown outputs after reset
     - 0
     - 0
     - 0
     -
     - logic
     - seq_tb
   * - seq_setup_slack
     - 0 ns or more
     - 4.418 ns
     - 4.418 ns
     - slow
     - routed
     - seq_flow
   * - seq_hold_slack
     - 0 ns or more
     - 0.200 ns
     - 0.200 ns
     - fast
     - routed
     - seq_flow
   * - seq_route, DRC and antenna violations
     - 0
     - 0
     - 0
     -
     - routed
     - seq_flow
   * - retention, preset words after standby (own row)
     - 8 bits
     - 8 at every corner and both temperature ends
     - 0
     -
     - extracted
     - read
   * - precharge_order (own row)
     - 0.05 ns or more
     - 0.174 ns
     - 0.124 ns
     - ff
     - schematic (column slice)
     - write
   * - write_cell (own row)
     - 1
     - 1 at every corner
     - 0
     -
     - schematic (column slice)
     - write
   * - latchup_ties and wide_space_m1 to wide_space_tm2 (own rows)
     - 0
     - 0
     - 0
     -
     - drawn core
     - rules
   * - latchup_tie_distance (own row)
     - 20 um or less
     - 16.3 um
     - 3.7 um
     - replica_col
     - drawn core
     - rules

Two rows are missed. clk_to_q_stretch is a stretch row, and three recorded attempts (doc/attempts) did
not bring clock to Q to 3 ns. Row leakage counts the sequencer's 93 routed cells, which draw 905 nA in
standby against 462 nA for the rest of the macro. Both stand in signoff/pending. The four drawn cells
also pass their own configurations of kind analog (DRC, LVS and one short row each), listed in the
README.

March C- over all 64 words (``make march``, extracted, outside CI) read all 1,280 bits at tt, sf and fs.
Its records, with their commits and runs, are in doc/march/. ss and ff have no record yet, because trap
stopped there and the gear copy was not run to the end.

Standby current
---------------

Each block on its own supply in the leak_blocks testbench, in the standby state at ff, 1.32 V and
85 C with VSSA at 384 mV (``signoff sim signoff/phetimedsram.toml leak_blocks --corner ff`` on commit
8613831). The drawn core is extracted. The sequencer's cells are the routed netlist typed out as the
kit's cell netlists (spice/seq_cells.sp), reset released, clocked once with CE low and the clock
stopped.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (nA)
   * - 256 cells, through the bitline precharge and their own supply
     - 56.5
   * - replica column
     - 15.0
   * - row decoder and wordline drivers
     - 108.8
   * - sense amplifiers
     - 89.9
   * - kit buffers of the sequencer's outputs
     - 103.8
   * - column mux
     - 36.1
   * - comparator and stop latch
     - 34.8
   * - array_bias
     - 4.4
   * - data line precharge
     - 1.0
   * - macro without the sequencer
     - 450.1 (1.76 nA a bit)
   * - sequencer's cells
     - 905.0
   * - macro with the sequencer
     - 1,355.1 (5.29 nA a bit)

The standby testbench, which judges row leakage, gives 5.34 nA a bit with the sequencer's cells, and
1.804 nA a bit (462 nA) without them, from the CI run. It takes the macro's current from one supply
under trap over its leakage window, and leak_blocks sums the blocks' supplies under gear over its last
10 ns, and the two differ by 12 nA. The output buffers of the d_cosim model stay on the macro's supply
beside the routed cells, so the drivers of the sequencer's outputs are counted twice in the figure with
the sequencer, by about 100 nA.

Read energy
-----------

Read energy by part at tt, 1.2 V and 27 C, each part on its own supply in the read_parts testbench,
the read testbench's stimulus with the macro split by supply (``signoff sim signoff/phetimedsram.toml
read_parts --corner tt`` on commit 8613831, extracted). The figures are the mean of the five awake
reads.

.. list-table::
   :header-rows: 1

   * - Part
     - Energy (pJ)
   * - 16 bitline precharges
     - 0.246
   * - replica column and comparator
     - 0.539
   * - row decoder, wordline drivers, PCH_N and RWL
     - 0.688
   * - cells' own supply
     - 0.0002
   * - sense amplifiers, data line precharges, column muxes and Q
     - 0.716
   * - kit buffers of the sequencer's outputs
     - 0.122
   * - array_bias
     - 0.00002
   * - total
     - 2.311

The first read after standby (wake_read_pj) draws 3.33 pJ at tt against 2.25 to 2.36 pJ for an awake
read (read testbench, extracted, and 3.327 pJ in read_parts), because the footer returns VSSA's
charge to ground through the cells' gate capacitance. VSSA climbs back to its level over
tens of microseconds, so a short idle costs only part of the extra energy. The sequencer's own cells
are not in these figures.

Area
----

Only the drawn core has a layout. The other figures are estimates and are marked so.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - Area (um2)
     - Source
   * - precharge
     - 14.8
     - drawn
   * - sense_amp
     - 638
     - drawn
   * - rep_cmp
     - 376
     - drawn
   * - replica_col, 16 dummy cells and its periphery
     - 2,246
     - drawn
   * - array, 256 cells
     - 4,370
     - estimate, 256 of the dummy cell (4.245 by 3.91 um at a 4.02 um pitch)
   * - 20 precharges (16 bitline, 4 data line)
     - 296
     - estimate, 20 of the drawn precharge
   * - 4 sense amplifiers
     - 2,552
     - estimate, 4 of the drawn sense_amp
   * - row decoder, 217 devices
     - 2,560
     - estimate, 11.8 um2 a device
   * - 4 column muxes, 76 devices each
     - 3,590
     - estimate, 11.8 um2 a device
   * - array_bias, 7 devices
     - 80
     - estimate, 11.8 um2 a device
   * - 16 kit buffers of the sequencer's outputs
     - 120
     - Liberty cell areas
   * - sequencer, 93 cells
     - 4,570
     - the flow's core, 67.2 by 68.0 um (die 105.6 by 105.84 um)
   * - macro, without wiring between blocks
     - 20,760
     - estimate

The 11.8 um2 a device is the mean of the drawn sense amplifier and comparator (1,014 um2 for 86
devices).

Stability and start-up
----------------------

The macro has no feedback amplifier and no self-biased block, so no stability or start-up figure
applies. The comparator is an NMOS-input differential pair with a mirror load and an inverter output,
used open loop. Its tail conducts only while RDEN is high and STOP is low, so it is enabled only during
a read, and with RDEN low PMOS pull-ups hold both mirror nodes at VDD, a defined off state that reads
"not crossed". The retention level of VSSA is set by a diode clamp against the array's leakage, with
no loop, and the footer is a switch driven by AWAKE. VREF comes from outside the macro. The sequencer
registers AWAKE like RA and clears every register and strobe at reset, and the reset test in Icarus
finds no unknown output after reset.

Plots
-----

.. image:: plot_read_ss85.png

A read of row 15 just after a read of row 0, the last read of the read testbench at ss, 1.08 V and
85 C (extracted), from the CI run above. Q0 follows SAE, since the output latch loads while SAE is
high. The low data line keeps falling after SAE until the wordline is off. SAE falls when the
delayed WLEN clears the stop latch, 2.5 ns after the falling edge of CLK, and the data lines dip as
the isolation reopens onto the resolved latch before their precharge restores them.

.. image:: plot_corners.png

The split at SAE of every read and the worst clock to Q at each corner and both temperature ends,
from the read rows of the same run (extracted).

.. image:: drawn_core.png

The drawn core from ``make layout`` (scripts/core_picture.py). The plots of the read and the corners
are written by scripts/plots.py from the run folders of ``signoff run``.
