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

Attempt 3 was committed as abe827e. XKP was then shortened for the narrow dips below, and
``sizing/iref_outage.txt`` holds the outages and dips of the committed cell over nine
corners (the locked three, each also with the other resistor corners).

The mirror sense draws 1.1 µA and XKP 2.3 µA at tt (0.53 and 1.25 µA at ss_cold, 1.96 and
3.50 µA at ff_hot, DC operating point of the reference alone), and they carry no current
of the core, so its live point is unchanged to six digits. Over 30 fixed-seed samples at tt
(``sizing/spread.sp``) the reference's output spreads by 0.132 % and the mean starving
current by 0.255 %, against 0.131 % and 0.261 % on 870bab8.

In the clean-clone CI run of commit abe827e (8 cores, 46.5 minutes) the rows that the
reference feeds held: path63 read 0.00245 (0.00237 in the run of a8fecd2), the largest
zero-input offset 0.137 LSB (0.137), the supply current 379.5 µA fine and 263.8 µA coarse
at tt (377.8 and 262.2 µA), and the LSBs the same to 0.1 ps. The settle bench took 1.5 to
1.7 CPU-minutes a corner there, against 1.2 to 1.4 before the outage cases.

Narrow dips to 0.4 V
--------------------

The grid of outages and dips steps the time at the dip level through 0.2, 1, 10 and
100 µs with RANGE held. Between its steps, a dip to 0.4 V for about 0.2 µs with 10 ns edges
left the reference of a7d43bd over 2 % off 5 µs after the supply was back, at ss_cold in
the coarse range: 2.138 % in the settle bench (0.2 µs, RANGE following the supply), and
2.163 % (0.18 µs, RANGE held) and 2.123 % (0.2 µs, RANGE following) in the dip runs. Both
now hold these narrow dips: the settle bench at 0.18 and 0.2 µs in both ranges, the dip
runs at 0.16 to 0.24 µs with RANGE held and following.

Cause
~~~~~

In the coarse 0.2 µs case at ss_cold (scratch run of ``sizing/iref_outage.sp`` with the
waveforms kept), NA still held 0.63 V and LIVE 0.62 V when the supply came back, so XMD
and XML were partly on while XCK lifted KICK, which reached only 0.30 V. The mirror then
fell behind and LIVE went low within 30 ns, but XKP, 0.31 µA at ss_cold at W/L =
0.42/20, took 0.58 µs to lift KICK to 0.69 V. Meanwhile the current fell to 9 % of its
live value. The mirror conducts in proportion at any current, so LIVE rose again and
cleared KICK at that level, and the loop closed the rest at its own pace: 8 % of live
1.1 µs after the return, 2.1 % off at 5 µs. A dip thus restarts slowly whenever the kick
comes late, and around 0.2 µs at 0.4 V the charge that the dip leaves on NA and LIVE
makes it late.

Attempts
~~~~~~~~

Scratch runs of the dip cases at ss_cold on a denser set, dips to 0.2 to 0.6 V for 0.1 to
0.4 µs with 10 ns edges, both ranges, RANGE held and following (220 runs), with the
reference alone (``sizing/iref_settle.sp``) after a 1 µs ramp at tt, ss_cold and ff_hot:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - change from a7d43bd
     - worst dip at 5 µs
     - reference alone, tt / ss_cold / ff_hot
   * - none
     - 2.30 %
     - 2.15 / 2.32 / 1.08 µs
   * - XMK 6/1 in place of 2/1
     - 2.17 %
     - 2.19 / 2.33 / 1.36 µs
   * - XCK 400 fF in place of 200 fF
     - 1.40 %
     - 2.18 / 2.33 / 1.24 µs
   * - XMD 1/1 and XML 2/1 in place of 3/1 and 6/1
     - 0.52 %
     - 2.25 / 2.40 / 1.44 µs
   * - XKP 0.42/10 in place of 0.42/20
     - 0.73 %
     - 2.16 / 2.31 / 1.09 µs
   * - XKP 0.42/5
     - 0.28 %
     - 2.16 / 2.31 / 1.09 µs

A stronger XMK does not help and a larger XCK helps only in part, since both act only
while KICK is up, and here XMD and XML clear it early. A narrower XMD clears KICK later,
but also ends the kick later after a ramp, and the reference alone settles 0.08 µs later
at ss_cold. XKP
at 0.42/5 lifts KICK to 1.03 V 0.18 µs after the return in the case above, while the
current is still 21 % of live; it then overshoots by 13 % and is within 2 % 2.3 µs after
the return and 0.034 % off at 5 µs. After a 1 µs ramp the reference alone settles within
0.01 µs of its time before the change.

Fix
~~~

XKP is 0.42/5. Over the nine corners the dip runs read at most 0.57 % (tt, res high) for
the grid and 0.041 % for the narrow dips (``sizing/iref_outage.txt``). At ss_cold a
broader scratch set, dips to 0 to 1.4 V for 0.05 to 2 µs with edges of 3, 30 and 300 ns,
both ranges, RANGE held and following (1440 runs), read at most 0.71 % (1.1 V for 1 µs),
and a set of 864 of these runs (dips to 0 to 1.4 V) read at most 0.58 % at tt with high
resistors and 0.42 % at ff_hot with high resistors. The settle bench (``signoff sim
signoff/tdc.toml settle``, schematic reference and bias, extracted units) reads 0.0298,
0.0463 and 0.0230 % for ``powerup_pct`` at tt, ss_cold and ff_hot, its dips 0.036 % at
most, and ``range_pct`` under 0.001 %. At the crossings ff_hot_low, ss_passive_low and
ff_passive_high (``signoff sim benches/crossings.toml settle``) ``powerup_pct`` reads at
most 0.078 % (ff_passive_high, coarse outage with 10 ns edges). The reference alone
settles within 2 % 2.16, 2.31 and 1.09 µs after a 1 µs ramp (``sizing/iref_settle.txt``).
XKP draws 1.7 µA more than before at tt.

In the clean-clone CI run of commit 012284a (8 cores, 58.7 minutes, exit 0) settle_powerup
read 0.0463 % and settle_range 0.00056 %, path63 0.00244, the largest zero-input offset
0.137 LSB, and the supply current 381.4 µA fine and 265.4 µA coarse at tt (379.5 and
263.8 µA in the run of abe827e). The settle bench took 2.5 to 2.8 CPU-minutes a corner
there, against 1.5 to 1.7 before the dip cases, and the start-up fault was still caught.
