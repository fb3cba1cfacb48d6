Stage timing
============

``make timing`` runs ``benches/stage_timing.sp`` at tt and ss_cold. The bench drives
one stage (``tdc_stage0``, which has the waits, MUTEX, steer and output units of every
other stage, with the real reference and bias) from two edges 300 ps apart, in both
arrival orders. QA and QB carry a flop-sized inverter and 5 fF of wire, as the logic
presents them. The lines of the longer stages hang after the steer's output unit, so
they do not enter the grant path, and the figures below hold for every stage.

The margin is (Tm − t(MT)) over the grant path, from MT to a fully-on gate (90 % of
the grant, 10 % of its complement), which must be at least 1.3 at ss_cold. The skew is
(t_D − t_early) − (t_P − t_late), which must stay within 2 ps.

.. list-table::
   :header-rows: 1

   * - corner
     - order
     - margin
     - D − P skew (ps)
   * - tt
     - A first
     - 2.76
     - −0.38
   * - tt
     - B first
     - 2.76
     - −0.29
   * - ss_cold
     - A first
     - 2.78
     - −0.43
   * - ss_cold
     - B first
     - 2.78
     - −0.43

These come from the schematic, in runs of ``signoff sim signoff/tdc.toml stage_timing``
with the precharged unit and the fine range (I_fine = 30 µA at tt). The ff_hot corner and
the coarse range were not run.
