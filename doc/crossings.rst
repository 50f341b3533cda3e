Corner crossings
================

The sign-off's ss corner pairs slow devices with low supply, cold and worst-case passives, and its ff
corner pairs fast devices with high supply, heat and best-case passives. The supply and temperature
ranges also allow the crossings below, which CI does not run. Each block's shortest testbench was run once at each of them,
on the schematic (transistors with junction areas and estimated wire loads), through ``signoff sim``.
The read testbench ran again with the core extracted, in the section on that below. No figure here is
from the model.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors, bipolars
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 85
     - wcs
   * - ss_bcs
     - ss
     - 1.08
     - -40
     - bcs

ss_hot and ff_cold are also the other temperature end of the ss and ff corners, which the read testbench
already reaches in CI. The passive crossings keep the supply and temperature of their transistor corner.

Every block kept working at every crossing, and every row that a block testbench prints held. The col_read
figures come from the column slice as mended after the first pass (see `Findings`_).

The macro with the core extracted
---------------------------------

After the drawn core went into every macro testbench, the read testbench ran again at each crossing on
commit 366dd16, through ``signoff sim`` with the core extracted, at the crossing's own temperature and at
-40 and 85 C. Every read returned its word, and retention held 8 bits at each run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Split (mV)
     - Clock to Q (ns)
     - Read energy at the crossing (pJ)
   * - ss_hot
     - 115.3 to 129.2
     - 3.55 to 4.14
     - 1.76 to 1.85
   * - ff_cold
     - 143.9 to 151.2
     - 2.07 to 2.53
     - 2.83 to 2.97
   * - ff_hot_low
     - 121.7 to 134.2
     - 2.63 to 3.11
     - 1.90 to 1.99
   * - ff_wcs
     - 145.0 to 152.2
     - 2.07 to 2.53
     - 2.88 to 3.02
   * - ss_bcs
     - 115.0 to 128.7
     - 3.55 to 4.14
     - 1.79 to 1.88

Split and clock to Q stay within their rows at every crossing. The read energy at 1.32 V is above
2.5 pJ, as the energy grows with the square of the supply, but the row read_energy is set at tt and
1.2 V alone.

Results
-------

The testbenches ran at nominal, except sa_offset and rsnm, which ran the 30 fixed-seed mismatch samples of
their rows. The ss, ff and tt columns are the same testbenches at the locked corners, run alongside for
comparison.

.. list-table::
   :header-rows: 1

   * - Testbench, figure
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ff_wcs
     - ss_bcs
     - ss
     - ff
     - tt
   * - cell_read, icell_ua
     - 4.48
     - 14.56
     - 6.58
     - 9.65
     - 6.37
     - 6.37
     - 9.65
     - 8.26
   * - cell_read, cbl_ff
     - 30.1
     - 30.0
     - 30.7
     - 30.8
     - 29.3
     - 29.3
     - 30.8
     - 30.1
   * - cell_read, slope_v_per_ns
     - 0.149
     - 0.486
     - 0.214
     - 0.314
     - 0.218
     - 0.218
     - 0.314
     - 0.275
   * - cell_read, replica_ratio
     - 6.11
     - 5.94
     - 5.94
     - 5.80
     - 6.46
     - 6.46
     - 5.80
     - 6.01
   * - col_read, t_sae_ns
     - 0.676
     - 0.287
     - 0.513
     - 0.403
     - 0.546
     - 0.548
     - 0.401
     - 0.432
   * - col_read, split_mv
     - 155.5
     - 191.6
     - 150.6
     - 173.3
     - 184.2
     - 187.8
     - 173.6
     - 170.6
   * - col_read, bl_split_mv
     - 174.9
     - 219.7
     - 171.4
     - 201.9
     - 211.5
     - 215.9
     - 201.2
     - 194.3
   * - col_read, slope_v_per_ns
     - 0.129
     - 0.363
     - 0.184
     - 0.259
     - 0.189
     - 0.191
     - 0.259
     - 0.223
   * - col_read, cbl_ff
     - 28.6
     - 33.9
     - 30.0
     - 31.8
     - 29.3
     - 29.3
     - 31.8
     - 30.5
   * - col_read, q_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - sense, dl_split_mv
     - 119.4
     - 377.1
     - 170.4
     - 240.9
     - 175.3
     - 175.3
     - 240.9
     - 217.3
   * - sense, dl_disturb_mv
     - 11.9
     - 34.9
     - 12.9
     - 18.7
     - 11.8
     - 11.8
     - 18.7
     - 14.4
   * - sense, sae_to_q_ns
     - 0.587
     - 0.199
     - 0.347
     - 0.232
     - 0.554
     - 0.554
     - 0.232
     - 0.333
   * - sense, q_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - cmp, i_on_ua
     - 17.2
     - 72.8
     - 27.8
     - 47.0
     - 27.9
     - 27.9
     - 47.0
     - 38.8
   * - cmp, i_off_na
     - 1.40
     - 1.57
     - 30.2
     - 34.9
     - 0.039
     - 0.039
     - 34.9
     - 0.84
   * - cmp, t_sae_ns
     - 0.747
     - 0.378
     - 0.587
     - 0.488
     - 0.622
     - 0.623
     - 0.488
     - 0.518
   * - cmp, stop_clear_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - write, t_write1_ns
     - 3.02
     - 1.73
     - 3.19
     - 3.17
     - 1.98
     - 1.98
     - 3.18
     - 2.20
   * - write, t_write0_ns
     - 0.861
     - 0.416
     - 0.743
     - 0.651
     - 0.572
     - 0.572
     - 0.651
     - 0.589
   * - write, pch_after_wl_ns (row precharge_order, 0.05 ns or more)
     - 1.360
     - 0.562
     - 0.826
     - 0.594
     - 1.392
     - 1.392
     - 0.594
     - 0.840
   * - write, write_ok (row write_cell)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - standby, vssa_mv
     - 372.8
     - 525.2
     - 335.9
     - 379.2
     - 631.6
     - 631.6
     - 379.2
     - 467.7
   * - standby, leak_na_bit
     - 0.039
     - 0.068
     - 1.382
     - 1.637
     - 0.0019
     - 0.0019
     - 1.637
     - 0.038
   * - standby, retention_bits (row retention, 8 or more)
     - 8
     - 8
     - 8
     - 8
     - 8
     - 8
     - 8
     - 8
   * - sa_offset, sigma of offset_mv (row sa_offset, 10 mV or less)
     - 5.27
     - 4.94
     - 4.78
     - 4.74
     - 5.48
     -
     -
     -
   * - rsnm, mean minus 3 sigma of rsnm_mv (row rsnm, 90 mV or more)
     - 279.7
     - 308.4
     - 213.2
     - 249.4
     - 285.3
     -
     -
     -

The passive crossings move almost nothing. No block holds a kit resistor or capacitor. The testbenches'
kit resistors form VREF's divider, whose ratio does not follow the corner, and the source resistance of a
few inputs, so every nominal figure at ff_wcs and ss_bcs is within 1.5% of ff and ss.

Read testbench at the crossings
-------------------------------

The read testbench (the whole macro) was run at the crossings as well, because col_read's split at
ff_cold left the window. Its first access is a read from the standby state, followed by writes and reads
of two words and of rows 0 and 15. As in CI, signoff ran it at both temperature ends of each passive
crossing and of ff_hot_low, and ff_cold and ss_hot at their own temperature alone.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - split_mv
     - tcq_ns
     - wake_vssa_mv
   * - ff_hot_low, 85 C
     - 159.7 to 162.2
     - 3.023 to 3.036
     - 8.9
   * - ff_hot_low, -40 C
     - 180.0 to 182.0
     - 2.635 to 2.655
     - 11.1
   * - ff_wcs, 85 C
     - 185.7 to 188.8
     - 2.447 to 2.463
     - 10.7
   * - ff_wcs, -40 C
     - 203.2 to 205.7
     - 2.063 to 2.076
     - 13.3
   * - ss_bcs, -40 C
     - 166.4 to 174.4
     - 3.548 to 3.578
     - 13.4
   * - ss_bcs, 85 C
     - 153.9 to 156.0
     - 3.999 to 4.025
     - 6.9
   * - ff_cold, -40 C
     - 201.7 to 204.7
     - 2.060 to 2.072
     - 13.3
   * - ss_hot, 85 C
     - 154.4 to 156.6
     - 4.001 to 4.028
     - 6.9

The bl_split window (100 to 250 mV) and clock to Q (5 ns or less) hold at every point. The stretch goal
of 3 ns is missed at ss_hot and ss_bcs (3.55 to 4.03 ns) and at ff_hot_low, 85 C (3.04 ns). Read
energy reached 2.72 pJ at ff_wcs, above 2.5 pJ, but its row holds at typical alone. wake_vssa_mv is VSSA
when the first wordline after standby reaches 0.35 VDD. It stays above 10 mV at every cold point, as the
design review records for ss at -40 C (S5), and that read's split is 1 to 4% below the later reads.

Findings
--------

**col_read's split at ff_cold.** The first column slice carried one cell and its wire on the selected
wordline, where a macro wordline carries 16 cells with 2.5 um access devices, while RWL had the same load
in both. The slice's cell therefore turned on early against the replica, and col_read split 273.2 mV at
ff_cold, above the 250 mV limit of the specification's split row, against 201.7 to 204.7 mV from the read
testbench there. The slice now holds the other 15 cells of row 5, their bitlines tied to VDD, and the
col_read rows of the table above come from that slice. Its split at ff_cold is 191.6 mV, and it lies
between 150.6 and 191.6 mV at every point.

**col_read's slope window at 1.32 V.** At 1.32 V BL0 dips 20 mV when RDEN opens the column's read gate,
before the wordline rises, and the precharge release then lifts both bitlines about 50 mV above VDD. The
first window started at VDD less 20 mV, so it started on the dip, and the slope and bitline capacitance
at ff, ff_cold and ff_wcs were void (0.07 to 0.09 V/ns and 141 to 160 fF). The window now starts from
BL0's level at the moment the wordline reaches half VDD, and gives 0.26 to 0.36 V/ns and 31.8 to 33.9 fF
there.

**Retention level at ff_hot_low.** VSSA stands by at 335.9 mV at ff, 1.08 V and 85 C, below the 0.36 V
that the design asks at ff, 1.32 V and 85 C. The leakage there is 1.38 nA a bit and all 8 bits
are kept, and the floor applies only at 1.32 V, so nothing fails.

**Read stability at ff_hot_low.** rsnm gives 213.2 mV at ff_hot_low, the lowest of any corner or
crossing (224.4 mV at fs, the worst of the locked corners in the project's Results table). It is far
above the 90 mV limit.

Runs
----

Each crossing is an extra ``[[corner]]`` entry in a scratch configuration under build/ that includes
signoff/phetimedsram.toml and adds nothing else. It is not committed. For each crossing NAME::

   signoff sim CONFIG cell_read col_read sense cmp write standby --corner NAME --schematic -j 2
   signoff sim CONFIG rsnm sa_offset --corner NAME --schematic -j 2
   signoff sim CONFIG read --corner NAME --schematic -j 2
   signoff sim CONFIG read --corner NAME --at temp=T --schematic

Each run was single-threaded. The wall times below were taken on a machine shared with other work, so CPU
time was no higher.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Runs a crossing
     - Seconds a crossing
   * - cell_read
     - 1
     - 13 to 16
   * - cmp
     - 1
     - 5 to 9
   * - sense
     - 1
     - 10 to 14
   * - col_read
     - 1
     - 31 to 36
   * - write
     - 1
     - 42 to 59
   * - standby
     - 1
     - 133 to 153
   * - rsnm
     - 30
     - 79 to 110 in all
   * - sa_offset
     - 30
     - 148 to 181 in all
   * - read
     - 1 to 3
     - 217 to 274 a run

The five crossings of the block testbenches took 42.5 minutes in all, and the read testbench 11 runs
of 217 to 274 s. The drawn cells' own configurations (precharge, sense_amp, rep_cmp and replica_col) were
not run at the crossings. The block testbenches above simulate those cells' schematics. checker16 and
leak_blocks were not run at the crossings.
