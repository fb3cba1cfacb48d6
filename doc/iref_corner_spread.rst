Reference: a larger I·R widens the current over the corners
===========================================================

With the pair in strong inversion the reference gives I = 2(1 − 1/√K)²/(µC'(W/L)R²),
so the current falls with the mobility at −40 °C as well as with the resistor's high
corner. The landed core, with I·R near 80 mV, ran close to weak inversion, where the
current goes as U_T/R instead, and the budget's corner ratios came from it.

``sizing/iref_corners.txt`` (schematic, ``signoff sim sizing/iref.toml iref_corners``)
shows the committed cell at 0.571 × tt at ss_cold and 1.701 × tt at ff_hot, against the
budget's 0.62 to 0.66 and 1.46 to 1.56. A sweep of the pair's overdrive in single-device
scratch cores (schematic, the same corner headers, fine range) shows the trade:

.. list-table::
   :header-rows: 1

   * - I·R at tt
     - ss_cold / tt
     - ff_hot / tt
     - estimated output spread
   * - 0.27 V
     - 0.57
     - 1.70
     - 0.27 %
   * - 0.14 V
     - 0.63
     - 1.59
     - 0.32 %
   * - 0.07 V
     - 0.67
     - 1.47
     - 0.40 %

The spread column is a sensitivity estimate (1 mV gate offsets times each device's
threshold sigma), for a smaller scratch core than the committed cell, and only
compares the rows. No I·R gives both the spread and the corner ratios in this
architecture. We kept I·R at 0.26 V for the spread. At equal current the unit must
then hold ss_cold to at most 1.14 × tt, or the typical fine LSB must sit near 95 ps, to
keep the ss_cold fine LSB under 200 ps. The ff_hot LSB is then 100 × 0.9 / 1.70 = 53 ps
against its 50 ps limit. Both are listed as budget misses until the unit's corner runs
are in.
