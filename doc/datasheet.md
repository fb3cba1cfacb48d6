# leyline-tdc datasheet

leyline-tdc is a 7-bit successive-approximation time-to-digital converter on SKY130 at
1.8 V. It measures T_in = t(STOP rising) − t(START rising) once a frame and returns a
sign-magnitude code. A sign MUTEX and six binary delay lines of 32 down to 1 units resolve
the interval, and a small block of logic on its own supply frames the conversions, decodes
the code and flags errors. The RANGE pin selects one of two ranges.

| range | RANGE | LSB | full scale | conversion rate | frame |
|---|---|---|---|---|---|
| fine | 0 | 100 ps | ±6.3 ns | 20 MS/s | 5 CLK cycles (50 ns) |
| coarse | 1 | 400 ps | ±25.2 ns | 10 MS/s | 10 CLK cycles (100 ns) |

The coarse LSB is short of its nominal value in this release (see the specification table
at the end), and its full scale shrinks with it, to about ±12.3 ns at tt (63 LSB of 195 ps).

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | analog supply |
| VDDD | supply | logic supply |
| VSS | ground | common ground |
| CLK | input | 100 MHz reference clock |
| RST_N | input | active-low reset of the logic |
| START | input | edge that starts the interval |
| STOP | input | edge that ends the interval |
| RANGE | input | 0 for the fine range, 1 for the coarse range |
| ARM | output | high while the converter's window is open |
| CODE[6:0] | output | CODE[6] is the sign (1 when START came first), CODE[5:0] the magnitude m |
| VALID | output | every stage decided and none granted both edges |
| ERR | output | a stage granted both edges or none |

Only the rising edges of START and STOP are timed.

## Code format

A code reads as the number m when CODE[6] is 1 and as −m − 1 when CODE[6] is 0, which is
floor(T_in / LSB). The sign threshold sits at zero input, between −1 and +0. In the fine
range, for example:

| T_in | CODE[6] | CODE[5:0] | reads |
|---|---|---|---|
| +0.35 ns | 1 | 000011 | +3 |
| +0.05 ns | 1 | 000000 | +0 |
| −0.05 ns | 0 | 000000 | −1 |
| −0.35 ns | 0 | 000011 | −4 |
| +7 ns | 1 | 111111 | +63 |
| −7 ns | 0 | 111111 | −64 |

## Frame timing

The logic counts frames on CLK. In cycle 0 of each frame it holds the analog core in reset,
which clears the receivers, every MUTEX and every delay line. ARM rises with the start of
cycle 1 and stays high to the end of the frame, so the window is 40 ns in the fine range and
90 ns in the coarse range.

| quantity | fine | coarse |
|---|---|---|
| window (ARM high) | 40 ns | 90 ns |
| START after ARM rises | 16 ns | 28.5 ns |
| earliest STOP after ARM rises | 3 ns | 3 ns |

START must arrive in its slot, within a few hundred picoseconds, because the slot is placed
so that both signs of T_in and a missing STOP still finish converting inside the window at
the slow corner. That corner is sized for a STOP at least 3 ns after ARM rises; an earlier
STOP reads as the Input range section states.

CODE, VALID and ERR change at the rising CLK edge that starts cycle 0, and they hold for the
whole of the next frame, so the result of a frame's window can be read at any time during
the frame that follows. RANGE passes a two-flop synchroniser and takes effect at a frame
boundary together with the new frame length.

## Input range

Within full scale a frame reads floor(T_in / LSB). Outside it the code saturates, and a few
cases read as a missing edge.

| input | fine | coarse | reads |
|---|---|---|---|
| within full scale | −6.3 to +6.3 ns | −25.2 to +25.2 ns | floor(T_in / LSB) |
| STOP late, or no STOP | above +6.3 ns | above +25.2 ns | +63 |
| STOP early | −16.0 to −6.3 ns | −28.5 to −25.2 ns | −64 |
| STOP before ARM rises | below −16.0 ns | below −28.5 ns | +63 |
| no START | | | −64 |
| no edge at all | | | VALID low |

A STOP that comes before ARM rises is not seen, so the frame converts as if STOP were
missing. One in the first 3 ns after ARM rises is seen and reads −64. For example, a
coarse input of −30 ns reads +63, while −25.4 ns reads −64. The receivers arm only after
they have seen their input low while ARM is high, so an input that is still high when the
window opens is ignored and reads as missing.

## Power-up and range changes

RST_N must stay low until both supplies are up. While RST_N is low, RANGE goes straight to
the current reference, so the bias starts in the range that is asked for. After a supply
outage or dip, repeat the whole power-up.

The bias needs time to settle, and the logic has no hold-off of its own. Discard the codes
of the first 5 µs after RST_N rises and after every change of RANGE.

The bias restarts by itself from whatever state an outage or dip leaves. With the supply
back from an outage to 0 V of 0.2 to 100 µs, the starving current is within 0.1 % of its
final value 5 µs later. After a dip to 0.4 to 1.2 V of 0.2 to 100 µs, with edges of 10 ns
to 1 µs, and after a dip to 0.4 V of 0.16 to 0.24 µs with 10 ns edges, it is within 0.6 %,
in both ranges. These figures come from the reference and bias with the 77 starving
devices on VBN, schematic, at tt, ss_cold and ff_hot, each also with the other resistor
corners (`sizing/iref_outage.txt`). The settle bench, with the 77 idle delay units on VBN,
reads at most 0.046 % 5 µs after a power-up, a 1 µs outage or a dip to 0.4 V of 0.18 or
0.2 µs, worst at ss_cold (`signoff sim signoff/tdc.toml settle` at tt, ss_cold and ff_hot,
schematic reference and bias, extracted units).

## Supplies and conditions

| quantity | value |
|---|---|
| VDD, analog | 1.8 V (1.62 to 1.98 V) |
| VDDD, logic | 1.8 V (1.62 to 1.98 V) |
| temperature | −40 to 85 °C |

The logic sits on VDDD to keep its clock edges off the delay lines' supply. Every corner
was simulated with VDD and VDDD equal.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 °C | typical |
| ss_cold | slow | 1.62 V | −40 °C | high |
| ff_hot | fast | 1.98 V | 85 °C | low |

## Curves

Code against input in the fine range at each corner, from the model, with the codes of the
transistor-level converter at sixteen code-centre inputs as circles.

![code against input](datasheet/code_vs_input.png)

DNL and INL in the fine range from the model, with every mismatch sample of each corner.

![DNL and INL](datasheet/linearity.png)

LSB of both ranges at each corner, with the specification's limits.

![LSB at each corner](datasheet/lsb_corners.png)

Mean current of both supplies at tt, fine range at 20 MS/s and coarse range at 10 MS/s.

![supply current](datasheet/supply.png)

## Specification table

Every row of the specification at every corner, as one sign-off run measured it.

<!-- specification table, generated: begin -->
Generated by `scripts/datasheet.py` from `build/signoff/tdc/spec/values.csv`, which `signoff run signoff/tdc.toml` wrote on 2026-12-24 in a run of commit a8fecd2. The model curves above come from the converters under `build/signoff/tdc/spec`, in `model` and `agree`.

| Row | Limit | tt | ss_cold | ff_hot | Status | View |
|---|---|---|---|---|---|---|
| LSB, fine range, typical, extracted core (100 ps within 10%) | 90 to 110 ps | 98.44 ps |  |  | met | extracted core |
| LSB, coarse range, typical, extracted core (400 ps within 10%) | 360 to 440 ps | **195 ps** |  |  | not met, 195 ps at tt | extracted core |
| LSB, fine range, every corner (0.5 to 2.0 times 100 ps) | 50 to 200 ps | 98.44 ps | 162.4 ps | 68.17 ps | met | extracted core |
| LSB, coarse range, every corner (0.5 to 2.0 times 400 ps) | 200 to 800 ps | **195 ps** | 394.2 ps | **112.2 ps** | not met, 195 ps at tt, 112.2 ps at ff_hot | extracted core |
| untrimmed zero-input offset, fine range, in that run's measured LSB, every corner and mismatch sample, extracted core | ≤ 0.5 LSB | 0.1078 LSB | 0.1371 LSB | 0.09697 LSB | met | extracted core |
| sigma over mean of the 63-unit path delay, fine range, typical mismatch run: 0.25 LSB over 63 LSB | ≤ 0.003968 | 0.002369 |  |  | met | extracted core |
| largest DNL, fine range, model with that sample's mismatch draw, every corner | ≤ 0.5 LSB | 0.3709 LSB | 0.4836 LSB | 0.2917 LSB | met | model |
| missing codes, fine range, model with that sample's mismatch draw, every corner | ≤ 0 | 0 | 0 | 0 | met | model |
| largest INL, fine range, model with that sample's mismatch draw | ≤ 0.5 LSB | 0.2933 LSB | 0.3915 LSB | 0.2638 LSB | met (stretch) | model |
| rms jitter of the longest path, fine range, estimated from .noise | ≤ 0.2 LSB | 0.01699 LSB | 0.0206 LSB | 0.01358 LSB | met (stretch) | model |
| model against transistors at sixteen code-centre inputs, fine range, every corner | ≤ 1 LSB | 0 LSB | 0 LSB | 0 LSB | met | model and transistors |
| starving current 5 us after power-up, off its final value, both ranges, fast and slow supply ramps | ≤ 2 % | 0.03142 % | 0.0495 % | 0.00369 % | met | extracted core |
| starving current 5 us after a range change, off its final value, both directions | ≤ 2 % | 8.292e-05 % | 0.007001 % | 0.0002995 % | met | extracted core |
| mean current of both supplies, fine range at 20 MS/s, typical | ≤ 450 µA | 377.8 µA |  |  | met | extracted core |
| mean current of both supplies, coarse range at 10 MS/s, typical | ≤ 450 µA | 262.2 µA |  |  | met | extracted core |
| whole converter with its logic converts both ranges, typical: worst code off the fitted line | ≤ 1 LSB | 0.3547 LSB |  |  | met | extracted core |
| whole converter with its logic converts both ranges, every corner: worst code off the fitted line | ≤ 1 LSB | 0.3547 LSB | 0.408 LSB | **14.97 LSB** | not met, 14.97 LSB at ff_hot | extracted core |
| self-checking Icarus bench of the control logic around the model: failed checks | ≤ 0 | 0 |  |  | met | logic in Icarus |
| outputs still unknown after reset in Icarus | ≤ 0 | 0 |  |  | met | logic in Icarus |
| worst setup slack of the routed logic, slow corner, 5% derate | ≥ 0 ns | 0.8228 ns |  |  | met | routed logic |
| worst hold slack of the routed logic, fast corner, 5% derate | ≥ 0 ns | 0.155 ns |  |  | met | routed logic |
| routing violations of the routed logic | ≤ 0 | 0 |  |  | met | routed logic |

A figure in bold misses its limit. A dash marks a corner at which the row was not measured, and an empty cell a corner that the row does not cover. Where a row has several mismatch samples at a corner, the worst is shown.

In the transistor rows tdc_unit, tdc_wait, tdc_mutex and tdc_steer simulate from their extracted layouts, and every other cell from its schematic or the PDK's SPICE.
<!-- specification table, generated: end -->
