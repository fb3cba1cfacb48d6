Reference: a start-up device alone lets go too early
====================================================

The first start-up was XSU alone, an NMOS from VDD into NA with its gate on NB. It turns
off once NB − NA falls below its threshold. On a 1 µs ramp at tt it did so while the loop
still carried a few tens of nA (NA at 0.45 V, NB at 1.0 V). From there the loop grows by
its own gain of four in weak inversion, slowly because NB carries several picofarads of
gate, and the fine output was still 100 % off its live value 5 µs after power-up (settle
bench with the provisional bias, schematic, tt). A wider XSU (1/1 or 2/0.5 instead of
0.42/4) still left the output short of its live value until 4.3 to 4.8 µs into the run,
because NB follows XSU down and switches it off sooner. Its threshold cannot be lowered
much either, since NB − NA of the live loop rises to about +0.2 V at ff, 85 °C and 1.98 V.

The fix is a kick that does not depend on the loop's own voltages. The supply ramp
couples onto KICK through the 200 fF XCK, KICK drives XMK, which pulls NB low until the
mirror is fully on, and XMD, gated by NA, clears KICK only once NA is near its live
value. The output now settles within 0.6 µs of the end of a 1 µs ramp at every corner
of ``sizing/iref_startup.txt``. With constant supply every device of the kick is off, so
the reference draws no start-up current. The planted fault ``startup_kick_dropped``
leaves XMK out.

XSU stays, because the kick does nothing without a rising supply, and it keeps the
zero-current state from being a DC solution. From that state at full supply it restarts
the loop within 1 µs at tt and ss and at ff from 27 °C up. At ff and −40 °C it falls
into the same slow weak-inversion state and needs 8 µs at 1.98 V and 109 µs at 1.62 V
(``sizing/iref_startup.txt`` and ``sizing/iref_slowstart.txt``, twelve legs). A wider
XSU does not cure this (4/0.5 still needs 90 µs at 1.62 V, combined ff models). The
reference is only left without a current by a supply event, and a supply that comes
back from below about 1 V ramps KICK again, so the datasheet's full power-up after a
brown-out covers it. A start-up that compares mirrored currents would restart fast from
any state, at the cost of a standing current.
