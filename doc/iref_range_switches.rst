Reference: PMOS switches at the legs' drains starve themselves
==============================================================

The first range switches were PMOS devices (1/0.15) between each output leg's drain and
IOUT, gated by RANGE (and by VSS for the two fixed legs). IOUT sits one NMOS VGS above
VSS (0.7 to 0.8 V), so an on switch had only about 0.9 V of source-to-gate voltage,
which is below the PMOS threshold of this kit. It dropped 60 to 400 mV at 2 µA across
the corners of ``sizing/iref_sweep``, and the off switches, short and hot, leaked into
IOUT. At ff, 85 °C and 1.98 V the fine-to-coarse ratio came out 3.87 instead of four.

The switches now sit between VDD and each leg's source, where an on switch sees the
full supply on its gate. At 8/0.5 they drop about 2 mV at 2 µA, the fixed legs carry
identical switches with their gates on VSS, and an off switch has almost no voltage
across it. The ratio is 3.992 to 3.997 over every corner, supply and temperature of
``sizing/iref_sweep.txt``.
