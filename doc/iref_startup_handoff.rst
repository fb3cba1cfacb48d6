Reference: start-up of a reference with tens of pF on NB
========================================================

The first start-up was XSU alone, an NMOS from VDD into NA with its gate on NB. It turns
off once NB − NA falls below its threshold, and on a 1 µs ramp it did so while the loop
still carried a few tens of nA. From there the loop grows by its own gain in weak
inversion, slowly because NB carries the mirror's gate, and the output was still 100 %
off its live value 5 µs after power-up. A wider XSU did not help, because NB follows XSU
down and switches it off sooner.

The start-up is a kick that does not depend on the loop's voltages. XKP, a weak pull-up,
lifts KICK, and a supply ramp also couples onto KICK through the 200 fF XCK. KICK drives
XMK, which pulls NB low. KICK is cleared through XMD (gate NA) and XML in series. XML's
gate LIVE is high only while a copy of one mirror unit (XLP, gate NB) outruns a copy of
the NA side at a 32nd of its W/L (XLN, gate NA), that is while the mirror conducts. So the
kick ends only once NA is near its live value and the mirror is on, whatever charge NA
kept from before. Live, the kick draws 2.3 µA through XKP and the sense 1.1 µA at tt,
and XMK is off. XKP is strong enough to lift KICK within 0.2 µs once LIVE falls, which
matters after a short dip that leaves NA and LIVE charged (``doc/iref_outage.rst``).

NA alone would not do as the clearing condition, since it keeps its charge through a
supply outage of microseconds while NB follows VDD back up with the mirror off
(``doc/iref_outage.rst``). The starving current is within 0.1 % 5 µs after an outage to
0 V of 0.2 to 100 µs and within 0.6 % after a dip to 0.4 to 1.2 V, over nine corners
(``sizing/iref_outage.txt``).

The matched mirror puts about 12,000 µm² of PMOS gate on NB. Its gate capacitance
follows VDD, so during a 1 µs ramp XMK has to sink about 100 µA to hold NB down, and
XMK is 2/1. A 4/1 XMK pulled NB below its live level and overshot the output by three
times (1 µs ramp, ss_cold, scratch runs of the schematic), and the tail took longer to
die. Without XMK the reference stays at zero current through every power-up run of the
settle bench at tt and ss_cold, which is the planted fault ``startup_kick_dropped``. XMD
is 3/1, so that the kick ends early enough as NA rises to keep the overshoot after a 1 µs
ramp small.

The tail after the kick decays with the loop's own time constant, about 0.6 µs at ss_cold,
because NB's capacitance is driven by the diode bank. The output is within 2 % 2.16 µs
after the end of a 1 µs ramp at tt, 2.31 µs at ss_cold and 1.09 µs at ff_hot
(``sizing/iref_settle.txt``). The budget for the reference alone is 2 µs at ss_cold, so it
is missed by 0.31 µs. The settle bench, which reads the starving current behind the
bias 5 µs after the ramp, is met at every corner with wide margin. On a 50 µs ramp the
reference is settled when the ramp ends. More core current or a smaller NB would close
the gap, and both cost elsewhere (supply current, or matching).

XSU stays as a second guard against the zero-current state, which XKP and XMK already
leave without a DC solution.
