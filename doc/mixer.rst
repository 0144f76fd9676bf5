.. ==============================================================================
.. mixer.rst          upconversion mixer schematic datasheet
.. ==============================================================================

==========================
mixer upconversion mixer
==========================

1 Design
========

The mixer is a double-balanced Gilbert cell on one 3.3 V supply. The
gm_cell turns the baseband voltage into the differential current of the
quad's emitters EP and EN, the npn13G2 quad switches it at the LO
frequency, and two resistors R_L carry it to the RF pins. An
emitter-coupled LO buffer drives the quad's bases, and the bias cell feeds
every current source from two references that share one resistor type.

The quad's emitter level V_E is not held by a source. It sits one V_BE
below the higher quad base, and the higher base sits at the buffer's
common node CM, which R_CM holds a drop below VDD. The buffer's bases sit
a second drop below VDD, set by R_bias and the base-bias current, and its
emitters one V_BE below them. Every resistor that sets these drops is
rppd, the resistor of both reference cores, so each drop is a ratio of
rppd resistances times a core voltage and does not move with the
passives corner. The buffer's tail rises with temperature just enough
that R_CM's drop cancels the quad's V_BE, which holds V_E over
temperature. V_E follows VDD at about 0.92 V/V (section 14.2).

The bias cell has two cores. The PTAT core is a constant-gm core whose
pair runs near weak inversion, so its current approaches a PTAT voltage
over R. The CTAT core copies the emitter-base voltage of a pnpMPA onto
an rppd resistor R_c, so its current is V_EB over R and falls with
temperature. Each output is a mirror of one core or a sum of mirrors of
both, chosen by what its branch needs.

- IBP comes from the PTAT core alone. It feeds P1, N1's replica and
  N1C's gate in the gm_cell, which set the input resistance through gm1.
- IBN is the mix that is flat in temperature, 0.8 of the PTAT current
  and 1.2 of the CTAT current. It feeds P3's replica and the tail loop
  that holds N2 at about 384 times its replica's share, so the quad's
  tails and P3 carry a current that follows only 1/R of rppd.
- ITAIL, the LO buffer's tail reference, is the mix that rises with
  temperature just enough to cancel the quad's V_BE in V_E, 1.01 of the
  PTAT current and 0.43 of the CTAT current.
- IBASE, the buffer's base bias, is four times a mix of 0.7 of the PTAT
  current and 0.3 of the CTAT current.

Before the mend of plan section 1.4 every branch came from the PTAT
core, so the supply went as T / R and reached 34.57 mA at the hot,
low-resistance ends of the specification's ranges, and vce_max missed
there (section 14). After it the supply is 28.75 mA at its worst end and
vce_max 1.423 V at its worst end, and both ends are kept as corners of
the sign-off.

At full swing the side of the transconductor whose N2 turns off still
drives P3's current into its emitter node. A clamp on each emitter node
takes that current to VSS once the node rises well above its normal
level, so that no quad junction sees more reverse bias than the process
allows (section 3.4). Its reference VREF is a tap of a divider from VDD
to the buffer's emitters, which keeps it a nearly fixed distance below
V_E.

The top cell holds only the seven sub-cells below, with no ideal element
and no m= on any subcircuit.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Function
   * - xgm
     - gm_cell
     - noise-cancelling transconductor with its N2 tail loop (gm_cell
       datasheet)
   * - xqd
     - quad
     - npn13G2 Nx 4 switching quad (primitives, section 5)
   * - xld
     - load
     - R_L of 124 ohm from VDD to each RF pin
   * - xlo
     - lo_buffer
     - LO termination, coupling, emitter-coupled pair and the clamp's
       reference divider
   * - xbs
     - bias
     - PTAT and CTAT cores, their start-ups and the output mirrors
   * - xdc
     - decap
     - 9.6 pF of cap_cmim from VDD to VSS
   * - xcl
     - clamp
     - one sg13_hv_pmos from each quad emitter node to VSS

2 Pins
======

The top cell has the eight pins below. The mend changed none of them.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - BBP, BBN
     - input
     - baseband, DC-coupled, self-biased near 0.78 to 0.90 V, common-mode
       range 0.92 to 1.00 V from a 50 ohm source per pin (gm_cell
       datasheet, section 5). With -6 dBm of LO the common-mode range
       fails the oip3 row at ff, 3.465 V, 0 C, bcs, wcs (section 7.2)
   * - LOP, LON
     - input
     - LO, AC-coupled inside the cell and terminated in 100 ohm
       differential, -6 to 0 dBm available from a 100 ohm differential
       source
   * - RFP, RFN
     - output
     - RF, open collectors on R_L, into a 100 ohm differential load
   * - VDD, VSS
     - supply
     - 3.3 V supply and ground

3 Cells
=======

The resistances of this section are those of the kit's rppd model at tt
and 27 C, the sheet resistance of 260 ohm times the length over the
width widened by 12 nm, plus 35 ohm um over the width at each end.

3.1 LO buffer
-------------

The cell's pins are LOP, LON, QP, QN, ITAIL, BB, VREF, VDD and VSS. Each
LO pin reaches its buffer base through a 1.95 pF cap_cmim. Two 50 ohm
rppd resistors from the bases to the node BB terminate the LO in 100 ohm
differential, and BB carries the base bias. The bias cell draws its
base-bias current IBASE from BB, so it flows from VDD through R_bias and
the bases sit R_bias times that current and the pair's base currents
below VDD, 0.98 V at tt. The pair's collector loads R_B join at CM, which
R_CM feeds from VDD. The tail is a 1:66 NMOS mirror of ITAIL, 2.52 mA at
tt. The plan lists rsil for the buffer, but R_B and R_CM are rppd, the
resistor of the bias cell's cores, so that their drops do not move with
the passives.

VREF is the tap of a divider from VDD to the pair's emitters EB. The
emitters sit the bases' drop and one V_BE below VDD, as the quad's
emitters do, so VREF keeps a nearly fixed distance below V_E over
temperature, passives and supply (section 3.4). The divider's 43.5 uA at
tt flows into the emitters and through the tail. xcrf takes the
emitters' ripple at twice the LO off VREF. The divider and its capacitor
stand at the end of the netlist, because the kit's mismatch draws each
device in netlist order and the buffer's devices then keep the samples
they had before.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Function
   * - xcip, xcin
     - cap_cmim
     - 36 x 36 um, 1.95 pF
     - LO coupling
   * - xrtp, xrtn
     - rppd
     - 8 / 1.27 um, 50.0 ohm
     - termination
   * - xrbs
     - rppd
     - 1 / 34.6 um, 8.96 kohm
     - R_bias, base drop of about 0.98 V
   * - xcbs
     - cap_cmim
     - 20 x 20 um, 0.60 pF
     - BB to VDD
   * - xq1, xq2
     - npn13G2
     - Nx 3
     - emitter-coupled pair
   * - xqd1, xqd2
     - npn13G2
     - Nx 3
     - end dummies
   * - xrbp, xrbn
     - rppd
     - 4 / 2.56 um, 183.4 ohm
     - R_B
   * - xrcm
     - rppd
     - 8 / 5.73 um, 194.7 ohm
     - R_CM
   * - xnr, xnt
     - sg13_hv_nmos
     - 5 / 1 um, and 330 / 1 um in 66 fingers
     - tail mirror
   * - xnd1, xnd2
     - sg13_hv_nmos
     - 5 / 1 um
     - mirror end dummies
   * - xrrf
     - rppd
     - 0.5 / 68.8 um, 35.08 kohm
     - divider from VDD to VREF
   * - xrrx
     - rppd
     - 0.5 / 13 um, 6.74 kohm
     - divider from VREF to the emitters EB
   * - xcrf
     - cap_cmim
     - 40 x 40 um, 2.41 pF
     - VREF to VDD

3.2 Load and decap
------------------

Each R_L is one rppd of 20 / 9.27 um, 123.9 ohm at tt. It was 100 ohm
before the mend, and it rose to hold the gain at slow_hot once the tails
were cut (design review, section 9, B5). Its 20 um width keeps the
quad's tail current under 0.3 mA per um at every end of the corner
space, 5.81 mA at the largest (section 4). The decap is four cap_cmim of
40 x 40 um, 2.41 pF each.

3.3 Bias
--------

The PTAT core is a constant-gm loop. xna is the diode and xnb is eight
times its width over R of 3.69 kohm, and the PMOS pair xpa and xpb
mirrors the two branches. The CTAT core has a matched NMOS pair, xca as
the diode on the pnpMPA's emitter QE and xcb over R_c, and the PMOS
pair xcp and xcq forces equal currents into both, so R_c's top CR sits at
V_EB and the core's current is V_EB over R_c. The pnpMPA's base and
collector are on VSS.

Each core has its own start-up. A long PMOS holds its start node high
while the core is off, so the injector drives current from the core's
PMOS diode into its NMOS diode. Once the core conducts, the sense device
pulls the start node low and the injector turns off. The PTAT core's
sense device watches its NMOS diode VN, and the CTAT core's watches R_c's
top CR, which rises only with the loop's current (design review, section
9, B7).

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Function
   * - xpa, xpb
     - sg13_hv_pmos
     - 10 / 4 um
     - PTAT core mirror
   * - xna, xnb
     - sg13_hv_nmos
     - 40 / 1 um in 4 fingers, 320 / 1 um in 32 fingers
     - PTAT core pair, ratio 8
   * - xrr
     - rppd
     - 1 / 14.1 um, 3.69 kohm
     - PTAT core R
   * - xcp, xcq
     - sg13_hv_pmos
     - 10 / 4 um
     - CTAT core mirror
   * - xca, xcb
     - sg13_hv_nmos
     - 20 / 2 um in 2 fingers
     - CTAT core pair, matched
   * - xqe
     - pnpMPA
     - a 2 um2, p 6 um
     - V_EB of the CTAT core
   * - xrc
     - rppd
     - 1 / 120 um, 30.90 kohm
     - R_c
   * - xsu, xss, xsi
     - sg13_hv_pmos, sg13_hv_nmos
     - 1 / 50 um, 40 / 1 um, 2 / 1 um
     - PTAT start-up
   * - xtu, xts, xti
     - sg13_hv_pmos, sg13_hv_nmos
     - 1 / 50 um, 40 / 1 um, 2 / 1 um
     - CTAT start-up
   * - xpn1, xpn2
     - sg13_hv_pmos
     - 8 / 4 um, 12 / 4 um
     - IBN
   * - xpt1, xpt2
     - sg13_hv_pmos
     - 10.1 / 4 um, 4.3 / 4 um
     - ITAIL
   * - xpd1, xpd2, xne0
     - sg13_hv_pmos, sg13_hv_nmos
     - 7 / 4 um, 3 / 4 um, 5 / 2 um
     - NMOS diode NE of the base bias
   * - xne1
     - sg13_hv_nmos
     - 20 / 2 um in 4 fingers
     - IBASE
   * - xpg, xno0
     - sg13_hv_pmos, sg13_hv_nmos
     - 10 / 4 um, 5 / 2 um
     - NMOS diode ND of IBP
   * - xno1
     - sg13_hv_nmos
     - 10 / 2 um in 2 fingers
     - IBP
   * - xpx1, xpx2, xnx1, xnx2
     - sg13_hv_pmos, sg13_hv_nmos
     - unit size of their group
     - end dummies

The table below gives each output with its mix of the two cores and its
current in the op bench of ``make mixer``. IBN falls at slow_hot and
rises at fast_cold by the passives corner alone, as 1/R of rppd, while
the PTAT core's current holds there, as T / R of a corner that pairs
heat with high resistance.

.. list-table::
   :header-rows: 1

   * - Output
     - Mix
     - tt (uA)
     - slow_hot (uA)
     - fast_cold (uA)
     - Feeds
   * - PTAT core
     -
     - 25.20
     - 25.30
     - 27.34
     -
   * - CTAT core
     -
     - 26.78
     - 21.59
     - 31.35
     -
   * - IBN
     - 0.8 PTAT + 1.2 CTAT
     - 52.32
     - 46.16
     - 59.52
     - gm_cell, P3's replica, the N2 tail loop, the level-shift loop
   * - IBP
     - 2 PTAT
     - 51.22
     - 51.03
     - 55.92
     - gm_cell, P1, N1's replica, N1C's gate, the input loop
   * - ITAIL
     - 1.01 PTAT + 0.43 CTAT
     - 37.12
     - 34.94
     - 41.30
     - LO buffer tail, 66 times
   * - IBASE
     - 4 (0.7 PTAT + 0.3 CTAT)
     - 106.4
     - 99.3
     - 119.1
     - LO buffer base bias through R_bias

The cores' currents depend on VDD through the output conductance of
their devices. Over the corner-space study's 40 pairs of ends that differ
only in supply, the PTAT core rises 2.1 to 2.7 % and the CTAT core 0.3 to
0.4 % from 3.135 to 3.465 V, ITAIL 1.6 to 1.9 % and the buffer's tail 2.9
to 3.5 % (``make study-corners`` at 9b0cde8).

3.4 Clamp
---------

The clamp cell holds one sg13_hv_pmos on each quad emitter node, with its
source and NWell on the node, its drain on VSS and its gate on VREF. Each
device sits in an NWell of its own, so its body follows its node. It
passes 1 uA once its node rises 0.37 to 0.42 V over VREF, by DC runs of
the device alone at the three corners, which were not kept. At full swing
it takes most of the current that P3 drives into a side whose N2 has
turned off, and the quad still carries the rest in reverse (section 8).

VREF divides the drop from VDD to the buffer's emitters in the ratio of
xrrf to both divider resistors, 0.839, and the emitters sit a base drop
and one V_BE below VDD as the quad's emitters do. V_E less VREF is -0.036,
+0.017 and -0.057 V at rest at tt, slow_hot and fast_cold (section 4), and
-0.057 to +0.017 V over the 80 ends of the corner space (section 14),
where the clamp carries at most 0.0073 uA at rest and 0.18 uA at -20 dBm
per tone. VREF sits 0.76 to 0.85 V below the quad bases at rest over those
ends, against the plan's 0.3 V at least. A first tap between the buffer's
bases and emitters carried a fraction of V_BE, and V_E less VREF moved
from -0.052 V at one end to +0.001 V at another (design review, section 9,
B6). A limit on P3's current could not hold the node, and a junction
referred to the bases would leave about 1.1 V of reverse bias (design
review, H1 and D3).

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Function
   * - xcp, xcn
     - sg13_hv_pmos
     - 600 / 0.45 um in 60 fingers, NWell on its own node
     - clamp of EP and of EN

The devices are 600 um wide so that P3's peak of about 5.2 mA would leave
the reverse bias at 0.81 V at slow_hot, by the hand sum of section 12,
made before the mend. xcrf holds VREF against the gate charge of a
conducting device. Before the mend, with VREF on R_ref below the
buffer's bases, copies of the slow_hot swing run saw VREF move between
1.30 and 1.56 V with 0.60 pF there, a clamp of half this width and -3 dBm
of LO, and between 1.39 and 1.54 V with 2.41 pF, this width and 0 dBm,
against 1.44 V at rest. Those runs were not repeated on the divider.

The two devices are equal, so the clamp loads EP and EN alike in the
schematic. Its NWell capacitance to the substrate is not in the models
and joins the extracted EP and EN balance of plan section 4.1 with the
layout.

4 Operating point
=================

4.1 Currents and levels
-----------------------

The figures below come from the op bench of ``make mixer`` with the
baseband port floating, the LO pins resting on their 50 ohm source
resistors and no LO applied. Currents are those of the BBP half unless a
row says otherwise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Target
   * - supply current (mA)
     - 23.26
     - 21.64
     - 25.91
     - at most 29 at every end, plan section 1.4
   * - PTAT and CTAT cores (uA)
     - 25.20, 26.78
     - 25.30, 21.59
     - 27.34, 31.35
     -
   * - N1, R_F, P1 (mA)
     - 2.58, 0.477, 2.88
     - 2.65, 0.343, 2.86
     - 2.80, 0.585, 3.14
     - R_F at most 1 at fast_cold
   * - N2, P3 (mA)
     - 6.87, 2.108
     - 6.25, 1.846
     - 7.65, 2.418
     -
   * - N2 replica (uA), N2 of both halves over it
     - 36.10, 380.5
     - 31.67, 394.7
     - 41.26, 370.9
     - 384 by sizes
   * - NB, M_T's gate TG (V)
     - 0.011, 1.737
     - 0.028, 1.188
     - 0.008, 2.104
     -
   * - quad tail, each side (mA)
     - 4.76
     - 4.40
     - 5.23
     -
   * - LO buffer tail (mA)
     - 2.52
     - 2.34
     - 2.83
     -
   * - bias overhead (mA)
     - 0.406
     - 0.377
     - 0.454
     - at most 0.7
   * - V_E, VDD - V_E (V)
     - 1.738, 1.562
     - 1.591, 1.544
     - 1.878, 1.587
     -
   * - CM, VDD - CM (V)
     - 2.817, 0.483
     - 2.636, 0.499
     - 2.976, 0.489
     -
   * - buffer emitter, VDD - level (V)
     - 1.481, 1.819
     - 1.275, 1.860
     - 1.641, 1.824
     -
   * - VREF, below the quad bases (V)
     - 1.774, 0.815
     - 1.574, 0.829
     - 1.936, 0.808
     - at least 0.3 below
   * - V_E less VREF (V)
     - -0.036
     - +0.017
     - -0.057
     -
   * - clamp current, each side (uA)
     - 1.1e-5
     - 7.3e-4
     - 2.5e-6
     - at most 1
   * - quad Vce, Vbc (V)
     - 0.972, -0.122
     - 0.941, -0.130
     - 1.003, -0.138
     - Vbc at most 0
   * - buffer Vce, Vbc (V)
     - 1.108, -0.273
     - 1.128, -0.334
     - 1.103, -0.250
     - Vbc at most 0
   * - Ic / Nx, largest (mA)
     - 0.594
     - 0.548
     - 0.654
     - at most 3

The bias overhead counts both cores, both start-ups, every output of the
bias cell and the base-bias current, which all flow from VDD. The four
quad devices share one Vce and one Vbc at rest, as do the two buffer
devices. The quad's bases rest half an R_B drop below CM, so V_E lies
about 0.14 V lower at rest than with the LO applied (section 5). Before
the mend the same bench gave 25.70, 25.37 and 28.29 mA of supply and
VDD - V_E of 1.657, 1.695 and 1.666 V.

4.2 Branch budget
-----------------

The table splits the supply at rest branch by branch, at tt from the op
bench of ``make mixer`` and at the supply's worst end, ff MOS, 3.465 V,
85 C, passives bcs, npn13G2 bcs, from the op bench of ``make
study-corners`` at 9b0cde8. N2 of both halves, 13.74 and 16.38 mA, is
split into the quad's tails and P3, since P3's current flows into the
emitter nodes and N2 sinks both. The row of other replicas and loops is
the supply less every row above it, and holds the N2 replica's PMOS
feed PQ, N1's replica, the input loop's tail and N1C's gate diode, whose currents the
op bench does not print.

.. list-table::
   :header-rows: 1

   * - Branch
     - Source
     - tt (mA)
     - ff, 3.465 V, 85 C, bcs, bcs (mA)
   * - P1, both halves
     - IBP, PTAT
     - 5.752
     - 7.537
   * - quad tails, both halves
     - IBN, through the N2 tail loop
     - 9.521
     - 11.629
   * - P3, both halves
     - IBN, through P3's replica
     - 4.217
     - 4.746
   * - level shift, both halves
     - level-shift loop
     - 0.359
     - 0.513
   * - LO buffer tail, with the divider's current
     - ITAIL
     - 2.516
     - 3.058
   * - base bias
     - IBASE
     - 0.106
     - 0.128
   * - rest of the bias cell
     - both cores, start-ups and outputs
     - 0.299
     - 0.358
   * - level-shift loop tail, P3's replica, N2's replica
     - IBN
     - 0.296
     - 0.330
   * - other replicas and loops, by difference
     - IBN and IBP
     - 0.190
     - 0.242
   * - supply at rest
     -
     - 23.255
     - 28.541
   * - supply in the twotone, signoff run at 8b8929b
     -
     - 23.42
     - 28.75

At the worst end P1 carries 7.54 mA, as the PTAT core rises with T / R,
and the tails and P3 16.38 mA, of which about 1 mA comes from N2 running
6.7 % further over its replica ratio than at tt (section 14.3). The twotone's 28.75 mA keeps
1.25 mA under the specification's 30 mA and 0.25 mA under the plan's 29
mA of section 1.4.

5 LO drive
==========

The lo_drive bench applies the LO at 5 GHz and reads ten cycles after 4 ns
of settling, with no baseband signal. The figures come from ``make
mixer``. The drive is the peak per side of the difference of the quad's
bases. The table gives the figures at -3 dBm available and, in brackets,
the least and greatest over -6, -3 and 0 dBm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Target
   * - drive per side (V)
     - 0.246 (0.235, 0.260)
     - 0.244 (0.231, 0.259)
     - 0.252 (0.242, 0.265)
     - about 0.25
   * - VDD - V_E, mean (V)
     - 1.425 (1.424, 1.430)
     - 1.420 (1.418, 1.427)
     - 1.435 (1.434, 1.440)
     -
   * - V_E less buffer emitter, mean (V)
     - 0.328 (0.289, 0.349)
     - 0.374 (0.335, 0.395)
     - 0.324 (0.288, 0.345)
     - about 0.3
   * - quad Vce, least and greatest (V)
     - 0.697, 1.046
     - 0.693, 1.008
     - 0.698, 1.088
     - greatest at most 1.4 at fast_cold
   * - quad Vce over the range (V)
     - 0.676 to 1.081
     - 0.678 to 1.036
     - 0.671 to 1.130
     -
   * - buffer Vce, least and greatest (V)
     - 0.676, 1.304
     - 0.692, 1.315
     - 0.672, 1.312
     - least at least 0.5 at slow_hot, greatest at most 1.4 at fast_cold
   * - buffer Vce over the range (V)
     - 0.585 to 1.309
     - 0.595 to 1.319
     - 0.588 to 1.317
     -
   * - Vbc, greatest (V)
     - 0.208
     - 0.180
     - 0.217
     -
   * - supply current, mean (mA)
     - 23.48 (23.46, 23.51)
     - 21.81 (21.79, 21.84)
     - 26.19 (26.16, 26.22)
     - at most 28.5 at fast_cold

Before the mend the supply with the LO applied reached 28.65 mA at
fast_cold, over the plan's 28.5 mA of section 1.2. It is 26.22 mA now.
The plan's window for VDD - V_E of 1.25 to 1.6 V holds for R_L of 100
ohm and 1.55 to 1.8 V for 150 ohm. With 124 ohm the swing runs of
section 8 judge it.

The buffer's on device has its least Vce at the top of the LO range, where
its emitter follows the larger base swing up. The Vbc of up to 0.30 V at 0
dBm is that of an on quad device whose base peaks while its collector is
low, within the model's range and without the signal swing, which the
swing bench adds.

6 Input match
=============

The match bench drives the baseband pins from the 100 ohm port of the
gm_cell benches with 0.25 pF per pin for wiring, and the LO and RF pins
rest on their ports. signoff runs it with the port floating at the five
corners, and ``make mixer`` with its centre tied at both ends of the
common-mode range at the three corners of the specification. The
table's figures are those of the schematics, with no extraction of the
gm_cell's array cells. Its fourth column, ff_3v465_85c, is the kept end
ff, 3.465 V, 85 C, bcs, bcs, and its fifth, tt_3v465_0c, the former kept
end tt, 3.465 V, 0 C, bcs, wcs. signoff now runs ff, 3.465 V, 0 C, bcs,
wcs in its place.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - ff_3v465_85c
     - tt_3v465_0c
     - Target
   * - S11 worst to 500 MHz, floating (dB)
     - -14.1
     - -11.1
     - -17.8
     - -15.4
     - -16.9
     - at most -10
   * - S11 worst at 0.92 V and 1.00 V (dB)
     - -14.3, -14.5
     - -11.1, -11.3
     - -18.1, -18.3
     -
     -
     - at most -10
   * - R_in at 0 Hz, floating (ohm)
     - 48.0
     - 54.6
     - 42.2
     - 44.4
     - 43.6
     - 42.5 to 57.5

The floating figures come from signoff run at 8b8929b, and the tied ones
from ``make mixer``. Before the mend they were -14.0, -11.1 and -17.5 dB
with the port floating. R_in at fast_cold lies 0.3 ohm under the 15 %
band of plan section 1.2, as before the mend. IBP is 55.9 uA there, 12 %
over the ideal 50 uA of the gm_cell's own benches, which raises gm1 and
takes R_in from 45.3 to 42.2 ohm. The worst S11 at 500 MHz holds the row
with 1.09 dB to spare at slow_hot, and the corner-space study's worst,
-10.87 dB, misses the plan's -11 dB by 0.13 dB (section 14).

With the array cells' extracted netlists in place of their schematics,
the row fails at tt and slow_hot, through the wiring capacitance that
n2_array adds to XP and XN and p1_array to Y.

7 Two-tone
==========

The twotone bench drives two tones of -20 dBm available each, at 100 and
120 MHz, from the 100 ohm baseband port, and -3 dBm of LO at 5 GHz from a
100 ohm source through the buffer's coupling capacitors. The RF pins
drive the 100 ohm differential load. The tones start at their peaks from
an operating point at zero, and the record runs 50 ns after 20 ns of
settling at a 2 ps step. twotone_fft.py takes each tone's gain as its
upper sideband at the RF pins over its voltage at the baseband pins, and
gives the smaller as gain_db. Each IM3 product gives an intercept from
the two tones of its own sideband, and oip3_dbm is the lowest of the four,
because both sidebands leave the mixer. The upper sideband's own
intercept is printed beside it as oip3_usb_dbm.

7.1 Short form
--------------

The table below gives the short form from signoff run at 8b8929b at the
three corners of the specification, the kept end ff_3v465_85c and the
former kept end tt_3v465_0c, named as in section 6. signoff now runs ff,
3.465 V, 0 C, bcs, wcs in the former's place. The tone level is -20 dBm
available per tone at every corner, and the bench prints it as
tone_level_dbm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - ff_3v465_85c
     - tt_3v465_0c
     - Limit
   * - gain_db (dB)
     - 2.22
     - 1.06
     - 3.11
     - 2.35
     - 2.76
     - at least 0
   * - oip3_dbm, lowest of both sidebands (dBm)
     - 10.69
     - 9.81
     - 11.51
     - 12.28
     - 9.48
     - at least 8
   * - oip3_usb_dbm, upper sideband (dBm)
     - 15.46
     - 16.28
     - 16.02
     - 16.45
     - 11.61
     -
   * - im3_dbc, worst product (dBc)
     - -56.9
     - -56.4
     - -58.0
     - -60.5
     - -54.3
     -
   * - rf_tone_dbm, output per tone (dBm)
     - -17.78
     - -18.37
     - -17.49
     - -17.99
     - -17.69
     -
   * - idd_ma, mean supply current (mA)
     - 23.42
     - 21.77
     - 26.13
     - 28.75
     - 25.99
     - at most 30
   * - clamp_peak_ua, clamp current (uA)
     - 5.4e-4
     - 0.016
     - 2.5e-4
     - 0.13
     - 6.9e-5
     - at most 1
   * - clamp_sg_max_v, emitter over VREF (V)
     - 0.109
     - 0.156
     - 0.097
     - 0.131
     - 0.113
     -
   * - vce_min_quad_v, the quad's least Vce (V)
     - 0.584
     - 0.577
     - 0.588
     - 0.511
     - 0.644
     - at least 0.45, plan

Before the mend the same run gave gains of 2.37, 1.49 and 3.15 dB, OIP3
of 10.62, 9.97 and 11.41 dBm and supplies of 25.90, 25.56 and 28.54 mA at
tt, slow_hot and fast_cold. The gain at slow_hot keeps 0.06 dB over the
plan's 1 dB for the layout (design review, section 9, B5). The lowest
OIP3 is that of tt_3v465_0c, whose upper sideband also gives only 11.61
dBm.

7.2 Long form, LO range and common-mode range
---------------------------------------------

``make mixer-twotone`` runs the long form, 100 and 105 MHz with a 200 ns
window, and the short form at both ends of the LO range, both at the five
corners, and the short form at both ends of the baseband common-mode
range at tt and slow_hot. The five corners are those of section 6, with
the former kept end tt_3v465_0c, where signoff now runs ff, 3.465 V, 0 C,
bcs, wcs.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - tt
     - slow_hot
     - fast_cold
     - ff_3v465_85c
     - tt_3v465_0c
   * - long form
     - gain_db, oip3_dbm, idd_ma
     - 2.25, 11.14, 23.44
     - 1.09, 10.46, 21.78
     - 3.14, 12.20, 26.15
     - 2.37, 13.18, 28.76
     - 2.79, 9.99, 26.02
   * - long form
     - oip3_usb_dbm
     - 15.55
     - 17.77
     - 16.57
     - 20.39
     - 12.00
   * - LO -6 dBm
     - gain_db, oip3_dbm, idd_ma
     - 2.27, 9.09, 23.41
     - 1.09, 8.58, 21.75
     - 3.18, 9.70, 26.11
     - 2.39, 11.14, 28.73
     - 2.78, 8.10, 25.98
   * - LO 0 dBm
     - gain_db, oip3_dbm, idd_ma
     - 2.14, 11.72, 23.43
     - 0.99, 10.36, 21.78
     - 3.03, 13.35, 26.14
     - 2.28, 13.24, 28.77
     - 2.71, 11.13, 26.01

At tt the two forms give gains 0.03 dB apart, supply currents 0.02 mA
apart and OIP3 0.46 dB apart, within the 0.5 dB of plan section 3.1, and
the upper sideband's intercepts lie 0.09 dB apart. Before the mend the
OIP3 lay 0.58 dB apart (design review, M7). The short form gives the
lower OIP3 at every corner, by 0.52 to 0.90 dB away from tt. IM3 depends
on the tone spacing, 20 MHz in the short form and 5 MHz in the long. Two
runs of the gm_cell alone at tt, before the change of section 9.2, with
its emitters held at VDD - 1.45 V and 200 ns of settling, gave the worst
IM3 at -58.9 dBc with the short form's tones and -58.3 dBc with the long
form's. The spacing thus also acts through the rest of the mixer, and
that part has not been traced.

With the port floating, the rows hold at both ends of the LO range at
every corner of the table. With -6 dBm of LO and the port's centre tied
at either end of the common-mode range, the oip3 row fails at ff, 3.465
V, 0 C, bcs, wcs. At -6 dBm of LO with the port floating the row keeps
only 0.10 dB at tt_3v465_0c and 0.58 dB at slow_hot. signoff and the
corner-space study run the twotone at -3 dBm of LO only, so neither sees
these cases. At 0 dBm the gain at slow_hot is 0.99 dB, 0.01 dB under the
plan's 1 dB for the layout, and the quad's least Vce at ff_3v465_85c is
0.488 V.

With -3 dBm of LO and the port's centre tied at both ends of the
baseband common-mode range, the rows hold at tt and slow_hot.

.. list-table::
   :header-rows: 1

   * - Centre
     - tt: gain_db, oip3_dbm, idd_ma
     - slow_hot: gain_db, oip3_dbm, idd_ma
   * - 0.92 V
     - 2.29, 10.55, 23.57
     - 1.10, 9.67, 21.83
   * - 1.00 V
     - 2.31, 10.58, 23.65
     - 1.13, 9.69, 21.93

7.3 Level sweep
---------------

``make mixer-twotone`` runs the short form at slow_hot with tones from
-40 to -10 dBm available, with the swing bench's long form beside it at
each level. The table gives the output per tone, the worst IM3 product
against its tone, the intercept and gain, and from the swing bench the
half peak-to-peak swing at Y, the least instantaneous tail and the least
quad Vce.

.. list-table::
   :header-rows: 1

   * - Tone (dBm)
     - rf_tone_dbm (dBm)
     - im3_dbc (dBc)
     - oip3_dbm (dBm)
     - gain_db (dB)
     - y_swing_v (V)
     - tail_min_ma (mA)
     - vce_min_quad_v (V)
   * - -40
     - -38.37
     - -85.24
     - 4.25
     - 1.12
     - 0.031
     - 2.47
     - 0.678
   * - -35
     - -33.37
     - -84.34
     - 8.80
     - 1.12
     - 0.052
     - 2.29
     - 0.668
   * - -30
     - -28.37
     - -75.42
     - 9.34
     - 1.12
     - 0.089
     - 1.97
     - 0.652
   * - -25
     - -23.37
     - -65.90
     - 9.58
     - 1.10
     - 0.155
     - 1.42
     - 0.624
   * - -20
     - -18.38
     - -56.38
     - 9.81
     - 1.06
     - 0.269
     - 0.60
     - 0.577
   * - -15
     - -13.38
     - -45.12
     - 9.19
     - 0.93
     - 0.451
     - -0.10
     - 0.463
   * - -10
     - -9.27
     - -23.41
     - 2.48
     - -0.36
     - 0.637
     - -0.18
     - -0.369

Around the stated level, from -25 to -15 dBm, the worst IM3 product rises
3.08 dB for each dB of tone, against 2.97 dB before the mend. Below -30
dBm the products fall under -100 dBm and the slope flattens, to 1.2
between -40 and -35 dBm, where the intercept of 4.25 dBm is that of a
floor rather than of the circuit. ngspice's default tolerances may set
that floor, and no run with tighter tolerances was made. The gain falls
by 0.13 dB at -15 dBm and by 1.42 dB at -10 dBm, where IM3 rises 5.2 dB
for each dB and the clamp carries 0.79 mA as the tails empty over part of
the cycle. Up to -15 dBm the clamp carries at most 0.06 uA.

At -20 dBm Y swings by 0.269 V, against 6.13 x 44.7 mV = 0.274 V from the
gain to Y that gm_op gives at slow_hot and the two tones' peak of 44.7 mV
per pin. The least quad Vce there is 0.577 V, above the plan's 0.45 V.
The tail is the quad's emitter current of one side, which carries the
emitter node's charging current at twice the LO. Its least value falls
from 4.40 mA at rest to 2.47 mA at -40 dBm for that reason, and to 0.60
mA at -20 dBm, so the tails do not empty at the stated level. They do
from -15 dBm on, 5 dB above it, as before the mend.

7.4 Sidebands
-------------

The runs of this section and the next were made before the change of
section 9.2 and were not repeated after it or after the mend. The IM3
products of the two sidebands differed by about 10 dB, while their tones
agreed within 0.05 dB. After the mend the two sidebands' intercepts lie
4.8 dB apart at tt in signoff run (section 7.1). A copy of the short form
at tt that also recorded the quad's emitter currents and voltages shows
why. The tail current's difference carries IM3 at -55.8 dBc at baseband,
3 dB worse than the gm_cell alone with held emitters (-58.9 dBc). The
quad's emitters also ripple at twice the LO, 16.3 mV in common mode, and
the tail current carries components at twice the LO plus and minus the
IM3 frequencies of 4.06 uA, as large as the baseband IM3 of 3.83 and 4.44
uA. The quad shifts these onto the IM3 frequencies of both sidebands,
where they add to the baseband IM3 on the lower sideband and take from
it on the upper. With 0 dBm of LO the switching is faster, those
components fall to 1.9 uA, and the lower sideband's IM3 falls from -53.7
to -56.8 dBc.

Capacitors from each emitter to VSS damp the ripple. In copies of the
run with 1, 2 and 4 pF on each emitter the ripple fell to 8.8, 5.6 and
3.1 mV, and the worse sideband's IM3 was -56.5, -56.9 and -54.0 dBc
against -53.7 dBc without. They were not taken, because the LO leak
follows the balance of the EP and EN capacitances (design review, Q2), and
a fraction of a percent of mismatch between two such capacitors is more
than the 2.4 fF that leaked at -39 dBc there.

7.5 Start of the tones
----------------------

A copy of the short form at tt with the tones starting at zero, before
the change of section 9.2, gave an LO line of -51.4 dBc at the RF pins,
8.92 dBm of OIP3 and 12.96 dBm on the upper sideband, against 9.18 and
14.67 dBm with the tones starting at their peaks. A tone that starts at
zero charges the level-shift capacitors with its first half cycle, and
the differential offset that this leaves in the tails decays over tens of
ns and leaks LO into the window. A copy with the peak start and 200 ns of
settling gave 9.22 and 14.70 dBm, within 0.04 dB of the short form, and
an LO line of -100.9 dBc. The repeat check of twotone_fft.py, at 1 % of
the peak, passed the record that starts at zero. It finds a tone off its
bin or a record cut short, not an offset that leaks at -51 dBc.

7.6 Measurement check
---------------------

tests/run.sh runs the twotone deck and twotone_fft.py on a behavioural
multiplier that stands for the mixer (tests/cases/multiplier_mixer.inc),
with a known gain and cubic term and sidebands weighted unequally, so
that a swapped sideband shows as 6 dB. The table compares the figures
with the hand calculation written in tests/run.sh.

.. list-table::
   :header-rows: 1

   * - Figure
     - By hand
     - twotone_fft.py
   * - gain_db (dB)
     - 2.4727
     - 2.4648
   * - oip3_dbm (dBm)
     - 5.5675
     - 5.6058
   * - oip3_usb_dbm (dBm)
     - 12.4695
     - 12.4615
   * - im3_dbc (dBc)
     - -59.1461
     - -59.1553

The test allows 0.1 dB.

8 Full swing
============

The swing bench holds the mixer at the peak envelope of two tones of -3
dBm available each, +3 dBm. Its short form, which signoff runs, drives
one 100 MHz tone at that peak amplitude and records one period of it
after 15 ns of settling at a 2 ps step. Its long form is the twotone's
short form at -3 dBm per tone as it stood before its settling grew to 20
ns, two tones over 50 ns after 10 ns, and runs
outside CI (section 14.4). swing_check.py takes the collector, base and
emitter nets of every quad and LO buffer device from the record and
prints the largest instantaneous Vce of any npn13G2 over the window, and
of the quad and of the buffer apart, the smallest of the quad and of the
buffer, the largest reverse base-emitter voltage V_E - V_B of any of
them, the larger half peak-to-peak swing of the two Y nodes, the
smallest instantaneous tail current, the emitter current of a quad side,
and the larger clamp current. The table gives the five corners of
section 6 at -3 dBm of LO from the short form in signoff run at 8b8929b,
and in brackets at tt the long form from ``make study-corners`` at
9b0cde8. Its fifth column is the former kept end tt_3v465_0c, where
signoff now runs ff, 3.465 V, 0 C, bcs, wcs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - ff_3v465_85c
     - tt_3v465_0c
     - Bound
   * - vce_max_quad_v, the quad's (V)
     - 1.336 (1.342)
     - 1.300
     - 1.364
     - 1.272
     - 1.400
     - at most 1.5 for either device
   * - vce_max_lo_v, the buffer's (V)
     - 1.321 (1.322)
     - 1.333
     - 1.327
     - 1.301
     - 1.369
     -
   * - veb_max_v (V)
     - 0.598 (0.585)
     - 0.584
     - 0.584
     - 0.519
     - 0.597
     - at most 1.0, project goal
   * - vce_min_quad_v (V)
     - -1.008 (-1.005)
     - -1.010
     - -0.987
     - -1.013
     - -0.960
     -
   * - vce_min_lo_v (V)
     - 0.666 (0.667)
     - 0.686
     - 0.667
     - 0.620
     - 0.728
     -
   * - y_swing_v (V)
     - 0.695 (0.699)
     - 0.745
     - 0.680
     - 0.740
     - 0.690
     -
   * - tail_min_ma (mA)
     - -0.404 (-0.405)
     - -0.319
     - -0.498
     - -0.475
     - -0.417
     -
   * - clamp_max_ma (mA)
     - 3.16 (3.20)
     - 2.92
     - 3.70
     - 3.71
     - 3.55
     -

At -3 dBm of LO the buffer sets vce_max at slow_hot and at the hot kept
end, and the quad at the other three. The buffer's emitter-base
junctions stay forward biased at full swing. The long form at both ends
of the baseband common-mode range, from ``make mixer-twotone`` at -3 dBm
of LO, gives vce_max_v of 1.325 and 1.323 V at tt and 1.335 V at both
ends at slow_hot, and veb_max_v of 0.551, 0.547, 0.577 and 0.574 V.

At this level each N2 turns off over part of the cycle, while P3 still
drives its current into the emitter node of its side. Without the clamp
that node charged towards VDD, to 3.14 V at slow_hot before the mend, and
put 1.23 V of reverse bias on the quad's emitter-base junctions against
the 1.0 V BVEBO minimum of the SG13G2 process specification. The clamp
takes up to 3.78 mA in the short form, at fast_cold and -6 dBm of LO. The
quad still runs in reverse over part of the cycle, with Vce down to -1.03
V and a tail down to -0.53 mA, as its collector on the other side falls
with the RF swing and its base-collector junction comes into forward
bias.

The vce_max row and the project's stretch row veb_max run the swing bench
at -6, -3 and 0 dBm of LO and share those runs, and a goal holds the
largest veb_max_v at or below 1.0 V. The table gives both ends of the LO
range from signoff run at 8b8929b at the five corners of section 6, with
the former kept end tt_3v465_0c, where signoff now runs ff, 3.465 V, 0 C,
bcs, wcs.

.. list-table::
   :header-rows: 1

   * - LO
     - Figure
     - tt
     - slow_hot
     - fast_cold
     - ff_3v465_85c
     - tt_3v465_0c
   * - -6 dBm
     - veb_max_v, vce_max_v (V)
     - 0.569, 1.362
     - 0.553, 1.324
     - 0.558, 1.396
     - 0.504, 1.309
     - 0.569, 1.423
   * - 0 dBm
     - veb_max_v, vce_max_v (V)
     - 0.637, 1.330
     - 0.627, 1.344
     - 0.621, 1.337
     - 0.535, 1.310
     - 0.635, 1.378

In that run the vce_max row's worst is 1.423 V on the quad at
tt_3v465_0c and -6 dBm, 77 mV under the row's 1.5 V and 47 mV under the
plan's 1.47 V of section 1.4. Before the mend it missed at -6 dBm, at
1.50001 V at slow_hot in the short form and 1.5011 V at fast_cold in the
long form (design review, M6). At 0 dBm the buffer sets vce_max at every
corner. The goal's worst is 0.637 V at tt and 0 dBm.

The short form settles for 15 ns because its figures fall as the settling
grows. Before the mend, at tt and -3 dBm of LO, 5, 10, 20, 30 and 40 ns
of settling at a 4 ps step gave veb_max_v of 0.735, 0.713, 0.692, 0.681
and 0.672 V against 0.699 V from the long form, and 15 ns at 2 ps gave
0.700 V. A 4 ps step at 15 ns put vce_max_v 12 mV under the long form at
0 dBm of LO, and 2.5 ps put it 6 mV under at -3 dBm. Those runs are not
kept. The short form takes 12,600 steps against the long form's 30,100,
and its runs took 21 s against 48 s each, eight at once on the 8-core
machine, in those runs.

9 LO feedthrough
================

The feedthrough bench drives one tone of -14 dBm available at 100 MHz, the
peak envelope of the twotone's two tones, with -3 dBm of LO, and records
10 ns at a 4 ps step after 30 ns of settling (section 9.3).
feedthrough_fft.py gives lo_ft_dbc, the LO line at the RF pins over the
upper sideband, and tail_diff_ma, the mean difference of the two quad
tails over the window. The row takes 30 fixed seeds of the kit's mismatch
models at tt.

9.1 Thirty samples
------------------

signoff run at 8b8929b gives the figures below over the 30 seeds, at -14
dBm per tone. The tail budget of plan section 1.2 is 0.09 mA and the
quad's own share -36 dBc, both as the worst of 30.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit or budget
   * - worst lo_ft_dbc (dBc)
     - -31.88, sample 7, tails -0.029 mA apart
     - at most -25
   * - median lo_ft_dbc (dBc)
     - -40.6
     -
   * - largest tail difference (mA)
     - 0.058, sample 23, at -34.96 dBc
     - at most 0.09
   * - sigma of the tail difference (mA)
     - 0.026
     -
   * - quad alone, worst of 30 (dBc)
     - -43.14, seed 19
     - at most -36
   * - largest clamp current (uA)
     - 1.1e-3
     - at most 1

Before the mend the same seeds gave -31.04 dBc worst (sample 27, tails
0.062 mA apart), a median of -43.7 dBc and a tail sigma of 0.027 mA. The
mend adds devices to the gm_cell and the bias cell and resizes R_S, so a
seed no longer draws the samples it drew before, and the two runs compare
as distributions only. The worst sample now has tails only 0.029 mA
apart, so the quad's and the buffer's own leak sets it rather than the
tails.

Without mismatch the figure is -80.7, -81.4 and -81.0 dBc at tt, slow_hot
and fast_cold, with the tails 0.20 to 0.24 uA apart (``make mixer``). The
quad alone is ``make study-quad-mismatch``, the landed quad on ideal and
equal 5 mA tails with a 2.7 mA peak signal, over seeds 1 to 30. The mend
did not change the quad, and those seeds draw only the quad's own
devices, not the samples of the mixer.

``make study-feedthrough`` runs the bench over seeds 1 to 300, whose first
30 give the row's figures again. doc/feedthrough_samples.txt, which
studies/feedthrough_spread.py writes from that run, lists each seed's
figure and tail difference. It has not run since the mend. The table gives
the distribution of lo_ft_dbc from its run with the clamp, recorded at
6005d80, before the mend.

.. list-table::
   :header-rows: 1

   * - lo_ft_dbc (dBc)
     - Samples
   * - -80 to -60
     - 5
   * - -60 to -50
     - 32
   * - -50 to -45
     - 50
   * - -45 to -40
     - 80
   * - -40 to -35
     - 73
   * - -35 to -30
     - 52
   * - -30 to -25
     - 8
   * - above -25
     - 0

In that run the worst of the 300 lay at -26.65 dBc (seed 96, tails 0.105
mA apart), the median at -40.9 dBc and the 99th percentile at -28.7 dBc.
The tail difference had a sigma of 0.032 mA, and three of the 300
exceeded the 0.09 mA budget, the largest by 0.111 mA (seed 52). Across
the samples the magnitude of the tail difference and lo_ft_dbc correlated
with a coefficient of 0.70.

9.2 Tail mismatch and the change to the transconductor
------------------------------------------------------

The study of this section was made before the mend and has not been
repeated on the N2 tail loop. The first 30 samples of the mixer put the
tails up to 0.23 mA apart and the worst sample near -25 dBc. An
operating-point study over the same 30 seeds, with the kit's mismatch
switched off on every device but one group at a time, gave the sigma of
the tail difference from each group, before and after the change below.
Each sigma comes from 30 seeds and is good to about 13 %.

.. list-table::
   :header-rows: 1

   * - Group
     - Before (uA)
     - After (uA)
   * - N2
     - 94.1
     - 26.6
   * - R_S
     - 26.9
     - 6.3
   * - level shift, xish and R_ls
     - 25.3
     - 6.7
   * - P3
     - 14.6
     - 6.9
   * - R_S3
     - 14.6
     - 3.4
   * - R_F
     - 8.8
     - 2.1
   * - N1 and N1C
     - 7.0
     - 6.9
   * - I_aux sink
     - 3.9
     - 3.9
   * - quad, LO buffer, bias, load and decap
     - 3.9
     - 3.9
   * - all groups
     - 122.9
     - 27.5

N2 set most of it. The kit draws the length of each instance with a
sigma of 3 nm whatever its size, so all 384 fingers of one instance at
0.45 um moved together by 0.7 % of their length. N2 is now 16 units of 24
fingers on each side, the way its layout will place them, and P3 ten
units of the replica's size. R_S, R_S3 and the replica's units, R_F and
R_ls are four to sixteen times larger in area at the same resistance, and
xish is 80 um by 4 um. N1's mismatch moves Y by 13.3 mV of sigma but the
tails by only 6.9 uA, because N2 and P3 see the offset in opposite sense,
as they see N1's noise. The N2 tail loop holds the sum of both halves'
N2 through their common node NB, so it leaves their difference, which
this study measured, to the devices of each half.

The change lowered S11. A test of one device at tt gave an input
conductance at 500 MHz of 0.576 mS for one instance of 384 fingers and
0.298 mS for two of 192, with the capacitance 2.1 % apart, and that
conductance had damped the input. With 1, 2, 4, 8, 16 and 32 units the
mixer's S11 at slow_hot was -18.4, -15.3, -13.0, -11.7, -11.1 and -10.8
dB. Sixteen units keep the row. The layout will split N2 into strips in
any case (design review, C5).

9.3 Settling
------------

The plan's 5 ns of settling left a third of the first 30 samples still
moving before the mend, and 10 ns left one sample of the changed design
refused by feedthrough_fft.py's repeat check (1.07 % of the peak against
1 %). A mismatched transconductor shifts the mean of Y differentially
when the tone starts, and the level shift carries the last part of that
shift to P3 with a time constant near 15 ns. That sample gave -50.17 dBc
after 30 ns and -49.96 dBc after 100 ns, so the bench settles for 30 ns.
Every sample of signoff run at 8b8929b passed the repeat check.

9.4 Measurement check
---------------------

tests/run.sh runs the feedthrough deck and feedthrough_fft.py on the
landed quad with behavioural tails 90 uA apart, which carry 60 mS times
the pin voltage. By hand, LO over sideband is 2 dI / (Gm v_in) = 2 x 90 uA
/ (60 mS x 89.214 mV) = -29.466 dBc. The bench gives -29.473 and -29.475
dBc with either tail the larger, and tail differences of 0.0900 and
-0.0900 mA.

10 Planted faults
=================

The two faults of the specification are patches in tests/faults/ that
signoff applies to a copy of the project. A run of each patched copy with
``signoff sim`` of the twotone, match and swing benches at the five
corners gave the rows below. The corners are named as in section 6.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Rows failed
     - Figures of that run
   * - halved_degeneration
     - R_S of N2 halved in both halves, the replica's R_S kept
     - oip3 at four corners, supply_current at three
     - oip3 3.78, 8.73, 2.58, 2.51 and 3.39 dBm, supply 29.93, 26.63,
       33.74, 34.96 and 33.40 mA, gain 4.57, 3.36, 5.53, 4.53 and 5.02
       dB, quad least Vce at -20 dBm 0.27 to 0.36 V, at tt, slow_hot,
       fast_cold, ff_3v465_85c and tt_3v465_0c, and S11 -10.12 dB at
       slow_hot
   * - doubled_load
     - R_L doubled on both sides
     - oip3 at all five corners
     - oip3 0.89, 0.34, 0.32, -0.37 and 1.51 dBm, gain 2.69, 1.14, 3.84,
       1.92 and 3.66 dB, quad least Vce at -20 dBm 0.07 to 0.17 V, with
       the twotone's 20 ns of settling and the fifth corner at ff, 3.465
       V, 0 C, bcs, wcs, and vce_max 1.25 to 1.38 V in an earlier run with
       the former fifth corner, tt, 3.465 V, 0 C, bcs, wcs

With R_S halved and the replica's kept, the tail loop no longer holds N2
at its ratio. N2 and the tails grow, the collectors fall on R_L, and the
quad's least Vce at -20 dBm falls under 0.36 V, so the oip3 row misses at
every corner but slow_hot. Before the mend the same patch failed only
supply_current and held oip3. signoff run at 8b8929b catches both
entries, halved_degeneration on supply_current at 34.96 mA and
halved_degeneration_oip3 on oip3 at 2.51 dBm, both at ff_3v465_85c.

doubled_load stands as two [[fault]] entries on oip3 and conversion_gain,
as the plan names them. With R_L doubled the quad saturates at -20 dBm.
The common mode of its bases, the LO buffer's collectors, then settles
with a time constant of about 7 ns, read from the 50 ns means of the
nodes over an 80 ns run of the patched copy at tt, while the tail loop's
gate and NB move by under 0.001 mV. The clamp's reference settles more
slowly, but the clamp carries at most 0.024 uA at the five corners. After the short form's former
10 ns of settling the patched record did not repeat after its window at
four corners, 1.05 to 1.55 % of its peak against the post-script's 1 %,
and twotone_fft.py refused it. The twotone now settles for 20 ns, after
which the patched record repeats within 0.24 % at the five corners and
at the new kept end ff, 3.465 V, 0 C, bcs, wcs (section 14), and the
unpatched one within 0.034 % at the five. On the unpatched design the change
moves the gain by at most 0.0003 dB and OIP3 by at most 0.042 dB at the
five corners (``signoff sim`` of both settlings, side by side). The oip3
entry is then caught at every corner. The gain rises with R_L at four
corners and falls to 1.92 dB at ff_3v465_85c, above the row's 0 dB, so no
item of conversion_gain goes from pass to fail and that entry stays a
listed miss.

The long form's 200 ns window does not repeat on the patched copy even
after 20 ns, by 1.5 to 7.5 % of its peak at the five corners. A run of it
at fast_cold from the first step shows why. The gm_cell's slow loops see
the saturated quad's even-order products, and over the window the input
loop's SINK moves by 3.2 mV, the level-shift loop's SHIFT by 1.7 mV, Y by
5.7 mV and the emitters by about 2 mV, while the tail loop's gate holds
within 0.03 mV. Those loops settle over microseconds, which no settling
of a two-tone run can cover, and the faults run the short form only.

11 Start-up
===========

The startup bench ramps VDD from 0 V to the corner's supply in 1 us and
runs to 3 us. startup_check.py compares the current of each core with its
operating-point value from the end of the ramp on, and reports the worst
deviation of each and the worse of the two, which must stay within 10 %.
The figures come from ``make mixer``, which fails if a corner exceeds
that limit.

The supply must not ramp much faster than the bench's 1 us. A ramp of
tens of nanoseconds puts more reverse bias than the 1.0 V BVEBO rating on
the LO buffer's emitter-base junctions, because xcrf lifts the buffer's
emitters with VDD while its bases lag behind the LO coupling capacitors.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - worst deviation of the PTAT core after the ramp (%)
     - 4.09
     - 3.60
     - 3.85
   * - worst deviation of the CTAT core after the ramp (%)
     - 0.38
     - 0.46
     - 0.34
   * - supply current peak during the ramp (mA)
     - 24.4
     - 22.6
     - 27.4

The worst deviation falls at the end of the ramp in each case and decays
within the run. At the four ends of the op bench's extremes the study of
section 14 gives 3.21 to 4.81 % for the PTAT core and 0.39 to 0.46 % for
the CTAT core, the worst at fs, 3.135 V, 0 C, wcs, wcs. A first start-up
of the CTAT core, whose sense device watched the NMOS diode, left the
core off until after the ramp (design review, section 9, B7).

The supply peak now lies 1.2 mA over the supply at rest at tt. Before the
mend it reached 52.1 mA at tt through a burst near 0.87 us, in which N2
drew up to 23.8 mA for about 25 ns and the quad saturated. The burst no
longer shows. N2 is now held by the tail loop, but no run has traced the
burst's cause, before or after the mend.

A run at tt with the PTAT core's injector xsi removed, before the mend,
also started, because leakage and ngspice's gmin lift the core out of its
zero-current state. The start-up check thus shows that both references
settle after the ramp at each corner, not that the PTAT core's start-up
path is needed in simulation.

12 Levels by hand
=================

The levels of section 4 follow from the op bench's currents at tt and the
resistances of section 3.1. CM lies R_CM times the buffer's collector
currents and the quad's base currents below VDD, 3.3 - 194.7 ohm x (2 x
1.2344 + 0.0136) mA = 2.817 V against 2.817 V simulated. The quad's
bases rest at CM less one side's current through R_B, 2.817 - 183.4 ohm
x 1.2412 mA = 2.589 V against 2.589 V. V_E lies a V_BE below them. The
kit notes give 0.867 V at 3.5 mA for Nx 4 at tt, and 2.38 mA lowers it by
V_T ln(3.5 / 2.38) = 10 mV, so V_E = 2.589 - 0.857 = 1.732 V against
1.738 V simulated. The buffer's bases sit R_bias times the base-bias
current and both base currents below VDD, 3.3 - 8.959 kohm x (0.1064 + 2
x 1.2344 / 633) mA = 2.311 V against 2.316 V, with the kit notes' beta
of 633. A fully switched pair gives a drive of R_B times the collector
current of one device per side, 183.4 ohm x 1.2344 mA = 0.226 V, against
0.235 V at -6 dBm. The collectors rest at 3.3 - 123.9 ohm x 4.754 mA =
2.711 V against 2.711 V.

The divider carries (3.3 - 1.4808) V / (35.08 + 6.74) kohm = 43.5 uA from
VDD to the buffer's emitters, so VREF = 3.3 - 35.08 kohm x 43.5 uA = 1.774
V by hand against 1.774 V simulated.

The CTAT core's current follows from the pnpMPA and R_c. The pnpMPA
carries I_C of 13.83 uA and I_B of 12.95 uA of the core's 26.78 uA at
tt. Its Is is 1.66e-19 A times its area of 2, nf is 1.015 and V_T is
25.865 mV at 300.15 K, so V_EB = 1.015 x 25.865 mV x ln(13.83e-6 /
3.32e-19) = 0.8233 V. The knee current ikf of 0.3 mA adds 1.1 mV, the
base resistance rbm of 630 ohm 8.2 mV at 12.95 uA and re of 20 ohm 0.5
mV, for 0.8332 V against 0.8284 V in the op run, 0.6 % high. R_c by the
kit's formula, with the subcircuit's 6 nm and the model card's further
6 nm of widening, is 260 ohm/sq x 120 / 1.012 + 2 x 35 ohm = 30.90 kohm,
against 30.91 kohm from the op run's voltage and current. The hand
current, 0.8332 V / 30.90 kohm = 26.96 uA, lies 0.7 % above the op run's
26.78 uA, with V_EB's 0.6 % as nearly all of the error. The outputs
follow by their mirror ratios, IBN = 0.8 x 25.195 + 1.2 x
26.778 = 52.29 uA against 52.32 uA, and ITAIL = 1.01 x 25.195 + 0.43 x
26.778 = 36.96 uA against 37.12 uA.

The clamp's current was checked against DC runs of one clamp device, in
the kit's slow models at 85 C, that are not kept, before the mend. At the
peak of the clamp's current in a copy of the slow_hot swing run at 0 dBm
of LO, which also recorded VREF, the record gave 3.741 mA with the node
at 2.5516 V and VREF at 1.4966 V, and the DC run 3.733 mA at that bias.
The same DC runs give P3's peak of 5.2 mA at a source-gate voltage of
1.140 V. With VREF at its highest in that run, 1.5435 V, the node would
sit at 2.684 V, and the lowest quad base, 1.873 V, left 0.81 V of reverse
bias, under the 1.0 V of the process specification. With the 300 um
clamp first drawn the same sum came to 1.00 V, which is why the clamp is
600 um wide. P3 now carries 2.11 mA at tt against 2.75 mA then, and the
largest reverse bias in the swing runs of section 8 is 0.637 V.

13 Benches
==========

The benches below run on the mixer schematic. Each feeds the cell from
{vdd}, rests the RF pins on 100 ohm differential and keeps the LO pins on
50 ohm source resistors.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Prints
   * - match
     - .op, then .ac lin from 0 Hz to 500 MHz
     - s11_db (the s11 row), S11 at 0 Hz and 500 MHz, R_in
   * - op
     - .op
     - every branch current, both cores and the bias cell's outputs, the
       N2 tail loop's replica current, NB and TG, the supply current, the
       levels of section 4, the clamp's current and VREF, and Vce, Vbc
       and Ic / Nx of every npn13G2 but the dummies
   * - lo_drive
     - .tran of the LO at 5 GHz, 1 ps step, 4 ns settling and a 2 ns window
     - the drive per side, mean levels and supply, and the extremes of
       Vce and Vbc
   * - startup
     - .op, then .tran of a 1 us supply ramp to 3 us with a 0.5 ns step
       limit
     - startup_check.py's deviation of each core and the worse of the
       two, the ramp end and the supply current peak
   * - twotone
     - .tran of two baseband tones and the LO, 2 ps step, 20 ns settling
       and a 50 ns window
     - twotone_fft.py's gain_db, oip3_dbm (the gain and OIP3 rows),
       oip3_usb_dbm, im3_dbc, rf_tone_dbm, the quad's least Vce
       vce_min_quad_v, the tails' least current over an LO period
       tail_min_ma, and the deck's idd_ma (the
       supply row), clamp_peak_ua and clamp_sg_max_v, tone and LO levels,
       frequencies and window
   * - swing
     - .tran of one tone at the peak of two -3 dBm tones and the LO, 2 ps
       step, 15 ns settling and a 10 ns window, at -6, -3 and 0 dBm of LO
     - swing_check.py's vce_max_v (the vce_max row), the largest Vce of
       the quad and of the buffer apart, veb_max_v (the project's veb_max
       row and goal), least quad and buffer Vce, Y swing, least tail and
       largest clamp current
   * - feedthrough
     - .tran of one -14 dBm tone and the LO, 4 ps step, 30 ns settling
       and a 10 ns window, over 30 mismatch seeds at tt
     - feedthrough_fft.py's lo_ft_dbc (the feedthrough row) and
       tail_diff_ma, and the deck's clamp_peak_ua, clamp_sg_max_v and tone
       level

signoff runs the twotone, swing and match benches at the three corners of
the specification and at the two kept ends of the corner space, and the
feedthrough bench over its 30 seeds at tt. ``make mixer`` runs op,
startup, match at both ends of the common-mode range and lo_drive at -6,
-3 and 0 dBm at the three corners, and fails if a corner's start-up
deviation of either core exceeds its limit. CI runs it after the
sign-off. It also runs the feedthrough bench without mismatch at the
three corners. Its 24 runs go side by side, as many at once as the
machine has cores, each with one ngspice thread, and their figures print
in a fixed order. ``make mixer-twotone`` runs the twotone and swing runs
of sections 7.2, 7.3 and 8 outside CI, ``make study-feedthrough`` the
feedthrough over 300 seeds and ``make study-quad-mismatch`` the quad
alone over 30. The post-scripts and feedthrough_spread.py have their own
tests in tests/measure_tests.py. The twotone, swing and feedthrough decks
share their ports, sources and analysis through benches/mixer_ports.inc,
and the twotone and feedthrough decks measure the clamp through
benches/clamp_measure.inc. tests/run.sh checks that file on the clamp
cell with forced emitter nodes, where the higher node peaks 1.25 V over
VREF. Both orders give 9,043 uA against 9,037.6 uA from a DC run of one
device at that bias, and 1.250 V.

14 Corner space
===============

The specification's ranges allow every MOS corner (tt, ss, ff, sf and fs),
VDD from 3.135 to 3.465 V, 0 to 85 C, passives from bcs to wcs and
npn13G2 from bcs to wcs, each on its own. The three corners of the
specification are three points of that space. ``make study-corners`` runs
the schematic at its 80 ends, outside CI, and writes doc/corner_space.txt.

14.1 Study
----------

studies/corner_space.py writes a configuration under build/ that is
signoff/mixer.toml with one corner for each end that the configuration
does not already hold as a kept corner, res and cap taken together as the
passives. scripts/run_cases.sh then runs each bench case at each of its
ends through ``signoff sim``, as many runs at once as the machine has
cores, each in a run folder of its own with one ngspice thread. The
benches run at the ends below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Ends
     - Figures
   * - op, match
     - all 80
     - supply at rest, VDD - V_E, V_E less VREF, clamp current at rest, S11
   * - twotone
     - all 80, and again at the ends of the op bench's extremes
     - gain, OIP3 of both sidebands, supply, the quad's least Vce, the
       tails' least current over an LO period, the clamp's peak
   * - feedthrough, without mismatch
     - all 80
     - LO feedthrough, the clamp's peak
   * - swing, short form
     - the 40 with passives bcs, where V_E sits lowest against the
       collectors, at -6, -3 and 0 dBm of LO
     - largest Vce of the quad and of the buffer apart, largest reverse
       base-emitter voltage
   * - startup
     - the ends of the op bench's greatest and least supply and VDD - V_E
     - worst deviation of either core after the ramp
   * - swing, long form
     - tt at each LO level, and the worst swing end
     - vce_max_v and veb_max_v beside the short form's

The table script picks the worst end of each figure and stars each value
past the plan's own limits of section 1.4 of the plan, 29 mA of supply,
1.47 V of Vce at any LO level, 0.45 V of least quad Vce at -20 dBm per
tone and 1 uA of clamp current, and the 1.5 mA that the plan's budget
(section 1.2) leaves in a tail at a tone peak. Which row a figure misses is taken from
``signoff sim``'s own verdict at that end. Its kept command checks that
each kept corner of signoff/mixer.toml is the worst end of its row in the
table, supply_current by the twotone's supply and vce_max by the largest
Vce of the quad and of the buffer at any LO level. The table's code has
its own tests in tests/measure_tests.py, which also check both kept
corners against doc/corner_space.txt.

14.2 Results
------------

The figures below come from ``make study-corners`` on the tree of
147a87f, whose circuit is that of this datasheet with every MOS device of
the transconductor in its array subcircuit. The twotone runs before the
post-script's tail figure was averaged over an LO period had that post
run again on their records, which left every other figure to the last
digit. The table gives the worst end of each figure. An end is written
MOS, VDD, temperature, passives and npn13G2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - End
     - Limit
     - Ends past it
   * - supply at rest, op (mA)
     - 28.55
     - ff, 3.465 V, 85 C, bcs, bcs
     - 29 (plan)
     - 0 of 80
   * - supply, twotone (mA)
     - 28.76
     - ff, 3.465 V, 85 C, bcs, bcs
     - 30 (row), 29 (plan)
     - 0 of 80
   * - VDD - V_E, greatest and least (V)
     - 1.621, 1.516
     - sf, 3.465 V, 85 C, bcs, wcs and fs, 3.135 V, 85 C, wcs, bcs
     -
     -
   * - V_E less VREF at rest, greatest (V)
     - +0.017
     - sf, 3.135 V, 85 C, bcs, wcs
     -
     -
   * - clamp current at rest, -20 dBm and the feedthrough tone (uA)
     - 0.0073, 0.23, 0.22
     - ff, 3.135 V, 85 C, wcs, wcs and ff, 3.465 V, 85 C, bcs, wcs
     - 1 (plan)
     - 0
   * - S11 to 500 MHz (dB)
     - -10.87
     - ss, 3.135 V, 85 C, wcs, bcs
     - -10 (row), -11 (plan)
     - 2 past the plan
   * - gain (dB)
     - 1.06
     - ss, 3.135 V, 85 C, wcs, wcs
     - 0 (row)
     - 0
   * - OIP3, both sidebands (dBm)
     - 9.23
     - ff, 3.135 V, 0 C, bcs, wcs
     - 8 (row)
     - 0
   * - quad's least Vce at -20 dBm (V)
     - 0.489
     - ff, 3.465 V, 85 C, wcs, bcs
     - 0.45 (plan)
     - 0
   * - tails' least current over an LO period at -20 dBm (mA)
     - 1.169
     - ff, 3.135 V, 0 C, wcs, wcs
     - 1.5 (plan)
     - 20 of 80
   * - LO feedthrough without mismatch (dBc)
     - -80.35
     - ff, 3.135 V, 0 C, wcs, bcs
     - -25 (row)
     - 0
   * - quad's largest Vce at -6, -3 and 0 dBm of LO (V)
     - 1.423, 1.400, 1.365
     - ff, 3.465 V, 0 C, bcs, wcs at -6 dBm, tt, 3.465 V, 0 C, bcs, wcs
       at -3 and 0 dBm
     - 1.5 (row), 1.47 (plan)
     - 0 of 40
   * - buffer's largest Vce at -6, -3 and 0 dBm of LO (V)
     - 1.363, 1.376, 1.387
     - sf, 3.465 V, 85 C, bcs, wcs
     - 1.47 (plan)
     - 0
   * - reverse base-emitter voltage (V)
     - 0.728
     - ss, 3.465 V, 0 C, bcs, bcs, 0 dBm of LO
     - 1.0 (goal)
     - 0
   * - start-up deviation (%)
     - 4.81
     - fs, 3.135 V, 0 C, wcs, wcs
     - 10
     - 0

No row misses at any end, and the veb_max goal holds at every end. The
twotone now runs at all 80 ends at -3 dBm of LO, and the feedthrough
without mismatch gives the quad's systematic leak only, -80 dBc or less,
which leaves the row's margin to mismatch (section 9). The two kept
corners of signoff/mixer.toml are the supply's worst end, ff, 3.465 V,
85 C, bcs, bcs, and vce_max's worst, which moved from tt, 3.465 V, 0 C,
bcs, wcs (1.4227 V) to ff, 3.465 V, 0 C, bcs, wcs (1.4231 V) with the
arrays' dummies and is kept there. At 0 dBm of LO the buffer's largest
Vce passes the quad's at every end with passives bcs, 1.387 V at its
worst against the quad's 1.365 V.

The tails' least current falls under the plan's 1.5 mA at 20 of the 80
ends, all at 0 C with passives wcs, 1.169 mA at its worst, so a tail
comes within about 1.2 mA of emptying on a tone peak there while OIP3
holds 9.91 dBm. The tails' current and its spread over the corner space
are the subject of the tails' own mend (design review, section 9, P3).
S11 lies over the plan's -11 dB at the two ends ss, 3.135 V, 85 C, wcs,
-10.87 and -10.90 dB, after the arrays' end dummies took 0.2 dB (gm_cell
datasheet, section 9.4), and within the row's -10 dB.

VDD - V_E spans 1.516 to 1.621 V over the 80 ends, against 1.544 to 1.587
V at the three corners (section 4). From 0 to 85 C it moves by -3 to +10
mV over the 40 pairs of ends that differ only in temperature, against
+0.09 to +0.11 V before the mend (plan section 1.4). V_E follows VDD at
0.917 to 0.926 V/V over the 40 pairs of ends that differ only in supply,
so VDD - V_E rises 24 to 27 mV from 3.135 to 3.465 V, as ITAIL and the
buffer's tail rise through the output conductance of the cores and mirrors
(section 3.3, and design review, section 9, B8).

The table below sets the study before the mend, ``make study-corners`` at
730de66, beside the study after it at 9b0cde8.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, 730de66
     - After, 9b0cde8
   * - supply at rest, worst (mA), ends over 29 mA
     - 34.27, 20 of 80
     - 28.54, 0 of 80
   * - supply in the twotone, worst (mA)
     - 34.57
     - 28.75
   * - VDD - V_E (V)
     - 1.572 to 1.806
     - 1.516 to 1.621
   * - V_E less VREF at rest, greatest (V)
     - +0.040
     - +0.017
   * - clamp current at -20 dBm, worst (uA)
     - 0.92
     - 0.18
   * - S11 to 500 MHz, worst (dB)
     - -11.13
     - -11.07
   * - gain, worst (dB)
     - 1.49
     - 1.06
   * - OIP3, worst (dBm)
     - 9.27
     - 9.27
   * - quad's least Vce at -20 dBm, worst (V)
     - 0.688
     - 0.490
   * - quad's largest Vce at -6 dBm, worst (V), ends over 1.5 V
     - 1.571, 25 of 40
     - 1.423, 0 of 40
   * - reverse base-emitter voltage, worst (V)
     - 0.815
     - 0.728
   * - start-up deviation, worst (%)
     - 4.34
     - 4.81
   * - rows missed
     - supply_current at 2 ends, vce_max at 25
     - none

The mend holds the supply and vce_max at the cost of gain and of the
quad's floor at -20 dBm, which keep 0.06 dB over the plan's 1 dB at
slow_hot and 40 mV over its 0.45 V.

14.3 Supply current by hand
---------------------------

Each branch is now a mirror of a PTAT current, which goes as T / R, of a
CTAT current, which goes as V_EB / R, or of a mix of the two, with R the
rppd of both cores. From tt to the supply's worst end, ff, 3.465 V, 85 C,
bcs, bcs, the temperature ratio is 358.15 / 300.15 = 1.1932. rppd falls to
234 / 260 = 0.900 of its sheet resistance at bcs and rises by 1 + 170e-6
x 58 + 0.4e-6 x 58^2 = 1.0112 with the kit's temperature coefficients, a
ratio of 0.910 with its end resistance left out. The PTAT law gives 25.195
uA x 1.1932 / 0.910 = 33.03 uA against 33.04 uA from the study's op run
there. V_EB falls with temperature, and the op run gives the CTAT core
26.63 uA there, 0.7489 V over R_c against 0.8277 V at tt. IBN is then 0.8
x 33.03 + 1.2 x 26.63 = 58.38 uA, 1.117 times its tt value, and ITAIL
1.01 x 33.03 + 0.43 x 26.63 = 44.81 uA, 1.213 times.

The table scales each branch of section 4.2 by the ratio of its source.
N2's ratio to its replica rises from 380.5 at tt to 406.0 there, by the
op runs, as channel-length modulation moves N2 off the replica (design
review, section 9, B2), and that factor of 1.067 is taken from the runs.
The smaller branches are scaled by the PTAT law.

.. list-table::
   :header-rows: 1

   * - Branch
     - tt (mA)
     - Factor
     - By hand (mA)
     - op run (mA)
   * - P1, both halves
     - 5.752
     - 1.311, PTAT
     - 7.542
     - 7.537
   * - N2, both halves
     - 13.738
     - 1.117 x 1.067, IBN and N2's ratio
     - 16.366
     - 16.375
   * - LO buffer tail
     - 2.516
     - 1.213, ITAIL
     - 3.051
     - 3.058
   * - level shift, bias cell, loops and replicas
     - 1.249
     - 1.311, PTAT
     - 1.638
     - 1.571
   * - supply at rest
     - 23.255
     -
     - 28.597
     - 28.541

The law holds within 0.2 % at that end. Had every branch stayed on the
PTAT core it would give 23.255 x 1.311 = 30.49 mA, and N2's ratio error
alone adds about 1.0 mA. The law has no supply term. From 3.135 to 3.465
V the supply rises 3.9 to 5.0 % over the study's pairs of ends, mostly
in N2, whose drains follow VDD while its replica's drain does not.

14.4 Short and long swing forms
-------------------------------

The short form of section 8 and its long form, the twotone's short form at
-3 dBm per tone, ran side by side at tt over the LO range and at the
study's worst swing end in ``make study-corners`` on the tree of
147a87f. The table gives the long form less the short.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO (dBm)
     - vce_max_v, short and long (V)
     - veb_max_v, short and long (V)
   * - tt
     - -6
     - 1.3620, 1.3672 (+5.1 mV)
     - 0.5687, 0.5572 (-11.5 mV)
   * - tt
     - -3
     - 1.3360, 1.3415 (+5.4 mV)
     - 0.5975, 0.5852 (-12.3 mV)
   * - tt
     - 0
     - 1.3293, 1.3309 (+1.5 mV)
     - 0.6368, 0.6279 (-8.9 mV)
   * - ff, 3.465 V, 0 C, bcs, wcs
     - -6
     - 1.4231, 1.4216 (-1.5 mV)
     - 0.5081, 0.5070 (-1.2 mV)

The two forms agree within 5.4 mV on vce_max_v at tt, against the plan's
10 mV. On veb_max_v they lie 11.5 and 12.3 mV apart at -6 and -3 dBm of
LO at tt, over the plan's 10 mV (design review, section 9, B9), with the
short form the higher, on the side of the goal. Before the mend the forms
agreed within 4 mV at tt, and lay 15 mV apart on veb_max_v at the worst
swing end of then.

14.5 Table of the ends
----------------------

The table below is doc/corner_space.txt, which studies/corner_space.py
wrote from the run of section 14.2 at 9b0cde8. Its columns are the supply
at rest and in the twotone (mA), VDD - V_E and V_E less VREF at rest (V),
the clamp's current at rest (uA), S11 (dB), gain (dB), OIP3 (dBm), the
quad's least Vce at -20 dBm (V) and the clamp's peak there (uA), at each
LO level the largest Vce of the quad and of the buffer and the largest
reverse base-emitter voltage (V), and the start-up deviation of the worse
core (%). Its last lines give the worst end of each column, the rows
missed and the two swing forms.

.. literalinclude:: corner_space.txt
   :language: none

15 Open items
=============

The open items of the block are listed below.

- No layout exists for the mixer, lo_buffer, load, bias, decap or clamp,
  so every row holds on the schematic only, and the veb_max goal names
  the schematic's figure.
- The quad still runs in reverse over part of the cycle at full swing,
  with its reverse base-emitter bias at 0.637 V at most at the five
  corners and 0.728 V over the corner space (sections 8 and 14).
- N2 runs off its replica ratio of 384 by channel-length modulation,
  from 350 to 410 over the corner space, which adds about 1 mA to the
  supply at its worst end and takes from the tails at the cold ends
  (section 14.3, and design review, section 9, B2).
- V_E follows VDD at about 0.92 V/V, not one for one, so VDD - V_E rises
  24 to 27 mV over the supply range. vce_max keeps 47 mV under the plan's
  1.47 V at its worst end (section 14.2, and design review, section 9,
  B8).
- The short and long swing forms lie 11.5 and 12.3 mV apart on veb_max_v
  at tt at -6 and -3 dBm of LO, over the plan's 10 mV (section 14.4, and
  design review, section 9, B9).
- doubled_load's entry on conversion_gain is a listed miss, because the
  patched gain stays above 0 dB at every corner (section 10).
- The quad's least Vce at -20 dBm per tone is 0.489 V at its worst end,
  39 mV over the plan's 0.45 V, and the gain at slow_hot 1.06 dB, 0.06 dB
  over the plan's 1 dB (sections 7.1 and 14).
- S11 misses the plan's -11 dB at two ends, -10.87 dB at its worst, and
  holds the row's -10 dB (section 14.2). With the array cells' extracted
  netlists it fails the row at tt and slow_hot (section 6).
- The tails' least current over an LO period at -20 dBm falls under the
  plan's 1.5 mA at the 20 ends at 0 C with passives wcs, 1.169 mA at its
  worst (section 14.2, and design review, section 9, P3).
- With -6 dBm of LO and the port's centre tied the oip3 row fails at ff,
  3.465 V, 0 C, bcs, wcs, and at 0 dBm the gain at slow_hot is 0.99 dB,
  under the plan's 1 dB. signoff and the corner-space study run the
  twotone at -3 dBm only (section 7.2).
- R_in at fast_cold is 42.2 ohm, 0.3 ohm under the 15 % band of plan
  section 1.2, as IBP from the PTAT core is 12 % over the gm_cell's ideal
  50 uA there (section 6).
- The N2 tail loop has little gain where NB sits a few millivolts up, -18
  dB at ss, 3.135 V, 0 C, wcs, wcs, so N2 there follows R_S and V_X more
  than its replica, and the tails spread 1.54 times over the corner space.
  In the -20 dBm two-tone at ff, 3.135 V, 0 C, wcs, wcs a tail falls to
  0.07 mA on a tone peak (design review, section 9, P2 and P3).
- V_E less VREF spans -57 to +17 mV over the corner space, and the clamp
  reaches 0.42 uA at the -14 dBm feedthrough tone at ff, 3.465 V, 85 C,
  bcs, wcs, an end that the study does not run (design review, section 9,
  P5 and P6).
- The study runs the twotone at the ends with passives wcs and its
  extremes only, and the feedthrough nowhere (design review, section 9,
  P6).
- The start-up check judges the two cores only. The tail loop's gate is
  still 0.36 V from rest at the bench's end at ss, 3.135 V, 0 C, wcs, wcs
  (design review, section 9, P7).
- NB carries both halves' N2 current, so 0.1 ohm more in one half's
  return moves the tails 0.028 mA apart at tt. Its routing joins the
  gm_cell's layout (design review, section 9, P9).
- The IM3 of the two sidebands differs through the tail components at
  twice the LO, by runs before the mend (section 7.4). No fix has been
  taken.
- Mismatch is simulated at tt only. The study of the tail difference by
  device group (section 9.2) and the 300-seed feedthrough study (section
  9.1) predate the mend and have not been repeated.
- The supply burst of section 11 no longer shows after the mend, but its
  cause was never traced.
