Clock to Q, stretch row, attempt 3: the comparator, and the distance that remains
=================================================================================

After the second attempt the read testbench gave a clock to Q of 3.32 ns at ss and 85 C. This attempt
took some of the split's margin for speed, in the comparator, where the time from the RBL crossing to
SAE was the longest stage left (0.71 ns).

Change
------

The comparator's tail device went from 1.2 to 0.6 um long at the same 0.5 um width. In the cmp
testbench at tt its current while armed rose from 38.8 to 63.1 uA, and the time from the RBL crossing to
SAE fell from 0.518 to 0.437 ns. The tail conducts only from RDEN to STOP, so the energy of a read grows
by little. A 1 um wide tail at 1.2 um was also simulated. It gave 0.03 ns more but cut the split by 3 mV
more, and leak_blocks at ff put the comparator at 39.6 nA against 36.0 nA for the shorter tail, because
the long lv NMOS leaks more than the short one. A fifth dummy cell on RWL (k = 5) was simulated as well
and gave 0.04 ns for 7 mV of split, less than the tail for the same split. These trials ran in a copy of
the read testbench cut to its first 75 ns, directly in ngspice, at ss and 85 C.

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
     - 0.681 to 0.693
   * - RWL to the RBL crossing
     - 0.666 to 0.675
     - 0.699 to 0.708
   * - RBL crossing to SAE
     - 0.708 to 0.712
     - 0.586 to 0.587
   * - SAE to Q
     - 0.534 to 0.537
     - 0.544 to 0.550
   * - clock to Q
     - 3.301 to 3.324
     - 3.224 to 3.245

The read testbench ran at every corner and both ends of the temperature range, and at tt also at 27 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Split (mV)
     - Clock to Q (ns)
   * - ss
     - 85
     - 109.4 to 113.1
     - 3.224 to 3.245
   * - ss
     - -40
     - 112.1 to 126.9
     - 2.859 to 2.898
   * - sf
     - 85
     - 110.1 to 114.1
     - 2.875 to 2.893
   * - sf
     - -40
     - 115.3 to 128.5
     - 2.545 to 2.574
   * - fs
     - 85
     - 112.5 to 114.6
     - 2.751 to 2.764
   * - fs
     - -40
     - 125.4 to 130.7
     - 2.431 to 2.449
   * - tt
     - 85
     - 122.7 to 124.6
     - 2.465 to 2.479
   * - tt
     - 27
     - 126.3 to 130.0
     - 2.296 to 2.312
   * - tt
     - -40
     - 131.8 to 137.8
     - 2.131 to 2.152
   * - ff
     - 85
     - 138.9 to 141.2
     - 2.042 to 2.051
   * - ff
     - -40
     - 146.1 to 149.5
     - 1.737 to 1.747

The other rows:

.. list-table::
   :header-rows: 1

   * - Row
     - Testbench, corner
     - Before
     - After
   * - read_energy
     - read, tt at 27 C
     - 1.96 to 2.08 pJ
     - 1.99 to 2.10 pJ
   * - leakage
     - standby, ff
     - 1.803 nA a bit
     - 1.806 nA a bit
   * - sa_offset
     - sa_offset, 30 samples at ss, ff, sf and fs
     -
     - 5.54, 4.76, 5.37 and 5.00 mV
   * - rsnm
     - rsnm, fs, 30 samples
     -
     - 224.4 mV
   * - function
     - checker16, ss
     - 128 bits
     - 128 bits
   * - fire (rep_cmp's own row, extracted)
     - cmp, tt, ss and ff
     - 0.67 to 0.93 ns
     - 0.77 ns at most

The figures before are those of attempt 2, except the fire figure, which is that of the last whole
sign-off run (commit 7cad8a1). The smallest split is now 109.4 mV, at ss and 85 C. At ss and -40 C the
first read after standby has the smallest split, 112.1 mV against 126.9 mV for the awake reads, because
VSSA is still at 21.2 mV when WL15 crosses 0.35 VDD.

Runs
----

Every run was one ``signoff sim`` on the schematic at commit f875a60, and the rep_cmp configuration ran
through ``signoff run`` after ``make layout``. The read testbench took 174 to 212 s a run, standby 133 s,
sa_offset 108 to 130 s a corner, checker16 673 s and the rep_cmp configuration 12 s, as the
wall times of single-threaded runs on a shared machine.

Outcome
-------

Kept. Clock to Q at ss and 85 C is 3.25 ns, the best of the three attempts and still 0.25 ns above the
3 ns of the stretch row. Every row checked holds.

Every figure here is from the schematic with the estimated wire loads. With the wire loads taken from
the replica column's extraction, the split at sf and 85 C had already fallen to 101.9 mV before these
attempts, against 149.7 mV on the estimated loads. The three attempts took the split at that corner from
149.7 to 110.1 mV on the estimated loads, so on the extracted loads it would very likely fall below
100 mV. That run was not made. The split must be checked there before the extracted core enters the
macro, and the tail or k given back if it misses.

Given back with the extracted core
----------------------------------

The split was then checked with the drawn core extracted in the macro and the array's wire loads taken
from the replica column's extraction. With this tail and k = 7 the read testbench split 79.5 mV at ss and 85 C and
77.8 mV at sf and 85 C, and with k = 5 it split 91.3, 90.5 and 93.4 mV at ss and 85 C, sf and 85 C and ss
and -40 C. The tail went back to 1.2 um and k to 4. The read testbench then split at least 111.8 mV at ss
and 85 C, 110.4 mV at sf and 85 C, 113.5 mV at ss and -40 C and 141.3 mV at ff and -40 C, with a clock to
Q of 4.38 ns at ss and 85 C. Each figure is from one ``signoff sim`` of the read testbench with the core
extracted, the k = 4 figures on commit 4597eee and the k = 7 and k = 5 figures on the line of work that
was merged into it. So this attempt is not in the macro, and the extracted clock to Q at ss and 85 C stands
1.38 ns above the stretch row. Of the 1.14 ns added at that corner, 0.38 ns lies between the RBL crossing
and SAE, with the tail back at 1.2 um, 0.37 ns in the RBL discharge, where the extracted column adds 16.9 fF of
wire, and 0.30 ns between SAE and Q, where the drawn sense amplifier's wiring slows the latch and
its output stage.

The remaining distance
----------------------

At ss and 85 C the clock to Q now divides into the sequencer and its buffer (0.71 ns), the row path from
WLEN to RWL (0.69 ns), the window from RWL to SAE in which the bitlines split (1.29 ns) and the sense
amplifier with its output (0.55 ns).

The window cannot give the missing 0.25 ns. In the last 0.4 ns before SAE the selected data lines part
at about 0.115 V/ns at ss and 85 C, so time taken from the end of the window costs split at that rate,
whether it is taken from the comparator, from k or from VREF's crossing. The trials of this attempt gave
5 to 8 ps for each millivolt of split. Taking 0.25 ns would leave 60 to 80 mV at ss and 85 C, and sf at
85 C sits within 1 mV of it, below the 100 mV of the row bl_split. The bitline's slope is set by the
cell's 2.5 um access device against a bitline and data line of about 35 fF, of which the sense
amplifier's latch, seen through its input isolation, is a large part.

The stages outside the window are near what their structure allows. The sequencer's 0.71 ns is the kit's
flop and XOR delays from its slow Liberty, with the bridge ramp and a kit buffer. The row path is six gates
from WLEN, whose last stage drives a wordline of 16 cells. The sense amplifier waits for the latch's high
node to recover before its detector fires, and wider detectors or a wider latch PMOS did not shorten that
(attempt 2).

Each of the routes that could close the distance changes the architecture, so none was taken:

- WLEN from a clock gate on CLK rather than from a flop and an XOR would start the access about 0.3 ns
  sooner at ss (an estimate from the slow Liberty delays that the sequencer's bridges use, not
  simulated), but the address would then arrive at the row gates after WLEN, so the dummy predecode
  stage and the address race of the design review would have to be reworked.
- A sense amplifier whose latch does not hang on the data lines while they split (an input pair that
  drives the latch only at SAE) would take much of the capacitance off the bitline, so the same split
  would come in a much shorter window. This is an estimate and was not simulated. The replica column's
  copy of the sense amplifier's load would change with it.
- A shorter access device in the cell would raise the bitline slope at every corner. The split at ff and
  -40 C, now 149.5 mV, leaves room under 250 mV for that, but the cell's leakage, its read margin and the
  slope budget of the design all depend on that device.
