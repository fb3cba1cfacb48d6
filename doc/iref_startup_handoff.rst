Reference: start-up of a reference with tens of pF on NB
========================================================

The first start-up was XSU alone, an NMOS from VDD into NA with its gate on NB. It turns
off once NB − NA falls below its threshold, and on a 1 µs ramp it did so while the loop
still carried a few tens of nA. From there the loop grows by its own gain in weak
inversion, slowly because NB carries the mirror's gate, and the output was still 100 %
off its live value 5 µs after power-up. A wider XSU did not help, because NB follows XSU
down and switches it off sooner.

The fix is a kick that does not depend on the loop's voltages. The supply ramp couples
onto KICK through the 200 fF XCK, KICK drives XMK, which pulls NB low, and XMD, gated by
NA, clears KICK once NA is near its live value. With constant supply every device of the
kick is off, so it draws no current.

The matched mirror now puts about 12,000 µm² of PMOS gate on NB. Its gate capacitance
follows VDD, so during a 1 µs ramp XMK has to sink about 100 µA to hold NB down, and
XMK is 2/1. A 4/1 XMK pulled NB below its live level and overshot the output by three
times (1 µs ramp, ss_cold, scratch runs of the schematic), and the tail took longer to
die. Without XMK the reference stays at zero current through every power-up run of the
settle bench at ss_cold, which is the planted fault ``startup_kick_dropped``.

The tail after the kick decays with the loop's own time constant, about 0.6 µs at ss_cold,
because NB's capacitance is driven by the diode bank at 23 µA. The output is within 2 %
2.08 µs after the end of a 1 µs ramp at tt, 2.23 µs at ss_cold and 1.16 µs at ff_hot
(``sizing/iref_settle.txt``). The budget for the reference alone is 2 µs at ss_cold, so it
is missed by 0.23 µs. The settle bench, which reads the starving current behind the
bias 5 µs after the ramp, is met at every corner with wide margin. On a 50 µs ramp the
reference is settled when the ramp ends. More core current or a smaller NB would close
the gap, and both cost elsewhere (supply current, or matching).

XSU stays, because the kick does nothing without a rising supply, and it keeps the
zero-current state from being a DC solution. Its recovery from that state at full
supply has not been rerun for this cell. A supply that comes back from below about 1 V
ramps KICK again, so the datasheet's full power-up after a brown-out covers it.
