.. ==============================================================================
.. primitives.rst          layout primitives, their test cells and the quad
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

Every cell with devices in the substrate is enclosed in its own guard
ring, and that ring is its only substrate tie.

A cell that places others wires to their pins, ring edges and resistor
tracks through three records that the primitives keep while Magic runs,
each by cell. ``rusquad::pin`` notes every pin box, ``tie_ring`` the outer
edge of the cell's ring and ``resistor_array`` the box of each end track.
``rusquad::place`` puts a cell's origin on a point, turned by none, h, v
or 180, and ``placed_pins`` and ``placed_tracks`` give the boxes of a
placed cell in the parent's coordinates.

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
with LON and OUTP with OUTN and maps EP and EN onto themselves, so the
wiring of one half is the wiring of the other with the differential nets
exchanged.

* Collectors rise on Metal1 to one bus per half, OUTP on the left and OUTN
  on the right. The buses do not cross.
* Bases drop on Metal1 to two Metal2 tracks below the row. LOP runs on the
  upper track on the left and on the lower track on the right. LON does the
  opposite. LOP changes track on Metal2 at the centre, and LON crosses it on
  a Metal3 jog of 4.4 um. The jog is the only difference between the two
  nets.
* EP and EN run on two Metal3 tracks, 1.02 um wide, that overlap the upper
  and the lower edge of the emitter bars by 0.62 um. The tracks swap nets
  over the middle of every bar. The net that owns the bar joins its two
  pieces through the bar, with vias from the upper track on one half and
  from the lower track on the other, and the other net steps between the
  tracks on Metal3. Each net so covers half of every bar on each track, and
  no emitter route changes metal layer between its port and its device.
* The steps over the outer bars are 1.02 um wide and those over the inner
  bars 0.5 um. These widths balance EP and EN in the extraction at Nx 4
  (section 5), where the outer bars face the dummies and the inner bars do
  not.

The parameters are Nx of each body, from 2 to 10, and the gap between body
outlines. Nx 1 is refused, because its emitter bar of 1.49 um leaves no room
for a step and a via on each half.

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
     - Metal3
     - emitters, from the transconductor, both at the centre of the row
   * - VSS
     - Metal1
     - guard ring, substrate

The row is 7.1 um tall, so every body lies within about 5 um of the ring's
long sides, well inside the 20 um of rule LU.b. The row is therefore not
split into strips although it is wider than 40 um.

The cell measures 1046 um2 in the sign-off run recorded in the design
review, section 4.

5.1 Wiring capacitance
----------------------

The table below gives the wiring capacitances of EP and EN from the pex
netlist of the CI run (``build/signoff/mixer/netlists/quad.spice``). EP
and EN agree within 0.8 % to VSS and within 0.02 % to each output. Their
couplings to the bases differ by up to 8 %, because LON's Metal3 jog lies
under the centre of the lower track, which carries EP there.

.. list-table::
   :header-rows: 1

   * - Capacitance to
     - EP (fF)
     - EN (fF)
     - EP over EN
   * - VSS
     - 2.475
     - 2.456
     - +0.79 %
   * - OUTP
     - 0.986
     - 0.986
     - +0.02 %
   * - OUTN
     - 0.986
     - 0.986
     - +0.02 %
   * - LOP
     - 0.751
     - 0.814
     - -7.8 %
   * - LON
     - 0.811
     - 0.812
     - -0.2 %

EP couples to EN by 9.76 fF. The other nets of the same netlist are listed
below in mirrored pairs. The collectors are equal to the last digit, and
the bases differ by 1.7 % to VSS through LON's jog.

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
     - 3.456
     - LON to VSS
     - 3.399
   * - LOP to OUTP
     - 0.068
     - LON to OUTN
     - 0.068

The test cell ``npn_quad`` (Nx 2, 0.5 um gaps) gives 1.871 fF for EP and
1.919 fF for EN to VSS, 2.5 % apart, and 0.501 against 0.499 fF to each
output. The step widths are set for the mixer's Nx 4, so the test cell
misses the 2 % balance to VSS. This stays a listed miss of the primitive at
small Nx.

Extraction of the quad is capacitive only. Magic gives npn13G2 wiring no
resistance, and its resistance extraction can fail on cells without MOS
devices, so the cell keeps signoff's default parasitics.

5.2 Route resistance
--------------------

Magic extracts no resistance for the quad's wiring, so the resistance of
each route is estimated by hand from the drawn squares and via cuts. The
kit's Magic extraction gives 110 mohm per square for Metal1, 88 mohm for
Metal2 to Metal5 and 9 ohm per via cut at typical values, and 135 mohm,
103 mohm and 20 ohm at its high-resistance corner. A via array's cuts are
counted in the built GDS. A route that leaves its current along a via array
is counted to one third of that array's length.

Each emitter route runs from its port at the centre of the row (x 33.4 um)
to the via array through which it enters its device's bar.

.. list-table::
   :header-rows: 1

   * - Route
     - Metal3 squares
     - Via2 cuts
     - Typical (ohm)
     - High (ohm)
   * - EP to Q1 and Q2
     - 18.1 (6.0 lower track, 2.7 step, 8.6 upper track, 0.9 along the
       array)
     - 14
     - 2.24
     - 3.29
   * - EN to Q3 and Q4
     - 3.6 (2.7 upper track, 0.9 along the array)
     - 14
     - 0.95
     - 1.79

Each base route runs from the centre of its net's crossing (x 33.4 um) to
the bottom of the device's base bar. The Metal2 tracks are 0.8 um wide, the
stubs 1.0 um, and every via array of the base routes has four cuts.

.. list-table::
   :header-rows: 1

   * - Route
     - Squares
     - Vias
     - Typical (ohm)
   * - LOP to Q1
     - 23.0 Metal2, 3.0 Metal1
     - one Via1 array
     - 4.60
   * - LOP to Q4
     - 9.3 Metal2, 4.3 Metal1
     - one Via1 array
     - 3.54
   * - LON to Q3
     - 3.9 Metal3, 5.4 Metal2, 4.3 Metal1
     - one Via2 and one Via1 array
     - 5.79
   * - LON to Q2
     - 2.3 Metal3, 20.7 Metal2, 3.0 Metal1
     - one Via2 and one Via1 array
     - 6.85

The EP route is longer than the EN route by the pitch of one body, because
in a single row the outer pair lies a pitch further from the centre than
the inner pair. The pairs' emitters are therefore degenerated unequally,
which shifts their switching and leaks LO. Section 5.3 gives the size of
that leak.

5.3 LO leak of the quad alone
-----------------------------

``benches/quad_leak.sp`` drives the quad with ideal tails of 5 mA, a
baseband current of 2.7 mA peak per side at 100 MHz (the -14 dBm
feedthrough tone at a Gm of 60 mS), 0.25 V of LO per side at 5 GHz, R_L of
100 ohm and the 100 ohm differential load. It gives the LO at the output
over the upper sideband. ``make study-quad-leak`` runs it through
``signoff sim`` on the pex netlist and on the schematic at each corner.
``studies/quad_routes.sp`` runs the same bench on the schematic devices
with the route resistances of section 5.2 in series with each emitter, and
``make study-quad-routes`` runs it. No device mismatch is drawn in either.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt (dBc)
     - slow_hot (dBc)
     - fast_cold (dBc)
   * - schematic
     - -89.6
     - -86.3
     - -92.1
   * - pex, wiring capacitance
     - -79.9
     - -79.3
     - -80.1
   * - pex of the quad of commit 8921486, before the change
     - -47.2
     - -47.8
     - -46.8
   * - schematic with the typical route resistances
     - -50.8
     - -49.1
     - -52.2
   * - schematic with the high route resistances
     -
     - -47.4
     -

The balanced capacitances bring the extracted leak within about 10 dB of
the schematic. The unequal route resistances set the quad's own leak at
-47 dBc at worst, which the extraction does not show. The quad's share of
the feedthrough row is -36 dBc (plan section 1.2).

The sideband of the bench was compared with a hand calculation on an ideal
multiplier quad, (2 / pi) x 5.4 mA x 33.3 ohm = 0.1146 V, and a tail
difference of 27 uA leaks at the calculated -40.0 dBc. Both are tests of
``make test``.

6 mos_mirror
============

The procedure draws thick-oxide MOS fingers in rows from a pattern that
names the device of each finger, so one call draws a mirror, a pair or a
common-centroid array. Each finger is drawn directly in Magic as a
sg13_hv_nmos or sg13_hv_pmos gate over one diffusion strip, without the
kit's device generator. Its parameters are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Note
   * - name
     - plain identifier
     - the cell's name, its ring is name_ring
   * - type
     - nmos or pmos
     - sg13_hv_nmos or sg13_hv_pmos
   * - width
     - 0.3 um and up, on the 5 nm grid
     - of one finger. Under 0.3 um no contact fits in the diffusion,
       and the kit's PCells draw broken devices there
   * - length
     - 0.45 um and up (nmos), 0.4 um and up (pmos)
     - of one finger, the kit's least thick-oxide lengths (Gat.a3, Gat.a4)
   * - pattern
     - rows separated by ``/``, D for a dummy
     - every row begins and ends with a dummy and holds a device
   * - nets
     - device, then drain, gate and source
     - every device of the nets has a finger in the pattern
   * - ring
     - ``ptap NET`` (nmos) or ``ntap NET`` (pmos)
     - NET is the body, VDD or a PMOS source that carries its own body
   * - mirror
     - pairs of devices, optional
     - the drains, gates and sources of each pair are partners in the
       wiring
   * - straps
     - ``span`` (default) or ``full``
     - ``full`` runs every strap over all rows, so that a cell that
       places the mirror can reach each net at any height

Each row is one run of diffusion from dummy to dummy. The procedure turns
each finger so that the fewest neighbours disagree on the strip between
them, and breaks the diffusion by 0.3 um only where two fingers share no
net. Among equal choices it puts sources on the outer strips, so that a
unit of an even number of fingers keeps its drain inside. A dummy takes
the net of the strip beside it on both its strips and its gate on the
ring, so it is shorted and carries no current.

* Each diffusion strip carries one column of contacts and a Metal1 strip
  that runs down to a Metal2 track of its net below the row.
* Each gate has a poly contact above the diffusion and a Metal1 stub up to
  a Metal2 track of its net above the row.
* Every second row is drawn upside down, so rows face each other gate
  tracks to gate tracks and strip tracks to strip tracks.
* Every net but the ring's has a Metal3 strap right of the rows that joins
  its tracks in all rows and carries its port. The ring's tracks run on
  into both sides of the ring.
* The straps of partners stand in mirrored order, one side's nets on the
  left and their partners on the right in reverse, and the tracks of two
  partners both run to the outer one of their straps. Each strap so has
  its partner's neighbours, and each track passes under the straps that
  its partner's does.
* The ring stands 0.8 um from the diffusion, which holds the 0.27 um of
  TGO.b to the ring's tie, and its inner box is refused over 40 um in
  either direction, after rule LU.b. A larger group is drawn as strips,
  each a call of its own.

The test cells are listed below with the figures of the sign-off run of
this release (design review, section 5). Each passed drc, lvs and pex.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pattern
     - Devices
     - Area (um2)
     - Wiring (fF)
   * - mirror_nmos
     - ``D B B B B A A B B B B D``, 5 by 1 um fingers
     - mirror 1:4, A diode IN, B output OUT, sources and ring VSS
     - 273.89
     - 22.56
   * - pair_pmos
     - ``D A A B B B B A A D``, 5 by 0.45 um fingers, A and B mirrored
     - pair on source S with its body on S, drains DA and DB
     - 223.80
     - 17.62
   * - array_nmos
     - ``D AAAA BBBB BBBB AAAA D / D BBBB AAAA AAAA BBBB D``, 10 by 0.45
       um fingers, A and B mirrored
     - two N2-like devices on sources of their own, SP and SN, in eight
       units of four fingers
     - 914.85
     - 114.24

Magic extracts one device of ng 1 for each finger, 12, 10 and 36 devices
in the three cells, and LVS merges them with the schematic's units.

6.1 Balance of the test cells
-----------------------------

``make balance`` reads the netlists of the sign-off run and compares each
net's capacitance with that of its partner, to each other net taken
through the same exchange. The difference is over the mean of the two.
The table gives the main entries and the largest of the run of this
release.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nets
     - To
     - First (fF)
     - Second (fF)
     - Difference
   * - array_nmos
     - EP, EN
     - own source, SP and SN
     - 19.505
     - 19.323
     - +0.9 %
   * - array_nmos
     - EP, EN
     - other source, SN and SP
     - 2.865
     - 2.970
     - -3.6 %
   * - array_nmos
     - EP, EN
     - VSS
     - 2.142
     - 2.219
     - -3.5 %
   * - array_nmos
     - EP, EN
     - own gate, XP and XN
     - 3.389
     - 3.302
     - +2.6 %
   * - array_nmos
     - SP, SN
     - VSS
     - 6.129
     - 6.840
     - -11.0 %
   * - array_nmos
     - XP, XN
     - SN and SP
     - 0.013
     - 0.227
     - -179 %
   * - pair_pmos
     - DA, DB
     - S
     - 3.705
     - 1.929
     - +63.1 %
   * - pair_pmos
     - GA, GB
     - S
     - 3.895
     - 2.346
     - +49.6 %

In the two-row array each row is the other's image with A and B
exchanged, and a Magic extraction of each row as a cell of its own, run
once outside CI, gave the same capacitances with the nets exchanged. What
remains comes from the straps and the rows' neighbours. The drains EP and
EN, which stand for the quad's emitter nodes, agree within 3.6 % and the
sources within 11 %. The entries that differ most in ratio are under
0.25 fF. This misses the 2 % that the plan sets for EP and EN of the
whole mixer (plan section 4.1), which the N2 array of the gm_cell has
still to meet in its own cell (plan section 5, step 7).

A single row cannot be its own image with the devices exchanged. In
pair_pmos the A fingers stand at the ends and the B fingers in the
middle, and the track of DA lies beside the source's track, so DA couples
to S 63 % more than DB does. A pair that must balance its wiring is drawn
in two rows.

7 npn_pair
==========

Four npn13G2 bodies stand in one row in the order D QA QB D, QA and QB
emitter-coupled. The row and every wire of it are their own mirror image
about the centre with QA and QB exchanged.

* Collectors rise on Metal1 to a bus over each body, CA and CB.
* Bases drop on Metal1 to a Metal2 pad below each body, BA and BB.
* The emitter bars join on one Metal3 plate with a Via2 array into each
  bar, E.
* The end dummies have collector, base and emitter on the ring, as in the
  quad.

The parameters are Nx of each body, from 1 to 10, and the gap between
body outlines. The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - CA, CB
     - Metal1
     - collectors
   * - BA, BB
     - Metal2
     - bases
   * - E
     - Metal3
     - joined emitters, to the tail
   * - VSS
     - Metal1
     - guard ring, substrate

The test cell ``npn_pair`` is the LO buffer's pair at Nx 3 with no gap.
It measures 549.43 um2 with 8.99 fF of wiring in the sign-off run of this
release, and ``make balance`` gives the capacitances below, which agree to
the last digit between the two sides. CI fails if any of them differ by
more than 2 %.

.. list-table::
   :header-rows: 1

   * - Capacitance to
     - CA (fF)
     - CB (fF)
     - BA (fF)
     - BB (fF)
   * - VSS
     - 1.546
     - 1.546
     - 0.774
     - 0.774
   * - E
     - 0.685
     - 0.685
     - 0.502
     - 0.502
   * - base or collector of the same side
     - 0.051
     - 0.051
     - 0.051
     - 0.051

8 resistor_array
================

The procedure draws rppd, rhigh or rsil segments of one width and length
side by side in a row, from a pattern that names the resistor of each
segment. Every segment is straight, so no bend correction enters LVS, and
a long resistor is drawn as segments in series. Its parameters are listed
below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Note
   * - name
     - plain identifier
     - the cell's name, its ring is name_ring
   * - type
     - rppd, rhigh or rsil
     - body drawn as Magic's pres, xres or nres
   * - width
     - 0.5 um and up, on the 5 nm grid
     - of one segment, the kit's least (Rppd.a, Rhi.a, Rsil.a)
   * - length
     - 0.5 um and up, on the 5 nm grid
     - of one segment's body between its end contacts
   * - pattern
     - list of names, D for a dummy
     - begins and ends with a dummy
   * - resistors
     - name, then ``series`` or ``parallel`` and the two end nets
     - every resistor has a segment in the pattern
   * - ring
     - net name
     - ptap ring, dummies and the resistors' bodies
   * - track
     - 0.5 um and up, default 0.5 um
     - width of the Metal2 tracks

Each segment has a poly end beyond each end of its body with one row of
contacts, 0.28 um from the body for rppd and rhigh and 0.20 um for rsil,
so that the salicide block stands the 0.20 um of Rppd.c and Rhi.d from the
contacts and RES the 0.12 um of Rsil.b. Contacts are plain squares, not
bars (CntB.h1). Segments stand 0.48 um apart.

* Every end rises or drops on Metal1 of the segment's full width to a
  Metal2 track of its net, above the row for top ends and below it for
  bottom ends. Tracks of spans that do not overlap share a height.
* The segments of a series resistor run up and down in pattern order, so
  each link joins two tops or two bottoms. A parallel resistor has every
  bottom on its first net and every top on its second.
* Dummies have both ends on the ring's net, whose tracks run outermost on
  each side and into the ring. LVS drops them as shorted devices.
* An end net with tracks on both sides, such as the tap of rsil_tap, is
  joined by a Metal3 strap right of the row, which carries its port.
  Other end nets have their port on Metal2 at the left end of their
  track.
* Magic writes no EXTBlock for pres and xres and no nSD for xres. The cell
  carries one EXTBlock rectangle 0.18 um around all poly as a mask hint,
  and an rhigh cell also one nSD rectangle of the same size, written as a
  GDS cell of its own and read back read-only, because no mask hint
  reaches that layer. The pSD that Magic grows around the segments merges
  into the same rectangle, which rule Rhi.b asks of nSD.
* The ring stands 1.0 um outside the outermost tracks and the poly, so
  that its own pSD does not merge with that of the segments.

The test cells are listed below with the figures of the sign-off run of
this release (design review, section 5). Each passed drc, lvs and pex.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pattern
     - Resistors
     - Area (um2)
     - Wiring (fF)
   * - rppd_pair
     - ``D A B B A A B B A A B B A A B B A D``, 10 by 4.65 um, 2 um tracks
     - R_S of both halves, A from SP and B from SN to NB, eight segments
       in parallel each
     - 3918.4
     - 273.17
   * - rppd_series
     - ``D`` and ten ``R`` and ``D``, 16 by 5.96 um
     - the P3 replica's R_S3, VDD to P3R in series
     - 2863.7
     - 219.73
   * - rhigh_filter
     - ``D F F F F D``, 0.5 by 9.2 um
     - a level-shift filter resistor, LS to LSF in series
     - 144.8
     - 9.55
   * - rsil_tap
     - ``D S T D``, 2 by 10 um
     - S from A to M and T from M to B, M strapped
     - 259.75
     - 17.04

``make passives`` feeds each resistor 10 uA with its other end on
ground, and rsil_tap from A to B with M open, once on the extracted netlist and once on the schematic, at tt.
Magic extracts every segment with the schematic's width and length, and
the capacitive extraction adds no wire resistance, so both give the
values below. R_S of the N half, SN to NB, equals that of the P half.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Extracted (ohm)
     - Schematic (ohm)
     - One piece of the same total, by hand (ohm)
   * - R_S, SP to NB
     - 15.969
     - 15.969
     - 15.985, w 80 um
   * - R_S3 replica, VDD to P3R
     - 1011.5
     - 1011.5
     - the gm_cell's schematic has the ten segments
   * - rhigh filter, LS to LSF
     - 120,440
     - 120,440
     - 119,482, l 36.8 um
   * - rsil, A to B
     - 78.307
     - 78.307
     - no rsil stands in the mixer
   * - rsil, M to B
     - 39.154
     - 39.154
     - one segment, as drawn

The kit's rppd model widens the drawn width by 6 nm in its subcircuit and
by 6 nm more through its model's xw, and each end adds 35 ohm um over the
width. For R_S this gives (260 x 4.65 / 10.012 + 2 x 35 / 10) / 8 =
15.969 ohm from the typical sheet resistance of 260 ohm, the figure of
both runs. rhigh narrows the width twice by 40 nm and adds 80 ohm um over
the width at each end, so the filter's four segments give 4 x (1360 x 9.2
/ 0.42 + 2 x 160) = 120,442 ohm. Each cut into one more segment in series
adds two ends, so the filter in four segments stands 0.8 % over one piece
of 36.8 um. Segments in parallel count the width offset once each, so
R_S in eight segments stands 0.1 % under one piece 80 um wide.

``make balance`` gives R_S's two ends the capacitances below (sign-off
run of this release). The SN track runs below the SP track and next to
the ring's, so SN sees 32 fF more to VSS. At 16 ohm that node's pole lies
near 195 GHz, far above the band, and the balance of plan section 4.1
stands on the N2 drains, not on their sources. Magic also gives each
resistor body a node of its own, which the netlist leaves floating with
the body's capacitance on it. The kit's model carries the body's
capacitance itself.

.. list-table::
   :header-rows: 1

   * - Capacitance to
     - SP (fF)
     - SN (fF)
   * - VSS
     - 18.763
     - 50.955
   * - NB
     - 1.735
     - 0.541

9 cap_bank
==========

The procedure draws cap_cmim units of one size in rows and columns, with
an optional pattern that names the capacitor of each unit, so that two
capacitors can be interleaved in common centroid. Its parameters are
listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Note
   * - name
     - plain identifier
     - the cell's name
   * - width, length
     - 7.8 um and up in width, 3.3 um and up in length, at most 5,625
       um2 together, on the 5 nm grid
     - of one MIM unit. MIM.g allows no more for one device, the width
       holds both tabs and the length the top plate's via
   * - rows, columns
     - 1 to 64 each
     - an empty bank is refused
   * - capacitors
     - name, then top and bottom net
     - the top plate first, as the kit's LVS expects
   * - pattern
     - rows separated by ``/``, bottom row first, optional
     - names the capacitor of each unit. Without it the one capacitor
       fills the bank

Each unit is a MIM rectangle on a Metal5 bottom plate 0.6 um larger on
each side (MIM.c), with Vmim contacts and a TopMetal1 top plate 0.2 um
inside it. Units stand 1.0 um apart plate to plate, and the rows are
parted by channels.

* Each bottom plate leaves through a Metal5 tab 3 um wide at its lower
  left into the channel below its row, and lands with Via4 on a Metal4
  track of its net.
* Each top plate leaves through TopVia2 and a TopMetal2 tab 3 um wide at
  its upper right into the channel above its row, and lands with TopVia2
  on a TopMetal1 track of its net, 1.0 um clear of the plate edge below,
  which holds TM1.b to the top plate and MIM.e to the MIM.
* So no plate runs over or under a unit of another net. Tabs cross only
  tracks of other layers.
* The tracks end on vertical buses, TopMetal2 right of the bank for top
  plates and Metal5 left of it for bottom plates, which carry the ports.
* No substrate tie is drawn, as the bank holds no device in the
  substrate. The extraction puts the capacitance to the substrate on a
  net of its own, which the level above ties.

The test cell ``cap_pair`` holds the two LO coupling capacitors, each two
units of 25 by 25 um, in the pattern ``A B / B A``, A from LOP to BP and
B from LON to BN. It passed drc, lvs and pex in the sign-off run of this
release with 5901.4 um2 and 88.06 fF of wiring. ``make passives`` drives
each top plate at 100 MHz with every other pin on ground. The schematic
gives 1.883 pF for each, as the kit's 1.5 fF/um2 and 0.04 fF/um give by
hand for two units, 2 x (1.5 x 625 + 0.04 x 100) fF. The extracted
netlist gives 1.9074 pF for LOP and 1.9086 pF for LON, which adds the
wiring of each top plate to the other pins and the substrate.

``make balance`` gives the capacitances below. A first version of the
bank, run through drc, lvs and pex while this release was drawn, joined
the plates by bands over and under the rows and put 64 fF
between BP and BN and 24 fF between LOP and LON. The tabs and channels
brought these to 7.8 and 9.6 fF, at 54 % more area.

.. list-table::
   :header-rows: 1

   * - Capacitance to
     - LOP (fF)
     - LON (fF)
     - BP (fF)
     - BN (fF)
   * - substrate
     - 9.255
     - 11.772
     - 20.571
     - 19.300
   * - the other capacitor's top plate
     - 9.602
     - 9.602
     - 0.453
     - 1.312
   * - the other capacitor's bottom plate
     - 1.312
     - 0.453
     - 7.773
     - 7.773
   * - its own other plate
     - 4.197
     - 3.827
     - 4.197
     - 3.827
