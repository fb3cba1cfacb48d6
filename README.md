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
RANGE -> tdc_ctrl -> tdc_iref (x4 mirror) -> tdc_bias -> VBN to every unit
CLK, RST_N -> tdc_ctrl -> RST, ARM (to the receivers, MUTEXes and steers; ARM also a pin)
```

The datasheet, `doc/datasheet.md`, describes the IP as a user sees it: pins, frame timing,
ranges, settling, and every row of the specification at every corner with its figure and
the run that made it.

## Design

Each delay unit is precharged. In reset its node X (and the node M below its enable
device) is charged to VDD. In the window a rising IN closes a switch to a starving NMOS,
whose source sits on VSS and whose gate is the shared VBN line, and that current
discharges X. A CMOS inverter senses X near VDD/2 and raises OUT, which starts the next
unit. No device fights the timed edge, and every unit is its own instance. The
starving device (6/0.5 µm) is in strong inversion, so a unit's delay spreads by about 1 %
over mismatch (`sizing/chain.txt`, schematic, one fixed-seed chain of 40 units).

All units copy one current. The reference is a constant-gm beta multiplier (K = 16,
I·R of 0.26 V) with matched area in its pair, mirror, output legs and resistor, and RANGE
steers fifteen of its twenty output legs to VSS in the coarse range. The bias turns that
current into VBN with a diode made of 45 copies of the starving device in three series
strings, so the unit and the diode follow one another over the corners. The reference and
the diode together spread the units' current by about 0.3 % over mismatch
(`sizing/spread.txt`, schematic, 30 samples at tt).

The unit's sense inverter lags the slow ramp on X by a time that does not scale with the
current, about two thirds of the 100 ps fine LSB (`sizing/chain.txt`). The coarse range, a quarter of the
current, therefore reaches only about 2.1 times the fine LSB instead of four, and the
coarse LSB misses its rows (see `doc/unit_precharged.rst` for the attempts and the floor
behind it).

## Drawn core

The eight-unit stage `tdc_stage8` is drawn by `layout/draw.py` (gdstk) from four leaf
cells, the unit, the wait, the MUTEX and the steer, and every one of those cells in the
converter simulates from its extracted layout. Every device is drawn as one finger, so the
extracted unit has its schematic's 10 devices and the wait its 24. The two waits and the
steer share one row under the MUTEX, B's wait the mirror image of A's about the MUTEX's
axis, and the ten units of the two tracks fill two rows below with a dummy unit at each
end (`doc/layout.rst`). `signoff run signoff/core.toml` passes: zero DRC errors in
KLayout's deck and Magic's full rules, an LVS match in netgen, and a fine LSB of 101.1 ps
on the extracted stage at tt (row 90 to 110 ps). Its planted fault, the unit's sense NMOS
left out of the drawing, is caught by LVS. The picture below is drawn from
`build/gds/tdc_stage8.gds` by `make layout-png`.

![the drawn tdc_stage8](doc/stage8.png)

## Results

The figures below come from the CI run of a clean clone of commit 7d84ea3 recorded further
down (`signoff run signoff/tdc.toml`, 2026-12-23). In every transistor run the unit, wait, MUTEX and steer simulate from their
extracted layouts, and the receivers, the reference, the bias and the logic from their
schematics and the kit's cell netlists. The linearity and jitter rows come from the numpy
model (`model/tdc.py`, `doc/model.rst`), whose unit delays, stage skews and MUTEX offsets
are measured by block runs of those circuits at the same corner and mismatch sample. The
datasheet, `doc/datasheet.md`, gives every row at every corner.

| row | figure | limit | status |
|---|---|---|---|
| LSB, fine, tt | 98.2 ps | 90 to 110 ps | met, extracted core |
| LSB, coarse, tt | 200.6 ps | 360 to 440 ps | missed |
| LSB, fine, every corner | 65.8 (ff_hot) to 174.4 ps (ss_cold) | 50 to 200 ps | met |
| LSB, coarse, every corner | 108.1 (ff_hot) to 469.8 ps (ss_cold) | 200 to 800 ps | missed at ff_hot |
| zero-input offset, 5 samples at each corner | at most 0.091 LSB (ss_cold) | ≤ 0.5 LSB | met, extracted core |
| 63-unit path sigma/mean, tt, 30 samples | 0.00284 | ≤ 0.00397 | met |
| DNL, fine, 3 samples at each corner | at most 0.293 LSB (ss_cold) | ≤ 0.5 LSB | met, model |
| missing codes, 3 samples at each corner | 0 | 0 | met, model |
| INL, fine, 3 samples at each corner (stretch) | at most 0.477 LSB (ff_hot) | ≤ 0.5 LSB | met, model |
| rms jitter of the longest path (stretch, an estimate from `.noise`) | at most 0.020 LSB (ss_cold) | ≤ 0.2 LSB | met, model |
| model against transistors, 16 code-centre inputs at each corner | 0 LSB at tt and ff_hot, 1 LSB at ss_cold | ≤ 1 LSB | met |
| settling after power-up, worst corner | 0.050 % (ss_cold) | ≤ 2 % | met |
| settling after a range change, worst corner | 0.007 % (ss_cold) | ≤ 2 % | met |
| supply current, fine, tt | 368.9 µA | ≤ 450 µA | met |
| supply current, coarse, tt | 258.2 µA | ≤ 450 µA | met |
| whole converter, worst code off the line, tt | 1.01 LSB | ≤ 1 LSB | missed |
| whole converter, worst code off the line, every corner | 64 LSB (ss_cold), 17.4 LSB (ff_hot) | ≤ 1 LSB | missed |
| logic bench in Icarus: failed checks, unknown outputs after reset | 0 of 45 452, 0 (946 frames) | 0, 0 | met |
| routed logic: setup slack (slow), hold slack (fast), routing violations | 0.823 ns, 0.155 ns, 0 | ≥ 0, ≥ 0, 0 | met |

At ss_cold every conversion is right except STOP leading by 25.4 ns in the coarse range,
which needs a coarse LSB of at most 403 ps for −64 against 470 ps there. At ff_hot the
coarse LSB of 108 ps saturates the ±11.6 ns coarse inputs. Both follow from the coarse
LSB. At tt the fine range lies within 0.32 LSB of its line, and the 1.01 LSB comes from the
coarse frame at −4.6 ns, which lies 0.8 to 1.0 LSB off the coarse line, most likely because parts of
each stage's delay do not scale with the coarse range's quarter current (unit-fixed-part;
not traced frame by frame). Another frame, at +3.4 ns, sits
near a code threshold and flips with as little as the naming of the logic's netlist, which
moves the fitted line; the same circuits read 0.82 LSB in an earlier run
(`doc/coarse_start.rst`).

The model and the transistors give the same code at all sixteen inputs at tt and ff_hot.
At ss_cold the transistors read one code further out at four inputs (+35, +43, +51 and +59
read +36, +44, +52 and +60), which is the row's limit of 1 LSB; in the run of 0a58759 the
four were +43, +51, +59 and −36.

Other figures: the step on VBN during a full-scale path is 2.3 mV at tt and 1.6 mV at
ss_cold, over its 1 mV budget (`make kick`, `doc/bias_kick.rst`, extracted leaf cells);
the stage's grant margin is 1.75 and its D − P skew within 0.9 ps at ss_cold with the
extracted cells (`make timing`, `doc/stage_timing.rst`); and the crossings of the corner
ranges are in `doc/crossings.rst` (`make crossings`, extracted leaf cells).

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
| START slot after ARM rises | 16 ns | 28.5 ns |
| earliest STOP after ARM rises | 3 ns | 3 ns |
| latest STOP after START | any (later reads +63) | any (later reads +63) |
| earliest STOP before START | 13.0 ns | 25.5 ns |

START must arrive at its slot, within a few hundred picoseconds, so that both signs of
T_in and a missing STOP still convert inside the window at the slow corner. The input
range is therefore bounded below: STOP may lead START by at most 13.0 ns in the fine
range and 25.5 ns in the coarse range. An earlier STOP comes before ARM has been high for
3 ns and is not seen, so the frame reads as a missing STOP (+63). For example, a coarse
input of −30 ns reads +63, while −25.4 ns reads −64. The receivers arm only after they
have seen their input low while ARM is high, so an input that is still high when the
window opens is ignored and reads as missing.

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
| `make` | synthesises the logic with Yosys to sky130_fd_sc_hd cells, writes its SPICE netlist (`build/ctrl/tdc_ctrl.spice`), checks that the generated decks are current, and draws the four leaf cells and `tdc_stage8` into `build/gds` (`make layout`) |
| `make layout-png` | draws `build/gds/tdc_stage8.gds` into `doc/stage8.png` with the kit's layer colours (needs the klayout Python module, `$PYTHON_EXE` by default) |
| `make sim` | converts a short input sweep of the whole converter at typical and writes `build/sweep_tt.png` |
| `make test` | the tests and sign-off, as CI runs them (`pytest`, `signoff run signoff/tdc.toml` and `signoff run signoff/core.toml`) |
| `make timing` | each stage's grant path against its wait, and D − P skew in both orders, at tt and ss_cold |
| `make kick` | the step on VBN during a full-scale path, with its first and last unit delays, at tt and ss_cold |
| `make crossings` | the shortest bench of each block at the crossings of the corner ranges (`benches/crossings.toml`) |
| `make decks` | rewrites `benches/convert.sp`, `benches/sweep.sp` and `benches/supply.sp` from `scripts/make_frame_decks.py` |
| `make datasheet` | rewrites the table of `doc/datasheet.md` and its curves in `doc/datasheet/` from the last sign-off run in `build/signoff/tdc` |

CI (`.ci/run`) installs the Python packages of `requirements.txt` and the Debian
packages it uses, and then runs `make test`. It needs ngspice, Yosys, Icarus Verilog,
OpenROAD and `signoff` on the path, the SKY130 kit under `$PDK_ROOT` and the OpenROAD
flow scripts under `$FLOW_HOME` (by default `/opt/pdk` and `/opt/orfs/flow`).

Each bench's CPU time below is the CPU time of its ngspice processes, read with `ps` every
10 s during the CI run of a clean clone of 2026-12-23 (commit 7d84ea3), with all 8 cores
busy, one ngspice thread a run; on a quiet machine they read lower. The offset bench's is
the time from the first to the last file of each call, one thread each. The time-step,
solver and bypass settings behind these figures, and what each moves, are in
`doc/ci_cost.rst`.

| bench | CPU time | runs in a sign-off |
|---|---|---|
| lsb | 6.7 to 7.9 min a corner | tt, ss_cold, ff_hot |
| path63 | 1.6 to 2.0 min a sample | tt, 30 samples |
| offset | 0.5 to 0.8 min a call, 10 min in all | tt, ss_cold, ff_hot, 5 samples each |
| model | 7.0 to 8.5 min a sample | 3 samples at tt, ss_cold and ff_hot, and again for the line16 fault |
| agree | 23.9 to 27.5 min a corner | tt, ss_cold, ff_hot |
| settle | 3.2 to 3.4 min a corner | tt, ss_cold, ff_hot, and again for the start-up fault (2.3 to 3.4 min a corner) |
| supply | 17.4 min | tt |
| convert | 24.3 to 26.2 min a corner | tt, ss_cold, ff_hot |
| ctrl_bench, ctrl_flow | under a minute of OpenROAD; Icarus not read | once, and ctrl_bench again for the XOR fault |
| stage8 (core) | under a minute | tt, with DRC, LVS and extraction of the core |

Since that run the lsb bench simulates only the six lines of the path, each driven by its
stage's A wait and loaded by its output unit and the next stage's wait, on the real
reference and bias with the converter's other units idle (1 880 MOSFETs in place of the
analog top's 2 658), and reads 2.7 to 3.0 CPU-minutes a corner on a busy machine ("Cost
of a sign-off run", section "The lsb bench on its lines"). The path63 bench likewise
simulates only the receivers and the two tracks of the path, each steer held on the A grant
by inverters in place of its MUTEX (1 537 MOSFETs with the one-finger cells), in about 68
CPU-seconds a sample and 1.26 GB. Its 30 samples at tt read 0.00237
("Cost of a sign-off run", section "The path63 bench on its two tracks").

`.ci/run` on a clean clone of commit 7d84ea3 with an empty HOME took 89.5 minutes of wall
time on 8 cores and 419 CPU minutes, synthesis, tests and both sign-offs included, against
an aim of 60 minutes and 200 CPU minutes (`ci-time` on the pending list,
`doc/ci_cost.rst`); the run of commit 0a58759 before the settings took 105 minutes and 564
CPU minutes. `signoff/core.toml` ended in SIGNOFF PASS and `signoff/tdc.toml` in SIGNOFF
OPEN: every failing row of its spec check is on the pending list, and its faults check
caught all three planted faults in 2400 s: the line16 unit (DNL 1.66 to 3.08 LSB against
0.5), the inverted XOR term (8030 failed checks) and the dropped start-up kick (no settling
figure at 2 of 3 corners). Against the run of 0a58759 the path63 row moved from 0.00283 to 0.00284,
the largest DNL from 0.294 to 0.293 LSB and the coarse supply current from 258.3 to 258.2
µA; every other row's worst figure read the same to the digits shown.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block (`tdc_unit`, `tdc_line`, `tdc_wait`, `tdc_mutex`, `tdc_steer`, `tdc_stages`, `tdc_rx`, `tdc_iref`, `tdc_bias`, `tdc_analog`, `tdc`) |
| `rtl/` | the control logic and its synthesis rules |
| `layout/` | the gdstk script that draws the leaf cells and places `tdc_stage8` |
| `benches/` | ngspice decks and the scripts that turn their records into figures |
| `sizing/` | the sweeps that the device sizes come from, with their tables |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | pytest tests of the measurement code and the logic's netlist |
| `doc/` | the design review and the notes on design failures |
