Offset and LSB benches
======================

The zero-input offset is the input at which the sign MUTEX changes its grant. Only the
receivers and the sign stage's waits and MUTEX take part in that decision, so the offset
bench simulates just this front, with its real loads, and never the whole path. The
steer and the first unit of each track hang on the waits, the steer's gates and the
logic's input inverters hang on the grants, and the two units run on the real reference
and bias. ``benches/offset.py`` bisects on this front (``benches/offset_front.sp``) and
divides the threshold by the LSB of the same sample, which comes from one short run of
line8 between a driving and a loading unit on the reference and bias
(``benches/offset_line8.sp``, LSB = (t_leave − t_enter) / 8). Both decks name the bias
lines only through ``benches/offset_units.inc``.

The bisection starts from a bracket of −19.7 to +20.3 ps. While both ends read the same
sign, the next bracket starts at the far end of the last one and is three times as
wide, up to ±1 ns. It stops at a bracket of 0.1 ps or less (0.078 ps from the first
bracket), which is 0.001 LSB, far inside the 0.08 LSB budget of the sign offset. A call
takes one line8 run and 11 front runs, about 15 s of CPU time at tt.

Same draw in every run
----------------------

ngspice draws the mismatch of each device in netlist order from the seed in the
header, so every run of one deck in one sample sees the same circuit. The front deck
places the receivers, waits, MUTEX and steer first, in the order of the analog top, so
they take the same draw as the converter's own front in that sample. Each front run
prints VBN at the operating point, and ``offset.py`` fails unless every front run of a
call prints the same value. The line8 deck draws its own reference and bias, so the
LSB that divides the threshold comes from a sample of the same statistics rather than
the sample's own. The reference and bias spread the units' current by about 0.3 %
(``sizing/spread.txt``), so zero_lsb can be off by that share of itself.

We checked this on the landed circuits (schematic, tt, the front decks of samples 1 and 2
of ``signoff sim signoff/tdc.toml offset --corner tt --samples 2``). Two runs of the
sample 1 deck printed the same threshold voltage for three front devices to eleven
digits (XM.XNA1 0.90308438371 V, XM.XNB1 0.74991984353 V and XWA.XN1 0.88910264138 V at
the end of the run), and the sample 2 deck printed other values (0.89529369989 V,
0.77966257218 V and 0.77156990426 V). An operating point of the whole analog top in tt
sample 5 gives the same threshold voltages on XRA.XNI, XRB.XNE1, X6.XM.XNA1 and
X6.XWB.XPT1 as the front deck, to eleven digits.

The front then agrees with the whole converter. The bisection put the threshold of tt
sample 5 at −4.74 ps and of tt sample 4 at −3.25 ps. Runs of the whole analog top in the
same samples read STOP first at −4.94 ps and START first at −4.54 ps (sample 5), and
STOP first at −3.45 ps and START first at −3.05 ps (sample 4).

Exact zero at a corner without mismatch
---------------------------------------

The first bracket was ±20 ps, so the first midpoint was exactly zero. At ss_cold without
mismatch both tracks are exactly alike, and the MUTEX stayed balanced to the end of the
run, so the call failed as undecided. The bracket is now off centre, so no run asks for
exactly zero.

Results
-------

All figures come from the schematic (landed cells), fine range.

.. list-table::
   :header-rows: 1

   * - run
     - zero_lsb
     - zero_ps
     - lsb_ps
   * - tt, no mismatch
     - 0.0002
     - +0.027
     - 107.1
   * - tt, 5 samples
     - 0.022 to 0.045
     - −4.74 to +4.25
     - 106.0 to 113.3
   * - ss_cold, 5 samples
     - 0.024 to 0.049
     - −9.74 to +10.65
     - 200.1 to 217.9
   * - ff_hot, 5 samples
     - 0.017 to 0.046
     - −3.18 to +2.14
     - 68.8 to 72.2

The table above was run on the landed circuits. On the precharged unit and the matched
reference (``signoff sim signoff/tdc.toml offset --samples 5``, all three corners) the 15
values lie between 0.0015 and 0.083 LSB, the largest at ss_cold, in 304 s of user and 38 s
of system CPU time.

On the landed circuits the whole row (15 calls of ``signoff sim signoff/tdc.toml offset -j 2``) took 209 s of
user and 27 s of system CPU time, against 96 CPU minutes for the earlier bench that ran
the whole analog top in every step. At tt without mismatch the whole-top bench had put
the threshold at +0.12 ps. A maximum time step of 10 ps in place of 100 ps moved the
threshold of tt sample 1 by 0.08 ps and the line8 delay by 0.03 %.

Inputs of the lsb bench
-----------------------

While the lsb bench ran the analog top, it started START at 8 ns and fed 26 ns (fine)
and 80 ns (coarse), so that START took every D track for T_u up to 250 ps and 1000 ps.
To check this without the new unit, the reference's resistor was lengthened from 40.75 µm
to 75 µm in a scratch copy of the cells and the lsb bench run at ss_cold. It printed
a fine LSB of 312 ps and a coarse LSB of 937 ps with all seven A grants high in both
ranges, and the P edge left stage0 at 45.6 ns and 108.5 ns, inside the 50 ns and 116 ns
transients.

These runs also show how long the stages' own delays are. The P track's delay less its
seven units, which is the receiver and the seven waits and steers, is 5.5 ns at tt and
8.5 to 14 ns at ss_cold, where the architecture's frame timing assumes about 4.4 ns. A
missing STOP in the coarse range ends about 69 T_u and these delays after START, so at the
coarse row's limit of 800 ps it would end about 93 ns after ARM rises, after the 90 ns
window, even with START at its 28.5 ns slot.

Full-scale inputs at ss_cold
----------------------------

``signoff sim signoff/tdc.toml convert --corner ss_cold`` on the landed cells
(schematic, fitted LSB 202.3 ps fine and 476.8 ps coarse) read +63 for a missing STOP in
both ranges and for the coarse −30 ns input, but −63 for −12.8 ns (fine) and −54 for
−25.4 ns (coarse), so err_lsb is 64. The fine reading follows from the landed unit,
whose 63-unit path is 12.83 ns at ss_cold (LSB 203.6 ps, above the corner row's 200 ps).
The coarse one is what a working converter gives at that LSB. With START at 28.5 ns,
the slow corner is sized for STOP leading by at most 25.5 ns, and −25.4 ns reads −64
only while the coarse LSB is at most 403 ps, although the corner row allows up to 800 ps. The case stays in the bench as
−64, and it will fail at every corner whose coarse LSB is above 403 ps.