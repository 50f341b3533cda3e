Read model
==========

The model in model/ gives the bitline split at SAE and the chance that a bit reads wrong, from block
simulations that it runs itself at the corner that signoff hands it. model/equations.py holds the
equations, model/benches.py the block decks, and model/run.py the testbench that signoff runs as
``model`` (rows read_fail at 1.08 V at both temperature ends of every corner, and model_split at each
corner's own supply).

Split
-----

The selected cell discharges its bitline with a current that barely changes over the split, so the
split is the cell's read current into the bitline capacitance for the time from the wordline's rise to
SAE:

.. math::

   V_{split} = \frac{I_{cell}\, T}{C_{BL}}, \qquad
   T = \frac{C_{RBL}\,(V_{DD} - V_{REF})}{k\, I_{dummy}} + t_{sense}

The first term of T is the replica bitline falling from VDD to VREF under k dummy cells, the second the
comparator, stop latch and SAE driver from RBL's crossing to SAE at half VDD. k = 4 and
VREF = 0.75 VDD are the design's, and the model takes them as constants, so a replica column that
does not hold four dummies on RWL shows as a split error.

Block simulations
-----------------

Every deck includes the corner's header and the blocks' netlist from signoff, so the precharge, sense
amplifier, comparator and replica column are their extractions. The mismatch decks swap the header's
lv MOS section for the same corner's mismatch section, where each instance draws its own mismatch at
the header's fixed seed.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Deck
     - What it gives
     - Samples
   * - cells
     - Read current of a cell holding 0 with its wordline at VDD, at BL = VDD - 75 mV (I_cell, halfway
       through the split) and at halfway from VDD to VREF (I_dummy), one DC sweep
     - 200 cells, mismatch
   * - caps
     - Charge of a step on the selected bitline (16 cells, precharge, read gate, data line and sense
       amplifier, the macro's wire), on RBL (replica column and comparator), on the comparator's input,
       and on SAE and PCH_N of one amplifier and one precharge
     - nominal
   * - comparator
     - Delay from RBL crossing VREF to SAE, each comparator with its own RBL capacitance discharged by
       k I_dummy, VREF from the pin's resistor ladder, SAE loaded by four amplifiers and its wire
     - 32 comparators, mismatch
   * - offset
     - Offset of the sense amplifier, DL - DLB where Q turns high, by six bisection steps over
       +-40 mV from the data lines 100 mV below VDD
     - 24 amplifiers, mismatch
   * - read
     - The transistors' split: the column slice of the block testbenches (rowdec, 16 cells, precharge,
       column mux, sense amplifier, replica column and comparator) with the macro's bitline, wordline,
       RWL, SAE and PCH_N loads, reading a 0 from row 5
     - nominal

The read deck measures BLB0 - BL0 at SAE's half-VDD crossing, which the model's split is compared with
(split_err_pct), and DLB - DL at the same time, which is what the amplifier sees. Each deck's results
are checked before they are used: every cell must still hold its 0, every step must have settled, every
comparator must fire after the crossing, every amplifier's trip point must lie inside the +-40 mV
range, and the read must read its 0. A failed check, a missing or unparsed line or a failed ngspice run
ends the testbench with a non-zero exit and no figure.

Read failure
------------

A bit reads wrong when the split at the amplifier, less the amplifier's offset against the data value
being read, is below zero. For a cell of current I the margin and its spread are

.. math::

   m(I) = s\,\frac{I\, T}{C_{BL}} - |\mu_{os}|, \qquad
   \sigma_m(I) = \sqrt{\sigma_{os}^2 + \left(s\,\frac{I\, \sigma_T}{C_{BL}}\right)^2}

where s is the data lines' share of the bitline split, DLB - DL over BLB0 - BL0 from the read deck
(0.89 to 0.92 across the corners in the CI run below). The window's spread combines the replica and the comparator, independent of each other:

.. math::

   \sigma_T = \sqrt{\left(t_{replica}\, \frac{\sigma_I}{I_{cell} \sqrt{k}}\right)^2 + \sigma_{sense}^2}

The replica averages its k dummy cells, so its current spreads 1/sqrt(k) as much as one cell's. The
comparator's offset is inside its delay samples, because each comparator sees the replica's own slope.
The chance of failure integrates the cell current's density against the chance that such a cell fails,

.. math::

   P_{fail} = \int f(I)\, \Phi\!\left(-\frac{m(I)}{\sigma_m(I)}\right) dI

from 40 sigma below the mean to 12 above, where currents at or below zero give no split and count as
failures. The mean offset hurts one data value and helps the other, so its magnitude is taken against
the read.

Spreads
-------

The offset and the comparator's delay are taken as normal. Each is the sum of the threshold mismatch
of several devices acting through a path that is close to linear near the trip point. The cell current
is taken both as normal and as log-normal, fitted to the same 200 samples, and the larger failure
chance of the two is printed. The normal fit always gave the heavier weak tail in the runs below,
because a log-normal current cannot reach zero. The testbench prints each spread's sample skewness
beside its fit. In the CI run below the cell current's was 0.07 to 0.09 and the offset's 0.45 to 0.62,
within about one standard error of zero for 24 samples (0.47). The comparator's delay skews positive
(0.67 to 0.85), toward long windows, so its short side, which takes split away, is lighter than the
normal fit.

Each sigma enters at the upper end of its 95% confidence interval for the number of samples drawn,
from the chi-square distribution of a normal sample's variance (Wilson and Hilferty's approximation).
That multiplies the sample sigma by 1.11 for the 200 cells, 1.33 for the 32 comparators and 1.40 for
the 24 amplifiers. The mean offset enters as its magnitude plus 1.96 standard errors.

A cell current spread of 1/6 of its mean or more fails the testbench, since a cell 6 sigma weak then
conducts nothing and no split meets 1e-9 a bit.

The tail
--------

The printed pfail_bit extrapolates. The most extreme of 200 samples lies near 2.8 sigma, and of 24
near 2 sigma, while 1e-9 a bit is 6.0 sigma and the printed figures stand at 10.6 to 13.3 sigma (pfail_sigma).
Everything beyond the samples is the assumed shape of each spread, with each sigma at its upper bound.
Every spread half again as wide as its upper bound would take the worst point, ss at 85 C, from 10.6
to about 7.1 sigma, near 1e-12 (estimate, the margin over its spread scaled by 1/1.5).

At each corner
--------------

From the whole ``.ci/run`` of commit 50f4247. The last three columns before pfail_bit are the
model's, and "transistors" is the read deck's bitline split (column slice with the precharge, sense
amplifier, comparator and replica column extracted, and the cells, row decoder and column mux
schematic), with the model's error beside it. The first five rows are at 1.08 V and each corner's
own temperature, and the last two at the corners' own supply, where model_split is judged with the
rest. At ss, sf and fs the own supply is 1.08 V.

.. list-table::
   :header-rows: 1
   :widths: 14 8 9 9 10 10 10 10 10 10

   * - Corner
     - VDD (V)
     - I_cell (uA)
     - sigma (%)
     - C_BL, C_RBL (fF)
     - t_replica, t_sense (ns)
     - offset mean, sigma (mV)
     - model split (mV)
     - transistors (mV)
     - pfail_bit
   * - tt, 27 C
     - 1.08
     - 6.66
     - 2.99
     - 50.7, 50.2
     - 0.511, 0.687
     - 2.8, 7.3
     - 157.2
     - 146.2 (7.5%)
     - 6.6e-32
   * - ss, -40 C
     - 1.08
     - 6.44
     - 3.37
     - 50.8, 50.3
     - 0.529, 0.729
     - -0.2, 7.7
     - 159.7
     - 150.8 (5.8%)
     - 1.7e-30
   * - ff, 85 C
     - 1.08
     - 6.70
     - 2.70
     - 50.8, 50.3
     - 0.510, 0.657
     - 4.6, 7.0
     - 154.0
     - 140.8 (9.4%)
     - 3.7e-33
   * - sf, -40 C
     - 1.08
     - 7.26
     - 3.22
     - 50.6, 49.9
     - 0.465, 0.635
     - 1.7, 7.2
     - 157.8
     - 148.1 (6.5%)
     - 2.8e-33
   * - fs, 85 C
     - 1.08
     - 6.13
     - 2.79
     - 50.9, 50.4
     - 0.559, 0.734
     - 3.8, 7.4
     - 155.6
     - 142.9 (9.0%)
     - 1.9e-30
   * - tt, 27 C
     - 1.20
     - 8.38
     - 2.97
     - 50.6, 50.2
     - 0.451, 0.568
     - 4.6, 7.1
     - 168.6
     - 156.2 (8.0%)
     - 7.9e-37
   * - ff, 85 C
     - 1.32
     - 9.81
     - 2.73
     - 50.6, 50.6
     - 0.428, 0.500
     - 6.9, 7.1
     - 180.1
     - 164.6 (9.4%)
     - 9.1e-41

read_fail is judged at 1.08 V at -40 and 85 C at every corner. The table gives pfail_bit there, with
pfail_sigma in parentheses, from ``signoff sim signoff/phetimedsram.toml model`` on commit 276615b,
which has the circuit of the run above and repeats its figures at the points that both ran.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 85 C
   * - tt
     - 2.9e-34 (12.1)
     - 5.5e-30 (11.3)
   * - ss
     - 1.7e-30 (11.4)
     - 1.7e-26 (10.6)
   * - ff
     - 8.5e-38 (12.8)
     - 3.7e-33 (11.9)
   * - sf
     - 2.8e-33 (12.0)
     - 1.3e-28 (11.0)
   * - fs
     - 8.3e-36 (12.4)
     - 1.9e-30 (11.4)

The model's split lies 6 to 9% above the transistors' at every point. The model leaves out the
wordline's rise, over which the long access device conducts only part of its current, and the kick
of the rising wordline onto BL0 through the selected access device. The replica sees the same rise,
which is why the error stays this small. The comparator deck's delay lies within 2.3% of the
transistor read's crossing-to-SAE time at every point.

In the planted fault, rerun by the same CI run's fault check, dummy cells 4 to 7 have their wordlines on RWL as well, so eight cells discharge
RBL. The model, which takes k = 4, kept its split while the transistors' fell to 117.8 to 129.2 mV,
and split_err_pct rose to 24.2% at ss and up to 39.4% at ff, against the 15% of model_split.

The transistor read runs the column slice of the block testbenches with the macro's loads. The
column testbenches keep lighter ones (4.8 fF a bitline, 4.48 fF a wordline). A copy of the write
testbench with the macro's loads gave 0.19, 0.34 and 0.38 ns for precharge_order at ff, fs and sf
(``signoff sim`` on the tree of commit 86190eb, the drawn blocks extracted and the cells, row
decoder and column mux schematic), against 0.17 ns at ff with the lighter loads in the same runs, and wrote
both values at all three.
