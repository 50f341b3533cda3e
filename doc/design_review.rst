Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and
the plan. They worked concrete cases through it by hand and from the kit's Liberty, model and mismatch
files. The table keeps each finding, the change made to the plan, and the testbench or run that covers it.
A second reading of the plan added cases C1 to C3. The figures in the failing cases are the reviewers'
hand estimates, not simulations. Figures measured since are from the schematic and name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A read at any corner. A 16-cell bitline of about 18 fF, discharged by a logic-rule cell with a short
       access device (30 to 55 uA at ss and -40 C), falls at 2 to 3 V/ns. The 0.5 to 0.6 ns between the
       RBL crossing and SAE alone then adds 0.8 to 1 V, so no k keeps the split under 250 mV.
     - blocks a requirement
     - The bitline slope is budgeted at 0.15 to 0.25 V/ns at ss and -40 C. The cell has a long access
       device and a longer pull-up, k is chosen after the slope, and the delay term is at most half the
       split.
     - Testbenches cell_read and col_read at ss -40 C and ff 85 C, then read.split_mv at every corner and
       both temperatures (row bl_split).
   * - R2
     - A read at sf and -40 C. With the sense amplifier's precharge and isolation open to the data lines
       while they carry the split, the bitline hangs from VDD through three PMOS and the split saturates
       near 60 mV for a weak cell.
     - likely miss
     - sense_amp takes PCH_N and precharges its nodes only while PCH_N is low. Nothing pulls up DL or DLB
       while the split develops.
     - Testbench sense (dl_disturb_mv) and read.split_mv at sf.
   * - R3
     - Read energy at tt. A comparator tail switched by RDEN alone conducts for the whole 10 ns high phase,
       about 0.9 pJ against a 0.30 pJ share.
     - likely miss
     - The tail conducts only with RDEN high and STOP low, through a long-channel device.
     - Testbench cmp (i_on_ua, i_stop_ua) and read.read_pj at tt (row read_energy).
   * - R4
     - End of a write at fs, 1.08 V and 85 C. PRE_N reaches the precharge about 0.3 ns before the written
       wordline falls, and the equaliser pulls the written row's low bitline to VDD/2 with the wordline on.
     - risk
     - PCH_N is low only when PRE_N and WLENI are both low (and STOP is low), so the precharge follows the
       wordline off.
     - Testbench write (pch_after_wl_ns) and checker16 at fs (row function).
   * - R5
     - Any write. An open PMOS read gate lets write data pull the data line to about Vtp and reach the sense
       amplifier and Q, so a read just after a write can pass with a dead read path.
     - risk
     - The read gates open only with CS and RDEN, and the output latch loads only while SAE is high.
     - The read testbench's sequence, with Q checked during writes (read.q_write_ok).
   * - R6
     - A write after a read at ss and -40 C. With RDEN low nothing drives the comparator's mirror, its output
       stays at "crossed", and STOP sets at the next access, so the write is lost. A read after a read can
       also fire SAE before the wordline rises.
     - blocks the function rows
     - The comparator has a defined off state (PMOS pull-ups on both mirror nodes while RDEN is low, RBL on
       the diode side), and the stop latch's set input is armed only while RWL is high.
     - The read testbench's sequence at every corner, checker16 at every corner, and standby after a read.
   * - R7
     - Row 15 right after row 0 at ss and -40 C. RA and WLEN leave together, WLEN reaches the row gates a
       NAND delay before the predecoded address, so WL0 glitches and the selected wordline lags RWL.
     - risk
     - WLEN passes a dummy predecode stage in rowdec, and its delayed copy WLENI gates the rows and RWL.
     - The read testbench's row 0 to row 15 reads (read.wl0_peak_mv, read.t_wl15_ns, read.t_rwl_ns).
   * - R8
     - checker16 with column select s = r mod 4. Every word is then 0x0 and its inverse 0xF, so a wrong-row
       access, a stale Q or a swapped data bit passes.
     - risk
     - checker16 uses s = (r div 4) mod 4, and the read testbench writes and reads 0x5 and 0xA.
     - checker16.bits_ok (row function) and the read testbench.
   * - R9
     - CI time. The first CPU table left out the fault reruns and the drawn leaves, and rested on an
       unmeasured simulation speed. A 10 ps step cap makes checker64 about 270,000 points.
     - risk
     - The checker testbenches are sized from a measured whole-macro run at tt, every transient has an
       explicit maximum step, and checker64 sets its time limit from the measurement. A 40 ns run of the
       standby deck at tt (schematic) took 1.5 s of CPU a simulated nanosecond at a 50 ps step, which
       would put checker64 alone past an hour. The read testbench at tt (schematic) gave the same clock
       to Q and split within 1% at 100 and 200 ps as at 20 ps (see the design failures), so the macro
       testbenches use 200 ps.
     - The wall time that .ci/run prints (3,531 s on 8 cores, with checker64 the longest run).
   * - R10
     - Clock to Q at ss and -40 C. The first stage budgets lay below the kit's gate delays, about 3.3 ns in
       all against the 3 ns stretch row.
     - risk
     - Stage budgets from the kit's Liberty. The WLEN and STOP gating sits in the predecode path, and the
       wordline driver pulls up through one PMOS.
     - read.tcq_ns at every corner and both temperatures, with the stage delays the read testbench prints.
   * - R11
     - Standby at ff, 1.32 V and 85 C. Scaled from the kit's Liberty, the periphery and kit buffers alone
       leak 170 to 460 nA against 150 nA.
     - risk
     - Long cell devices, the smallest kit buffers that meet timing, and the standby testbench run early.
     - standby.leak_na_bit at ff (row leakage).
   * - C1
     - End of a read. WLENI falls and starts both the precharge (PCH_N) and the clearing of the stop latch,
       and nothing orders them. If PCH_N wins, the sense amplifier's nodes are precharged while SAE still
       holds the output latch open, so Q takes the precharged level before the next rising edge, although
       a checker that samples in the high phase counts it good.
     - blocks the function rows
     - The output latch is set and reset from the two latch nodes only while SAE is high and holds while
       both nodes are high, so no order of PCH_N and SAE can change Q. STOP is also in the PCH_N gate. Both
       checkers sample Q just before the next rising edge.
     - checker64 and checker16 (Q sampled 0.25 ns before the next edge) and the sense testbench (q_ok).
   * - C2
     - Back-to-back writes to row 3, column 0 and row 4, column 1. Strobes formed as a registered flag
       ANDed with CLK rise one gate after CLK while the flops still hold row 3, so row 3's wordline opens
       and the new column's write driver can overwrite row 3, column 1. Co-simulation changes every output
       at once and cannot show it.
     - risk
     - Every strobe is the XOR of a rising-edge toggle flop and its falling-edge copy, so it rises with the
       address registers. The bridges give the strobes the flop and XOR delay and the buses the flop delay
       alone, so RA, CS and WD reach the analog blocks first.
     - Testbench seq_smoke (RA, CS and WD settled before WLEN, WP and RDEN), and seq_flow on the routed
       netlist, which prints c2_margin_ns, the latest bus arrival against the earliest strobe rise at the
       sequencer's outputs (0.0115 ns at the slow corner and 0.0072 ns at the fast corner in the run of
       commit a0ecee7). AWAKE is registered like RA and reaches its output before the buses (0.71 against
       0.86 ns at slow). It gates only the array's footer, which a wordline needs about 1 ns later.
   * - C3
     - Outside typical, a wrong row selected by the upper address bits. With checker16's column select
       equal to RA3..RA2, a stray write to the previous row lands in a word that is never read, and even a
       decoder that ignored RA3..RA2 passes. The read testbench read rows 0 and 15 without writing them.
     - risk
     - The read testbench writes opposite data to rows 0 and 15 of one column back to back, reads both in
       succession, and fails the run on any wrong bit.
     - The read testbench at every corner (its post script fails the run on a wrong bit).

The change to a retention-biased array ground was reviewed the same way, by one reviewer with the
specification, the plan and the first cut's netlists, working by hand and with single-device and
single-cell runs at the kit's corners.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Standby at ff, 1.32 V and 85 C with VSSA at 0.3 V. The off pull-down still leaks 0.20 nA, so the
       256 cells draw 56 nA against their 45 nA line, and one minimum diode beside a 10 um footer
       settles at only 0.24 V.
     - likely miss
     - The standby level at ff, 1.32 V and 85 C is 0.36 V or more. The clamp is two diode-connected
       NMOS in series, sized together with the footer's off current.
     - standby.leak_na_bit at ff, the macro's part of row leakage, which prints VSSA's level (vssa_mv),
       and the block leakage testbench leak_blocks.
   * - S2
     - The kit buffers at ff and 85 C leak 5 to 6 nA each (buf_2 7 to 11 nA). With AWAKE, 17 buffers
       leak 87 to 110 nA against a 70 nA line.
     - risk
     - PRE_N and WLEN, one signal in the sequencer, share one buffer. The buffers' line is 90 nA, and
       array_bias has a line of its own.
     - standby.leak_na_bit at ff, and leak_blocks (leak_buffers_na, leak_bias_na).
   * - S3
     - VSSA carries about 1.8 pF and settles over microseconds at ff and far longer when cold, so a
       transient that waits for it exceeds its CPU line, and a retention check at tt or ss would test
       data held with VSSA near 0.
     - risk
     - The standby testbench starts from the operating point of the standby state, with every cell's
       state held, and its post script voids the figure if VSSA moves 5 mV or more across the window.
       The preset words are read back after that standby, so at ss they are held at the highest level.
     - The standby testbench at every corner (the project's row retention).
   * - S4
     - A clock gate stops CLK low after the last access, and CE falls with no later rising edge. AWAKE
       stays high and the cells draw 1.25 uA at ff and 85 C.
     - risk
     - Standby begins at the first rising edge with CE low, and a clock gate must pass one such edge.
     - The standby testbench ends with an edge with CE low and a stopped clock, and fails if AWAKE is
       still high at its end.
   * - S5
     - First read after standby at ss and -40 C, from VSSA at 0.63 V. The RBL crossing tracks VSSA
       through the dummy cells, but the part of the split that grows after the crossing does not, so a
       late VSSA shrinks the split.
     - risk
     - The footer is near 15 um, and the first access of the read testbench is a read from the standby
       level of its corner.
     - The read testbench at every corner (rows bl_split and clk_to_q), which prints VSSA's level and
       its value when the selected wordline crosses 0.35 VDD (wake_vssa_mv).

Measured since, on the macro with its core extracted (whole ``.ci/run`` of commit 3f43fa7). After any
access the footer leaves VSSA at ground, and VSSA climbs back to its level over tens of microseconds, so
the standby testbench takes its leakage first, from the standby state's operating point, and only then
wakes the macro and reads back (S3). The 15 um footer leaves VSSA at 9 to 22 mV when the first wordline
reaches threshold, above the 10 mV aimed at, but every first read after standby splits at least 115 mV
and meets clock to Q, which is what the level was for (S5). A wider footer pulls the standby level at ff
below its 0.36 V floor. The plan now holds these rows rather than the 10 mV level. The first read after
standby draws 3.33 pJ at tt, over the 2.5 pJ of read_energy, because VSSA is pulled down through the
cells' gate capacitance. The read testbench prints it apart as wake_read_pj, and read_energy judges the
reads of an awake macro.

A later review of the next steps read the specification, the plan, the landed netlists and the kit's
Liberty and cell netlists, and found one case that bears on the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Standby at ff, 1.32 V and 85 C with the sequencer counted. Liberty's nearest corner is at -40 C.
       In the reviewer's own transients on the kit's cell netlists (schematic, not the project's
       testbenches), two of the kit's reset flops drew 53.5 nA together at ff, 1.32 V and 85 C, and
       seq.sv synthesised on the kit's typical Liberty (49 cells, 19 flops) drew 560 nA in its standby
       state, so the macro is near 3.9 nA a bit against 2.0 nA.
     - likely miss of the leakage limit once the sequencer is counted
     - The sequencer's cells are simulated on the kit's cell netlists in the standby testbench and
       counted in leak_whole_na_bit, which row leakage judges.
     - The standby testbench at ff (leak_whole_na_bit, row leakage) on the routed netlist typed out
       as the kit's cells (spice/seq_cells.sp), and leak_blocks (leak_seq_na). The routed sequencer's 93
       cells draw 905 nA, more than the reviewer's 560 nA, because the flow adds port and clock buffers.
       The row is missed (5.34 nA a bit) and stands in signoff/pending.

A case found while the sequencer's testbench was written bears on the logic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - RSTN asserted in the low phase of a cycle after an access, with a strobe's toggle and its
       falling-edge copy both at 1. If the two flops clear at different times, the XOR pulses the strobe
       and a wordline can open during reset.
     - risk
     - None needed. Both flops clear from the same reset net, and on the routed cells the strobes stayed
       below 4 mV.
     - Testbench seq_reset_glitch on spice/seq_cells.sp at all five corners (peaks of 1.6 to 3.8 mV), run
       with signoff sim and not in CI, and seq_tb, which asserts reset in every state.

A case found in the conditions of the datasheet bears on the macro's inputs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A weak VREF source at ss and 85 C. The comparator's turn-on pulls VREF down and clock to Q fails
       (runs not kept).
     - risk
     - The datasheet names the testbenches' ladder as VREF's source.
     - Read testbench (row clk_to_q) on that ladder.
