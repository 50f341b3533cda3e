Clock to Q, stretch row, attempt 2: the sense amplifier's output
================================================================

After the first attempt the read testbench gave a clock to Q of 3.37 ns at ss and 85 C. About 1.4 ns of
it lies between the rise of RWL and SAE, where every bitline discharges, and the split at the slowest
corners (120.3 mV at sf and 85 C) leaves little of that window to take. This attempt therefore worked on
the time from SAE to Q, which the split does not depend on.

Change
------

In the sense amplifier at ss and 85 C, the latch node resolved 0.09 ns after SAE, the decision detector
followed 0.2 ns later, the output latch's QB turned over 0.15 ns after that and Q 0.14 ns after QB. The
output latch's write stacks were widened (PMOS from 1.5 to 2.5 um, NMOS from 1 to 1.5 um), the set
inverter's PMOS from 0.8 to 1.2 um, and the Q driver's NMOS from 1 to 1.6 um, because Q's falling edge
was the slower one. The replica column copies the gate of the PMOS write stack behind its far detector,
and that copy went from 1.5 to 2.5 um as well. Only sizes changed, so the drawn cells were redrawn by the
layout script.

Two other changes were simulated and dropped. Detectors of twice the width changed nothing, because
each conducts only once the opposite latch node has recovered from its sag during regeneration, and that
recovery, not the detector's current, sets its delay. A latch PMOS pair of 2.5 rather than 1.5 um a side,
meant to speed that recovery, loaded the latch nodes and the data lines, made SAE to Q 0.01 ns slower and
cut the split by 4 mV. A buf_2 on WLEN in place of the buf_1 saved 9 ps and was dropped for its leakage.
These trials ran in a copy of the read testbench cut to its first 75 ns, directly in ngspice, at ss and
85 C.

Results
-------

Stage delays of the read testbench at ss and 85 C (ns, range over its reads):

.. list-table::
   :header-rows: 1

   * - Stage
     - Before
     - After
   * - CLK to WLEN
     - 0.708 to 0.712
     - 0.708 to 0.712
   * - WLEN to RWL
     - 0.682 to 0.693
     - 0.682 to 0.693
   * - RWL to the RBL crossing
     - 0.666 to 0.675
     - 0.666 to 0.675
   * - RBL crossing to SAE
     - 0.708 to 0.712
     - 0.708 to 0.712
   * - SAE to Q
     - 0.575 to 0.578
     - 0.534 to 0.537
   * - clock to Q
     - 3.341 to 3.365
     - 3.301 to 3.324

The other rows, before and after:

.. list-table::
   :header-rows: 1

   * - Row
     - Testbench, corner
     - Before
     - After
   * - bl_split
     - read, ss at 85 C
     - 120.9 to 124.5 mV
     - 120.8 to 124.3 mV
   * - bl_split
     - read, sf at 85 C
     - 120.3 to 124.4 mV
     - 120.2 to 124.4 mV
   * - bl_split
     - read, ff at -40 C
     - 158.1 to 161.9 mV
     - 158.1 to 161.8 mV
   * - bl_split
     - read, tt at 27 C
     - 138.3 to 142.0 mV
     - 138.2 to 141.9 mV
   * - read_energy
     - read, tt at 27 C
     - 1.93 to 2.04 pJ
     - 1.96 to 2.08 pJ
   * - leakage
     - standby, ff
     - 1.751 nA a bit
     - 1.803 nA a bit
   * - sa_offset
     - sa_offset, ss, 30 samples
     - 5.54 mV
     - 5.54 mV
   * - sa_offset
     - sa_offset, tt, 30 samples
     -
     - 5.05 mV
   * - function
     - checker16, ss
     - 128 bits
     - 128 bits
   * - resolve (sense_amp's own row, extracted)
     - sa, tt, ss and ff
     - 1
     - 1
   * - discharge and hold (replica_col's own rows, extracted)
     - rbl, tt, ss and ff
     -
     - 0.83 ns at most, 8.9 mV at most

The figures before are those of attempt 1. The sa_offset figure before is that of the last whole
sign-off run (commit 7cad8a1), in which the latch was the same. The wider output devices raise the
sense amplifiers' standby current, which leak_blocks at ff, run directly in ngspice on this commit's
blocks, put at 89.3 nA against 82.6 nA before. The rsnm testbench holds only the cell and was not rerun.

Runs
----

Every run was one ``signoff sim`` on the schematic at commit 0519bb0, and the drawn cells' own
configurations ran through ``signoff run`` after ``make layout``. The times are the wall times of
single-threaded runs on a shared machine.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Temperature (C)
     - Time (s)
   * - read
     - ss
     - 85
     - 190
   * - read
     - sf
     - 85
     - 159
   * - read
     - ff
     - -40
     - 206
   * - read
     - tt
     - 27
     - 209
   * - standby
     - ff
     - 85
     - 145
   * - sa_offset
     - ss
     - -40
     - 96
   * - sa_offset
     - tt
     - 27
     - 101
   * - checker16
     - ss
     - -40
     - 583
   * - sense_amp and replica_col configurations
     - tt, ss, ff
     -
     - 12 each

Outcome
-------

Kept. Clock to Q at ss and 85 C fell by 0.04 ns to 3.32 ns, at a cost of 0.05 nA a bit of leakage,
which now stands at 1.80 nA against the limit of 2 nA. Every row checked still holds.
