Coarse frames that move with the logic's netlist
================================================

``function_typ`` read 0.82 LSB at tt in the CI run of the extracted leaf cells, and
1.014 LSB in the next one, with the same circuits. Its worst point is the coarse frame at
−4.6 ns, which reads −25.

What changed between the two runs was the way the logic's netlist is written. Synthesis
now renames every cell and net (``rename -enumerate``, so that the Verilog and the JSON
netlists name them alike), and the range switch in the decks moved from ``alterparam``
with a reset to ``alter``. The cells, their connections and the cell count are the same.

Runs of ``signoff sim signoff/tdc.toml convert --corner tt`` on the same circuits:

.. list-table::
   :header-rows: 1

   * - logic netlist
     - range switch
     - err_lsb
     - coarse LSB
     - coarse offset
   * - renamed
     - alter
     - 1.014
     - 191.13 ps
     - 0.581 LSB
   * - renamed
     - alterparam and reset
     - 1.014
     - 191.13 ps
     - 0.581 LSB
   * - Yosys' own names
     - alter
     - 0.816
     - 191.58 ps
     - 0.327 LSB

The range switch is not the cause, nor is the tolerance: the renamed netlist at
``reltol`` 1e-4 reads 1.014 LSB and the same coarse codes as at 1e-3.

The one code that differs is the coarse frame at +3.4 ns, which reads +17 under Yosys'
own names and +18 under the renamed ones. That input lies near the threshold between
the two codes at tt (3.4 ns over a 191 ps LSB is 17.8 LSB), so a shift of a few
picoseconds in the simulation, such as the order in which ngspice meets the logic's
devices, moves it across. The coarse line is fitted to only four codes, so that one code
moves the fitted offset by a quarter of an LSB, and the frame at −4.6 ns, which lies 0.8 to
1.0 LSB off either line, decides the figure. Its distance is the coarse range's own
nonlinearity, most likely from the parts of each stage's delay that do not scale with the
quarter current of the coarse range, as the unit's fixed part does not (unit-fixed-part,
lsb_coarse_typ); that has not been traced frame by frame. ``function_typ``
stays on the pending list with the 1.014 LSB that the committed netlist gives, and it
follows the coarse LSB's repair.
