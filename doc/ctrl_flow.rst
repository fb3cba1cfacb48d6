Control logic flow
==================

``tdc_ctrl`` is placed and routed by the stock OpenROAD flow scripts (``$FLOW_HOME``,
platform sky130hd) from ``scripts/ctrl_flow.sh``, which is the ``ctrl_flow`` bench. The
flow reads the SystemVerilog through its slang frontend, builds a 70 × 70 µm block on one
thread and writes everything under the bench's own folder, so nothing lands in the flow's
installation. The script then opens the routed ``6_final.odb`` once for each corner and
once for the layout, and ``scripts/flow_slack.py`` turns those readouts into the three
figures.

Corners
-------

The flow repairs both corners at once (``CORNERS = slow fast``, with a hold margin of
0.1 ns). The figures come from separate sessions, each with one Liberty file and the kit's
RC rules of that corner, extracted afresh from the routed layout. Both sessions read the
same SDC, which sets a 5 % derate on every cell and net delay (0.95 early, 1.05 late).

.. list-table::
   :header-rows: 1

   * - corner
     - Liberty
     - RC rules
   * - slow
     - ``sky130_fd_sc_hd__ss_100C_1v60``
     - ``rules.openrcx.sky130A.max.calibre``
   * - fast
     - ``sky130_fd_sc_hd__ff_n40C_1v95``
     - ``rules.openrcx.sky130A.min.calibre``

Constraints
-----------

The clock is 100 MHz with 0.2 ns of setup and 0.05 ns of hold uncertainty. Every input is
driven by a ``buf_2`` and every output carries 10 fF, except RST, which carries 0.3 pF
because it reaches the reset gates of every unit, MUTEX, steer and receiver.

.. list-table::
   :header-rows: 1

   * - port
     - budget
     - reason
   * - g[13:0]
     - arrives 5 ns after the edge at the latest, and may move at the edge itself
     - the grants settle 5 ns before the capture edge, and nothing in the block bounds the
       analog reset that clears them
   * - rst_n
     - 0.1 to 2 ns after the edge
     - released in step with CLK, so recovery and removal are timed
   * - range_i
     - at most 2 ns to the synchroniser, no hold check
     - asynchronous
   * - outputs
     - settled 2 ns before the next edge
     - ARM and RST start the window, and CODE, VALID and ERR are read once a frame

The grant budget is cautious and costs 23 hold gates on the grant and reset paths. With
those, a buffer on every port and the clock tree, the routed block has 117 cells
(1510 µm², 45 % of the core) against 52 after synthesis.

Results
-------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - worst path
   * - setup slack, slow
     - 0.823 ns
     - g[4] to the code[0] capture flop
   * - setup slack, fast
     - 1.717 ns
     -
   * - hold slack, slow
     - 0.597 ns
     -
   * - hold slack, fast
     - 0.155 ns
     - g[10] to the VALID capture flop
   * - DRC, antenna and unrouted nets
     - 0
     -
   * - max slew, capacitance and fanout, both corners
     - 0
     -

These come from the routed layout in a ``signoff sim`` of the ``ctrl_flow`` bench, which
took 100 CPU seconds (the flow's pin access in global and detailed routing takes half).
``setup_slack_ns`` and ``hold_slack_ns`` are each the worse of the two corners, because
the specification asks for no negative slack at either. ``violations`` counts the
detailed router's DRC check of the final layout, antenna violations, an unrouted design
and every max slew, capacitance and fanout violation at both corners. A path that is not
timed (``check_setup`` finds one) or a readout that stops short fails the bench.

The transistor benches do not simulate this block. They include the synthesised netlist
(``make ctrl``), which has neither the port buffers nor the hold gates.

Tool notes
----------

- OpenSTA's ``sta::max_fanout_violation_count`` crashes unless a check report ran first
  in the session, so ``scripts/ctrl_flow/figures.tcl`` calls ``report_check_types``
  before it counts.
- The flow's DRC report is that of the detailed router before the fill cells. The
  readout runs the router's ``drt::check_drc`` on ``6_final.odb`` instead. A flop moved
  1.38 µm onto its neighbour gave nine violations there, so the check does see a broken
  layout.

Logic netlist for SPICE
-----------------------

``make ctrl`` synthesises ``tdc_ctrl`` with ``scripts/synth_ctrl.tcl``, which writes a
Verilog netlist and Yosys' JSON netlist of the same design. ``scripts/json_to_spice.py``
reads the JSON and the port order of the kit's cell subcircuits and writes
``build/ctrl/tdc_ctrl.spice``. Each net takes a port's name, else a visible net name.
Constants on cell pins, unconnected inputs, unknown cells and cells whose pins differ
from their SPICE subcircuit stop the script with a message.

The synthesis script renames every cell and net with an internal name before writing, so
that both netlists use one set of names. Yosys numbers them in another order than its
Verilog writer did, so internal nets such as ``_02_`` now read ``_10_``. The ports, their
order, the supplies (VDDD, VSS) and the 49 instances are unchanged, and each instance
connects the same nets once internal names are traced to their drivers.

In the Tcl of a Yosys script run with ``yosys -import``, ``rename`` is Tcl's own
command, so the script calls ``yosys rename -enumerate``.
