Bias kick
=========

Every unit that fires moves its starving device's drain from 0 V to the timed swing and
back, and the drain's overlap and channel charge couple into VBN. ``make kick`` runs
``benches/kick.sp`` on the lines that the lsb bench uses (``benches/lines_top.inc``): the
D track of the longest conversion, in which each stage's A wait drives its line and each
line drives its output unit, so 69 units fire (line32 down to line1 and six output units).
The converter's other eight units sit idle on the same line, and the reference, bias and
wire estimate of VBN are the real ones. The MUTEXes, steers and receivers are left out.
The bench prints the largest step of VBN from its level before the edge, over the whole
run, and the delays of the first and last units of line32.

.. list-table::
   :header-rows: 1

   * - corner
     - range
     - VBN step (mV), fingered / one-finger cells
     - first unit (ps), fingered / one-finger
     - last unit of line32 (ps), fingered / one-finger
   * - tt
     - fine
     - 2.15 / 0.92
     - 97.4 / 97.69
     - 97.8 / 98.28
   * - tt
     - coarse
     - 3.67 / 1.47
     - 199.0 / 194.48
     - 198.9 / 194.20
   * - ss_cold
     - fine
     - 1.53 / 0.69
     - 172.6 / 161.21
     - 174.5 / 162.52
   * - ss_cold
     - coarse
     - 2.53 / 1.05
     - 463.8 / 390.06
     - 469.0 / 394.53

With every device of the unit, wait, MUTEX and steer drawn as one finger ("Drawn core"), the
fine step lies within the 1 mV budget at both corners and the coarse step misses it by 47 %
at tt and 5 % at ss_cold. The step fell to 40 to 43 % of the fingered cells' in every case.
Why it fell that much is not traced. The starving device, whose gate is VBN, was six
extracted fingers in the fingered unit and is one now; its gate-to-drain overlap is the
first candidate, but neither extraction was read for it.

The step missed the 1 mV budget at both corners with the fingered cells. It was 0.44 mV at
tt on schematic units, before node M of the unit was precharged with X, before the
reference grew to twenty legs and before the leaf cells were extracted. Which of these
changes raised it is not yet traced. The model bench takes every unit's delay from a run
of the lines on the real reference and bias, so the kick's share of the DNL is inside that
bench's figure.

The earlier deck of this bench fired a 64-unit path (line32 to line2 and two units) with
line32 driven straight from the bench's 500 Ω source and 13 units idle. At tt it read a
step of 2.28 mV fine and 3.77 mV coarse, and a first unit of 102.0 ps against 97.9 ps for
the last. With line32 now driven by a wait, close to the wait and steer that drive it in
the converter, the first unit of line32 lies within 0.4 ps of the last at tt and within
1.1 % at ss_cold. The step is 3 to 6 % smaller than that deck's at tt and than the figures
recorded for it at ss_cold (1.63 and 2.60 mV), which was not traced.

The figures come from runs of ``make kick`` (``signoff sim signoff/tdc.toml kick --corner
C``), with the core's leaf cells extracted and the reference and bias from the schematic;
the one-finger figures are from commit 54ff1f4 (one-finger cells; the kick bench is the
same on later commits). ff_hot was not run. The four 30 × 30 µm MIM capacitors and the units' own gates hold VBN.
