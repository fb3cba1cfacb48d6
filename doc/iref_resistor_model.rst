Reference: the poly resistor's model and its mismatch
=====================================================

The first cut of ``tdc_iref`` used ``sky130_fd_pr__res_high_po_0p35`` with l = 12. In a
plain ngspice run with ``sky130.lib.spice tt`` it gave 14.7 µA of fine output, and under
``signoff sim`` the same netlist gave 17.7 µA (schematic, tt). The library's own
``_0p35`` subcircuit has a sheet and end resistance of its own (about 1.11 kΩ per µm of
length and 590 Ω a contact), while the combined models that signoff loads map it onto
the scalable ``res_high_po`` at w = 0.35 (about 1.0 kΩ per µm and one 680 Ω head). The
current goes as 1/R², so the 10 % in resistance became 20 % in current.

The resistor is now the scalable ``sky130_fd_pr__res_high_po``, six segments of
14 × 45 µm. The sizing runs (``sizing/iref.toml``) and the mismatch runs use the same
combined models and corner headers as signoff, so XR's length is trimmed in those.

The combined models give the resistor body a mismatch of 2.06 %·µm over √(W·L) and each
head 6.3 % over √W. At w = 14 the head is about 25 Ω of each 1.1 kΩ segment, so its
mismatch does not show. The older 3.55 %·µm, which the plan quotes, is kept only as a
comment in the kit's ``models_global.spice``.
