Cost of the sign-off
====================

The sign-off's simulations must fit 150 CPU-minutes in all, with no single run over 20 minutes, because
CI has 120 minutes and may run on 2 cores. Almost all of a macro run is spent evaluating the 2,600 PSP
devices, about 15 ms a Newton iteration, so a macro testbench costs about 12 CPU-seconds a clock cycle
at the checkers' reltol of 2e-3 and about 16 at the read testbench's 1e-3. doc/failures.rst gives the
simulator settings that were tried.

The table compares the plan's budget with a whole ``.ci/run`` of commit a7b7730 on a fresh clone on 8 cores, where
``scripts/run_times.py`` took each run's wall time from its command and log files. Runs share the 8
cores, so a run's wall time is close to its CPU time. The drawn core is extracted in every macro
testbench of this run.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Budget (CPU-min)
     - Measured (min)
   * - checker64, 129 cycles at tt
     - 1
     - 18
     - 27.0
   * - checker16, 65 cycles a corner
     - 5
     - 45
     - 71.9
   * - read, 11 cycles, every corner at both temperature ends
     - 11
     - 20
     - 36.0
   * - rsnm and sa_offset, 30 samples at 5 corners
     - 300
     - 15
     - 11.4
   * - standby at ff, and write at 5 corners
     - 6
     - 6
     - 3.5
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
     - 6
     - 8
     - 2.1
   * - all, as ``.ci/run`` counts them
     - 341
     - 145
     - 148

The whole ``.ci/run`` took 1,716 s on 8 cores. The runs of commits 64da0be and 58b6c19, with the same
testbenches but for the standby testbench's tolerance, took 154 and 161 CPU-minutes and 1,798 and
1,773 s, the checkers' share varying most between runs. On 2 cores the same work would take about 80 minutes,
inside CI's 120 but with the model and the sequencer's flow still to come. The checkers run at reltol
2e-3, where the extracted sense amplifier's latch resolves the right way (doc/failures.rst), which costs
them about a fifth more than 5e-3. checker64 is over the line of 20 minutes a run, and signoff/pending
lists it. The read testbench costs almost twice its budget because signoff runs it at 11 points (every
corner at -40 and 85 C, and tt at 27 C) at reltol 1e-3, which keeps clock to Q and split within 0.5% of
a reference run. rsnm now takes two half sweeps of the butterfly a sample, and the standby testbench
runs at ff alone, while retention is judged on the read testbench at every corner. The standby
testbench has since moved from reltol 5e-3 to 2e-3, and its analysis at ff took 91 s against 79 s in
the CI run.

The longest run
---------------

checker64 must stay at 50 MHz over 129 cycles, and three rounds of simulator settings have been tried
on it. Trap with KLU, a 1 ns maximum step and inputs on the falling clock edge took it from about 87
to about 20 minutes. Starting the operating point straight from gmin stepping saved the hundred plain
Newton iterations that never converged. With the core extracted, the sense latch needs a tolerance
tighter than 5e-3, and the settings below were compared on a copy of checker16 at tt cut to 420 ns (16
writes and four reads), with the core extracted, on commit 96e027a, in transient iterations, since the time a run takes follows them.

.. list-table::
   :header-rows: 1

   * - Setting
     - Iterations
     - Reads
   * - reltol 5e-3
     - 10,045
     - wrong
   * - reltol 5e-3, trtol 1 or itl4 30
     - unchanged
     - wrong
   * - reltol 2e-3
     - 12,628
     - right
   * - reltol 2e-3, abstol 1e-10, vntol 1e-5
     - 12,300
     - right
   * - reltol 2e-3, 2 ns maximum step
     - 12,386
     - right
   * - reltol 2e-3, gear
     - 17,408
     - right
   * - reltol 2e-3, print step 50 or 100 ps instead of 10 ps
     - 12,620 and 12,622
     - not compared
   * - reltol 1e-3
     - 16,418
     - right

chgtol 1e-15 and forced time points every 40 ps around each sense cost as much as reltol 1e-3. So at
about 15 ms an iteration for 2,600 devices, checker64 takes 26 to 28 minutes at any setting that reads
right, and the line of 20 minutes needs fewer device evaluations a cycle rather than another setting.

The read testbench was also run at reltol 2e-3, with the core extracted, at tt and 27 C, ss and 85 C
and ff and -40 C on commit eb3f532. Its analysis took 134 to 157 s a run, against 159 to 225 s at 1e-3 in the last whole ``.ci/run``,
where seven other runs shared the machine, but single splits moved by up to 4 mV against those runs (115.3 to 118.3 mV for the first read at ss and
85 C), more than the 1% that its figures must hold, so it stays at 1e-3.

