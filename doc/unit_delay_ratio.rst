Delay unit: the coarse range is not four fine units
===================================================

The coarse range is made by cutting the reference's output mirror by exactly four, so
the coarse LSB is four fine LSBs only if the unit's rising delay goes as 1/I. It does
not. The ten-unit chain runs of ``sizing/unit_ratio.py`` (schematic, tt, results in
``sizing/unit_ratio.txt``) fit T_u ≈ 69 ps + 0.8 ps·µA / I for the chosen sizes. The
fixed part is the two inverters' own delay and the charge that node S1 (and S2) shares
with the output node when the switch turns on, and it does not scale with current.

Three ways were tried, each on the same chain.

1. Walking the current with the plain sizes. At 20 µA the unit is 109 ps and the
   quarter current gives 292 ps (ratio 2.67). A ratio of 3.66 needs 14 µA, where the fine
   unit is 129 ps.
2. Wider switches (XN1 0.84 µm, XP2 1.68 µm) and a stronger XN2, whose contention with
   the starving PMOS steepens T_u against current. The ratio rises to 3.4 to 4.4, but
   only where the fine unit is 130 to 175 ps. At 104 ps the ratio is back at 2.75.
3. Starving devices of other area at the same W/L. Smaller ones (1/0.5 and 2/0.5) make
   the unit current-controlled (ratio 3.7) but slow it to 236 ps. Larger ones (4/2 and
   8/2) let the charge sharing take the whole edge, and the delay no longer depends on
   current (ratio 1.07).

Along every family the best pair lies on one curve, about ratio 2.9 at 110 ps, while
the two typical LSB rows together need at least 3.27 (110 ps and 360 ps). The design
keeps the fine row, which the offset and matching rows are judged in, and sets
I_fine = 24 µA. The coarse LSB then misses its typical row and stays in the pending
list with its measured figure. A unit whose starved slewing dominates (a larger starved
node, driven by a proportionally larger current from a scaled diode) is the next thing
to try.
