Reference: range switching
==========================

The first range switches were PMOS devices at the legs' drains, gated by RANGE. IOUT sits
near 1 V, so an on switch had too little gate drive and dropped 60 to 400 mV across the
corners, and the fine-to-coarse ratio came out 3.87 at ff, 85 °C and 1.98 V. The next cut
moved the switches between VDD and the legs' sources. That held the ratio at 3.99, but a
range change then switched nine legs' gate charge onto NB, about 6 pC, which a matched
NB of tens of pF takes microseconds to recover from.

The legs' sources now stay on VDD and their gates on NB in both ranges, and RANGE only
steers the drains of the twelve switched legs (node SW). In fine, SW joins IOUT through
three transmission gates. In coarse, the gates open and XSD dumps SW to VSS. The four
fixed legs (node FX) pass an always-on copy of the same gate, so in fine every leg sees
the same drop. NB sees only the legs' drain overlap, and the reference's output is
within 2 % at the first 10 ns step after a range change at every corner (``sizing/iref_settle.txt``).

IOUT sits near 1 V at every corner, so neither half of a gate is strongly on (the NMOS
has about 0.8 V of gate drive, the PMOS about 1.2 V). SW rises about 0.2 V above IOUT,
which the legs can take (they keep 0.37 V from source to drain at ss_cold, against
an overdrive we estimate near 0.2 V, ``sizing/iref_corners.txt``). The ratio is 3.97 at tt and
3.98 to 4.00 over the corners. We take the 0.7 % shortfall at tt to be the fixed legs'
output conductance, since IOUT sits lower in coarse, but did not trace it further. It
is a fixed gain error well inside the LSB rows.
