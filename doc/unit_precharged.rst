Delay unit: precharged, current-starved
=======================================

The unit times one rising edge. During reset its node X is precharged to VDD. In the
window, a rising IN closes the switch XSW, and the starving device XNS, whose source sits
on VSS and whose gate is VBN, discharges X. When X passes the switching point of the sense
inverter (XIP, XIN), OUT rises and starts the next unit. Nothing fights the timed edge,
because the precharge device XPC is off for the whole window and the enable device XEN,
in series with the switch, is on. The unit has no PMOS starving device, so the bias has
no VBP line.

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - IN, OUT
     - timed rising edge in and out
   * - VBN
     - gate of the starving device, from ``tdc_bias``
   * - RST
     - high for the reset of each frame; an inverter in the unit makes RSTB
   * - VDD, VSS
     - supply

The bias turns the reference current into VBN with a diode made of 45 copies of the
starving device (3 strings of 15 in series), 135 µm² in all. A unit carries about
5.5 times IIN at the fine current. ``res_high_po`` and four 30 × 30 µm MIM capacitors
filter VBN.

XEN deserves a note. In reset, IN of every unit can still be high until the unit before
it has recovered, so without XEN the precharge device fights a starving current of about
200 µA. A chain without XEN did reset, but each unit drew 1.2 pC a frame (0.84 µm
precharge device) or 0.27 pC (3 µm), which is 0.4 to 1.8 mA for 77 units at 20 MS/s.
With XEN gated by RSTB a unit draws 34 fC a frame at tt.

The node M between XEN and the switch is precharged with X, through XPM1 and XPM2. The
first cut left M floating in reset, so it held 0 V after a unit had fired and took its
charge from X when RST fell, but kept its charge after an idle frame. A unit then timed
95.3, 101.7 and 117.4 ps (fine, tt) after a firing frame, after the operating point and
after an idle frame, and the whole converter read +2.95 ns as 30 after a normal frame and
25 after a frame with no edges. XPM1 waits for IN to fall, so the precharge of M never
meets the starving current. ``benches/unit_history.sp`` now reads the same T_u to 0.01 %
after a firing frame, an idle frame and the operating point at tt, ss_cold and ff_hot.
With M precharged the MOS capacitor on X was removed, and the fine LSB is 102.6 ps at tt
with 30 µA from the reference.

An edge 30 ns into the window is faster than one 3 ns in: by 1.1 % (fine) and 1.8 %
(coarse) at tt, 4.2 % and 6.9 % at ff_hot, and not at all at ss_cold. RSTB's rising edge
pushes X above VDD through XEN and XPC, and X relaxes back during the window, fastest at
ff_hot. A longer switch (3/0.25 and 4/0.35 µm) only brought ff_hot to 3.5 % and 2.9 % fine,
at 30 to 60 % more T_u, so it was not kept. This is the held-node budget (2 % over 90 ns at
ff_hot), and it stays open.

Results
-------

All figures come from the schematic. The chain runs are ``python3 sizing/chain_table.py
30e-6`` (table in ``sizing/chain.txt``) and ``python3 sizing/chain_bias_mismatch.py
36e-6`` (``sizing/chain_bias_mismatch.txt``). The chain is ten units on the committed
``tdc_bias``, fed by an ideal current into IIN that stands in for the reference, and coarse
is a quarter of that current. The reference delivers 30 µA at tt.

.. list-table::
   :header-rows: 1

   * - budget
     - figure
     - status
   * - T_u fine at tt
     - 104.0 ps on the chain at 30 µA, 102.6 ps from ``lsb``
     - met on the schematic
   * - part of T_u not scaling as 1/I, tt
     - 64 % (fit a = 66.4 ps)
     - missed (≤ 10 %)
   * - coarse/fine ratio
     - 2.10 tt, 2.17 ss_cold, 2.16 ff_hot
     - missed (4 ± 0.4)
   * - T_u at equal current against tt
     - 1.361 ss_cold, 0.791 ff_hot
     - missed (≤ 1.15 and ≥ 0.9)
   * - σ(T_u)/T_u, unit by unit, 40 units, seed 1
     - 0.86 % tt, 1.08 % ss_cold, 1.04 % ff_hot
     - met (≤ 1.2 %); the split into its three shares was not measured
   * - VBN diode's share of the current spread, tt, 30 samples, 36 µA
     - 0.174 %
     - missed (≤ 0.15 %); the global spread with the reference is 0.32 % with the
       replicas' own σ/8 (``sizing/spread.txt``), and path63 is met
   * - VBN kick
     - ten units on the bias alone: 1.70 mV tt, 1.01 mV ss_cold, 2.67 mV ff_hot; a
       64-unit path on the converter's bias line: 0.44 mV tt, 0.26 mV ss_cold
       (``doc/bias_kick.rst``)
     - met for the converter (≤ 1 mV)
   * - X lost over 90 ns, ff_hot
     - 169 mV from 2.21 V, after RSTB's edge pushed it above VDD
     - missed (≤ 2 % of the swing)
   * - unit charge a frame
     - 37 fC tt, 43 fC ff_hot, so 77 units take about 57 µA at 20 MS/s
     - within the switching budget

Why the fixed part stays large
------------------------------

The timed ramp of X falls at about (VDD − V_M)/T_u, roughly 9 mV/ps at the fine LSB
whatever C and I are. A CMOS inverter driven by such a ramp lags the crossing of its
switching point by about √(2·C_out·V/(G_m·s)), because its output current grows only
linearly with the distance of X below V_M. With the sense inverter's own drain capacitance,
the next switch's gate and the 1 fF wire estimate, the lag came out at 44 to 58 ps at the
fine current in every sizing tried, growing roughly as 1/√I, and the next unit then needs
IN near 1 V before its starving device leaves triode. Both parts count as fixed, so the
coarse/fine ratio falls towards 2. The ss_cold corner slows the inverter and raises the
ratio of T_u to tt.

The diode adds a smaller error. A series stack of short copies follows a near square law,
while the single short starving device follows about Vov^1.9, so a quarter of the
reference current gives the unit 3.65 to 3.70 times less current at all three corners
instead of 4 (``sizing/chain_diode_ratio.txt``, V_DS 0.6 to 1.0 V). A unit whose starving
device is a stack of three copies tracked at 3.91 to 3.97, but it shares a charge with X
too large to use. Diode segments of 1 to 2 µm length raise the ratio to 4.0 to 4.3 at tt
but move it by ±0.3 over the corners.

Attempts
--------

Every row below is a ten-unit chain at tt with 40 µA into the candidate's own bias
(``sizing/chain_candidates.py``, then ``sizing/chain.py sweep``), with starving device 6/0.5
and the 15 × 3 diode unless stated.

.. list-table::
   :header-rows: 1

   * - attempt
     - T_u fine, ratio, a/T_u
     - cause and fix
   * - A, inverter 2/1, switch 1/0.15, no added capacitance
     - 51 ps, 1.44, 0.86
     - X is only about 6 fF, so the inverter lag is most of T_u. Add a MOS capacitor on X.
   * - A with a 2/1 µm MOS capacitor on X
     - 137 ps, 2.42, 0.55
     - X ramps at 10 mV/ps and the inverter crosses 0.9 V only when X is at 0.46 V. Try a
       wider inverter.
   * - A with inverter 4/2
     - 147 ps, 2.57, 0.50
     - its own drains load OUT as much as it gains. Try a wider switch.
   * - A with switch 3/0.15
     - 139 ps, 2.59, 0.46
     - the starving device now saturates (the unit current ratio is 3.74), but the wider
       gate loads OUT and the lag rises to 58 ps.
   * - A with a feedback device on X gated by OUT
     - 149 ps, 2.55, 0.48
     - the feedback device loads OUT and cannot move 23 fF quickly. Dropped.
   * - A with a wide, long starving device (16/1 and 12/1.5) for a charge kick that scales
       with Vov
     - 90 ps, 1.97, 0.68
     - the fixed part of the shared charge dominates. Dropped.
   * - B, the pair of precharged half-stages on VBN and VBP (switches 3 and 6 µm, 1 µm
       MOS capacitors)
     - 141 ps, 2.60, 0.48; ss_cold 1.36 and ff_hot 0.81 times tt
     - each half ends at a switch threshold plus a Vdsat that goes as √I, and the PMOS
       threshold moves by ±0.25 V over the corners. It misses every budget that A misses,
       so A was kept.
   * - A without XEN, 0.84 and 3 µm precharge devices, and with an OUT reset device
     - 100 to 108 ps at 50 µA, 2.3 to 2.4
     - the reset fight described above (0.27 to 1.2 pC a unit). XEN was added.
   * - A with XEN, 0.6/1 µm MOS capacitor (committed)
     - 92.5 ps, 1.87, 0.72
     - XEN's series resistance and node add to the start. Kept for the clean reset.

Why the fixed part has a floor
------------------------------

The lag of the sense stage does not shrink with device size. The ramp on X crosses the
switching point at a slope s of about (VDD − V_M)/T_u, whatever C and I are, and a single
gain stage of transconductance G_m into its load C_out needs about √(2·V_o/(ω·s)) to move
its output by V_o, with ω = G_m/C_out. Written against the unit delay this is

   lag / T_u ≈ √(2·V_o / (ω·ΔV·T_u))

with ΔV the timed swing. A self-loaded inverter in this kit reaches ω of about 5·10¹⁰ to
10¹¹ s⁻¹, so at T_u = 100 ps and V_o ≈ ΔV the lag is 45 to 60 % of T_u. A lag of 10 % would
need ω·T_u near 200, or ω near 2·10¹² s⁻¹, which no stage here has. Cascading stages only
trades the √ term for fixed gate delays. This matches the 41 to 58 ps measured in every
sizing above. The lag grows as 1/√I, so the coarse/fine ratio stays near 2 to 2.6 for any
unit that ends its swing at a CMOS threshold, and with a fine LSB of at most 110 ps the
coarse LSB stays below about 290 ps at tt, under the specification's 360 ps.

One more sense stage was tried after the attempts above, in an exploration deck that is
not kept in the project: a charge-transfer device between X and a small precharged node Y, with its gate on
a fixed level, so that Y falls at I/C_Y once X reaches the transfer threshold. At tt and
40 µA into the diode the chain read 191 to 212 ps with a coarse/fine ratio of 2.47 to 2.53
and a fit a/T_u of 49 to 52 %. Y fell at only 23 V/ns because X is not held once the
transfer device opens, the starving device leaves saturation below about 0.6 V, and the
inverter on Y still lagged by 40 to 50 ps.

The unit is therefore kept as committed, with a fine LSB near 100 ps. Its matching (about
1 % a unit) is what path63 needs. The typical coarse LSB and the coarse LSB at ff_hot stay
on the pending list with these attempts and their best figures.

What is left
------------

The held-node leakage (5 % against 2 %), the VBN kick of ten units (up to 2.3 mV against
1 mV), the diode's share of the spread (0.174 % against 0.15 %) and σ(T_u)/T_u at ss_cold
(1.30 % against 1.2 %) all want more area: a longer or stacked switch against the leakage
of X, more decoupling on VBN, a fourth string in the diode, and a larger starving device.
They are listed in ``signoff/pending`` together with the rows that they touch.
