Settle bench: two traps in the first deck
=========================================

The first power-up transients used ``uic``. Under ``uic`` ngspice took the deck's
``.nodeset`` on NA and NB (which guides the live operating point) as initial conditions,
so the reference started half alive at t = 0 with VDD still at zero. The power-up
transients now run without ``uic``. Their operating point is computed at VDD = 0,
because a transient's operating point uses each PWL's value at t = 0, and that
operating point is all zero.

The first deck also measured the end current with ``meas ... at=`` the stop time, which
fails as out of interval when the last time point falls a rounding step short. The end
value is now the last sample, and the 5 µs value is read from the waveform resampled on
the 20 ns grid, so the deck prints no figures besides its two.

Live check and replicas
-----------------------

The deck used to call the reference live when the N replica carried at least half of a
fixed 24 µA (6 µA coarse). That number followed one bias and one unit. The check is now
that NA is above 0.4 V and the replica carries at least 1 µA, since a dead reference
holds NA near VSS and leaves the replica at leakage. The check of every run's end
against the live point is unchanged.

The replica's geometry is kept once, in the deck's ``replica_n`` subcircuit, and must
follow the unit's starving device (6/0.5 now). The unit has no PMOS starving device any
more and the bias no VBP line, so the P replica was dropped.

In a reference-alone run (``sizing/iref_settle.sp``) the current through the output's
source read 20 to 130 % off after the 100 ps RANGE edge, with every node voltage at its
live value. That is trapezoidal integration leaving a false current in the source, and
Gear integration removes it, so that deck uses ``method=gear``. This deck reads replica
currents behind the bias and showed no such offset (its range figures are all under
0.01 %), so it was left as it is.
