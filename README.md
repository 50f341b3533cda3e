# phetimedsram

phetimedsram is a 64-word by 4-bit synchronous single-port SRAM macro on IHP SG13G2 sg13_lv devices, for
1.08 to 1.32 V and -40 to 85 C. It buffers packets and coefficients beside the baseband of a 2.4 GHz
transceiver. The 256 bits sit in 16 rows of 16 columns with a 4:1 column mux for each bit. A read is timed
by a replica bitline: k = 4 dummy cells discharge RBL, a comparator against VREF sets a stop latch, and the
latch turns the wordline off and fires the sense amplifiers. The sequencer is SystemVerilog, run in ngspice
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

Every figure below is from the schematic: the blocks as transistors with junction areas, estimated
wire loads and the sequencer in d_cosim, through `signoff run signoff/phetimedsram.toml` as `.ci/run` runs
it. The drawn core, its extraction and the model are not built yet, so no figure is extracted or from the
model. Clock to Q, split and energy are the worst of every read of the read testbench, at each corner and
both temperature ends.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| function_typ, checker64.bits_ok | 256 bits | 256 | tt | met |
| function, checker16.bits_ok | 128 bits | 128 at every corner | | met |
| clk_to_q, read.tcq_ns | 5 ns or less | 3.75 ns | ss, 85 C | met on the schematic |
| clk_to_q_stretch, read.tcq_ns | 3 ns or less (stretch) | 3.75 ns | ss, 85 C | missed at ss, sf and fs hot and ss cold |
| bl_split, read.split_mv | 100 to 250 mV | 149.0 to 207.3 mV | sf 85 C, ff -40 C | met on the schematic |
| sa_offset, sigma of sa_offset.offset_mv | 10 mV or less | 4.99 mV | ss | met on the schematic |
| rsnm, mean minus 3 sigma of rsnm.rsnm_mv | 90 mV or more | 224.4 mV | fs | met |
| leakage, standby.leak_na_bit | 2 nA or less | 7.67 nA | ff | open |
| read_energy, read.read_pj | 2.5 pJ or less | 1.97 pJ | tt, 27 C | met |
| read_fail, model_split | | not built | | open |
| seq_bench, seq_reset, seq_setup_slack, seq_hold_slack, seq_route | | not built | | open |
| precharge_order, write.pch_after_wl_ns (own row) | 0.05 ns or more | 0.55 ns | ff | met |
| write_cell, write.write_ok (own row) | 1 | 1 at every corner | | met |

signoff/pending lists each open row with its reason. The mismatch rows ran 30 fixed-seed samples at
each corner. The whole run ended in SIGNOFF OPEN, with every failed item on the pending list, and
`.ci/run` took 3,531 s on 8 cores, most of it the single checker64 run.

## Running it

Both commands set up everything they need on a fresh machine with the tools below installed.

| What | Command |
|---|---|
| main job: the whole macro at typical, all 64 words written and read at 50 MHz | `make macro` |
| tests of the project's own measurements | `make test` |

`make macro` installs the Python packages of requirements.txt, builds the sequencer's d_cosim library
(`make cosim`) and runs the checker64 testbench at tt through `signoff sim`. Its run folder is
build/signoff/phetimedsram.sim.checker64/. `make signoff` runs the whole sign-off, as CI does.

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
(`--rules lu_b` or `--rules wide_space` measures one set alone). The drawn core does not exist yet, so
no figure of the macro has been measured.

## Files

| Path | Content |
|---|---|
| spice/ | one block a file: bitcell, rowdec, precharge, colmux, sense_amp, replica_col, rep_cmp, array_bias; sequencer (bridges and d_cosim); array and top netlist phetimedsram, typed out by scripts/gen_netlists.py |
| rtl/ | seq.sv, the sequencer, and seq_cosim.v, its d_cosim wrapper |
| tb/ | testbench decks; checker64, checker16, read, standby and leak_blocks (standby current of each block on its own supply) are typed out by scripts/gen_benches.py from measure/patterns.py |
| measure/ | the measurements that the post scripts of the testbenches make, and rules.py, the project's own measurement of two layout rules |
| signoff/ | the configuration, the locked limits and the pending list; one configuration of kind analog for each drawn cell |
| scripts/draw_core.py | the drawn core: precharge, sense_amp, rep_cmp and replica_col as GDS in build/gds (`make layout`) |
| doc/ | the design review, the design failures and the drawn core |
| tests/ | tests of the measurements |
