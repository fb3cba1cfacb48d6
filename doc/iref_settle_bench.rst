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
