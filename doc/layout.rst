Drawn core
==========

``tdc_stage8`` is the drawn core: the two waits, the MUTEX, the steer and the ten delay
units of the eight-unit stage, placed from leaf cells by ``layout/draw.py``. The script
draws every leaf cell with gdstk straight from the kit's layers and then places and
wires the stage by hand. ``make layout`` writes ``build/gds/{cell}.gds`` for
``tdc_unit``, ``tdc_wait``, ``tdc_mutex``, ``tdc_steer`` and ``tdc_stage8``, the stage's
file holding the leaf cells as subcells. No GDS is committed.

.. image:: stage8.png

The picture is the stage as ``make layout`` draws it, shown by KLayout with the kit's
layer colours.

Floorplan
---------

The stage is four rows high. From the bottom:

.. list-table::
   :header-rows: 1

   * - row
     - height (µm)
     - contents
   * - lower units
     - 0 to 6.02
     - dummy, U5, U6, U7, U8, U9, dummy
   * - upper units, flipped
     - 6.02 to 12.04
     - dummy, U4, U3, U2, U1, UP, dummy
   * - waits and steer
     - 12.04 to 17.48
     - A's wait, the steer, B's wait
   * - MUTEX, flipped
     - 17.48 to 22.92
     - the MUTEX

Everything above the unit rows is mirror-symmetric about the vertical line x = 0. A's
wait sits on the left and B's wait is its mirror image on the right, each with its OUT
next to the steer and its MT tap at the outer end. Both MT taps climb on met4 to a
track above the MUTEX and drop onto the MUTEX inputs, so the two routes are mirror
images. The waits reach the steer's inputs on met1 at the height of the steer's own
input tracks.

The D track leaves the steer on the left and the P track on the right, each on a met3
run of the same length down to its first unit. U1 and UP are mirror images on either
side of x = 0. The line then runs leftwards through U1 to U4, drops one row at the
left end, and comes back through U5 to U8 into U9. U9 therefore sits straight under
UP, and the two track outputs D and P leave from the same x, one row apart. Each has a
unit's OUT pad as its only wiring in the stage (0.53 fF extracted on both).

The unit rows end in a dummy unit on each side. A dummy has the unit's diffusions and
gates with every NMOS terminal on VSS and every PMOS terminal on VDD, so LVS drops it.
The grants come down from the MUTEX on met3, cross on met4 and land on the steer's gate
risers. RST runs from the MUTEX through the steer's RST riser to the met2 RST track of
both unit rows, and VBN joins the two rows' met2 VBN tracks at the left dummies. The
supply rails of the four rows are joined by met1 around the ends of the rows.

Row cells
---------

The waits, the MUTEX and the steer share one row, 5.44 µm high with its width a whole
number of 0.46 µm sites. The unit has its own row, 6.02 µm high.

.. list-table::
   :header-rows: 1

   * - height in the 5.44 µm row (µm)
     - contents
   * - 0 to 0.48
     - VSS rail on met1 over a substrate tap (psdm) that runs the width of the cell
   * - 0.63 to 1.89
     - NMOS, every diffusion ending at 1.89
   * - 1.89 to 3.06
     - channel with the gate contacts, in rows at 2.18, 2.475 and 2.77
   * - 3.06 to 4.74
     - PMOS, every diffusion starting at 3.06
   * - 4.96 to 5.44
     - VDD rail on met1 over the well tap (nsdm)

Inside a cell, li1 carries the source and drain straps, the gate pads and the short
jumpers along the channel. Met1 carries the rails, the port pads and short tracks, and
met2 the tracks that run across a cell. Every port is labelled on met1 (68/5 text over
68/20). Where two rows share a VSS rail, the stage draws one tap strip across the
boundary, because the two cells' taps would otherwise sit 0.25 µm apart.

A device wider than its row allows is drawn as parallel fingers, which LVS merges:
the wait's chain stages (3.36/1.68 µm) as two fingers each, and in the unit the
enable, switch and precharge devices and the sense PMOS as two fingers, and the
starving device as six.

Delay unit
----------

The unit keeps its timed node X and the small nodes M and S as short as possible,
because each femtofarad on X or M slows the unit by 8 to 10 ps (see below). The six
starving fingers (6/0.5 µm in all) lie in a band of their own under the timed stack,
and S drops straight from the stack onto them. The stack is drawn as two mirrored
fingers, S-IN-M-RSTB-X-RSTB-M-IN-S, so X is one shared drain column. The precharge
device's two fingers share that column's poly and sit straight above it, and the sense
inverter is the next device to the right. The precharge pair of M (XPM1, XPM2) shares its IN gate with the
first switch finger. IN enters at the left edge, OUT leaves next to the reset inverter
at the right edge, and VBN and RST run across the cell on met2, so abutting units join
both.

Checks
------

The run below is ``signoff run signoff/core.toml`` (signoff 1.6c) on the committed
schematics, from which the ``CW`` wire estimates of the four drawn cells were deleted,
with the layouts of ``make layout``. It lists the stage and the four leaf cells with their layouts, and
``tdc_line8`` as a schematic only, because the line is drawn inside the stage.

.. list-table::
   :header-rows: 1

   * - cell
     - DRC, KLayout deck and Magic full rules
     - LVS, Magic and netgen
     - size (µm)
     - area (µm²)
   * - ``tdc_unit``
     - no violation
     - match
     - 5.98 × 6.02
     - 36.0
   * - ``tdc_wait``
     - no violation
     - match
     - 18.40 × 5.44
     - 100.1
   * - ``tdc_mutex``
     - no violation
     - match
     - 17.94 × 5.44
     - 97.6
   * - ``tdc_steer``
     - no violation
     - match
     - 9.20 × 5.44
     - 50.0
   * - ``tdc_stage8``
     - no violation
     - match
     - 54.86 × 22.92
     - 1257.4

The planted fault of the configuration draws the unit's sense PMOS as one finger, and
the run's faults check reports it caught by LVS of the stage (every unit's XIP reads
W = 1 against 2).

The extracted wiring below is the sum of every capacitance on the node in the stage's
extracted netlist, coupling to other signals included. It comes from the layout.

.. list-table::
   :header-rows: 1

   * - node
     - extracted wiring (fF)
   * - X of each of the ten units
     - 1.06 to 1.09
   * - M of each unit
     - 0.80 to 0.82
   * - OUT of one unit to IN of the next, in a row
     - 1.75 to 1.76
   * - U4 to U5, across the rows
     - 2.11
   * - steer to U1 (D side) and to UP (P side)
     - 3.04 and 3.07
   * - MUTEX latch nodes NA and NB
     - 4.67 and 4.81

NA and NB differ by 0.14 fF (3 %). The MUTEX alone gave 4.30 and 4.33 fF, and the rest
is coupling to the stage's grant and RST routes, which cross the MUTEX on its B side
more than on its A side.

Extracted LSB
-------------

With the reference's twelve output legs (30 µA) the extracted stage read 121.6 ps at tt
(bench ``stage8``), above the specification's 90 to 110 ps, while the same bench on the
schematics without wire estimates gave 97.9 ps. The reference now has twenty legs
(50 µA fine, 12.5 µA coarse, the same ratio by count), and the extracted stage reads
100.2 ps at tt, inside its row and under the 105 ps that the corners need (``signoff run
signoff/core.toml``, SIGNOFF PASS). Sixteen legs gave 107.5 ps in a scratch copy.

The unit's schematic sizes leave little room for wiring. Adding 1 fF to one node of
every unit of the schematic stage moves the LSB by 8.3 ps on X, 9.5 ps on M and 5.5 ps
on OUT, and by −1.7 ps on S, since more charge on S is shared into X when the switch
closes. Coupling between X and OUT counts about twice, because the two move in
opposite directions.

Two units were drawn:

.. list-table::
   :header-rows: 1

   * - unit
     - X, M, IN and OUT wiring (fF)
     - LSB, extracted (ps)
   * - one 5.44 µm row, starving fingers beside the stack
     - 1.15, 1.01, 2.04 and 0.50
     - 125.3, units alone extracted
   * - 6.02 µm row, starving fingers under the stack (drawn)
     - 1.05, 0.80, 1.00 and 0.50
     - 119.6 units alone, 121.6 the whole stage

With every wiring capacitance of the unit removed from its extracted netlist the LSB is
98.6 ps, so the junctions of the drawn unit cost about 0.7 ps and the wiring the rest.
Shortening the reference's resistor would also set the LSB (105.6 ps with 36 µm segments
in place of 45 µm), but it lowers I·R and moves every corner, so legs were added instead.
