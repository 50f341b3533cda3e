Cost of the sign-off
====================

The sign-off's simulations must fit 150 CPU-minutes in all, with no single run over 20 minutes, because
CI has 120 minutes and may run on 2 cores. Almost all of a macro run is spent evaluating the 2,600 PSP
devices, about 15 ms a Newton iteration, so a macro testbench costs about 10 CPU-seconds a clock cycle
at the checkers' reltol of 5e-3 and about 16 at the read testbench's 1e-3. doc/failures.rst gives the
simulator settings that were tried.

The table compares the plan's budget with a whole ``.ci/run`` of commit 7cad8a1 on a fresh clone on 8 cores, where
``scripts/run_times.py`` took each run's wall time from its command and log files. Runs share the 8
cores, so a run's wall time is close to its CPU time.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Budget (CPU-min)
     - Measured (min)
   * - checker64, 129 cycles at tt
     - 1
     - 18
     - 22.4
   * - checker16, 65 cycles a corner
     - 5
     - 45
     - 58.9
   * - read, 12 cycles, every corner at both temperature ends
     - 11
     - 20
     - 40.8
   * - rsnm and sa_offset, 30 samples at 5 corners
     - 300
     - 15
     - 17.5
   * - standby and write
     - 10
     - 6
     - 14.7
   * - drawn leaves, their rows (DRC, LVS and extraction not counted here)
     - 12
     - 10
     - 0.2
   * - model, with its block runs
     - 0
     - 15
     - not built
   * - sequencer testbench, reset test and flow
     - 0
     - 8
     - not built
   * - planted faults, each rerunning one short row
     - 5
     - 8
     - 3.7
   * - all, as ``.ci/run`` counts them
     - 346
     - 145
     - 159

The whole ``.ci/run`` took 1,449 s on 8 cores. On 2 cores the same work would take about 80 minutes,
inside CI's 120 but with the model and the sequencer's flow still to come. The total and the longest
run, checker64, are over their lines, and signoff/pending lists both. The read testbench costs twice its
budget because signoff runs it at 11 points (every corner at -40 and 85 C, and tt at 27 C) at a
tolerance that keeps clock to Q and split within 0.5% of the first cut's figures, and the standby
testbench because it finds VSSA's level from an operating point and runs 8 cycles.
