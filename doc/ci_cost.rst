Cost of a sign-off run
======================

The benches of ``signoff/tdc.toml`` run every row at the corners and samples that the
specification sets: the LSB at three corners, the zero offset at five samples of three
corners, the 63-unit path at thirty samples, the model at three samples of three corners,
the model's agreement and the whole converter at three corners each, the settling at three
corners, the supply current once, and the planted faults again, each with the whole run
count of its row (the line16 fault reruns all nine model runs).

Until the one-finger cells and the split benches (the last sections), every one of those
runs simulated the analog top or the whole converter at transistor level, with the unit,
wait, MUTEX and steer extracted. One accepted time point of the analog top cost about 0.1 s
of CPU (measured in the tt block run of the model bench,
on a busy machine), and a line's edges held the step near 7.5 ps while they ran, so a block
run with all six lines active cost 3 to 5 CPU-minutes.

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

Where a run's CPU goes
----------------------

ngspice's own account (``rusage all``) of one path63 run at tt, sample 1, on a quiet
machine: 2 658 MOSFETs, 5 619 extracted capacitors and 14 359 circuit equations, since the
kit's transistor model gives every MOSFET five inner nodes (drain and source series
resistance and a body network); 4 101 time points, of which 1 252 were rejected, and 15 009
Newton iterations in 198 s, of which 149 s loading the devices, 16 s factoring with KLU and
5 s solving. The cost is the device count times the iterations; at any moment only a few
of the 2 658 devices switch, and the step that their edges need is taken by all.

Attempts to cut it
------------------

#. The block runs of the model at the default ``reltol`` of 1e-3 instead of 1e-4 took
   4.2 CPU-minutes instead of 9.4 at tt (both on a busy machine). The unit delays moved
   by 1.6 % together and by 0.45 ps rms one by one, the skews by up to 2.2 ps, and the
   model's DNL at tt rose from 0.017 to 0.037 LSB and its INL from 0.027 to 0.060 LSB.
   That numerical error is of the order of the mismatch the rows measure, so the block
   runs keep 1e-4. Even with it the whole run would stay above 450 CPU-minutes.

#. The time step, bench by bench, against what each row measures. The path63 run of tt
   sample 1 under each setting, with the 63-unit D path (t_d - t_start) and the CPU of the
   transient on a machine with up to eight runs at once:

   .. list-table::
      :header-rows: 1

      * - reltol, trtol, largest step
        - transient CPU
        - D path against the tightest setting
      * - 1e-4, 0.3
        - 267 s
        - (reference)
      * - 1e-4, 1 (the lsb bench)
        - 198 s
        - +1.8 ps
      * - 1e-4, 1, 10 ps
        - 236 s
        - +4.1 ps
      * - 1e-4, 3
        - 154 s
        - +33 ps
      * - 1e-4, 7
        - 119 s
        - +76 ps
      * - 1e-4, 1, Gear integration
        - 290 s
        - +7 ps
      * - 1e-3, 1 (the whole-converter benches)
        - 104 s
        - +137 ps
      * - 1e-3, 7, 5 ps
        - 282 s
        - +7 ps
      * - 1e-3, 7
        - 38 s
        - +1 086 ps

   The error grows with the truncation tolerance and the cost falls more slowly, so no
   setting is both cheap and exact. Where a row reads a ratio or a spread, a common error
   does not matter, only its change from sample to sample:

   - path63 at trtol 7: samples 1 to 7 read the path (D - P) 52 ps (0.85 %) longer, the
     same in every sample to 1.9 ps rms against the 17.5 ps spread of the 30 samples, for
     40 % less CPU. Taken: sigma over mean moves by less than 1 %.
   - The model's MUTEX bisection at trtol 7: at tt and ss_cold, three samples each, 37 of 42
     offsets read the same and 5 (all at ss_cold) moved by one 0.62 ps step, the DNL by at
     most 0.003 LSB and the INL by at most 0.006 LSB; ff_hot, compared in the CI runs of
     0a58759 and 7d84ea3, read all 21 the same. The bisection costs about a third less
     CPU. Taken.
   - The model's delay runs at trtol 7: the unit delays moved by 0.7 to 0.95 ps rms one by
     one (the units' own spread is 4.5 ps), the skews by up to 3.2 ps, the DNL by up to
     0.016 LSB and the INL by up to 0.025 LSB at tt, for about half the CPU of a model run. Not
     taken: the delay runs keep trtol 1.
   - lsb keeps trtol 1, as its row reads the absolute path delay.

#. The solver and device bypass, which skips a device's evaluation while its terminal
   voltages stand still:

   - settle with KLU in place of the default solver: 19 % less CPU at tt, both figures
     the same to five digits. Taken.
   - bypass in path63: 17 % less CPU, but the path moved by 2.4 ps at sample 1 and, with
     trtol 7, by 3.5 ps rms from sample to sample. Not taken.
   - bypass in the whole-converter decks (convert, agree, supply), whose default reltol
     leaves the idle devices a wider band: convert at tt read the same 16 codes for 24 %
     less CPU (1 538 s against 2 014 s); at ss_cold one coarse code of 16 moved by one
     (magnitude 25 to 26) and err_lsb stayed 64; agree at ss_cold stayed at 1 LSB,
     its block frames' unit delays moving by 1.3 ps rms; supply at tt read 368.88 and
     258.21 uA against 368.9 and 258.3. Taken.

After attempts 2 and 3
----------------------

``.ci/run`` on a clean clone of commit 7d84ea3, which carries the settings taken above,
took 89.5 minutes of wall time and 419 CPU-minutes on 8 cores, against 105 minutes and 564
CPU-minutes before them. CPU time of each bench's ngspice processes in that run, read as
above (the offset bench's from its files' times):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU-minutes a run
     - CPU-minutes in all
   * - path63
     - 30
     - 1.6 to 2.0
     - 53
   * - model
     - 9, and 9 again for the line16 fault
     - 7.0 to 8.5
     - 139 with the fault
   * - agree
     - 3
     - 23.9 to 27.5
     - 77
   * - convert
     - 3
     - 24.3 to 26.2
     - 75
   * - lsb
     - 3
     - 6.7 to 7.9
     - 21
   * - supply
     - 1
     - 17.4
     - 17
   * - settle
     - 3, and 3 for the start-up fault
     - 2.3 to 3.4
     - 19
   * - offset
     - 15
     - 0.5 to 0.8
     - 10

Every row read what it read before to the digits that the README shows, except path63
(0.00283 to 0.00284), the largest DNL (0.294 to 0.293 LSB) and the coarse supply current
(258.3 to 258.2 uA), and all three planted faults were caught.

The benches still need about 410 CPU-minutes, twice the 200 that a two-core machine can
finish in two hours. The row counts of the specification (30 path63 samples, 9 model runs
and 9 again for the model fault, 3 whole-converter runs each of convert and agree), times
a run's cost at tolerances that keep the numerical error below what the rows measure, stay
above that. The whole-converter benches alone take 152 CPU-minutes, as each of their six
runs simulates 0.8 to 1.2 us of the converter and its logic, and the model with its fault
139. What is left is fewer devices in the analog top (each unit's starving device was then six
extracted fingers among its 19 devices), which is a change of the drawn unit. The row
stands as out of reach with its best figure: 89.5 minutes and 419 CPU-minutes.

The lsb bench on its lines
--------------------------

The lsb rows read only the delay of the 63-unit path, so the lsb bench no longer runs the
analog top. It runs ``benches/lines_top.inc``, which the kick bench shares: the D track of
a full-scale conversion without its receivers, MUTEXes and steers. Each stage's A wait
drives its line, the line drives the stage's output unit, and that unit drives the next
stage's A wait, with stage0's A wait as the last load. The converter's other eight units
sit idle on VBN and RST, and the reference and bias are the real ones with the 20 fF wire
estimate on VBN. With the extracted leaf cells that is 1 880 kit MOSFETs (77 units, 7
waits, the reference and the bias), against 2 686 for the analog top and the logic's input
inverters. The LSB is the sum of the six line delays, each from its own input to its own
output at VDD/2, over 63. A range fails unless every line's output has risen by the end of
its transient.

Both decks were run with ``signoff sim signoff/tdc.toml lsb --corner CORNER`` under
``/usr/bin/time -v``, with the unit and wait extracted and the reference and bias from the
schematic, on the 8-core machine with up to seven other ngspice runs. CPU is user and
system time, and memory the largest resident set. The analog-top deck was run at tt only.
Its figures at ss_cold and ff_hot are those of the CI run of 7d84ea3, whose cells are the
same, where it took 6.7 to 7.9 CPU-minutes a corner.

.. list-table::
   :header-rows: 1

   * - corner
     - fine LSB (ps), analog top / lines
     - coarse LSB (ps), analog top / lines
     - CPU (s), analog top / lines
     - peak memory (GB), analog top / lines
   * - tt
     - 98.15 / 98.20
     - 200.59 / 200.42
     - 419 / 167
     - 2.17 / 1.53
   * - ss_cold
     - 174.4 / 174.48
     - 469.8 / 469.17
     - not run / 178
     - not run / 1.53
   * - ff_hot
     - 65.8 / 65.66
     - 108.1 / 107.45
     - not run / 159
     - not run / 1.53

The two decks agree within 0.13 %, except the coarse range at ff_hot, which reads 0.6 %
lower on the lines. The analog-top deck sent STOP 80 ns after START in the coarse range,
so its seven P units fired about 88 ns after RST fell, while the D track fired between 9
and 28 ns at tt. A unit runs faster the later it fires in the window, because X relaxes
after RST's edge (see the introduction of "Delay unit: precharged, current-starved"). A
scratch deck of two chains (a unit, line8 and a unit each) on the reference and bias, with
the extracted unit, timed 106.27 ps a unit at 12 ns and 98.74 ps at 88 ns (coarse,
ff_hot), 66.42 and 64.75 ps at 10 and 34 ns (fine, ff_hot), and 196.68 and 190.93 ps at 12
and 88 ns (coarse, tt). Seven P units that much faster raise the old deck's LSB by 0.84,
0.19 and 0.64 ps, against the 0.65, 0.14 and 0.17 ps by which the two decks differ. At
ff_hot this accounts for most of the difference. At tt another part of about −0.5 ps
remains, which was not traced. It is not the drive of each line's first unit by a wait,
since the kick bench times that unit of line32 within 0.2 ps of its last unit (coarse,
tt). In a
conversion the two units of a stage fire at most that stage's line delay apart, so the
late P edge was a feature of the old deck rather than of the converter.

The path63 bench on its two tracks
----------------------------------

The path63 row reads only D − P through the seven stages, so its bench holds the two tracks
of a full-scale conversion and nothing else. In ``benches/path63.sp`` each stage has its A
and B waits, its steer, its line and its two output units, chained as in the converter: D
of each stage drives the next stage's A wait and P its B wait, and stage0's D and P each
drive a wait. The reference and bias are the real ones with the 20 fF wire estimate on VBN.
START and STOP reach the sign stage's waits through 500 Ω with 100 ps edges, at the times
of the analog-top deck (START at 8 ns, STOP 16 ns later).

The MUTEXes are left out. With START that far ahead every MUTEX grants A, and in the
analog-top deck each grant reached its steer 307 ps before the A edge did. Each steer is
therefore held on the A grant from the start by four inverters from the rails, sized as the
MUTEX's gate drivers (GA and GBB high, GAB and GB low), and the record's grant fields read
each steer's GA at the end. The MUTEX's loads stay: an inverter of its input size on each
wait's tap and its reset inverter on RST. Without those reset inverters RST fell about 5 ps
sooner, every unit ran about 0.09 % slower and the path read 5.2 ps longer at trtol 1. The
receivers stay in front of the sign stage. Their nominal delays cancel in D − P (163.63
against 163.65 ps at trtol 1), but their mismatch moves START against STOP by σ = 5.85 ps
(a scratch deck of the two receivers, 30 samples at tt), and the figure has always held that.
With the fingered cells the deck without receivers held 2 440 kit MOSFETs against 2 686 in
the analog-top deck.

Both decks were run at tt without mismatch, through a scratch configuration whose row has no
samples, with ``/usr/bin/time -v`` around ``signoff sim``, the unit, wait, MUTEX and steer
extracted and the reference, bias and receivers from the schematic, on the 8-core machine
with other runs beside them. CPU is user and system time, and memory the largest resident
set.

.. list-table::
   :header-rows: 1

   * - deck
     - D − P at trtol 7 (ps)
     - D − P at trtol 1 (ps)
     - CPU at trtol 7 (s)
     - peak memory (GB)
   * - analog top
     - 6 229.59
     - 6 182.03
     - 114
     - 2.17
   * - two tracks
     - 6 229.16
     - 6 183.77
     - 95
     - 1.99

The two decks agree to 0.4 ps at trtol 7 and 1.7 ps at trtol 1. The numerical error is
larger than that: trtol 7 reads 45 to 48 ps longer than trtol 1 in either deck, and at
trtol 1 the D path alone read 1.8 ps longer than at trtol 0.3 (the second of the attempts
above). In the analog-top deck at trtol 1 START's receiver took 163.63 ps and STOP's
163.65 ps, so they cancel to 0.02 ps. Taking the MUTEX input loads off the taps moves the
path by 0.2 ps.

On the deck without receivers and with the fingered cells, ``signoff sim
signoff/tdc.toml path63 --corner tt -j 3`` read σ/mean 0.00221 over 30 samples (σ = 13.8 ps
on 6 228 ps), 70 to 110 CPU-seconds a run. The receivers' 5.85 ps added in quadrature give
0.00240, so that deck was not taken. With the receivers and the one-finger cells the deck
holds 1 537 kit MOSFETs, and the same call (``-j 4``, on main after the one-finger cells
were merged) read σ/mean 0.00237 (σ = 14.8 ps), 68 CPU-seconds a run on average and at most
1.26 GB, against 0.00284 in the CI run of 7d84ea3 and the row's 0.003968. The change from
0.00284 lies within the sampling error of two independent sets of 30 samples (about 13 %
each, 19 % for their difference), since the mismatch draw follows the deck and the unit's
starving device is now one 6 µm finger in place of six 1 µm ones.

Fewer instances: one-finger cells and benches on what they read
---------------------------------------------------------------

ngspice's memory and CPU follow the number of kit MOSFET instances, about 1 MB each, and
the sign-off's runs simulated the whole analog top even where a row reads only lines or
stages. This fourth attempt cut the instances in two ways:

- Every device of the unit, wait, MUTEX and steer is drawn as one finger, so the extracted
  unit holds 10 MOSFETs in place of 19, the wait 24 in place of 42, and ``tdc_stage8`` 236
  in place of 398 ("Drawn core").
- Each bench simulates what its rows read: lsb the six lines ("The lsb bench on its
  lines"), path63 the receivers and the two tracks ("The path63 bench on its two tracks"),
  and the model two decks, the lines of the D track on the real reference and bias and the
  seven stage fronts with one unit in place of each line ("Numpy model", section "Block
  runs"). convert, agree and supply keep the whole converter with its logic.

Before: every bench as on commit 2636ece (fingered cells). The MOSFETs are those of one
run's flattened deck (``scripts/run_cost.py count``), the CPU and peak resident memory of
one tt run under ``/usr/bin/time -v`` on the 8-core machine with other runs beside it, and
the CPU in all that of the CI run of 7d84ea3, read with ``ps`` (same cells and benches).

.. list-table::
   :header-rows: 1

   * - bench
     - MOSFETs a run
     - runs in a sign-off
     - CPU of one tt run (min)
     - CPU in all (min)
     - peak memory (GB)
   * - lsb
     - 2 686
     - 3
     - 6.5
     - 21
     - 2.17
   * - path63
     - 2 686
     - 30
     - 1.6
     - 53
     - 2.17
   * - model
     - 2 687
     - 9, and 9 for the line16 fault
     - 7.3
     - 139
     - 2.18
   * - agree
     - 3 500
     - 3
     - 22.3
     - 77
     - 2.67
   * - convert
     - 3 500
     - 3
     - 21.9
     - 75
     - 2.66
   * - supply
     - 3 500
     - 1
     - 15.3
     - 17
     - 2.66
   * - settle
     - 1 587
     - 3, and 3 for the start-up fault
     - 2.4
     - 19
     - 1.28
   * - offset
     - 361 (front deck)
     - 15 calls
     - 0.8 for two samples
     - 10
     - 0.31

After: the same benches on the one-finger cells, each run alone at tt under ``/usr/bin/time
-v`` on the 8-core machine with three to seven other runs (the model's figure is one sample,
a lines and a fronts run; agree and convert also at ss_cold):

.. list-table::
   :header-rows: 1

   * - bench
     - MOSFETs a run
     - CPU of one tt run (min)
     - peak memory (GB)
   * - lsb
     - 1 061
     - 1.8 to 2.5
     - 0.88
   * - path63
     - 1 537
     - 1.1
     - 1.26
   * - model
     - 1 350 (lines), 1 135 (fronts)
     - 2.5
     - 1.11
   * - agree
     - 2 519
     - 18.4 (ss_cold 21.3)
     - 1.91
   * - convert
     - 2 519
     - 17.3 (ss_cold 15.6)
     - 1.88
   * - supply
     - 2 519
     - 9.2
     - 1.88
   * - settle
     - 894
     - 1.0
     - 0.74
   * - offset
     - 307 (front deck)
     - 0.8 for two samples
     - not read

supply's figure also holds its shorter deck, which averages four fine and two coarse frames
after the first in place of five and three, the same to 0.5 µA at tt (368.92 and 258.69 µA
against 368.88 and 258.21 µA on the fingered cells).

The two-core run
----------------

``.ci/run`` on a clean clone of commit a8fecd2, with an empty HOME and pinned to two cores
(``taskset -c 0,1 bash .ci/run``, so that nproc reads 2), on 2026-12-24: it took 134
minutes from its start to its end, apt and pip included, against the 105 of the budget and
CI's 120. ``signoff/core.toml`` ended in SIGNOFF PASS and ``signoff/tdc.toml`` in SIGNOFF
OPEN: 17 of 20 rows met, the three that failed (lsb_coarse_typ, lsb_coarse_corners at
ff_hot and function_corners at ff_hot) on the pending list, and all three planted faults
caught in 1 552 s (the line16 unit at a DNL of 1.76 to 3.35 LSB, the inverted XOR term with
8 030 failed checks, the dropped start-up kick with no settling figure at two corners).
Every row that was met in the run of 7d84ea3 was met again; the README's results give each
figure before and after.

The run ended with status 1 all the same. The run-cost watcher had stopped at the start of
the tests, on an ngspice process that was exiting: its status had lost every memory line
while its state still read R, and the watcher took that for a garbled record. So the run
printed no table of its runs and no CPU total. The watcher now skips such a process
(commit e0f3197), and ``.ci/run`` says when the watcher stopped early.

The time of each bench in that run, from each run folder's files (the deck written at the
start to the last file written), with one run a core, so that it is close to the run's CPU:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes in all
   * - agree
     - 3
     - 60.4 (20.1 a run)
   * - convert
     - 3
     - 51.2
   * - path63
     - 30
     - 41.1
   * - model
     - 9, and 9 for the line16 fault
     - 26.3, and 25.8
   * - supply
     - 1
     - 7.8
   * - offset
     - 15 calls
     - 7.0
   * - lsb
     - 3
     - 5.6
   * - settle
     - 3, and 3 for the start-up fault
     - 2.9, and 4.1
   * - stage8 (core)
     - 1
     - 0.1

The runs come to about 232 minutes. Two cores would need 116 minutes for them if both were
busy throughout, but at each of four looks with ``ps`` between 02:52 and the end (about 37
minutes), only one ngspice run was alive: convert at ff_hot, the last run of the spec
check, and then runs of the line16 fault's model reruns.

The same work on all 8 cores: ``.ci/run`` on a clean clone of commit e0f3197 (the watcher
mended, nothing else changed that a bench reads), with an empty HOME, passed in 3 751 s
(62.5 minutes) on 2026-12-24. Both configurations read every figure as the two-core run
did, and caught the same faults. Its table of runs, read from ``/proc`` every 2 s by
``scripts/run_cost.py``, with up to eight ngspice runs at once, each of which then takes
more CPU than with fewer beside it (agree took 18.4 CPU-minutes at tt under ``/usr/bin/time``
with four other runs beside it, and 24.5 to 29.3 here):

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - MOSFETs a run
     - CPU-minutes a run
     - CPU-minutes in all
     - peak memory (MB)
   * - stage8 (core)
     - 1
     - 411
     - 0.1
     - 0.1
     - 362
   * - agree
     - 3
     - 2 519
     - 24.5 to 29.3
     - 80.3
     - 1 858
   * - convert
     - 3
     - 2 519
     - 21.9 to 23.8
     - 68.1
     - 1 836
   * - lsb
     - 3
     - 1 061
     - 1.9 to 2.3
     - 6.1
     - 857
   * - model
     - 18, a lines and a fronts run for each of 9 samples
     - 1 350, 1 135
     - 1.2 to 3.1
     - 38.3
     - 1 085
   * - model, line16 fault
     - 18
     - not counted: the decks include the fault's copy of the project, which was gone
     - 1.2 to 3.0
     - 35.6
     - 1 087
   * - offset
     - 173
     - 307, 223
     - under 0.1
     - 3.9
     - 262
   * - path63
     - 30
     - 1 537
     - 1.3 to 1.9
     - 49.9
     - 1 231
   * - settle
     - 3
     - 894
     - 1.2 to 1.4
     - 4.1
     - 720
   * - settle, start-up fault
     - 3
     - 893
     - 1.2 to 1.7
     - 4.1
     - 719
   * - supply
     - 1
     - 2 519
     - 10.3
     - 10.3
     - 1 836

The ngspice runs took 300.8 CPU-minutes in all. The line that ``.ci/run`` prints for the
CPU of all its children read 0.0 minutes, because ``times`` ran in a pipeline's subshell,
which has waited for no process; it now writes to a file in the script's own shell, and
those lines alone read a child's 3 s of CPU as 0.1 minutes, but no whole CI run has printed
the mended line yet.

Against the budget: every ngspice run is under 2 GB (largest 1.86 GB, agree), against 2.67
GB before. The whole run is not within 160 CPU-minutes: about 232 minutes of runs on two
cores, and agree's runs take about 20 CPU-minutes alone and 24 to 29 on a busy machine,
against 20. The two-core run took 134 minutes against 105. The three whole-converter
benches (convert, agree, supply) now take 159 of the 301 CPU-minutes on the busy machine
and about 120 of the 232 on two cores; the one-finger cells cut each of their runs by about
a fifth (convert at tt 1 316 to 1 039 CPU-seconds alone), and no split can shorten them,
since their rows read the whole converter with its logic (2 519 MOSFETs, against 1 706 in
the analog top of the model's old deck, so the logic and its pins hold about 810). What is left untried: moving each unit's reset
inverter to the line (154 MOSFETs), a shorter wait, and a looser time step in the
whole-converter decks, each against its numerical error. ``ci-time`` stays on the pending
list with this figure.

