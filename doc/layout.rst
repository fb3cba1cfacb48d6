Leaf cell layout
================

``layout/draw.py`` draws the leaf cells of the drawn core with gdstk, straight from the
kit's layers, and ``make layout`` writes them to ``build/gds/{cell}.gds``, which is never
committed. The wait, the MUTEX and the steer are drawn so far. The wait was drawn before
its delay chain was widened four times (``doc/wait_matching.rst``) and must be redrawn, so
``make layout`` draws only the MUTEX and the steer, and the figures below for the wait
belong to its earlier sizes. The delay unit and the placement of ``tdc_stage8`` from these
cells are drawn later (architecture, "Drawn core"). The script holds only small helpers: a rectangle
on a named layer, a contact or via, a diffusion strip with its gates, and an N and P
pair under one gate. Everything else is placed by hand, cell by cell.

Row
---

Every leaf cell is one row 5.44 µm high, and its width is a whole number of 0.46 µm
sites, so the cells of a stage can be tiled side by side, mirrored or not.

.. list-table::
   :header-rows: 1

   * - height (µm)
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

The n-well starts at 2.475 µm and runs to the top edge. The rails and the well run to
both side edges and merge with the next cell's. The taps, and every device, stay
0.18 µm inside each side edge, so two abutting cells leave 0.36 µm between taps. No
diffusion is more than 2 µm from its tap, far inside the 6 µm that Magic's latch-up
rule allows.

Inside a cell, li1 carries the source and drain straps, the gate pads and the short
jumpers along the channel. Met1 carries the rails, the port pads and short tracks, and
met2 the tracks that run across a cell. Every port is labelled on met1 (68/5 text over
68/20).

Each transistor is one finger with exactly the W and L of its schematic. An end
diffusion is 0.285 µm long, so an unshared source or drain extracts as 0.285·W, which
the schematics' ``as`` and ``ad`` assume. Where two devices share a diffusion, each
extracts with half of a 0.28 µm strip instead (for example 0.118 µm² rather than 0.24 µm²
for a 0.84 µm steer switch).

.. list-table::
   :header-rows: 1

   * - cell
     - size (µm)
     - devices
     - shared diffusions
   * - ``tdc_wait``
     - 12.88 × 5.44
     - 24
     - the sources of the first stage (XN1, XP1) and of the side branch (XNT1, XPT1)
   * - ``tdc_mutex``
     - 17.94 × 5.44
     - 34
     - none
   * - ``tdc_steer``
     - 9.20 × 5.44
     - 14
     - the output of the two switches of each track, in both rows, and the hold-down
       chain of each output

Wait
----

The wait is one row of inverters. The side branch to MT sits at the left edge and is
drawn right to left, the ten stages of the chain run left to right to OUT at the right
edge, and the side branch and the first stage share one source diffusion with a single
IN pad between their gates.

MUTEX
-----

The MUTEX is mirror-symmetric about its vertical centre line. The A side is drawn on
the left and the B side is its exact mirror image on the right, so every device of one
side has its partner at the same distance from the axis. From the edge inward, each side
holds the QA buffer, the grant drivers, the metastability filter and the three NMOS and
PMOS pairs of its NAND. The reset inverter sits on the axis with its output strap (RB)
on the centre line, and RB reaches both NANDs on met2 along the channel.

Each latch node has a pair of met2 tracks over the NMOS and a pair over the PMOS. It
runs on the lower track of each pair on its own side and on the upper track on the
other side, and the two nodes exchange tracks on the axis. At one crossing a node must
pass the other on met1, so NB takes the met1 bridge in the lower pair and NA in the
upper pair. Each node then has one bridge, and the only difference left between them is
that one bridge lies over the substrate and the other over the well.

Steer
-----

The steer's right half is the mirror image of its left half with A and B exchanged and
D and P exchanged. Each half holds, from the edge inward, the hold-down chain of its
output and the switch pair of that output, NMOS below and PMOS above a shared output
diffusion. Input A enters the outer switch of D and the inner switch of P, and input B
the other two, so the two inputs are mirror images of each other. The switch gates leave
their strip under the li1 straps in the channel. GA and GAB are contacted outside each
pair, while GB and GBB have one contact each on the axis.

The inputs run on met1 across the NMOS row. Each takes the lower track on its outer side and
the upper one on its inner side, and A crosses B on a short met2 bridge on the axis.
D and P come out identical, since nothing but the mirror separates them.

Checks
------

The three cells were checked with a ``signoff run`` (signoff 1.6c) of a configuration of
kind analog with corners tt, ss and ff. It lists the cells with ``layout = "build/gds/{cell}.gds"``
and, as schematics, copies of ``cells/{cell}.sp`` without their ``CW`` wire estimates.
Its spec check has no rows and was not judged. The layouts were those of ``make layout``
from the script as committed.

.. list-table::
   :header-rows: 1

   * - cell
     - DRC, KLayout deck and Magic full rules
     - LVS, Magic and netgen
     - area (µm²)
     - wiring (fF)
   * - ``tdc_wait``
     - no violation
     - 24 devices and 5 ports match
     - 70.07
     - 12.95
   * - ``tdc_mutex``
     - no violation
     - 34 devices and 11 ports match
     - 97.59
     - 24.17
   * - ``tdc_steer``
     - no violation
     - 14 devices and 11 ports match
     - 50.05
     - 16.88

A row of all three cells, placed once as drawn and once mirrored left to right, passed
both DRC decks too (``signoff run --only drc`` of a configuration that lists the row).

``signoff extract`` of the same configuration gives the wiring on the nodes that the
schematics' estimates stand for. The figures below are the sums of every wiring
capacitance on the node in ``build/extracted/{cell}.spice``, coupling to other signals
included, and they come from the layout, not the schematic.

.. list-table::
   :header-rows: 1

   * - cell
     - node
     - schematic estimate (fF)
     - extracted wiring (fF)
   * - ``tdc_wait``
     - OUT
     - 1
     - 0.49
   * - ``tdc_wait``
     - MT
     - 1
     - 0.49
   * - ``tdc_mutex``
     - NA
     - 0.5
     - 4.30
   * - ``tdc_mutex``
     - NB
     - 0.5
     - 4.33
   * - ``tdc_steer``
     - D
     - 1
     - 1.09
   * - ``tdc_steer``
     - P
     - 1
     - 1.09

The wait's figures hold only the cell's own wiring. The route to the steer and to the
MUTEX is added when the stage is placed.

The latch nodes carry about nine times their estimate, and 1.41 fF of it is coupling
between NA and NB. The filter's PMOS source and the cross-coupled gates sit on the far
side of the axis from the node that drives them, so each node crosses the axis in both
track pairs. NA and NB differ by 0.03 fF (0.7 %), which is what the two bridges leave. The steer's inputs
differ by 0.04 fF (A 1.91 fF, B 1.86 fF), the met2 bridge. The grant path and the sign
offset were sized on the schematic's estimates, so the stage timing and the offset must
be run again on the extracted cells before these layouts replace the schematics.
