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

Every macro figure below is from the schematic: the blocks as transistors with junction areas,
estimated wire loads and the sequencer in d_cosim, through `signoff run signoff/phetimedsram.toml` in a
whole `.ci/run` of commit 7cad8a1 on a fresh clone. No macro figure is extracted yet, because the drawn core is not yet
in the macro testbenches (doc/layout.rst gives the figures with it in, which miss three limits). The
drawn cells' own rows are extracted, from `signoff run signoff/CELL.toml` in the same run. No figure is
from the model, which is not built. Clock to Q, split and energy are the worst of every read of the
read testbench at each corner and both temperature ends. The mismatch rows ran 30 fixed-seed samples
at each corner.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| function_typ, checker64.bits_ok | 256 bits | 256 | tt | met |
| function, checker16.bits_ok | 128 bits | 128 at every corner | | met |
| clk_to_q, read.tcq_ns | 5 ns or less | 4.03 ns | ss, 85 C | met on the schematic |
| clk_to_q_stretch, read.tcq_ns | 3 ns or less (stretch) | 4.03 ns | ss, 85 C | missed |
| bl_split, read.split_mv | 100 to 250 mV | 149.7 to 203.9 mV | | met on the schematic |
| sa_offset, sigma of sa_offset.offset_mv | 10 mV or less | 5.54 mV | ss | met on the schematic |
| rsnm, mean minus 3 sigma of rsnm.rsnm_mv | 90 mV or more | 224.4 mV | fs | met |
| leakage, standby.leak_na_bit | 2 nA or less | 1.64 nA | ff | met |
| read_energy, read.read_pj | 2.5 pJ or less | 2.08 pJ | tt, 27 C | met |
| read_fail, model_split | | not built | | open |
| seq_bench, seq_reset, seq_setup_slack, seq_hold_slack, seq_route | | not built | | open |
| retention, standby.retention_bits (own row) | 8 bits | 8 at every corner | | met |
| precharge_order, write.pch_after_wl_ns (own row) | 0.05 ns or more | 0.59 ns | ff | met |
| write_cell, write.write_ok (own row) | 1 | 1 at every corner | | met |
| latchup_ties and wide_space_m1 to wide_space_tm2, rules (own rows) | 0 | 0 | | met on the drawn core |
| latchup_tie_distance, rules.lu_b_max_distance_um (own row) | 20 um or less | 16.0 um | replica_col | met on the drawn core |

The drawn cells, each in its configuration of kind analog at tt, ss (1.08 V, -40 C) and ff (1.32 V,
85 C), extracted:

| Cell | Area (um2) | Row | Figure |
|---|---|---|---|
| precharge | 20.1 | restore_ns, 1.0 ns or less | 0.30 to 0.58 ns |
| sense_amp | 892 | resolve_ok, a 30 mV split of either sign | 1 at every corner |
| rep_cmp | 589 | fire_ns, 0 to 1.0 ns after RBL passes VREF | 0.67 to 0.93 ns |
| replica_col | 4853 | fall_ns 1.5 ns or less, droop_mv 20 mV or less | 0.70 to 0.83 ns, 7.8 to 9.0 mV |

![The drawn core: precharge, sense amplifier, comparator and replica column](doc/drawn_core.png)

In standby the cells' ground VSSA rises to a retention level, 379 mV at ff, 1.32 V and 85 C and
632 mV at ss and -40 C (standby.vssa_mv in the run above, on the schematic). The first read after standby draws more energy than an awake read, because
VSSA is pulled back down through the cells' gate capacitance, and the read testbench prints it apart
as wake_read_pj (3.03 pJ at tt in the run above, over the 2.5 pJ of read_energy). signoff/pending lists this and every
other open item with its reason. The whole run ended in SIGNOFF OPEN for the macro configuration and
SIGNOFF PASS for each drawn cell.

### Cost of the sign-off

The macro testbenches run trap with KLU at a 1 ns maximum step, and their inputs change on the falling
clock edge. `.ci/run` prints the CPU time of its sign-off runs and the wall time of every simulator run.
The run above, of commit 7cad8a1, took 159 CPU-minutes and 1,449 s on 8 cores, and its longest run, checker64, 22.4
minutes. Both are over the project's lines of 150 CPU-minutes and 20 minutes a run, and
signoff/pending lists them. doc/cpu.rst compares each testbench with its budget.

## Running it

Both commands set up everything they need on a fresh machine with the tools below installed.

| What | Command |
|---|---|
| main job: the whole macro at typical, all 64 words written and read at 50 MHz | `make macro` |
| tests of the project's own measurements | `make test` |

`make macro` installs the Python packages of requirements.txt, builds the sequencer's d_cosim library
(`make cosim`) and the drawn core (`make layout`), and runs the checker64 testbench at tt through
`signoff sim`. It takes about 20 minutes on one core (19.1 and 20.8 CPU-minutes in two runs on a
shared machine). Its run folder is build/signoff/phetimedsram.sim.checker64/. `make signoff` runs the
whole sign-off, as CI does.

The project needs these tools: ngspice 45 with d_cosim, Verilator, the IHP SG13G2 kit in `$PDK_ROOT`,
Python 3 with NumPy and the klayout module, and `signoff`, the sign-off command. Only a run that ends in SIGNOFF PASS is signed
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
| spice/ | one block a file: bitcell, rowdec, precharge, colmux, sense_amp, replica_col, rep_cmp, array_bias; sequencer (bridges and d_cosim); array and top netlist phetimedsram, typed out by scripts/gen_netlists.py |
| rtl/ | seq.sv, the sequencer, and seq_cosim.v, its d_cosim wrapper |
| tb/ | testbench decks; checker64, checker16, read, standby and leak_blocks (standby current of each block on its own supply) are typed out by scripts/gen_benches.py from measure/patterns.py |
| measure/ | the measurements that the post scripts of the testbenches make, and rules.py, the project's own measurement of two layout rules |
| signoff/ | the configuration, the locked limits and the pending list; one configuration of kind analog for each drawn cell |
| scripts/draw_core.py | the drawn core: precharge, sense_amp, rep_cmp and replica_col as GDS in build/gds (`make layout`) |
| scripts/run_times.py | the wall time of every simulator run that signoff left, which `.ci/run` prints |
| doc/ | the design review, the design failures, the drawn core, the crossing corners, the cost of the sign-off, and in doc/attempts the attempts at the stretch row clk_to_q_stretch |
| tests/faults/ | the planted faults, patches that signoff applies to a copy |
| tests/ | tests of the measurements |
