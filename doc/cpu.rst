Cost of the sign-off
====================

The sign-off's simulations must fit 190 CPU-minutes in all, with no single run over 30 minutes, because
CI has 120 minutes and may run on 2 cores. Almost all of a macro run is spent evaluating the 2,600 PSP
devices, about 15 ms a Newton iteration, so a macro testbench costs about 12 CPU-seconds a clock cycle
at the checkers' reltol of 2e-3 and about 16 at the read testbench's 1e-3. doc/failures.rst gives the
simulator settings that were tried.

The table compares the plan's budget with a whole ``.ci/run`` of commit 5d588a6 on a fresh clone with an
empty HOME, held to 6 of the machine's 8 cores, where ``scripts/run_times.py`` took each run's wall time
from its command and log files. The drawn core is extracted in every macro testbench of this run. Two
march runs had the other two cores, and two more shared the six at a lower priority, so each run's wall
time is a little longer than its CPU time. The wall times add up to 149.6 minutes, against the 141
CPU-minutes that ``.ci/run`` counted.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Budget (CPU-min)
     - Measured (min)
   * - checker64, 128 cycles at tt
     - 1
     - 28
     - 21.9
   * - checker16, 64 cycles a corner
     - 5
     - 72
     - 57.7
   * - read, every corner at both temperature ends, and tt
     - 11
     - 37
     - 31.2
   * - rsnm and sa_offset, 30 samples at 5 corners
     - 300
     - 13
     - 10.9
   * - standby at ff, and write at 5 corners
     - 6
     - 4
     - 4.3
   * - drawn leaves, their rows (DRC, LVS and extraction not counted here)
     - 12
     - 1
     - 0.3
   * - planted faults of the core, each rerunning one short row
     - 6
     - 3
     - 1.5
   * - model, with its block runs
     - 10
     - 11
     - 11.4
   * - model fault, rerunning model_split
     - 5
     - 8
     - 5.1
   * - sequencer testbench, reset test, flow and logic fault
     - 3
     - 12
     - 1.1
   * - all, as ``.ci/run`` counts them
     - 363
     - 189
     - 149.6

The total also holds 4.1 minutes of the three macro faults' own run logs, which span their simulations
above. ``.ci/run`` counted 141 CPU-minutes of sign-off, and the whole run took 1,768 s. The longest run
was checker64 at 21.9 minutes, under the line of 30 minutes a run. The standby testbench now carries
the sequencer's 93 routed cells, and standby and write together ran 0.3 minutes over their line. The
sequencer's items took 1.1 minutes, almost all of it the stock flow (57 CPU-seconds at both corners),
and its testbench, with 558,148 checks, and the reset test together took under 0.1 minutes. On 2 cores
the whole sign-off would take about 75 minutes, inside CI's 120. The table's run had the model at ten
points, read_fail's five at 1.08 V and model_split's five at each corner's own point. The whole
``.ci/run`` of commit 8613831, whose figures the datasheet gives and which this run matched row for row,
took 157 CPU-minutes and 1,965 s on all 8 cores beside five march runs, with checker64 at 26.1 minutes.

read_fail now runs at both temperature ends, so signoff runs the model at fifteen points, read_fail's
ten and model_split's five. ``signoff sim signoff/phetimedsram.toml model`` on commit 276615b, six runs
at a time on 8 cores, took 28 CPU-minutes and 5.7 minutes of wall time for the fifteen.

Two lines of the table are exceeded while the total holds. The model ran 11.3 to 12.9 minutes against
its 11, and standby and write 4.3 to 4.8 minutes against their 4, over the three whole runs of commits
8613831, 5d588a6 and 0ed5bab. The last of these, on all 8 cores with nothing beside it, counted 167
CPU-minutes of sign-off and 171.8 minutes of run wall time in 1,989 s, with checker64 the longest run
at 25.6 minutes and the sequencer's items at 1.0 minute.

A slower machine
----------------

The whole ``.ci/run`` of commit b3de42c ran on a machine of 8 cores at 2.0 GHz, where every run took
about 1.8 times as long as in the runs above. The read testbench took 55.6 minutes for its 11 runs and
the model 2.0 minutes a run. checker64 did not finish within its 30 minutes, nor any checker16 run
within its 20, so signoff killed them, and ``.ci/run`` counted 260 CPU-minutes of sign-off, 130 of
them in the killed runs. ``scripts/run_times.py`` then read the killed runs' logs, which stop after
the operating point, as runs of under a minute. It now lists a run whose log has no end of run as
killed and leaves it out of the total. signoff's time-outs are tripled (patience = 3 in
signoff/phetimedsram.toml). With them, the whole ``.ci/run`` of commit 4c9d448 on the same machine
killed no run and counted 290 CPU-minutes of sign-off in 3,137 s. checker64 took 42.5 minutes,
checker16 113.8 for its five runs and the model 31.7 for its fifteen. On such a machine both lines of
this page are missed, and signoff/pending keeps them.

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
right on the slower machine, within the line of 30 minutes a run.

The read testbench was also run at reltol 2e-3, with the core extracted, at tt and 27 C, ss and 85 C
and ff and -40 C on commit eb3f532. Its analysis took 134 to 157 s a run, against 159 to 225 s at 1e-3 in the last whole ``.ci/run``,
where seven other runs shared the machine, but single splits moved by up to 4 mV against those runs (115.3 to 118.3 mV for the first read at ss and
85 C), more than the 1% that its figures must hold, so it stays at 1e-3.

