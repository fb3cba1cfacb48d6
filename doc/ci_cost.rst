Cost of a sign-off run
======================

The benches of ``signoff/tdc.toml`` run every row at the corners and samples that the
specification sets: the LSB at three corners, the zero offset at five samples of three
corners, the 63-unit path at thirty samples, the model at three samples of three corners,
the model's agreement and the whole converter at three corners each, the settling at three
corners, the supply current once, and the planted faults again, each with the whole run
count of its row (the line16 fault reruns all nine model runs).

Every one of those runs simulates the analog top or the whole converter at transistor
level, with the unit, wait, MUTEX and steer extracted. One accepted time point of the
analog top costs about 0.1 s of CPU (measured in the tt block run of the model bench,
on a busy machine), and a line's edges hold the step near 7.5 ps while they run, so a block run
with all six lines active costs 3 to 5 CPU-minutes.

CPU time of each bench's ngspice processes, read with ``ps`` every 10 s during the CI run
of a clean clone of 2026-12-23 (commit 0a58759, 8 cores, all busy):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU-minutes a run
     - CPU-minutes in all
   * - path63
     - 30
     - 3.5 to 4.4
     - 122
   * - model
     - 9, and 9 again for the line16 fault
     - 6.9 to 12.5
     - about 85, and as much again for the fault
   * - agree
     - 3
     - 31.8 to 35.0
     - 100
   * - convert
     - 3
     - 29.7 to 31.7
     - 92
   * - lsb
     - 3
     - 8.5 to 9.8
     - 27
   * - supply
     - 1
     - 24.2
     - 24
   * - settle
     - 3, and 3 for the start-up fault
     - 4.0 to 4.2, and about 2
     - 18

The offset bench and the logic's benches were not read in that run. The benches above
alone come to more than 550 CPU-minutes, and the whole ``.ci/run`` took 564 CPU-minutes
and 105 minutes of wall time, nearly three times the 200 that a two-core machine
can finish within two hours.

Attempts to cut it
------------------

One attempt has been measured:

#. The block runs of the model at the default ``reltol`` of 1e-3 instead of 1e-4 took
   4.2 CPU-minutes instead of 9.4 at tt (both on a busy machine). The unit delays moved
   by 1.6 % together and by 0.45 ps rms one by one, the skews by up to 2.2 ps, and the
   model's DNL at tt rose from 0.017 to 0.037 LSB and its INL from 0.027 to 0.060 LSB.
   That numerical error is of the order of the mismatch the rows measure, so the block
   runs keep 1e-4. Even with it the whole run would stay above 450 CPU-minutes.

Two places were measured and left as they are. The idle part of a delay run costs little:
102 of its 2 719 time points lie before the earlier edge, and the edges must run late in
the window in any case, as in a conversion (unit-held-node). The MUTEX bisection is about
a quarter of a model run; fewer steps would coarsen the offsets past 0.6 ps.

What would cut the total is fewer transistor runs, which the specification's row counts
fix, or a faster simulation of the analog top, which has not been found. Two more
attempts are needed before the row can stand as out of reach.
