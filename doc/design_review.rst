Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through
it. A second reading of the plan added three cases (S1 to S3). The table keeps each
failing case, how severe it is, the fix, and the test or run that covers it. Where the
covering part is not built yet, the row says so and the part is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - A plain NAND receiver passes a short STOP pulse, the pulse ends before the MUTEX
       chain has taken it, and a −47.5 LSB input decodes as +63.
     - breaks function
     - ``tdc_rx`` is an edge latch that sets on a rising edge and holds until RST.
     - ``convert``, fine frame with 1 ns START and STOP pulses
   * - F2
     - A late echo still high when the window opens enters as a new edge, so a
       −2.9 ns code comes out valid instead of +63.
     - breaks function
     - ``tdc_rx`` arms only after it has seen its input low while ARM is high. RST and
       ARM are separate signals (ARM now rises with RST's fall, see S1).
     - ``convert``, fine frame with STOP high across ARM's rise, expected +63
   * - F3
     - A wait shorter than the grant path makes the earlier edge wait for its grant, and
       a 0.3 LSB shortfall gives six missing codes.
     - breaks function, DNL
     - Tm − t(MT) is at least 1.3 times the grant path at ss_cold.
     - ``make timing`` (stage_timing at tt and ss_cold), recorded in
       ``doc/stage_timing.rst``; dnl and missing_codes wait for the model
   * - F4
     - The ±0 code widths are w0 ∓ offset with w0 summed over 75 units, so a passing
       offset and a short w0 give DNL above 0.5 LSB.
     - breaks DNL
     - σ(T_u)/T_u ≤ 1.2 % fine, sign offset with 3σ mismatch ≤ 0.15 LSB.
     - ``offset`` (offset_zero) and ``path63`` (path63_sigma); dnl waits for the model
   * - F5
     - Absolute edge times in the LSB figure give 63 T_u − T_in, which is negative.
     - breaks lsb and path63 rows
     - Each edge's own input time is subtracted, T_in is 12.6 ns fine and 50.4 ns
       coarse, and the run fails unless all seven A grants are high.
     - ``tests/test_figures.py`` (known edge times, a low and a garbled grant)
   * - F6
     - A signed offset of −0.05 LSB meets a max-only row by its sign.
     - breaks offset_zero
     - ``zero_lsb`` is \|threshold\| over the run's LSB and ``zero_ps`` stays signed.
     - ``tests/test_offset.py`` (offsets of both signs)
   * - F7
     - A small-signal settling budget misses the large-signal charge of the decoupling
       and the coarse range's lower current, so coarse power-up takes 5 to 18 µs.
     - breaks settle rows
     - 2 % within 3 µs at ss_cold, large signal, both ranges, on every bias line (VBN
       only, since the unit lost its PMOS starving device).
     - ``settle`` on N and P replicas, both ranges, both ramps, both directions
   * - F8
     - With stage8 alone drawn, the offset and most units stay schematic.
     - breaks offset_zero and the typical LSB rows as specified
     - The core is drawn from leaf cells, each listed with its layout.
     - ``signoff/tdc.toml`` lists ``tdc_unit``, ``tdc_wait``, ``tdc_mutex`` and ``tdc_steer``
       with their layouts, so every instance simulates extracted; ``signoff/core.toml``
       (DRC, LVS and the extracted stage's LSB)
   * - F9
     - A VALID hold-off counted from RST_N ends while a slow VDD ramp is still low.
     - breaks function
     - No hold-off in the logic. The datasheet asks for RST_N low until both supplies
       are up and for codes to be discarded for 5 µs after RST_N or a range change.
     - ``settle`` from power-up; README, datasheet section
   * - F10
     - A hold-off forces every whole-converter bench through microseconds of transient.
     - wastes CI time
     - No hold-off. Whole-converter benches start from the DC operating point and stay
       within 1.2 µs (convert) and 0.8 µs (supply).
     - CPU times in the README
   * - F11
     - Free-running capture flops alone draw 67 to 105 µA.
     - minor
     - Capture flops are clock-gated to once a frame.
     - ``supply`` (supply_fine)
   * - F12
     - Ordinary inputs near full scale saturate at a low but legal LSB, so a good
       converter fails the function rows.
     - breaks function rows
     - Ordinary inputs within ±3 ns fine and ±12 ns coarse, saturating inputs checked
       for ±63 on their own.
     - ``convert``; ``tests/test_figures.py`` (a known 80 ps LSB)
   * - F13
     - Reading +0 and −0 both as 0 lets an ideal converter score 0.49 LSB.
     - breaks function rows, model agreement
     - A code reads as m for s = 1 and as −m − 1 for s = 0.
     - ``tests/test_figures.py`` (the ±0 reading)
   * - F14
     - The logic's wiring on the grants slows the steer by hundreds of picoseconds.
     - breaks DNL, function
     - The logic reads buffered copies QA and QB.
     - ``make timing``, with a flop input and a wire estimate on QA and QB
   * - F15
     - An MT tap on the wait chain sees the winner's NAND switch, 2.6 ps of skew.
     - breaks DNL
     - MT comes from a side-branch buffer of its own.
     - ``make timing``, D − P skew in both arrival orders
   * - F16
     - The mean of the two supply currents halves the figure.
     - breaks supply rows as a check
     - The figure is the time average of I(VDD) + I(VDDD) over whole frames.
     - ``tests/test_figures.py`` (supply figure)
   * - F17
     - A late edge ends a conversion at the capture edge and leaves a flop metastable.
     - minor
     - The earlier edge comes at least 3 ns after ARM and the conversion ends 5 ns
       before the capture edge.
     - ``convert``, fine frame with the latest START
   * - S1
     - START sits at one place in the frame before the sign is known. At ss_cold with
       an 800 ps coarse LSB, STOP leading by 25.2 ns puts START at 28.2 ns, and a
       missing STOP then ends at 87.8 ns, after the 80 ns window. The fine range
       conflicts in the same way.
     - breaks function at corners
     - ARM rises with RST's fall at the start of cycle 1, so the window is 40 ns fine
       and 90 ns coarse. START has one slot, 16 ns after ARM fine and 28.5 ns coarse
       (R4). The slow corner is sized for STOP leading by at most 13.0 ns fine and
       25.5 ns coarse, 3 ns after ARM; the input range is stated (V5).
     - ``convert`` places START at its slot in every frame, with a missing STOP and STOP
       leading by 12.8 ns fine and 25.4 ns coarse in both ranges; function_corners
   * - S2
     - ARM is internal and no output marks the frame, so the user cannot place START,
       and VALID has no stated timing.
     - breaks use of the IP
     - ``tdc`` has an ARM output. CODE, VALID and ERR change at the CLK edge that
       starts cycle 0 and hold for the whole next frame. During reset RANGE passes
       straight to the bias, so no frame moves when RST_N rises.
     - ``convert`` reads each frame 8 ns after its capture edge; the logic's smoke
       test (``tests/test_ctrl_netlist.py``)
   * - S3
     - A reference that never starts reads about 0 % settling error when the final
       value comes from the same transient.
     - breaks settle_powerup as a check
     - The final value comes from the live operating point at the same corner and
       range, and the run fails if the transient's end differs from it by more than 2 %.
     - ``settle``

Review of the first landed circuits
-----------------------------------

The first whole-converter cut was then read as netlists and figures (R1 to R6), its changed
plan was reviewed again (V1 to V5), the landed reference and bias were run over mismatch
(R7), and the budgets were recomputed once more (B1 to B3). Where a row is still open, the
part is listed in ``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The static unit's restoring devices fight the starved edges, so T_u ≈ 69 ps +
       800 ps·µA/I, the coarse/fine ratio is 2.2, and the coarse LSB is 240 ps at tt.
     - breaks lsb rows
     - A precharged unit with one timed edge, its restoring devices off for the whole
       window. Its sense inverter still lags the slow ramp by a time that does not scale as
       1/I, which has a floor near half of T_u at 100 ps in this kit, so the ratio stays
       near 2 (``doc/unit_precharged.rst``). lsb_coarse_typ and lsb_coarse_corners stay open.
     - ``sizing/chain.txt`` (ten-unit chain at three corners); ``lsb`` at every corner
   * - R2
     - Starving devices in moderate inversion give 6 to 7 % per unit, path63 0.0144.
     - breaks path63
     - The starving device is 6/0.5 µm in strong inversion, sized from the gm/I_D table;
       σ(T_u)/T_u is 0.86 % at tt and 1.08 % at ss_cold in a fixed-seed chain, and path63
       reads 0.0024 over 30 samples.
     - ``sizing/gmid.txt``, ``sizing/chain.txt``; ``path63`` (30 samples)
   * - R3
     - The 12.6 ns lsb input no longer spans 63 units at ss_cold, so no figure is printed.
     - breaks lsb rows as checks
     - T_in is 26 ns fine and 80 ns coarse with START at 8 ns, enough for T_u up to 2.5
       times nominal.
     - ``lsb`` at ss_cold; ``doc/offset_bench.rst`` (a slowed copy at 312 and 937 ps)
   * - R4
     - With the coarse START at 40 ns and T_u at 800 ps, a missing STOP ends after the
       window.
     - breaks function at corners
     - The coarse START slot is 28.5 ns after ARM.
     - ``convert`` at every corner, missing STOP in both ranges
   * - R5
     - offset simulated the whole top 16 times a sample, 96 of CI's 193 CPU minutes.
     - wastes CI time
     - The bisection runs the front alone (receivers, the sign stage's waits, MUTEX and
       steer with the first units as loads) from a bracket of tens of picoseconds that
       widens while both ends agree, and the LSB comes from one line8 run.
     - ``offset``'s CPU time in the README
   * - R6
     - No gm/I_D table in ``sizing/``.
     - minor
     - A gm/I_D sweep of nfet_01v8 and pfet_01v8 at the lengths in use, with its threshold
       spread from a fixed-seed run.
     - ``sizing/gmid.py``, ``sizing/gmid.txt``
   * - R7
     - The shared current spreads by 2.5 to 3.4 % over mismatch and reaches path63 one to
       one.
     - breaks path63
     - The reference has K = 16, I·R of 0.26 V and area in its pair, mirror, legs and
       resistor (0.14 % over 30 samples). The VBN diode is 45 copies of the starving device
       in three series strings (0.17 %). Together 0.32 % with the replicas' own σ/8, and
       path63 reads 0.0024.
     - ``sizing/spread.txt``, ``sizing/chain_bias_mismatch.txt``; ``path63``
   * - V1
     - The reference was swept with typical resistors only, and the corners move it to 0.62
       and 1.56 times tt.
     - breaks lsb corner rows
     - The reference is swept with the resistor corners (0.571 and 1.70 times tt at the
       locked corners), and the unit's threshold scales with VDD.
     - ``sizing/iref_corners.txt``; ``lsb`` at every corner
   * - V2
     - A static unit's restoring devices are gated by its own slow nodes and fight the edge.
     - breaks lsb coarse rows
     - The precharge device is gated by the unit's inverted RST, and an enable device in
       series with the switch cuts the starving path in reset.
     - ``sizing/chain.txt`` (ratio at ff_hot, coarse)
   * - V3
     - A starving device with its source on the switched node draws charge from VBN and
       keeps it, so line32 slows along its length.
     - breaks function, dnl
     - The starving device keeps its source on VSS.
     - ``make kick``: 0.44 mV at tt, first and last units of line32 within 3 %
       (``doc/bias_kick.rst``)
   * - V4
     - σ(T_u) counted the starving device only, not the device that ends the swing.
     - breaks dnl budget
     - σ(T_u) is measured on a chain with mismatch on every device (0.86 % at tt). The
       split into starving device, sense inverter and capacitance was not measured.
     - ``sizing/chain.txt``
   * - V5
     - With START at 28.5 ns coarse, a STOP that leads by more than 28.5 ns comes before
       ARM rises and is not seen.
     - breaks function as benched
     - The input range is stated: STOP before ARM rises (below −16.0 ns fine, −28.5 ns
       coarse) reads +63; one in the first 3 ns after ARM rises reads −64. −12.8 and
       −25.4 ns must read −64 and a coarse −30 ns input reads +63.
     - ``convert``; README, "Frame timing"
   * - B1
     - A reference sized for 0.2 % cannot settle: tens of pF on NB at 4 µA a branch.
     - breaks settle rows
     - The core runs at 40 µA a branch, RANGE steers the legs' drains, and the kick is
       sized for NB's charge. The reference alone settles to 2 % in 2.3 µs at ss_cold after
       a 1 µs ramp, just over its 2 µs budget; settle_powerup and settle_range are met.
     - ``settle`` at every corner; ``sizing/iref_settle.txt``
   * - B2
     - At 1.26 % per unit and a 0.15 LSB offset, the ±0 code widths break the DNL at the
       worst corner.
     - breaks dnl
     - σ(T_u) ≤ 1.2 % at every corner. The chain reads 0.86, 1.08 and 1.04 % at tt,
       ss_cold and ff_hot.
     - ``sizing/chain.txt``; dnl waits for the model
   * - B3
     - A typical fine LSB of 108 ps reads 200 ps at ss_cold.
     - breaks lsb corner rows
     - The reference's leg count sets the typical LSB near 100 ps: twenty legs give 98.2 ps
       at tt and 174.4 ps at ss_cold with the extracted leaf cells, and 100.2 ps on the
       extracted stage alone.
     - ``lsb`` at tt and ss_cold; the extracted figure waits for the drawn core

Review of the precharged unit
-----------------------------

A reviewer with no part in the design then read the changed circuits and benches and ran
small probes of its own (schematic, tt, ss_cold and ff_hot).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The node M between the enable device and the switch held 0 V after a unit fired and
       its charge after an idle frame, so a unit timed 95.3 ps after a firing frame and
       117.4 ps after an idle one (fine, tt), and +2.95 ns read 30 after a normal frame and
       25 after a frame with no edges.
     - breaks function, dnl, model agreement
     - M is precharged with X in reset, through a PMOS pair that waits for IN to fall.
     - ``benches/unit_history.sp``: the three histories agree to 0.01 % at tt, ss_cold and
       ff_hot
   * - C2
     - The single-shot benches (lsb, path63, offset's line8, kick, stage timing, the
       chains) timed the first window after the operating point, 6 to 13 % off the
       converter's steady state.
     - breaks lsb rows as checks
     - Removed by C1's fix, since the first window now equals every later one.
     - ``benches/unit_history.sp``; ``convert``'s fitted fine LSB against ``lsb``
   * - C3
     - function_typ and function_corners failed and were not in the pending list, so CI
       would end in SIGNOFF FAIL.
     - breaks a check
     - After C1, function_typ is met at tt (0.37 LSB). function_corners stays open at
       ss_cold and ff_hot, with the coarse LSB rows, and is listed.
     - ``convert`` at every corner; ``signoff/pending``
   * - C4
     - The stage delays of a conversion are 7.8 ns at ss_cold, not the plan's 4.4 ns, so a
       fine missing STOP ends 4.7 ns before the capture edge instead of 5 ns.
     - minor
     - Recorded. At the measured ss_cold fine LSB (179 ps) the last grant comes about
       3.7 ns before capture. The logic's timing at that edge is not checked yet (its flow
       is not built). The coarse range at its 800 ps row limit would end after the window;
       the design's 461 ps ends near 69 ns.
     - ``convert`` at ss_cold (missing STOP reads +63)
   * - C5
     - STOP leading by 25.4 ns coarse reads −64 only while the coarse LSB is at most
       403 ps, and ss_cold reaches 470 ps with the extracted cells.
     - breaks function at ss_cold
     - None in this cut. The case stays as specified and fails at ss_cold. The coarse LSB
       is out of its rows for the reason in R1, and the START slot stays at 28.5 ns.
     - ``convert`` at ss_cold; listed under function_corners
   * - C6
     - The reference's corner table and spread table held an older reference's figures,
       and the pending reasons and some documents were stale.
     - minor
     - ``sizing/iref_corners.txt`` and ``sizing/spread.txt`` rerun on the committed cells,
       pending reasons and documents rewritten.
     - ``signoff sim sizing/spread.toml spread --samples 30``

Review of the landed model, logic and drawn core
------------------------------------------------

A reviewer with no part in the design read the circuits, benches and sign-off logs of the
landed converter, ran a clean clone through ``.ci/run`` with an empty HOME, and swept a
ten-unit chain at the currents that the coarse range would need. The rows below are the
ones on the cost of sign-off and on the model's agreement. The reviewer's rows on the
coarse range (R8 to R11, N1 to N3 and N5) are taken up with the coarse range's own work and
are listed in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - ``.ci/run`` needed 419 CPU-minutes (89.5 minutes on 8 cores, about 3.5 hours on
       two). Magic extracted every finger as a device, so the unit's 10 devices became 19
       and the wait's 24 became 42, and the lsb, path63 and model runs simulated the whole
       analog top (2 658 MOSFETs) though each reads only lines or stages.
     - blocks landing
     - Every device of the unit, wait, MUTEX and steer is drawn as one finger (unit 10,
       wait 24, ``tdc_stage8`` 236 in place of 398), with node M's drain drawn so that the
       unit's node capacitance, and so its delay, stays where the fingered drawing had it.
       lsb runs the six lines on the real reference and bias, path63 the receivers and the
       two tracks with the steers held on A, and the model one deck of the D track's
       lines and one of the stage fronts.
     - ``.ci/run`` prints every ngspice run's CPU, peak memory and MOSFET count
       (``scripts/run_cost.py``); "Cost of a sign-off run"
   * - R13
     - Each whole-converter run held 2.6 GB from its first time point, and eight of them
       at once filled the 24 GB machine, so the kernel killed agree's ss_cold run and a
       commit whose own run had passed failed CI.
     - blocks landing
     - Fewer MOSFET instances in every run (R12). The whole converter with its logic now
       holds 1.88 GB (convert and supply at tt), path63 1.26 GB, lsb 0.88 GB, each run
       alone under ``/usr/bin/time``; in the CI run of e0f3197 no run held more than
       1.86 GB.
     - the per-run table of ``.ci/run``, its largest run
   * - R14
     - model_agreement read 1 LSB at ss_cold, its limit: +35, +43, +51 and +59 read one
       code further out in the CI run of 7d84ea3. The block frames that gave the model its
       units were the first frames after the operating point, where RST's edges have not
       yet brought VBN to its running level (4 mV low in frame 0 at ss_cold).
     - model_agreement at the next small change
     - agree runs three conversions before its block frames, in the same transient as the
       sixteen conversions, so VBN at the block frames lies within the conversions' range
       (968.14 mV against 966.84 to 968.42 mV at ss_cold), and it prints each input's
       transistor-minus-model time at every stage and line (``residuals.csv``). The model
       bench's block runs are split in two decks, neither of which holds the whole analog
       top: the lines of the D track with their A waits, MUTEXes and steers on the real
       reference and bias, and the stage fronts with one unit in place of each line.
     - ``agree`` at every corner: 0 LSB at tt and ss_cold (one-finger extracted cells),
       the residuals in "Numpy model", section "Agreement with the transistors"

Review of the changed plan
--------------------------

A second review read the specification, the lock and the plan as changed by R8 to R14. Its
row on the cost of sign-off is below; its rows on the coarse range (N1 to N3 and N5) are
taken up with the coarse range's own work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N4
     - The CI budget counted the benches only: 200 CPU-minutes and 45 minutes on 8 cores
       leave about 20 minutes that do not spread over cores, so two cores need about 120
       minutes, CI's whole limit, before the build, the layout checks and the faults'
       reruns.
     - high, blocks landing
     - The budget is the whole ``.ci/run``: about 160 CPU-minutes with the build, both
       configurations and the faults, every ngspice run under 20 CPU-minutes and 2 GB, and
       one clean-clone run pinned to two cores (``taskset -c 0,1``), which must end within
       105 minutes. ``.ci/run`` prints its wall time with the core count, the CPU time of
       all its children, and a table of every bench's runs.
     - the two-core clean-clone run in "Cost of a sign-off run"; ``ci-time`` in
       ``signoff/pending`` while it misses

Restart after a supply outage
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - O1
     - After a 1 µs outage NA kept its charge, XMD cleared KICK, and the current was 99.9 %
       off 5 µs later.
     - breaks settle_powerup
     - KICK is held up until NA is live and the mirror conducts.
     - ``settle`` outage cases; ``sizing/iref_outage.txt``
   * - O2
     - After a 0.2 µs dip to 0.4 V, XKP lifted KICK too late; 2.14 % off at 5 µs (ss_cold).
     - breaks settle_powerup
     - XKP is four times stronger.
     - ``settle`` dip cases; ``sizing/iref_outage.txt``
