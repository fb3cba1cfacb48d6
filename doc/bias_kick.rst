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
     - 0.44
     - 104.3
     - 101.5
   * - tt
     - coarse
     - 0.59
     - 203.8
     - 202.8
   * - ss_cold
     - fine
     - 0.26
     - 173.8
     - 173.5
   * - ss_cold
     - coarse
     - 0.32
     - 428.3
     - 435.1

The step stays under the 1 mV budget at both corners, and the first and last units of
line32 agree within 3 % (the first unit's input is the bench's 500 Ω source, not a unit).
The figures come from the schematic, in runs of ``signoff sim signoff/tdc.toml kick``.
ff_hot was not run. The four 30 × 30 µm MIM capacitors and the units' own gates hold VBN.
