Drawn core
==========

``tdc_stage8`` is the drawn core: the two waits, the MUTEX, the steer and the ten delay
units of the eight-unit stage, placed from leaf cells by ``layout/draw.py``. The script
draws every leaf cell with gdstk straight from the kit's layers and then places and
wires the stage by hand. ``make layout`` writes ``build/gds/{cell}.gds`` for
``tdc_unit``, ``tdc_wait``, ``tdc_mutex``, ``tdc_steer`` and ``tdc_stage8``, the stage's
file holding the leaf cells as subcells. No GDS is committed.

Every device is drawn as one finger. Magic extracts each finger as a kit MOSFET of its
own, and each one costs about 1 MB and its share of the CPU time in every run that
simulates the cell. The unit counts most, as the converter holds 77 of them.

.. image:: stage8.png

The picture is drawn by ``make layout-png`` (``scripts/layout_png.py``), which opens
``build/gds/tdc_stage8.gds`` in KLayout's Python module with the kit's layer colours and
writes ``doc/stage8.png``. CI does not run it, and the picture is redrawn by hand after
every change to the drawing.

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
     - dummy (mirrored), U4, U3, U2, U1, UP, dummy
   * - waits and steer
     - 12.04 to 19.04
     - A's wait, the steer, B's wait
   * - MUTEX, flipped
     - 19.04 to 24.48
     - the MUTEX

Everything above the unit rows is mirror-symmetric about the vertical line x = 0. A's
wait sits on the left and B's wait is its mirror image on the right, each with its OUT
next to the steer and its MT tap at the outer end. Both MT taps climb on met4 to a
track above the MUTEX and drop onto the MUTEX inputs, so the two routes are mirror
images. The waits reach the steer's inputs on met1 at the height of the steer's own
input tracks.

The D track leaves the steer on the left and the P track on the right, each on a met3
run of the same length down to the IN pad of its first unit. U1 and UP are mirror images
on either side of x = 0. The line then runs leftwards through U1 to U4, drops one row
at the left end on met3, and comes back through U5 to U8 into U9. U9 therefore sits
straight under UP, and the two track outputs D and P leave from the same x, one row
apart. Each has a unit's OUT pad as its only wiring in the stage (0.58 fF extracted on
both).

The unit rows end in a dummy unit on each side. A dummy has the unit's diffusions and
gates with every NMOS terminal and gate on VSS and every PMOS terminal and gate on VDD,
so LVS drops it. The upper left dummy is mirrored like U1 to U4, because two units that
meet right side to right side would put their reset inverters 0.12 µm apart.

The grants come down from the MUTEX on met3, cross on met4 and land on the steer's gate
risers. RST runs from the MUTEX through the steer's RST riser to the met2 RST track of
both unit rows, and VBN joins the two rows' met2 VBN tracks at the left dummies. The
supply rails of the four rows are joined by met1 around the ends of the rows.

Row cells
---------

The MUTEX keeps a row 5.44 µm high. The waits and the steer share a row 7.00 µm high,
because the wait's chain PMOS (3.36 µm) is one finger. The steer keeps the MUTEX's bands
and only its well and VDD rail reach up to 7.00 µm. Both rows have their width a whole
number of 0.46 µm sites. The unit has its own row, 6.02 µm high.

.. list-table::
   :header-rows: 1

   * - contents
     - MUTEX and steer (µm)
     - wait (µm)
   * - VSS rail on met1 over a substrate tap (psdm) that runs the width of the cell
     - 0 to 0.48
     - 0 to 0.48
   * - NMOS, every diffusion ending at the top of its band
     - 0.63 to 1.89
     - up to 2.31
   * - channel with the gate contacts
     - 1.89 to 3.06, contacts at 2.18, 2.475 and 2.77
     - 2.31 to 2.94, contacts at 2.60
   * - PMOS, every diffusion starting at the bottom of its band
     - 3.06 to 4.74
     - from 2.94
   * - VDD rail on met1 over the well tap (nsdm)
     - 4.96 to 5.44 (steer 6.52 to 7.00)
     - 6.52 to 7.00

Inside a cell, li1 carries the source and drain straps, the gate pads and the short
jumpers along the channel. Met1 carries the rails, the port pads and short tracks, and
met2 the tracks that run across a cell. Every port is labelled on met1 (68/5 text over
68/20). Where two rows share a VSS rail, the stage draws one tap strip across the
boundary, because the two cells' taps would otherwise sit 0.25 µm apart.

A device taller than its band is turned so that its width runs along the row, as the
unit's starving device, switch, enable, sense devices and X precharge are. Where that
would make a chain too long, the row grows instead, as the wait's does. The fingered
counts below are those of ``signoff run signoff/core.toml`` on 2636ece, and the others
those of the run under Checks.

.. list-table::
   :header-rows: 1

   * - cell
     - devices in the schematic
     - extracted, fingered cells
     - extracted, one finger each
   * - ``tdc_unit``
     - 10
     - 19
     - 10
   * - ``tdc_wait``
     - 24
     - 42
     - 24
   * - ``tdc_mutex``
     - 34
     - 34
     - 34
   * - ``tdc_steer``
     - 14
     - 14
     - 14
   * - ``tdc_stage8``, four dummy units included
     - 196
     - 398
     - 236

The converter in the ``lsb`` bench's deck holds 1 717 kit MOSFETs, against 2 698 with the
fingered cells, and its run at tt took 273 CPU-seconds and 1.39 GB of peak memory (one
run, on a machine shared with other runs).

Delay unit
----------

The starving device (6/0.5 µm) runs under the whole cell with its gate along the row,
contacted at the right end, and its source row is strapped to the VSS rail over its full
length. The timed stack S-IN-M-RSTB-X rises out of the starving device's drain as one
diffusion 2 µm wide, so S is only that shared diffusion, with no contact and no wiring.
The IN and RSTB gates of the stack run left to contacts at the left edge, where one li1
run takes IN up to the gate of the M precharge pair and another takes RSTB up to the
precharge gates.

X is the top row of the stack. The X precharge device sits straight above it, and the
two sense gates meet in a poly bar that is contacted in the gap between them. M has a
single contact on the left of its row, from which li1 rises straight to the M precharge
pair. The sense inverter stands right of the stack, its OUT pad between its two drains,
and the reset inverter at the right edge. VBN and RST run across the cell on met2, so
abutting units join both, and RSTB runs from the reset inverter to the left edge on met1
along the top.

A single finger puts a full drain column on every node, where the fingered unit shared
one between two fingers. X now carries 0.57 µm² of NMOS drain (0.28 before) and OUT
0.57 µm² of PMOS drain (0.28). The wiring went the other way: X fell from 1.05 to
0.89 fF, M from 0.80 to 0.37 fF, and S from 1.46 to 0.14 fF.

The M row is drawn 1.04 µm tall, far taller than its one contact needs. The first
drawing, with a 0.28 µm M row, read 91.8 ps on the stage, and the faster unit put the
converter's fine LSB at 89.1 ps, under its 90 ps row. A taller M row adds drain junction
to M, which slows the unit as the lost wiring did, and 1.04 µm brings the converter's fine
LSB back to the fingered unit's figure (see below). M then carries 2.08 µm² of drain
junction from the enable and switch devices.

The schematic's ``as``, ``ad``, ``ps`` and ``pd`` on every device of ``tdc_unit`` are those
that Magic extracts from the drawn unit, so a schematic run sees the drawn junctions. On
the schematic stage without wiring (``signoff sim signoff/core.toml stage8 --corner tt
--schematic``) the drawn areas read 87.6 ps, where the former ones, 1.16 µm² on M, read
83.9 ps. The extracted stage does not use these areas and reads 101.1 ps either way. The
wait, MUTEX and steer schematics keep their own areas. The narrowed unit of the line16 fault carries the same areas, apart from
its starving device.

.. list-table::
   :header-rows: 1

   * - node of the unit alone
     - fingered unit (fF)
     - one finger each (fF)
   * - X
     - 1.05
     - 0.89
   * - M
     - 0.80
     - 0.37
   * - S
     - 1.46
     - 0.14
   * - IN
     - 1.00
     - 0.85
   * - OUT
     - 0.50
     - 0.56

These are the sums of the extracted capacitances that touch each net in the unit's own
netlist, junctions not included.

Wait
----

The wait keeps the order of the fingered one: the MT branch at the left edge, drawn
right to left, then the ten-stage chain to OUT at the right edge. Every inverter is one
finger with its source on the left, the gate pad over the source in the channel and an
li1 jumper from the drain to the next pad. A tall source column stops one cut short of
the channel to keep clear of that pad. The wait is 13.34 µm wide, against 18.40 µm with
two fingers a stage.

Each chain drain is now a full column (0.96 µm² for the PMOS, 0.48 µm² for the NMOS),
so the wait is a little slower. A scratch deck of one extracted wait at tt, with 4 fF on
OUT and 2 fF on MT, read 679 and 673 ps for OUT's rising and falling edges against 661
and 652 ps for the fingered wait.

Checks
------

The run below is ``signoff run signoff/core.toml`` (signoff 1.6c) with the layouts of
``make layout`` on top of 2636ece. It lists the stage and the four leaf cells with their
layouts, and ``tdc_line8`` as a schematic only, because the line is drawn inside the
stage. It ended in SIGNOFF PASS.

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
     - 6.90 × 6.02
     - 41.5
   * - ``tdc_wait``
     - no violation
     - match
     - 13.34 × 7.00
     - 93.4
   * - ``tdc_mutex``
     - no violation
     - match
     - 17.94 × 5.44
     - 97.6
   * - ``tdc_steer``
     - no violation
     - match
     - 9.20 × 7.00
     - 64.4
   * - ``tdc_stage8``
     - no violation
     - match
     - 54.40 × 24.48
     - 1331.7

The planted fault of the configuration leaves the unit's sense NMOS out of the drawing,
and the run's faults check reports it caught by LVS of the stage (91 ``nfet_01v8`` in
the layout against 101 in the schematic).

The extracted wiring below is the sum of every capacitance on the node in the stage's
extracted netlist, coupling to other signals included, from the same run.

.. list-table::
   :header-rows: 1

   * - node
     - extracted wiring (fF)
   * - X of each of the ten units
     - 0.90 to 0.93
   * - M of each unit
     - 0.37 to 0.41
   * - OUT of one unit to IN of the next, in a row
     - 1.73 to 1.75
   * - U4 to U5, across the rows
     - 2.45
   * - steer to U1 (D side) and to UP (P side)
     - 3.07 and 3.09
   * - MUTEX latch nodes NA and NB
     - 4.66 and 4.80

NA and NB differ by 0.14 fF (3 %). The MUTEX alone gave 4.30 and 4.33 fF, and the rest
is coupling to the stage's grant and RST routes, which cross the MUTEX on its B side
more than on its A side.

Extracted LSB
-------------

With the reference's twelve output legs (30 µA) the first extracted stage read 121.6 ps
at tt (bench ``stage8``), above the specification's 90 to 110 ps, while the same bench
on the schematics without wire estimates gave 97.9 ps. The reference now has twenty
legs (50 µA fine, 12.5 µA coarse, the same ratio by count), on which the fingered stage
read 100.2 ps. Sixteen legs gave 107.5 ps in a scratch copy.

The unit's schematic sizes leave little room for wiring. On the one-finger unit with its
0.28 µm M row and twenty legs, 1 fF added to one node of every unit of the extracted
stage moves the LSB by 5.6 ps on X, 5.4 ps on M and by −0.45 ps on S (scratch copies of
the ``stage8`` run at tt), since more charge on S is shared into X when the switch
closes. On the fingered unit at twelve legs the same test had given 8.3 ps on X, 9.5 ps
on M and 5.5 ps on OUT.

.. list-table::
   :header-rows: 1

   * - unit
     - stage8, extracted, tt (ps)
     - lsb bench, fine and coarse, tt (ps)
   * - fingered (19 devices)
     - 100.2
     - 98.2 and 200.6
   * - one finger each, M row 0.28 µm
     - 91.8
     - 89.1 and 167.6
   * - one finger each, M row 1.04 µm (drawn)
     - 101.1
     - 98.4 and 195.0

The ``stage8`` figures come from ``signoff run signoff/core.toml`` and the ``lsb``
figures from ``signoff sim signoff/tdc.toml lsb --corner tt``, where every unit, wait,
MUTEX and steer simulates extracted and the reference, bias and receivers from their
schematics. The fingered figures are those of 2636ece. The row with the 0.28 µm M row
was run with the fingered wait, and the drawn one with the one-finger wait. The coarse
LSB fell by 2.8 %, because the larger drain columns on X and OUT add to the part of the
unit's delay that does not scale with the current, and the ramp has to make up for it
in the fine range. The coarse rows were missed before this change as well, for the
reason given in "Delay unit: the coarse range is not four fine units".
