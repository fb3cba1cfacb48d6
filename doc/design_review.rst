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
     - 2 % within 3 µs at ss_cold, large signal, both ranges, VBN and VBP.
     - ``settle`` on N and P replicas, both ranges, both ramps, both directions
   * - F8
     - With stage8 alone drawn, the offset and most units stay schematic.
     - breaks offset_zero and the typical LSB rows as specified
     - The core is drawn from leaf cells, each listed with its layout.
     - not built yet (``core-layout`` in the pending list)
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
       and 90 ns coarse. START has one slot, 16 ns after ARM fine and 40 ns coarse.
       A missing STOP from there ends in time for T_u up to 210 ps fine and 590 ps
       coarse, which is the design's T_u budget at ss_cold. In the coarse range STOP
       may lead by at most 37 ns, since an earlier STOP falls before the window.
     - ``convert`` places START at its slot in every frame; at ss_cold through
       function_corners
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
