.. ==============================================================================
.. primitives.rst          layout primitives and the switching quad
.. ==============================================================================

===================
Rusquad primitives
===================

1 Design
========

Each primitive is a Magic Tcl procedure in ``rusquad/`` that draws one cell
from its parameters and returns the cell's name. The npn13G2 body is not
drawn in Magic. ``scripts/npn_device.py`` builds it from the kit's SG13_dev
PCell in ``klayout -zz``, and Magic reads the GDS after ``gds readonly
true``, so the PCell's layers are kept as drawn. The same script writes a
pin file with the boxes of the C, B and E bars and the outline, which the
Tcl side reads instead of fixed coordinates.

Every cell is enclosed in its own guard ring, and that ring is its only
substrate tie.

2 npn_device
============

The procedure returns the npn13G2 body for a given Nx. The parameters are
listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Note
   * - Nx
     - 1 to 10
     - the PCell's range, whole numbers only
   * - le
     - 0.9 um only
     - the model scales by Nx alone and ignores le
   * - we
     - 0.07 um only
     - the PCell default

The C bar is the upper Metal1 bar, B the lower Metal1 bar and E the Metal2
bar over the emitters. The collector bar grows by 1.85 um for each Nx.

3 guard_ring
============

The procedure draws a ring whose inner edge is a given box. A ptap ring
ties the substrate. An ntap ring stands on an NWell that also covers the
whole box, 0.31 um beyond the ring. Contacts stay 0.15 um inside each edge
of the diffusion (Cnt.c, Cnt.g2), and the least width is 0.46 um. Around
thick-oxide MOS devices the test cell keeps 0.8 um between the device and
the ring, which holds the 0.27 um of TGO.b to the ring's diffusion.

4 npn_quad
==========

Six bodies stand in one row in the order D Q1 Q3 Q4 Q2 D. Q1 and Q2 form
the pair on EP and Q3 and Q4 the pair on EN, so each pair is centred on
the row. The end dummies have collector, base and emitter on the ring.

The mirror about the row's centre maps Q1 to Q2 and Q3 to Q4. It swaps LOP
with LON and OUTP with OUTN, so the wiring of one half is the wiring of the
other with the differential nets exchanged.

* Collectors rise on Metal1 to one bus per half, OUTP on the left and OUTN
  on the right. The buses do not cross.
* Bases drop on Metal1 to two Metal2 tracks below the row. LOP runs on the
  upper track on the left and on the lower track on the right. LON does the
  opposite. LOP changes track on Metal2 at the centre, and LON crosses it on
  a Metal3 jog of 4.4 um. The jog is the only difference between the two
  nets.
* EN joins Q3 and Q4 by a Metal2 bridge between their emitter bars. EP
  joins Q1 and Q2 by a Metal3 strip over the whole row.

The parameters are Nx of each body and the gap between body outlines.

5 Switching quad
================

The mixer's quad is ``npn_quad`` with Nx 4 and no gap. Its ports are
listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - OUTP, OUTN
     - Metal1
     - collectors, to the load
   * - LOP, LON
     - Metal2
     - bases, from the LO buffer
   * - EP, EN
     - Metal3, Metal2
     - emitters, from the transconductor
   * - VSS
     - Metal1
     - guard ring, substrate

The row is 7.1 um tall, so every body lies within about 5 um of the ring's
long sides, well inside the 20 um of rule LU.b. The row is therefore not
split into strips although it is wider than 40 um.

The cell measures 1046 um2 in the sign-off run recorded in the design
review, section 3.

The wiring capacitances of the pex netlist of that run are listed below in
mirrored pairs. Collector wiring is equal to the last digit. The base nets
differ by 0.3 % to VSS and by 5 to 7 % in their small coupling to the
emitter nets, which is the Metal3 jog of LON.

.. list-table::
   :header-rows: 1

   * - Capacitance
     - fF
     - Mirrored
     - fF
   * - OUTP to VSS
     - 4.491
     - OUTN to VSS
     - 4.491
   * - LOP to VSS
     - 3.397
     - LON to VSS
     - 3.388
   * - LOP to EN
     - 0.749
     - LON to EN
     - 0.716
   * - LOP to EP
     - 0.769
     - LON to EP
     - 0.824
   * - EP to OUTP
     - 1.113
     - EP to OUTN
     - 1.113

Extraction of the quad is capacitive only. Magic gives npn13G2 wiring no
resistance, and its resistance extraction can fail on cells without MOS
devices, so the cell keeps signoff's default parasitics.
