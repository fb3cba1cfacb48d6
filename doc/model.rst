Numpy model
===========

``model/tdc.py`` converts as the converter does. Each stage k compares the arrival times of
its two inputs, t_A and t_B, in its MUTEX. If t_B − t_A is above the MUTEX's offset, A is
granted and goes on to track D, otherwise B does. Track D then runs through the stage's
line, so the next stage sees

* t_B − t_A − L_k − s_A,k when A led, and
* t_A − t_B − L_k − s_B,k when B led,

where L_k is the sum of the delays of the line's own units and s_A,k, s_B,k are the rest of
the D − P delay difference of that stage (its waits, steer, the extra unit on D and the
single unit on P). The sign stage's inputs are the pins, so its first difference is T_in.
The A grants of the seven stages are decoded with the XOR chain of the logic, and a code
reads as m or −m − 1, as the benches read it. A missing STOP is T_in = +∞, a missing START
−∞, and no edge at all leaves every grant low.

Linearity comes from a sweep of T_in in steps of 0.001 LSB over ±70 LSB. The LSB is the
end-point one, the distance between the first inputs of codes −63 and +63 over 126. DNL is
each code's width over that LSB, minus one, for codes −63 to +62, so the two codes around
zero (−1 and +0) count like any other. A code of zero width is missing. INL is each
threshold's distance from the end-point line.

Block runs
----------

Every parameter comes from a run of the transistor circuit at the same corner and, for the
mismatch rows, in the same sample. No run holds the whole analog top. ``benches/blocks.py``
writes two decks and runs them one after the other, each in one ngspice session that keeps
one draw of the mismatch.

The lines deck holds everything that the D track of a START-first conversion passes, on the
real reference and bias: for each of stages 6 to 1 the A wait, the MUTEX, the steer, the
line from ``cells/tdc_line.sp`` and the D unit, with stage0's A wait as the last load. B's
wait is left out, so each MUTEX grants A as the edge comes and the steer turns on as in a
conversion. The P units and stage0's units sit idle on VBN, so VBN carries all 77 units, the
bias and the wire estimate as in the analog top. The session runs

#. an operating point and two noise analyses (VBN, and a copy of a unit's starving device
   at VBN's level), and
#. one transient with START 16 ns after RST falls, as in a conversion, which gives every
   unit's delay from the crossings of the unit outputs.

Every unit that the model adds up comes from this one run, on one draw of the reference and
bias. In a mismatch sample all units of the converter copy one current, and the reference
and bias spread that current by about 0.3 % from sample to sample, so lines taken from runs
with draws of their own would part by about 0.3 % of a line (0.1 LSB on line32) and move the
DNL.

The fronts deck holds the receivers and all seven stages with one unit in place of each line
(``tdc_stage1`` for stages 6 to 1, ``tdc_stage0``), stage0's loads, the logic's input
inverters on QA and QB, and a reference and bias of its own. The single unit presents the
line's load to the steer and drives the D unit as the line's last unit does. Each inner
stage has a pair of resistors in front of it: in chain mode it sees its upper neighbour's D
and P, and in test mode two sources of its own. The session runs

#. a transient with START first by 13 ns, in which every stage grants A and the stage inputs
   and outputs give s_A (the D − P delay beyond the single unit);
#. a transient with STOP first, every stage on B, which gives s_B. Its input is set in the
   session from the first run's single units so that every stage sees about half a unit
   (49 ps at tt);
#. seven short transients in test mode that bisect all seven MUTEX offsets at once, within
   ±40 ps to 0.6 ps, each ending 9 ns after the edges. VBN is grounded through its resistor
   in these runs, so no unit runs while the MUTEXes decide, and the sign stage is driven
   through its receivers from the pins.

Skews are differences of two tracks within a stage and offsets involve no current, so they
may come from another draw than the units. Both delay transients end 23 ns after their
earlier edge, which lets the later edge cross its seven P tracks at ss_cold. The bench fails
if a run grants the wrong track, if a MUTEX stays undecided or its offset lies outside the
bisection's range, if a saved net never rises, or if a unit rises before the one that drives
it.

.. list-table:: Runs of the model bench (extracted leaf cells)
   :header-rows: 1

   * - run
     - kit MOSFETs
     - peak memory
     - CPU at tt
   * - whole analog top (before the split)
     - 2 687
     - 2.18 GB
     - 435 s
   * - lines deck
     - 2 169
     - 1.76 GB
     - 95 s
   * - fronts deck
     - 1 603
     - 1.31 GB
     - 147 s

The whole-top figures are from ``signoff sim signoff/tdc.toml model --corner tt --samples 0``
on commit 2636ece, and the split's from the same call on the worktree that carries it, both
on a machine with five to seven ngspice runs at once; the lines and fronts CPU are the wall
times of their runs.

The split moves the model's figures by less than the bench's numerical error. Without
mismatch at tt:

.. list-table:: Model at tt without mismatch
   :header-rows: 1

   * - bench
     - dnl_lsb
     - inl_lsb
     - jitter_lsb
     - lsb_ps
   * - whole analog top
     - 0.0214
     - 0.0294
     - 0.01688
     - 97.701
   * - lines and fronts
     - 0.0234
     - 0.0337
     - 0.01688
     - 97.738

Every line sum agrees within 1.0 ps and every skew within 0.8 ps. The INL moves because s_B
is taken at about half a unit at every stage, where the whole-top run took the stages at
their residuals at the centre of code −22 (21.5 LSB at stage 6 down to 0.5 LSB at stage 0).
With the old units and the new s_B the INL reads 0.0332 LSB, and with the new units and the
old skews 0.0284 LSB. A first lines deck held the steer's gates on the rails in place of the
MUTEX; there the first unit of every line ran 0.37 ps faster, the later units of line32 about
0.1 ps slower, and the DNL read 0.054 LSB, so the MUTEX stays in.

With mismatch each deck draws its own sample, so a sample of the split is not the same
circuit as that sample of the whole top, except for the front devices that come first in
both decks (stage 6's MUTEX offset reads the same). The figures agree over samples 1 and 2
of ``signoff sim signoff/tdc.toml model --corner C --samples 2``, whole top on commit 2636ece
and split on its worktree; the CPU is that of each deck's ngspice run.

.. list-table:: Model with mismatch, whole top against split
   :header-rows: 1

   * - corner, sample
     - dnl_lsb
     - inl_lsb
     - jitter_lsb
     - lsb_ps
     - CPU (s)
   * - tt, 1
     - 0.161, 0.183
     - 0.241, 0.330
     - 0.0169, 0.0168
     - 97.79, 97.81
     - 461, 87 + 140
   * - tt, 2
     - 0.221, 0.230
     - 0.437, 0.278
     - 0.0169, 0.0171
     - 97.50, 97.54
     - 
   * - ss_cold, 1
     - 0.196, 0.173
     - 0.267, 0.225
     - 0.0197, 0.0196
     - 174.62, 174.16
     - 462, 97 + 165
   * - ss_cold, 2
     - 0.245, 0.293
     - 0.410, 0.332
     - 0.0198, 0.0201
     - 173.47, 173.50
     - 
   * - ff_hot, 1
     - 0.169, 0.200
     - 0.246, 0.373
     - 0.0138, 0.0137
     - 64.65, 64.71
     - 389, 100 + 178
   * - ff_hot, 2
     - 0.288, 0.216
     - 0.477, 0.288
     - 0.0138, 0.0139
     - 64.55, 64.54
     - 

The units' spread (σ/mean of every unit but the first of each line) reads 0.97 to 1.44 %
over the six whole-top runs and 1.01 to 1.60 % over the six split runs. The whole-top runs
held 2.18 GB and the split's lines deck 1.76 GB. Each sample costs about 270 s of CPU
against 410 to 460 s before, and the line16 fault's nine reruns save as much again.

With the one-finger extracted cells the split holds 1 350 kit MOSFETs in the lines deck and
1 135 in the fronts deck, and the whole analog top 1 706. ``signoff sim signoff/tdc.toml
model --corner C -j 1`` (three samples, on the 8-core machine with four to seven other runs;
CPU of all three samples, memory the largest run):

.. list-table:: Model with mismatch on the one-finger cells, whole top against split
   :header-rows: 1

   * - corner
     - dnl_lsb
     - inl_lsb
     - lsb_ps
     - CPU of three samples (s)
     - peak memory (GB)
   * - tt, whole top
     - 0.221 to 0.386
     - 0.350 to 0.368
     - 98.30 to 98.63
     - 963
     - 1.40
   * - tt, split
     - 0.265 to 0.371
     - 0.224 to 0.293
     - 98.18 to 98.44
     - 457
     - 1.11
   * - ss_cold, whole top
     - 0.344 to 0.477
     - 0.498 to 0.524
     - 162.26 to 163.46
     - 1 010
     - 1.40
   * - ss_cold, split
     - 0.275 to 0.484
     - 0.192 to 0.392
     - 162.33 to 162.90
     - 655
     - 1.11
   * - ff_hot, split
     - 0.200 to 0.292
     - 0.244 to 0.264
     - 67.29 to 67.46
     - 523
     - 1.11

The line16 fault (its patch applied to a copy) read dnl_lsb 2.32 to 2.55 at tt with the
split, against 0.5, in 453 CPU-seconds for its three samples.

The largest DNL is 0.484 LSB (ss_cold, sample 3), against 0.293 LSB over the nine samples of
the CI run of 7d84ea3 on the fingered cells. The whole-top deck on the one-finger cells
reads 0.477 LSB at ss_cold, so the rise comes with the cells, not with the split; each deck
draws its own samples, so the two agree only as spreads. The units' spread did not rise
(0.73 to 1.21 % over the nine split samples, 0.83 to 1.30 % over the six whole-top ones,
against 0.97 to 1.60 % before). In these samples the units alone (skews and offsets set to
zero in the model) give a DNL of 0.42 to 0.58 LSB, and the common part of the stage skews
brings it down; where the rest of the rise comes from was not traced. The whole-top deck's
INL of 0.524 LSB at ss_cold would miss the INL row (0.5); the split reads 0.392 there.
Without mismatch (``--samples 0``, whole top on commit 54ff1f4 and split on a8fecd2, both
with the one-finger cells) the two decks read the same to within their numerical error:
DNL 0.0252 and 0.0210 LSB, INL 0.0249 and 0.0283 LSB, LSB 98.129 and 98.175 ps at tt;
DNL 0.0160 and 0.0191 LSB, INL 0.0192 and 0.0210 LSB, LSB 162.24 and 162.29 ps at ss_cold.
So neither deck carries a systematic INL, and the two INL figures with mismatch differ by
their draws.

Jitter
------

The jitter figure is an estimate. A unit's delay integrates its starving current over
T_u, so the current noise of one device (S_I, from ``.noise`` of the copy) gives
σ²(T_u) = ∫ S_I(f) T_u² sinc²(f T_u) df / I². The bias line's noise moves every unit's
current at once, so it is integrated over the whole path, T_path = 63 T_u, through the
device's gm. Unit noise adds as the square root of the unit count (77 units over D and P)
and bias noise with the count itself, and both are integrated from 10 kHz. The sense
inverters, waits and MUTEXes are left out.

Agreement with the transistors
------------------------------

``benches/agree.py`` runs the whole converter with its logic in one ngspice session. One
transient holds three conversions (inputs of −2.35, +1.15 and −0.45 ns) and then two block
frames that give the model its units and skews from the same probes as the block runs: in
frame 3 START comes in its slot and STOP 13 ns later, and in frame 4 STOP comes 12 ns after
ARM with START where every stage grants B, set in the session from frame 3's line sums. The
MUTEX offsets are taken as zero, since a corner without mismatch has only the layout's own.
The session then calls the script, which builds the model, picks the centres of sixteen
codes from −60 to +59 and writes them as a rawfile. ngspice loads it, sets the STOP edges,
and runs sixteen frames, 0.8 µs in all, the smallest codes first. The block frames run at
the converter deck's own tolerances and bypass, so the model and the codes it is compared
with come from the same numerics.

The three conversions in front of the block frames are there because RST's edges step VBN
in every frame: just after the operating point VBN sits below its running level (4 mV low
in frame 0 at ss_cold) and comes within 0.3 mV of it by the fourth frame. When the block
frames were the first frames of the run, as in the landed bench, at ss_cold the codes +35,
+43, +51 and +59 read one code further out (model_agreement 1 LSB, its limit, in the CI run
of 7d84ea3), which a gain difference of about 1 % between block frames and conversions
explains; the old bench did not print the residuals that would show it directly.

The sixteen conversions run in a transient of their own, which starts again from an
operating point, so their first frames again see VBN below its running level: at ss_cold
VBN read 966.84 mV as START rose in frame 0 and 968.0 to 968.4 mV from the fourth frame on.
The smallest codes run first so that this costs least (about 0.3 % of a code of ±3 in frame
0); conversions that resume the block frames' transient would remove it, and are not built.

For every input the bench writes ``residuals.csv`` and prints the same table: the
transistor minus model t_B − t_A at the inputs of stages 6 to 0, the transistor minus model
delay of lines 32 to 1, and VBN as START rises. With the one-finger extracted cells
(``signoff sim signoff/tdc.toml agree --corner C -j 1``, on the 8-core machine with four
other runs):

.. list-table:: agree with the block frames after three conversions
   :header-rows: 1

   * - corner
     - max_diff_lsb
     - VBN, block frames / conversions (mV)
     - line32, transistor minus model (ps)
     - CPU (s)
     - peak memory (GB)
   * - tt
     - 0
     - 1 063.36 / 1 061.97 to 1 063.95
     - −15.3 to +2.1 (on 3.1 ns)
     - 1 107
     - 1.90
   * - ss_cold
     - 0
     - 968.14 / 966.84 to 968.42
     - −24.0 to +2.0 (on 5.6 ns)
     - 1 276
     - 1.91

The largest stage residual is 23.3 ps at tt (stage 5, input −1 126 ps), 0.24 LSB of that
corner's 98 ps, and 24.4 ps at ss_cold (stage 1, input +8 314 ps), 0.15 LSB of its 160 ps (convert's fitted fine LSB at ss_cold). The lines of the conversions still run up to 0.4 % faster than those
of the block frames; that part is not traced. The first agree deck of this layout saved
every node after its ``resume`` and held 3.8 GB; it now deletes the stop with ``delete
all`` and saves its nets again before resuming.

Simulator traps
---------------

These cost a run each while the benches were written.

* In ngspice's control language ``>`` redirects output, so ``let x = a > b`` compares
  nothing and leaves ``x`` unset. Comparisons use ``gt`` and ``lt``.
* KLU has no noise analysis (``doAnalyses: operation not supported``), so the lines deck
  switches to ``option sparse`` for its noise runs and back to ``option klu`` after them.
* A ``.save`` line in the netlist leaves a noise analysis with nothing to store (``no data
  saved for Noise analysis``). The lines deck saves its nets with a ``save`` command after
  the noise runs instead.
* ``destroy all`` also removes vectors made with ``let`` after an analysis, so a value that
  must outlive its plot (the B run's input, the loaded code-centre inputs) is kept in a
  variable with ``set``. Vectors made before the first analysis live in the constant plot
  and survive.
* The default ``reltol`` of 1e-3 moved the mean unit delay of the block runs by 1.6 % at tt
  against 1e-4, and added 0.45 ps rms to single units, so the block runs keep the 1e-4 of
  the ``lsb`` bench, and their trtol of 1; only the MUTEX bisection runs at trtol 7, which
  moved 5 of 63 offsets, all at ss_cold, by one 0.62 ps step (doc/ci_cost.rst).
  ``agree`` runs its block frames inside the converter deck, at that deck's tolerances and
  bypass, so that the model and the codes it is held to share their numerics.

Failures met
------------

* The first CI run of the model bench failed all three samples at ss_cold with "stage 0 has
  no delays": the later edge had reached stage 1 but not stage 0 when the run ended 7 ns
  after it. At ss_cold each stage's P track with its wait and steer takes about 1.3 ns, so
  seven of them need 9 ns. The first transient now ends 10 ns after the later edge; the
  ``agree`` bench's block frames already ended there, and now take that end from the block
  runs' own constants.
* The second CI run failed all three samples at ss_cold with a MUTEX that "granted neither"
  at one bisection step: at ss_cold a MUTEX within 0.6 ps of its offset granted 2.7 ns after
  its edges (a rerun of that step to 20 ns), one about 2 ps off in 1.1 ns, and the run
  ended 2.5 ns after the edges. The bisection's runs now end 9 ns after the edges.
