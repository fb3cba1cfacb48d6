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

The range switch is not the cause. The names are: the fine range reads the same to five
digits either way, while the coarse range's zero offset moves by a quarter of an LSB
(about 48 ps). A circuit does not depend on its names, so either the simulator's answer
depends on the order in which it meets the logic's devices (the convert deck runs at the
default ``reltol`` of 1e-3), or the coarse frames start from a state that the operating
point leaves open and that the order decides. The cause is not traced yet;
``function_typ`` stays on the pending list with the 1.014 LSB that the committed netlist
gives.
