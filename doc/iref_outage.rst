Reference: restart after a short supply outage
==============================================

The reference stayed off for 5 to more than 15 µs when its supply came back from a short
outage, although it met the settling rows at every power-up from zero. The settle bench
missed it, because every power-up there starts from the operating point at VDD = 0, where
every node is at zero. The settle bench now also takes the supply from the live point to
0 V for 1 µs and back, with 1 µs and with 10 ns edges, in both ranges, and folds those
runs into ``powerup_pct``.

On the reference of commit 870bab8 those cases read 99.6 to 99.9 % off 5 µs after the
supply was back (settle bench, tt, both ranges and both edges). 10 µs later the runs with
10 ns edges were 2.6 to 3.7 % off and those with 1 µs edges still 99 %.

Cause
-----

Live, NA sits at 0.95 V at tt, on more than 10 pF of gate. Over a 1 µs outage only
subthreshold current drains it, and it still holds about 0.55 V when the supply returns.
XMD, whose gate is NA, is then partly on and clears KICK while XCK lifts it, so KICK
peaked at 0.79 V (tt, 10 ns edges). XMK could not pull NB down, NB followed VDD up on
its mirror gate, and the mirror stayed off. Only XSU and the loop's own gain in weak
inversion brought the current back. The kick relied on NA starting at zero.

Attempts
--------

The runs below were made on the reference and bias with 78 starving devices on VBN (a
scratch form of ``sizing/iref_outage.sp``, which has 77), schematic, at tt, ss_cold and
ff_hot in both ranges. Outages went to 0 V for 0.2, 1 and 10 µs, dips to 0.4, 0.8, 1.0 and 1.2 V,
each with 1 µs, 100 ns and 10 ns edges.

1. XMD in series with XML, whose gate LIVE is high only while a mirror copy (XLP, gate
   NB) outruns a copy of the NA side (XLN, gate NA). After an outage NB comes back high,
   so LIVE stays low and KICK is not cleared. Every outage of 1 µs or more recovered
   within 0.06 % at 5 µs. A 0.2 µs outage with 10 ns edges still read 3.6 % at ss_cold,
   because KICK is driven below ground as the supply falls and has not recovered when it
   rises. Dips to 0.8 V of 1 µs or more read 3 to 17 % at ss_cold, and dips to 1.0 V for
   10 µs 97 to 99 %, because a partial supply step gives only a partial kick.
2. XKP added, a weak pull-up that holds KICK high whenever XMD and XML do not clear it, so
   the kick no longer depends on the size of the supply step. Every one of the 90 cases
   at each of the three corners read under 0.4 % at 5 µs. The reference alone
   (``sizing/iref_settle.sp``) then settled later after a 1 µs ramp: 2.25, 2.40 and
   1.44 µs at tt, ss_cold and ff_hot, against 2.20, 2.36 and 1.24 µs on 870bab8. XKP held
   KICK a little longer against XMD, and the overshoot after the ramp grew (67 % against
   60 % off at 1.4 µs, ss_cold).
3. XMD widened from 1 to 3 µm (XML from 2 to 6 µm), so the kick ends earlier as NA rises
   and overshoots less. The reference alone reads 2.15, 2.32 and 1.08 µs. At 2 µm it read
   2.18, 2.34 and 1.23 µs with dips up to 0.94 %, and at 4 µm 2.13, 2.30 and 0.93 µs (fine
   range only) with dips up to 1.51 %. A wider XMD also ends the kick sooner in a dip,
   where the reference is partly live, so the dips lose margin (1.57 % at ss_cold at
   3 µm against 0.35 % at 1 µm). Other changes moved the settling time by up to 1.3 µs,
   in either direction from corner to corner (XCK at 100 fF, XMK at 1 µm, XKP two or four
   times longer). XKP four times longer read 2.10, 2.35 and 0.16 µs, with 0.01 µs to
   spare at ss_cold, and was not taken further.

Fix
---

Attempt 3 is the committed cell, and ``sizing/iref_outage.txt`` holds its outages and
dips over nine corners (the locked three, each also with the other resistor corners). The
settle bench with the 77 idle units reads at most 0.047 % (ss_cold) for ``powerup_pct``
and under 0.001 % for ``range_pct``, and at most 0.069 % for ``powerup_pct`` at the
crossings ff_hot_low, ss_passive_low and ff_passive_high (``signoff sim
benches/crossings.toml settle``).

The mirror sense and XKP draw 1.6 µA at tt (0.85 µA at ss_cold, 2.8 µA at ff_hot, DC
operating point of the reference alone), and they carry no current of the core, so its
live point is unchanged to six digits. Over 30 fixed-seed samples at tt
(``sizing/spread.sp``) the reference's output spreads by 0.132 % and the mean starving
current by 0.255 %, against 0.131 % and 0.261 % on 870bab8.

In the clean-clone CI run of commit abe827e (8 cores, 46.5 minutes) the rows that the
reference feeds held: path63 read 0.00245 (0.00237 in the run of a8fecd2), the largest
zero-input offset 0.137 LSB (0.137), the supply current 379.5 µA fine and 263.8 µA coarse
at tt (377.8 and 262.2 µA), and the LSBs the same to 0.1 ps. The settle bench took 1.5 to
1.7 CPU-minutes a corner there, against 1.2 to 1.4 before the outage cases.
