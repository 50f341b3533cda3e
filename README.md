# phetimedsram

phetimedsram is a 64-word by 4-bit synchronous single-port SRAM macro on IHP SG13G2 sg13_lv devices, for
1.08 to 1.32 V and -40 to 85 C. It buffers packets and coefficients beside the baseband of a 2.4 GHz
transceiver. The 256 bits sit in 16 rows of 16 columns with a 4:1 column mux for each bit. A read is timed
by a replica bitline: k = 4 dummy cells discharge RBL, a comparator against VREF sets a stop latch, and the
latch turns the wordline off and fires the sense amplifiers. In standby a clamp lets the cells' ground rise
to a retention level, which cuts the array's leakage. The sequencer is SystemVerilog, run in ngspice
through d_cosim and Verilator. Everything else is transistors.

```
 CLK RSTN CE WE A[5:0] D[3:0]
          |
   +------v-------+  adc/dac bridges, then kit buffers (sg13g2_buf_*)
   | seq (SV)     |--PRE_N WLEN RDEN WP AWAKE  RA[3:0]  CS[3:0]  WD[3:0]
   +--+-------+---+
      |       | AWAKE
      |  +----v-------+ VSSA (ground of every cell, replica cells too)
      |  | array_bias |-------------------+
      |  +------------+                   |
      | RA WLEN RDEN PRE_N                v        RWL
   +--v------+ WL[15:0] +------------------+-----+ RBL +----------+
   | rowdec  |--------->| array 16x16      | rep |---->| rep_cmp  |<- VREF
   | +RWL    |--PCH_N-->| precharge x16    | col |     | +latch   |
   +---------+<--STOP---+--------+---------+-----+     +--+-------+
                                 | BL/BLB x16       STOP  | SAE
                        +--------v---------+              |
                        | colmux x4        |<- CS RDEN WP WD
                        +--------+---------+              |
                                 | DL/DLB x4 (+precharge) |
                        +--------v---------+              |
                        | sense_amp x4     |<-------------+
                        +--------+---------+
                                 Q[3:0]
```

## Results

The figures come from `signoff run signoff/phetimedsram.toml` in a whole `.ci/run` of commit 8613831 on
a fresh clone with an empty HOME. In every macro testbench the drawn core (replica column, comparator,
sense amplifiers and precharges) is simulated from its extraction, and the array's bitlines and
wordlines carry the wire per cell taken from the replica column's extraction. The cells, row decoder,
column mux, bias and the sequencer's kit buffers are schematic, and the sequencer runs in d_cosim.
signoff labels these rows "met on the schematic" because part of the netlist has no layout. rsnm is
the cell's schematic alone. Clock to Q, split and energy are the worst of every read of the read
testbench at each corner and both temperature ends. The mismatch rows ran 30 fixed-seed samples at each
corner. read_fail and model_split are the model's (doc/model.rst), from block simulations that it runs
itself with the drawn blocks extracted, and model_split compares it with a column read on the same
netlist. read_fail runs at 1.08 V at both temperature ends of every corner, and its figure comes from
`signoff sim signoff/phetimedsram.toml model` on commit 276615b, which has the same circuit. The
sequencer's rows are its logic testbenches under Icarus and its run through the kit's stock OpenROAD
flow. doc/datasheet.rst gives the same figures with their margins, the timing at the
pins, standby current by block, read energy by part and the area.

| Row | Limit | Figure | Worst at | Netlist | Status |
|---|---|---|---|---|---|
| function_typ, checker64.bits_ok | 256 bits | 256 | tt | core extracted | met |
| function, checker16.bits_ok | 128 bits | 128 at every corner | | core extracted | met |
| clk_to_q, read.tcq_ns | 5 ns or less | 4.476 ns | ss, 85 C | core extracted | met |
| clk_to_q_stretch, read.tcq_ns | 3 ns or less (stretch) | 4.476 ns | ss, 85 C | core extracted | missed |
| bl_split, read.split_mv | 100 to 250 mV | 113.4 to 152.0 mV | sf, 85 C | core extracted | met |
| sa_offset, sigma of sa_offset.offset_mv | 10 mV or less | 6.02 mV | fs | sense amplifier extracted | met |
| rsnm, mean minus 3 sigma of rsnm.rsnm_mv | 90 mV or more | 224.5 mV | fs | schematic cell | met |
| leakage, standby.leak_whole_na_bit | 2 nA or less | 5.34 nA | ff | core extracted, sequencer's routed cells | missed |
| read_energy, read.read_pj | 2.5 pJ or less | 2.36 pJ | tt, 27 C | core extracted | met |
| read_fail, model.pfail_bit | 1e-9 a bit or less at 1.08 V | 1.7e-26 (10.6 sigma) | ss, 85 C | model | met |
| model_split, model.split_err_pct | 15% or less | 9.4% | ff | model against column read, core blocks extracted | met |
| seq_bench, seq_tb.fails | 0 | 0 of 558,148 checks | | logic, Icarus | met |
| seq_reset, seq_tb.reset_unknown | 0 | 0 | | logic, Icarus | met |
| seq_setup_slack, seq_flow.setup_slack_ns | 0 ns or more | 4.418 ns | slow | routed, kit Liberty, 5% derate | met |
| seq_hold_slack, seq_flow.hold_slack_ns | 0 ns or more | 0.200 ns | fast | routed, kit Liberty, 5% derate | met |
| seq_route, seq_flow.violations | 0 | 0 | | routed | met |
| retention, read.retention_bits (own row) | 8 bits | 8 at every corner and both temperature ends | | core extracted | met |
| precharge_order, write.pch_after_wl_ns (own row) | 0.05 ns or more | 0.17 ns | ff | column slice, schematic | met |
| write_cell, write.write_ok (own row) | 1 | 1 at every corner | | column slice, schematic | met |
| latchup_ties and wide_space_m1 to wide_space_tm2, rules (own rows) | 0 | 0 | | drawn core | met |
| latchup_tie_distance, rules.lu_b_max_distance_um (own row) | 20 um or less | 16.3 um | replica_col | drawn core | met |

The drawn cells, each in its configuration of kind analog at tt, ss (1.08 V, -40 C) and ff (1.32 V,
85 C), extracted, from the same CI run:

| Cell | Area (um2) | Row | Figure |
|---|---|---|---|
| precharge | 14.8 | restore_ns, 1.0 ns or less | 0.29 to 0.57 ns |
| sense_amp | 638 | resolve_ok, a 30 mV split of either sign | 1 at every corner |
| rep_cmp | 376 | fire_ns, 0 to 1.0 ns after RBL passes VREF | 0.53 to 0.71 ns |
| replica_col | 2246 | fall_ns 1.5 ns or less, droop_mv 20 mV or less | 0.63 to 0.74 ns, 11.1 to 12.8 mV |

![The drawn core: precharge, sense amplifier, comparator and replica column](doc/drawn_core.png)

Clock to Q rose from 4.14 ns in the CI run of commit 50f4247 to 4.476 ns, because the sequencer's
d_cosim and strobe delays in spice/sequencer.sp are now taken from its routed design (0.68 ns through
d_cosim and 0.18 ns for a strobe to rise) instead of hand-read Liberty values. The macro is specified
and tested at a 20 ns clock period. At 5 ns a read that follows a write fails at ss, 1.08 V and 85 C,
and the split falls below 100 mV at ss, 1.08 V and -40 C (whole-macro runs made outside the project's
testbenches and not kept; doc/datasheet.rst, Timing).

In standby the cells' ground VSSA rises to a retention level, 384 mV at ff, 1.32 V and 85 C and 632 mV
at ss and -40 C (read.vssa_standby_mv in the CI run). The first read after standby draws more energy
than an awake read, because VSSA is pulled back down through the cells' gate capacitance, and the read
testbench prints it apart as wake_read_pj (3.33 pJ at tt in the CI run, over the 2.5 pJ of read_energy,
which judges the reads of an awake macro). The sequencer's 93 routed cells draw 905 nA in standby at ff,
1.32 V and 85 C, twice the 462 nA of the rest of the macro, so the macro misses row leakage. In the
whole `.ci/run` of commit 4c9d448 the macro configuration ended in SIGNOFF OPEN, open only on leakage,
and its three planted faults (a precharge that opens before the wordline is off, a replica column with
eight dummy cells, and a sequencer whose falling-edge copies take the rising edge) were caught. The four
drawn cells ended in SIGNOFF PASS, and the precharge's layout fault (a missing gate contact) was caught
by LVS. signoff/pending lists every open item with its reason.

March C- over all 64 words (641 cycles, 320 reads of 4 bits) runs outside CI (`make march CORNER=tt`),
on the macro with its core extracted, and writes its record to doc/march/, one a corner, naming its
commit and run. It takes 2 to 2.5 hours on one core under trap, and the gear copy (`make march
CORNER=tt GEAR=1`) about 2.3 hours at tt. It read all 1,280 bits at tt (gear copy, commit 5d588a6, 136
minutes), sf (149 minutes) and fs (143 minutes, both trap, commit a0ecee7, which has the same circuit).
At tt, ss and ff trap stopped with "timestep too small" in a read (doc/failures.rst), and the gear
copy has not yet been run to the end at ss and ff, so those two corners have no record.

### Cost of the sign-off

The macro testbenches run trap with KLU at a 1 ns maximum step, and their inputs change on the falling
clock edge. `.ci/run` prints the CPU time of its sign-off runs and the wall time of every simulator run.
The whole `.ci/run` of commit 5d588a6, held to 6 of 8 cores, gave the same figures row for row and took
141 CPU-minutes of sign-off and 1,768 s, against the lines of 190 CPU-minutes in all and 30 minutes a
run. Its longest run, checker64 at tt, took 21.9 minutes, and the sequencer's testbench, reset test,
flow and logic fault took 1.1 minutes. On a 2.0 GHz machine every run took about 1.8 times as long, and
the whole `.ci/run` of commit 4c9d448 there took 290 CPU-minutes of sign-off and 3,137 s, with checker64
at 42.5 minutes, so both lines are missed (signoff/pending). `.ci/run` names a run killed at its
time-out, and signoff's time-outs are three times the testbenches' own (patience = 3). doc/cpu.rst
compares each testbench with its budget.

## Running it

Both commands set up everything they need on a fresh machine with the tools below installed.

| What | Command |
|---|---|
| main job: the whole macro at typical, all 64 words written and read at 50 MHz | `make macro` |
| tests of the project's own measurements | `make test` |

`make macro` installs the Python packages of requirements.txt, builds the sequencer's d_cosim library
(`make cosim`) and the drawn core (`make layout`), and runs the checker64 testbench at tt through
`signoff sim`. It takes about 20 to 28 minutes on one core (21.9 minutes in the `.ci/run` of commit
5d588a6, and 18.5 minutes in that of commit 50f4247). Its run folder is build/signoff/phetimedsram.sim.checker64/. `make signoff` runs the
whole sign-off, as CI does.

The project needs these tools: ngspice 45 with d_cosim, Verilator, Icarus Verilog, OpenROAD-flow-scripts
in `$FLOW_HOME` with its OpenROAD, Yosys and OpenSTA, KLayout, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3
with the packages of requirements.txt, and `signoff`, the sign-off command. Only a run that ends in SIGNOFF PASS is signed
off. Until every row is met, `signoff run` ends in SIGNOFF OPEN and signoff/pending lists what is open.

## Layout rules

measure/rules.py measures two of the kit's rules on every top cell of the GDS files it is given, each cell
flattened, apart from the kit's own deck. The layers and their derivations (N+ Activ, PWell, substrate tie)
follow the Layer Table and the Special Layer Configuration of the SG13G2 Layout Rules. It prints:

| Figure | Rule |
|---|---|
| lu_b_violations | pieces of N+ Activ in PWell farther than 20 um from a substrate tie (LU.b) |
| lu_b_max_distance_um | the farthest point of N+ Activ in PWell from its nearest tie, left out when there is N+ but no tie |
| wide_space_m1_violations | spaces beside a wide Metal1 line under M1.e or M1.f |
| wide_space_m2_violations to wide_space_m5_violations | the same under Mn.e or Mn.f |
| wide_space_tm2_violations | spaces beside a wide TopMetal2 line under TM2.bR, outside IND |

Distances are Euclidean, and only drawing datatypes are read. A file that is missing or unreadable, has
no top cell, or has a top cell without Activ or without any metal makes the script exit non-zero
(`--rules lu_b` or `--rules wide_space` measures one set alone). On the drawn core it finds no violation
(table above).

## Files

| Path | Content |
|---|---|
| spice/ | one block a file: bitcell, rowdec, precharge, colmux, sense_amp, replica_col, rep_cmp, array_bias; sequencer (bridges and d_cosim); array and top netlists phetimedsram and phetimedsram_parts (each part on its own supply), typed out by scripts/gen_netlists.py; seq_cells.sp, the routed sequencer as the kit's cells, typed out by scripts/seq_netlist.py |
| rtl/ | seq.sv, the sequencer, and seq_cosim.v, its d_cosim wrapper |
| tb/ | testbench decks; checker64, checker16, read, read_period, read_parts, standby, leak_blocks (standby current of each block on its own supply), march and march_gear are typed out by scripts/gen_benches.py from measure/patterns.py; seq_tb.sv and seq_reset_tb.sv, the sequencer's self-checking testbench and reset test |
| flow/seq/ | the sequencer's configuration and constraints for the kit's stock OpenROAD flow, and pins.tcl, its setup and hold at the pins (`make pin-timing`) |
| model/ | the read model: its equations, its block decks and the testbench that prints pfail_bit and split_err_pct (doc/model.rst) |
| measure/ | the measurements that the post scripts of the testbenches make, seq_tb.py, which runs the sequencer's testbenches under Icarus, and rules.py, the project's own measurement of two layout rules |
| signoff/ | the configuration, the locked limits and the pending list; one configuration of kind analog for each drawn cell |
| scripts/draw_core.py | the drawn core: precharge, sense_amp, rep_cmp and replica_col as GDS in build/gds (`make layout`) |
| scripts/wire_loads.py | the array's bitline and wordline capacitance per cell, taken from the replica column's extraction into spice/wire_loads.txt |
| scripts/seq_flow.py | the sequencer through the stock flow at the slow and fast corners, with its slacks, violations and the delays for spice/sequencer.sp |
| scripts/march.py | March C- over all 64 words at one corner, outside CI, with its record in doc/march/ (`make march CORNER=tt`) |
| scripts/min_period.py | the read testbench at shorter clock periods, whose record is doc/min_period.txt |
| scripts/plots.py | the datasheet's plots, from the run folders of a signoff run |
| scripts/run_times.py | the wall time of every simulator run that signoff left, which `.ci/run` prints |
| doc/ | the datasheet, the read model, the design review, the design failures, the drawn core, the crossing corners, the cost of the sign-off, the march records, and in doc/attempts the attempts at the stretch row clk_to_q_stretch |
| tests/faults/ | the planted faults, patches that signoff applies to a copy |
| tests/ | tests of the measurements, of the sequencer's scripts and of the model |
