# leyline-tdc

leyline-tdc is a 7-bit successive-approximation time-to-digital converter for the
receiver of a time-of-flight range finder, on SKY130 at 1.8 V. It measures
T_in = t(STOP rising) − t(START rising) and returns a sign-magnitude code. The RANGE pin
selects a 100 ps LSB over ±6.3 ns at 20 MS/s (fine) or a 400 ps LSB over ±25.2 ns at
10 MS/s (coarse). Every analog block is a hand-written transistor netlist on the kit's
devices, and the control logic is SystemVerilog synthesised to the kit's standard cells.

The converter is feedforward. A sign MUTEX decides which edge came first, and each of
the six stages that follow steers the earlier edge into its binary delay line (32, 16, 8,
4, 2 and 1 units) and the later one past it, without restoring the tracks. The grants of
all seven MUTEXes form the raw code, and an XOR chain in the logic undoes the bit
inversions that the unrestored tracks cause.

```
START -> rx --A--> stage32 (sign) -> stage16 -> stage8 -> stage4 -> stage2 -> stage1 -> stage0
STOP  -> rx --B-->   |  D: line w + 1 unit,  P: 1 unit, from every stage to the next
                     v
                QA, QB grants (14) ------------------------------> tdc_ctrl -> CODE[6:0], VALID, ERR
RANGE -> tdc_ctrl -> tdc_iref (x4 mirror) -> tdc_bias -> VBN, VBP to every unit
CLK, RST_N -> tdc_ctrl -> RST, ARM (to the receivers, MUTEXes and steers; ARM also a pin)
```

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire
loads). No layout is drawn yet, so nothing is extracted, and no figure comes from the
numpy model, which is not built yet. Each figure names the `signoff` run that made it.

| row | figure | limit | status |
|---|---|---|---|
| LSB, fine, tt | 107.0 ps | 90 to 110 ps | met on the schematic; the row asks for the extracted core, which is not drawn |
| LSB, coarse, tt | 239.9 ps | 360 to 440 ps | missed |
| 63-unit path sigma/mean, tt, 30 samples | 0.0144 | ≤ 0.00397 | missed |
| settling after power-up, worst corner | 0.096 % (ss_cold) | ≤ 2 % | met |
| settling after a range change, worst corner | 0.147 % (ss_cold) | ≤ 2 % | met |
| supply current, fine, tt | 159 µA | ≤ 450 µA | met |
| supply current, coarse, tt | 79 µA | ≤ 450 µA | met |
| whole converter, worst code off the line, tt | 0.36 LSB | ≤ 1 LSB | met |
| whole converter, worst code off the line, every corner | 0.45 LSB (ff_hot) | ≤ 1 LSB | met |

All figures come from one `signoff run signoff/tdc.toml` of the committed circuits
(schematic, 34 minutes of wall time and 154 CPU minutes on 8 cores). The offset, the LSB
at the corners and every model and logic row were not measured in that run.

A later `signoff sim signoff/tdc.toml offset --corner tt --samples 0` (schematic, no
mismatch) put the sign threshold at +0.12 ps, or 0.0011 LSB. The mismatch samples and
the other corners of that row have not been run since its netlist was mended.

The plot below is `make sim` at tt, a fine-range sweep of the whole converter with its
logic (schematic). Each point is one frame's code against its input.

![code against input, fine range, tt](doc/sweep_tt.png)

The rows that are not met, and the parts not built yet, are listed in
`signoff/pending`, which CI prints.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | analog supply, 1.8 V (1.62 to 1.98 V) |
| VDDD | supply | logic supply, same range as VDD |
| VSS | ground | common ground |
| CLK | input | 100 MHz reference clock |
| RST_N | input | active-low reset of the logic |
| START, STOP | input | the two edges; T_in is STOP minus START |
| RANGE | input | 0 fine (100 ps LSB, 50 ns frame), 1 coarse (400 ps LSB, 100 ns frame) |
| ARM | output | high while the converter's window is open |
| CODE[6:0] | output | CODE[6] is the sign (1 when START came first), CODE[5:0] the magnitude |
| VALID | output | every stage decided and none granted both edges |
| ERR | output | a stage granted both edges or none |

A code reads as the number m = CODE[5:0] when CODE[6] is 1 and as −m − 1 when it is 0,
which is floor(T_in / LSB). Codes saturate at +63 and −64, and a missing STOP or START
converts to the saturated code of its sign. With no edge at all, VALID is low.

## Frame timing

A frame is 5 CLK cycles in the fine range and 10 in the coarse range. The logic raises
RST in cycle 0, which clears the receivers, every MUTEX and every line, and ARM from the
start of cycle 1 to the end of the frame. The window is therefore 40 ns fine and 90 ns
coarse.

| quantity | fine | coarse |
|---|---|---|
| frame | 50 ns | 100 ns |
| window (ARM high) | 40 ns | 90 ns |
| START slot after ARM rises | 16 ns | 40 ns |
| earliest STOP after ARM rises | 3 ns | 3 ns |
| latest STOP after START | any (later reads +63) | any (later reads +63) |
| earliest STOP before START | 13 ns | 37 ns |

START must arrive at its slot, within a few hundred picoseconds, so that both signs of
T_in and a missing STOP still convert inside the window at the slow corner. An edge
that arrives before ARM has been high for 3 ns is not seen, so in the coarse range a STOP
that leads START by more than 37 ns reads as a missing STOP. The receivers arm only after
they have seen their input low while ARM is high, so an input that is still high when
the window opens is ignored and reads as missing.

CODE, VALID and ERR change at the rising CLK edge that starts cycle 0, and hold for the
whole next frame, so each code is read once a frame. RANGE passes a two-flop
synchroniser and takes effect at a frame boundary, together with the frame length.
While RST_N is low, RANGE goes straight to the reference, so the bias starts in the
range that is asked for.

Hold RST_N low until both supplies are up, and discard the codes of the first 5 µs after
RST_N rises or RANGE changes, while the bias settles. The logic has no hold-off of its
own.

## Building and testing

`signoff` is a tool this project needs: it runs the benches at every corner and judges
each figure against the specification's limits. Only a run that ends in SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has failed only on rows listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | synthesises the logic with Yosys to sky130_fd_sc_hd cells, writes its SPICE netlist (`build/ctrl/tdc_ctrl.spice`), and checks that the generated decks are current |
| `make sim` | converts a short input sweep of the whole converter at typical and writes `build/sweep_tt.png` |
| `make test` | the tests and sign-off, as CI runs them (`pytest` and `signoff run signoff/tdc.toml`) |
| `make timing` | each stage's grant path against its wait, and D − P skew in both orders, at tt and ss_cold |
| `make decks` | rewrites `benches/convert.sp`, `benches/sweep.sp` and `benches/supply.sp` from `scripts/make_frame_decks.py` |

CI (`.ci/run`) installs the Python packages of `requirements.txt` and the Debian
packages it uses, and then runs `make test`. It needs ngspice, Yosys, Icarus Verilog and
`signoff` on the path, and the SKY130 kit under `$PDK_ROOT`.

| bench | CPU time | run |
|---|---|---|
| whole sign-off | 154 min (34 min wall on 8 cores) | `signoff run`, all benches and corners |
| lsb | 4.1 min at tt | `signoff sim ... lsb --corner tt` |
| settle | 2.2 to 2.6 min a corner | `signoff sim ... settle`, tt, ss_cold and ff_hot |
| convert | about 25 min at tt | `signoff sim ... convert --corner tt`, with an earlier bias of the same size of netlist |

The other benches' times were not recorded separately. `.ci/run` has not yet been
timed on a clean clone.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block (`tdc_unit`, `tdc_line`, `tdc_wait`, `tdc_mutex`, `tdc_steer`, `tdc_stages`, `tdc_rx`, `tdc_iref`, `tdc_bias`, `tdc_analog`, `tdc`) |
| `rtl/` | the control logic and its synthesis rules |
| `benches/` | ngspice decks and the scripts that turn their records into figures |
| `sizing/` | the sweeps that the device sizes come from, with their tables |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | pytest tests of the measurement code and the logic's netlist |
| `doc/` | the design review and the notes on design failures |
