Bias kick
=========

Every unit that fires moves its starving device's drain from 0 V to the timed swing and
back, and the drain's overlap and channel charge couple into VBN. ``make kick`` runs
``benches/kick.sp``, which fires a 64-unit path (line32, line16, line8, line4, line2 and two
units, the longest D track of a conversion) on the real reference and bias, with the
converter's other 13 units idle on the same line and the wire estimate of VBN. It prints
the largest step of VBN from its level before the edge, over the whole run, and the delays
of the first and last units of line32.

.. list-table::
   :header-rows: 1

   * - corner
     - range
     - VBN step (mV)
     - first unit (ps)
     - last unit of line32 (ps)
   * - tt
     - fine
     - 2.28
     - 102.0
     - 97.9
   * - tt
     - coarse
     - 3.77
     - 199.6
     - 199.3
   * - ss_cold
     - fine
     - 1.63
     - 174.8
     - 174.7
   * - ss_cold
     - coarse
     - 2.60
     - 464.2
     - 469.5

The step misses the 1 mV budget at both corners. It was 0.44 mV at tt on schematic units,
before node M of the unit was precharged with X, before the reference grew to twenty legs
and before the leaf cells were extracted. Which of these changes raised it is not yet
traced. The first and last units of
line32 still agree within 4 % (the first unit's input is the bench's 500 Ω source, not a
unit, which accounts for most of that), and the model bench takes every unit's delay from
a run of the whole path, so the kick's share of the DNL is inside that bench's figure.
The figures come from runs of ``make kick`` (``signoff sim signoff/tdc.toml kick``), with
the core's leaf cells extracted and the reference and bias from the schematic. ff_hot was
not run. The four 30 × 30 µm MIM capacitors and the units' own gates hold VBN.
