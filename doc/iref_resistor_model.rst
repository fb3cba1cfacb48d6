Reference: the fixed-width poly resistor reads differently in the two model sets
===============================================================================

The first cut of ``tdc_iref`` used ``sky130_fd_pr__res_high_po_0p35`` with l = 12. In a
plain ngspice run with ``sky130.lib.spice tt`` it gave 14.7 µA of fine output, and under
``signoff sim`` the same netlist gave 17.7 µA (schematic, tt). The library's own
``_0p35`` subcircuit has a sheet and end resistance of its own (about 1.11 kΩ per µm of
length and 590 Ω a contact), while the combined models that signoff loads map it onto
the scalable ``res_high_po`` at w = 0.35 (about 1.0 kΩ per µm and one 680 Ω head). The
current goes as 1/R², so the 10 % in resistance became 20 % in current.

The resistor is now the scalable ``sky130_fd_pr__res_high_po`` at w = 0.69, which both
model sets describe alike apart from a 2.5 % difference in sheet resistance (317 against
325 Ω/sq). That difference still shows as 24.9 µA in ``sizing/iref_sweep.txt`` against
24.0 µA in the settle bench, both at tt, 1.8 V and twelve legs. XR's length is trimmed against
the settle bench, because signoff judges with the combined models.
