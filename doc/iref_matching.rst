Reference: matching the output current
======================================

``tdc_iref`` is a beta multiplier with a resistor in the source of the wide NMOS (K = 16)
and a PMOS mirror whose diode sits on the resistor's branch. Every unit copies the
current that the reference gives, so its spread over mismatch reaches the 63-unit path
one to one. The budget for the reference alone is 0.2 % sigma/mean at tt, with the
mirror and the output legs counted.

Each device group moves the output current by a weight times its threshold error. With
the core in strong inversion the weights are:

.. list-table::
   :header-rows: 1

   * - group
     - weight on the output
   * - NMOS pair (XNA, XNB)
     - 2 / (I·R) on their threshold difference
   * - resistor (XR)
     - 2 on its relative error, because I goes as 1/R²
   * - NB diode bank (XPB)
     - (1 + 1/(1 − 1/√K))·gm/I, about 2.3·gm/I
   * - NA bank (XPA)
     - gm/I/(1 − 1/√K), about 1.3·gm/I
   * - output legs (XO)
     - gm/I

The NB diode carries the largest weight because its threshold error moves both the core
(through XPA) and the legs, in the same direction. Raising I·R shrinks only the first
row, and the PMOS rows are set by the mirror's gm/I, which the headroom at ss_cold holds
up (see below).

Headroom
--------

The long ``pfet_01v8`` needs about 1.2 V of gate drive at ss_cold, so the NB branch
(diode, XNB and the resistor) is the tight one at 1.62 V. The mirror runs at W/L = 0.75
a unit, which leaves NB at 0.26 V and XNB with 89 mV of drain voltage at ss_cold
(``sizing/iref_corners.txt``). XNB runs in weak inversion there, so that is at the edge
of saturation. A lower gm/I in the mirror would push XNB into triode at ss_cold, and the
mirror's gm/I at tt is about 6.

Attempts
--------

Every figure below is from the schematic, ``signoff sim sizing/spread.toml spread
--corner tt`` (30 fixed seeds, sigma/mean of the reference's output into the bias, fine
range), run on each attempt's cell. The shares come from the same 30 seeds with only
one group's mismatch on. We made those runs on scratch copies of the cell in which every
other device had ``mult=1e8``, because in the kit's models ``mult`` only divides the
mismatch term. The copies are not kept. Area is the sum of W·L of the devices and the
resistor bodies, not a drawn layout.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - area (mm²)
     - 30 seeds
     - XPB
     - XPA
     - XO
     - XNA
     - XNB
     - XR
     - shares, root-sum-square
   * - 1
     - every PMOS unit 12/16, XNA 4 × 24/12, XNB 8 × 24/6, XR 6 × 12/38
     - 0.0143
     - 0.150 %
     - 0.129 %
     - 0.084 %
     - 0.060 %
     - 0.055 %
     - 0.048 %
     - 0.083 %
     - 0.199 %
   * - 2
     - XPB units 15/20, the largest share
     - 0.0160
     - 0.139 %
     - 0.102 %
     - 0.083 %
     - 0.060 %
     - 0.054 %
     - 0.047 %
     - 0.082 %
     - 0.178 %
   * - 3
     - as 2, with XPA 13.5/18, XNA 4 × 26/13, XNB 8 × 26/6.5, XR 6 × 14/45
     - 0.0182
     - 0.132 %
     - 0.101 %
     - 0.073 %
     - 0.060 %
     - 0.049 %
     - 0.043 %
     - 0.070 %
     - 0.168 %

Attempt 3 is the committed cell, with XR trimmed to l = 45 for 40.3 µA (0.134 % on
the 30 seeds into the present bias). All three meet 0.2 % on the 30 fixed seeds, which is
what the specification's rows judge. The shares add up per seed to the full run (0.146
against 0.148 % in attempt 1), so the groups act linearly, but in these 30 seeds their
errors happen to cancel in part. The root-sum-square of the shares is the better
estimate of the true spread, and it is 0.17 % for the committed cell, inside the budget
with little margin. The same area spread in the best proportion for these weights
would give about 0.17 % as well, so only more area would help from here.

The kit's own body mismatch for ``res_high_po`` is 2.06 %·µm over √(W·L), in
``models_global.spice``, where the older 3.55 %·µm is kept as a comment. The
simulations use 2.06 %, so the landed 0.69 × 40.75 µm resistor spread by 0.39 %, not
0.67 %.

With the earlier bias (one 2/1 diode) and 64 replicas behind the reference, the mean
starving currents spread by about 1.4 %, almost all from the bias diodes. Behind the
present bias (three strings of fifteen copies of the unit's starving device) the mean of
64 replicas spreads by 0.31 %, replicas' own sigma/8 included, against the global 0.3 %
(``sizing/spread.txt``).
