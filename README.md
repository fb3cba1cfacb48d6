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

The figures below come from the CI run of a clean clone of commit a8fecd2 pinned to two
cores, recorded further down (`signoff run signoff/tdc.toml`, 2026-12-24). In every
transistor run the unit, wait, MUTEX and steer simulate from their extracted layouts, each
device drawn as one finger, and the receivers, the reference, the bias and the logic from
their schematics and the kit's cell netlists. The linearity and jitter rows come from the
numpy model (`model/tdc.py`, `doc/model.rst`), whose unit delays, stage skews and MUTEX
offsets are measured by block runs of those circuits at the same corner and mismatch
sample: one run of the lines of the D track on the real reference and bias, and one of the
seven stage fronts. The datasheet, `doc/datasheet.md`, gives every row at every corner
from the same run (`make datasheet COMMIT=a8fecd2` in that clone).

| row | figure | limit | status |
|---|---|---|---|
| LSB, fine, tt | 98.4 ps | 90 to 110 ps | met, extracted core |
| LSB, coarse, tt | 195.0 ps | 360 to 440 ps | missed |
| LSB, fine, every corner | 68.2 (ff_hot) to 162.4 ps (ss_cold) | 50 to 200 ps | met |
| LSB, coarse, every corner | 112.2 (ff_hot) to 394.2 ps (ss_cold) | 200 to 800 ps | missed at ff_hot |
| zero-input offset, 5 samples at each corner | at most 0.137 LSB (ss_cold) | ≤ 0.5 LSB | met, extracted core |
| 63-unit path sigma/mean, tt, 30 samples | 0.00237 | ≤ 0.00397 | met |
| DNL, fine, 3 samples at each corner | at most 0.484 LSB (ss_cold) | ≤ 0.5 LSB | met, model |
| missing codes, 3 samples at each corner | 0 | 0 | met, model |
| INL, fine, 3 samples at each corner (stretch) | at most 0.392 LSB (ss_cold) | ≤ 0.5 LSB | met, model |
| rms jitter of the longest path (stretch, an estimate from `.noise`) | at most 0.021 LSB (ss_cold) | ≤ 0.2 LSB | met, model |
| model against transistors, 16 code-centre inputs at each corner | 0 LSB at every corner | ≤ 1 LSB | met |
| settling after power-up, worst corner | 0.049 % (ss_cold) | ≤ 2 % | met |
| settling after a range change, worst corner | 0.007 % (ss_cold) | ≤ 2 % | met |
| supply current, fine, tt | 377.8 µA | ≤ 450 µA | met |
| supply current, coarse, tt | 262.2 µA | ≤ 450 µA | met |
| whole converter, worst code off the line, tt | 0.35 LSB | ≤ 1 LSB | met |
| whole converter, worst code off the line, every corner | 0.41 LSB (ss_cold), 15.0 LSB (ff_hot) | ≤ 1 LSB | missed at ff_hot |
| logic bench in Icarus: failed checks, unknown outputs after reset | 0, 0 | 0, 0 | met |
| routed logic: setup slack (slow), hold slack (fast), routing violations | 0.823 ns, 0.155 ns, 0 | ≥ 0, ≥ 0, 0 | met |

Against the CI run of 7d84ea3, on the fingered cells with the whole analog top in the
lsb, path63 and model runs: the fine LSB moved from 98.2 to 98.4 ps at tt, from 174.4 to
162.4 ps at ss_cold and from 65.8 to 68.2 ps at ff_hot; the coarse LSB from 200.6 to
195.0 ps at tt; the largest offset from 0.091 to 0.137 LSB; path63 from 0.00284 to
0.00237; the largest DNL from 0.293 to 0.484 LSB and the largest INL from 0.477 to 0.392
LSB; agree at ss_cold from 1 to 0 LSB; the supply currents from 368.9 and 258.2 µA to
377.8 and 262.2 µA; and the whole converter from 1.01 to 0.35 LSB at tt and from 64 to
0.41 LSB at ss_cold. The DNL's rise comes with the one-finger cells, not with the split
model bench: the whole-top deck on the same cells reads up to 0.477 LSB at ss_cold
(`doc/model.rst`, "Block runs"); its cause is not traced.

At ff_hot the coarse LSB of 112 ps saturates the ±11.6 ns coarse inputs, which follows from
the coarse LSB. At tt both ranges now lie within 0.35 LSB of their lines. The coarse frame
at −4.6 ns that read 0.8 to 1.0 LSB off the coarse line with the fingered cells was not
traced frame by frame, so why it moved is not known (`doc/coarse_start.rst`).

The model and the transistors give the same code at all sixteen inputs at every corner.
agree now runs three conversions before its block frames, so that VBN has reached its
running level, and prints each input's transistor-minus-model time at every stage and
line (`doc/model.rst`, "Agreement with the transistors"). With the block frames first, as
in the run of 7d84ea3, four inputs at ss_cold read one code further out (+35, +43, +51 and
+59 read +36, +44, +52 and +60).

Other figures: the step on VBN during a full-scale path is 0.92 mV fine and 1.47 mV coarse
at tt, and 0.69 and 1.05 mV at ss_cold, against its 1 mV budget (`make kick`,
`doc/bias_kick.rst`, one-finger extracted leaf cells);
the stage's grant margin is 1.82 and its D − P skew within 0.99 ps at ss_cold with the
one-finger extracted cells (`make timing` on commit c7ebd33; `doc/stage_timing.rst` holds
the fingered cells' run, 1.75 and 0.9 ps); and the crossings of the corner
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
T_in and a missing STOP still convert inside the window at the slow corner. That corner is
sized for a STOP at least 3 ns after ARM rises, so that STOP leads START by at most 13.0 ns
in the fine range and 25.5 ns in the coarse range. A STOP before ARM rises is not seen, so
the frame reads as a missing STOP (+63), and one in the first 3 ns after ARM rises reads
−64. For example, a coarse input of −30 ns reads +63, while −25.4 ns reads −64. The receivers arm only after they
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

`.ci/run` prints, after the tests, a table of every bench's ngspice runs: the MOSFET
instances of one run, the number of runs, their CPU and their largest resident memory,
read from `/proc` every 2 s (`scripts/run_cost.py`), and then its wall time with the core
count and the CPU time of all its children. The budget is the whole run within 160
CPU-minutes and 105 minutes on two cores, with every ngspice run under 20 CPU-minutes and
2 GB (`doc/ci_cost.rst`).

`.ci/run` on a clean clone of commit a8fecd2 with an empty HOME, pinned to two cores
(`taskset -c 0,1 bash .ci/run`), took 134 minutes on 2026-12-24 against the 105 of the
budget. `signoff/core.toml` ended in SIGNOFF PASS and `signoff/tdc.toml` in SIGNOFF OPEN:
every failing row of its spec check is on the pending list, and its faults check caught all
three planted faults (the line16 unit at a DNL of 1.76 to 3.35 LSB against 0.5, the inverted
XOR term with 8 030 failed checks, the dropped start-up kick with no settling figure at two
of three corners). That run itself ended with status 1, because its run-cost watcher had
stopped early on an exiting ngspice process, so it printed no run table. With the watcher
mended, a clean clone of commit e0f3197 with an empty HOME passed `.ci/run` on all 8 cores
in 62.5 minutes (3 751 s), with the same verdicts, the same caught faults and every
figure of both configurations the same. Its table of runs, with up
to eight ngspice runs at once, each of which then takes more CPU than on a quiet machine:

| bench | runs | MOSFETs a run | CPU-minutes a run | CPU-minutes in all | peak MB |
|---|---|---|---|---|---|
| stage8 (core) | 1 | 411 | 0.1 | 0.1 | 362 |
| agree | 3 | 2 519 | 24.5 to 29.3 | 80.3 | 1 858 |
| convert | 3 | 2 519 | 21.9 to 23.8 | 68.1 | 1 836 |
| lsb | 3 | 1 061 | 1.9 to 2.3 | 6.1 | 857 |
| model | 18 (a lines and a fronts run for each of 9 samples) | 1 350, 1 135 | 1.2 to 3.1 | 38.3 | 1 085 |
| model, line16 fault | 18 | not counted (the fault's copy was gone) | 1.2 to 3.0 | 35.6 | 1 087 |
| offset | 173 | 307, 223 | under 0.1 | 3.9 | 262 |
| path63 | 30 | 1 537 | 1.3 to 1.9 | 49.9 | 1 231 |
| settle | 3 | 894 | 1.2 to 1.4 | 4.1 | 720 |
| settle, start-up fault | 3 | 893 | 1.2 to 1.7 | 4.1 | 719 |
| supply | 1 | 2 519 | 10.3 | 10.3 | 1 836 |

Its ngspice runs took 300.8 CPU-minutes in all, the longest 29.3 (agree) and the largest
1.86 GB (agree). Its line for the CPU of all its children read 0.0 minutes, since `times`
ran in a pipeline's subshell. That line is mended, and the mended lines alone read a child's
3 s of CPU as 0.1 minutes, but no whole CI run has printed it since. On
the two-core run, one run a core, the runs' own times came to about 232 minutes, agree's
about 20 a run. Every run is now under 2 GB, but the whole stays above the 160 CPU-minutes
and the 105 minutes of the budget (`ci-time` on the pending list), and the three
whole-converter benches, which the one-finger cells cut by a fifth but no bench split can
shorten, take about half of it (`doc/ci_cost.rst`).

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
