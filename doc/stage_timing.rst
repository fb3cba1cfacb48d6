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

With the four leaf cells simulated from their extracted layouts (the MUTEX's latch nodes
carry 4.7 fF of wiring against the 0.5 fF estimate), the grant path at ss_cold grows to
486 ps (A first) and 463 ps (B first), the margin falls to 1.75 and 1.84, and the skew is
0.88 and 0.54 ps. At tt the margin is 1.86 and 1.96 and the skew 0.25 and −0.03 ps. Both
stay inside their budgets (``signoff sim signoff/tdc.toml stage_timing``, extracted cells).
