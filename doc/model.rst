Read model
==========

The model in model/ gives the bitline split at SAE and the chance that a bit reads wrong, from block
simulations that it runs itself at the corner that signoff hands it. model/equations.py holds the
equations, model/benches.py the block decks, and model/run.py the testbench that signoff runs as
``model`` (rows read_fail at 1.08 V at every corner, and model_split at each corner's own supply).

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
(0.90 at tt). The window's spread combines the replica and the comparator, independent of each other:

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
(cell_skew, sense_skew, offset_skew) beside its fit.

Each sigma enters at the upper end of its 95% confidence interval for the number of samples drawn,
from the chi-square distribution of a normal sample's variance (Wilson and Hilferty's approximation).
That multiplies the sample sigma by 1.11 for the 200 cells, 1.33 for the 32 comparators and 1.40 for
the 24 amplifiers. The mean offset enters as its magnitude plus 1.96 standard errors.

A cell current spread of 1/6 of its mean or more fails the testbench, since a cell 6 sigma weak then
conducts nothing and no split meets 1e-9 a bit.

The tail
--------

The printed pfail_bit extrapolates. The most extreme of 200 samples lies near 2.8 sigma, and of 24
near 2 sigma, while 1e-9 a bit is 6.0 sigma and the printed figures stand at 12 to 14 sigma (pfail_sigma).
Everything beyond the samples is the assumed shape of each spread, with each sigma at its upper bound.
The margin is wide enough that a sigma half again as large as its upper bound still leaves the
failure chance far below 1e-9.
