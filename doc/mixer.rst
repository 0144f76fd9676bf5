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
every current source from one supply-independent reference.

The quad's emitter level V_E is not held by a source. It sits one Vbe
below the higher quad base, and the higher base sits at the buffer's
common node CM, which R_CM sets a constant drop below VDD. V_E therefore
follows VDD one for one. The buffer's bases sit a second constant drop
below VDD, fed by R_bias and a reference-derived current, so the buffer's
emitters follow VDD too and stay about 0.3 V under V_E at every corner.

All resistors that set these drops are rppd, and the reference is a
constant-gm core with an rppd resistor, so each drop is a reference
current times an rppd resistance. The core's pair runs near weak
inversion, where its current approaches a PTAT voltage over R. rppd's small
temperature coefficient then holds the current within 9 % of its tt value
at the two extreme corners. Those corners pair heat with high resistance
and cold with low resistance. Inside the specification's ranges the
current goes as T / R and reaches 1.33 times its tt value at the hot,
low-resistance ends, where the supply and vce_max rows miss (section 14).

At full swing the side of the transconductor whose N2 turns off still
drives P3's current into its emitter node. A clamp on each emitter node
takes that current to VSS once the node rises well above its normal
level, so that no quad junction sees more reverse bias than the process
allows (section 3.4).

The top cell holds only the seven sub-cells below, with no ideal element
and no m= on any subcircuit.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Function
   * - xgm
     - gm_cell
     - noise-cancelling transconductor (gm_cell datasheet)
   * - xqd
     - quad
     - npn13G2 Nx 4 switching quad (primitives, section 5)
   * - xld
     - load
     - R_L of 100 ohm from VDD to each RF pin
   * - xlo
     - lo_buffer
     - LO termination, coupling and emitter-coupled pair
   * - xbs
     - bias
     - reference, start-up and output mirrors
   * - xdc
     - decap
     - 9.6 pF of cap_cmim from VDD to VSS
   * - xcl
     - clamp
     - one sg13_hv_pmos from each quad emitter node to VSS

2 Pins
======

The top cell has the eight pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - BBP, BBN
     - input
     - baseband, DC-coupled, self-biased near 0.78 to 0.90 V, common-mode
       range 0.92 to 1.00 V from a 50 ohm source per pin (gm_cell
       datasheet, section 5)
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

3.1 LO buffer
-------------

Each LO pin reaches its buffer base through a 1.95 pF cap_cmim. Two 50 ohm
rppd resistors from the bases to the node BB terminate the LO in 100 ohm
differential, and BB carries the base bias. The bias cell's base-bias
current flows from VDD through R_bias to BB and on through R_ref to the
pin IBASE, which is the clamp's reference VREF (section 3.4). The pair's collector
loads R_B join at CM, which R_CM feeds from VDD. The tail is a 1:66 NMOS
mirror of the bias cell's 50 uA. The plan lists rsil for the buffer, but R_B
and R_CM are rppd, because rsil's sheet spread and its temperature
coefficient of 3100 ppm/K would move R_CM's drop from about 0.45 V at
fast_cold to 0.77 V at slow_hot, by hand, and V_E with it.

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
     - 1 / 18.4 um, 4.80 kohm
     - R_bias, base drop of about 1.0 V
   * - xcbs
     - cap_cmim
     - 20 x 20 um, 0.60 pF
     - BB to VDD
   * - xrrf
     - rppd
     - 1 / 9.1 um, 2.41 kohm
     - R_ref, clamp reference drop of about 0.5 V
   * - xcrf
     - cap_cmim
     - 40 x 40 um, 2.41 pF
     - VREF to VDD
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
     - 4 / 1.85 um, 137.4 ohm
     - R_B
   * - xrcm
     - rppd
     - 8 / 4.93 um, 168.7 ohm
     - R_CM
   * - xnr, xnt
     - sg13_hv_nmos
     - 5 / 1 um, and 330 / 1 um in 66 fingers
     - tail mirror
   * - xnd1, xnd2
     - sg13_hv_nmos
     - 5 / 1 um
     - mirror end dummies

3.2 Load and decap
------------------

Each R_L is one rppd of 20 / 7.42 um, 99.9 ohm at tt, which keeps the
quad's 5 mA at 0.25 mA per um of width. The decap is four cap_cmim of 40 x
40 um, 2.41 pF each.

3.3 Bias
--------

The core is a constant-gm loop. xna is the diode and xnb is eight times
its width over R of 3.69 kohm, and the PMOS pair xpa and xpb mirrors the
two branches. The start-up holds ST high through a long PMOS while the
core is off, so xsi drives current from VP into VN. Once VN rises, xss
pulls ST low and xsi turns off. The outputs are PMOS mirrors of VP and an
NMOS mirror from the diode xno0, each group with an end dummy on both
sides.

The core's current depends on VDD only through the output conductance of
its devices. Runs of the op bench's circuit at tt models with VDD set to
3.135, 3.3 and 3.465 V gave 24.89, 25.20 and 25.50 uA. Those runs are not
part of ``make mixer``.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Function
   * - xpa, xpb
     - sg13_hv_pmos
     - 10 / 4 um
     - core mirror
   * - xna, xnb
     - sg13_hv_nmos
     - 40 / 1 um in 4 fingers, 320 / 1 um in 32 fingers
     - core pair, ratio 8
   * - xrr
     - rppd
     - 1 / 14.1 um, 3.69 kohm
     - core R
   * - xsu, xss, xsi
     - sg13_hv_pmos, sg13_hv_nmos
     - 1 / 50 um, 40 / 1 um, 2 / 1 um
     - start-up
   * - xpo1, xpo2
     - sg13_hv_pmos
     - 20 / 4 um in 2 fingers
     - IBN and ITAIL, 50 uA each
   * - xpo3, xno0
     - sg13_hv_pmos, sg13_hv_nmos
     - 10 / 4 um, and 5 / 2 um
     - 25 uA into the NMOS diode
   * - xno1, xno2
     - sg13_hv_nmos
     - 10 / 2 um in 2 fingers, 40 / 2 um in 8 fingers
     - IBP of 50 uA, and IBASE of 200 uA
   * - xpd1, xpd2, xnd1, xnd2
     - sg13_hv_pmos, sg13_hv_nmos
     - unit size of their group
     - end dummies

3.4 Clamp
---------

The clamp cell holds one sg13_hv_pmos on each quad emitter node, with its
source and NWell on the node, its drain on VSS and its gate on VREF. Each
device sits in an NWell of its own, so its body follows its node. It
passes 1 uA once its node rises 0.37 to 0.42 V over VREF, by DC runs of
the device alone at the three corners that are not kept. At full swing
it takes most of the current that P3 drives into a side whose N2 has
turned off, and the quad still carries the rest in reverse (section 8).

VREF is the node IBASE of section 3.1, R_ref times the base-bias current
below the buffer's base bias, so it sits a constant drop below VDD and
follows it as the quad's bases do. It lies 0.66 to 0.81 V below the quad
base common mode at rest (section 4), against the plan's 0.3 V at least.
A limit on P3's current could not hold the node, and a junction referred
to the bases would leave about 1.1 V of reverse bias (design review, H1
and D3).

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
the reverse bias at 0.81 V at slow_hot (section 12). xcrf holds VREF
against the gate charge of a conducting device. Copies of the slow_hot
swing run saw VREF move between 1.30 and 1.56 V with 0.60 pF there, a
clamp of half this width and -3 dBm of LO, and between 1.39 and 1.54 V
with 2.41 pF, this width and 0 dBm, against 1.44 V at rest. The
base-bias mirror's drain now sits at VREF, 1.44 V at slow_hot, which
lowers its current by 0.9 % and raises the buffer's bases by about 10 mV.

The two devices are equal, so the clamp loads EP and EN alike in the
schematic. Its NWell capacitance to the substrate is not in the models
and joins the extracted EP and EN balance of plan section 4.1 with the
layout.

4 Operating point
=================

The figures below come from the op bench of ``make mixer`` on the
schematic with the clamp of section 3.4, with the baseband port floating,
the LO pins resting on their 50 ohm source resistors and no LO applied. Currents are those of the BBP
half unless a row says otherwise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Target
   * - supply current (mA)
     - 25.70
     - 25.37
     - 28.29
     - near 25 at tt, at most 28.5 at fast_cold
   * - reference (uA)
     - 25.20
     - 25.30
     - 27.34
     -
   * - N1, R_F, P1 (mA)
     - 2.58, 0.457, 2.88
     - 2.65, 0.316, 2.86
     - 2.80, 0.567, 3.14
     - R_F at most 1 at fast_cold
   * - N2, P3 (mA)
     - 7.67, 2.746
     - 7.60, 2.730
     - 8.42, 3.005
     -
   * - quad tail, each side (mA)
     - 4.92
     - 4.87
     - 5.42
     -
   * - LO buffer tail (mA)
     - 3.39
     - 3.35
     - 3.72
     - 3 to 4
   * - bias overhead (mA)
     - 0.434
     - 0.433
     - 0.473
     - at most 0.7
   * - V_E, VDD - V_E (V)
     - 1.643, 1.657
     - 1.440, 1.695
     - 1.799, 1.666
     -
   * - CM, VDD - CM (V)
     - 2.727, 0.573
     - 2.507, 0.628
     - 2.898, 0.567
     -
   * - buffer emitter, VDD - level (V)
     - 1.446, 1.854
     - 1.174, 1.961
     - 1.628, 1.837
     -
   * - VREF, below the quad bases (V)
     - 1.800, 0.693
     - 1.443, 0.812
     - 2.006, 0.658
     - at least 0.3 below
   * - V_E less VREF (V)
     - -0.158
     - -0.004
     - -0.207
     -
   * - clamp current, each side (uA)
     - 6.2e-7
     - 4.8e-4
     - 4.6e-8
     - at most 1
   * - quad Vce, Vbc (V)
     - 1.167, -0.316
     - 1.160, -0.344
     - 1.179, -0.313
     - Vbc at most 0
   * - buffer Vce, Vbc (V)
     - 1.048, -0.199
     - 1.081, -0.269
     - 1.036, -0.173
     - Vbc at most 0
   * - Ic / Nx, largest (mA)
     - 0.614
     - 0.606
     - 0.676
     - at most 3

The bias overhead counts the core, the start-up, every output of the bias
cell and the base-bias current, which all flow from VDD. The four quad
devices share one Vce and one Vbc at rest, as do the two buffer devices.
The quad's bases rest half an R_B drop below CM, so V_E lies about 0.25 V
lower at rest than with the LO applied (section 5).

5 LO drive
==========

The lo_drive bench applies the LO at 5 GHz and reads ten cycles after 4 ns
of settling, with no baseband signal. The figures come from ``make mixer``
with the clamp of section 3.4. The drive is the peak per side of the
difference of the quad's bases. The table gives the figures at -3 dBm
available and, in brackets, the least and greatest over -6, -3 and 0 dBm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Target
   * - drive per side (V)
     - 0.250 (0.240, 0.261)
     - 0.263 (0.251, 0.276)
     - 0.250 (0.242, 0.260)
     - about 0.25
   * - VDD - V_E, mean (V)
     - 1.514 (1.511, 1.522)
     - 1.555 (1.551, 1.566)
     - 1.512 (1.509, 1.520)
     - 1.25 to 1.6
   * - V_E less buffer emitter, mean (V)
     - 0.269 (0.233, 0.288)
     - 0.339 (0.303, 0.355)
     - 0.251 (0.216, 0.270)
     - about 0.3
   * - quad Vce, least and greatest (V)
     - 0.886, 1.248
     - 0.888, 1.243
     - 0.875, 1.272
     - greatest at most 1.4 at fast_cold
   * - quad Vce over the range (V)
     - 0.859 to 1.286
     - 0.868 to 1.272
     - 0.842 to 1.317
     -
   * - buffer Vce, least and greatest (V)
     - 0.614, 1.244
     - 0.629, 1.282
     - 0.607, 1.238
     - least at least 0.5 at slow_hot, greatest at most 1.4 at fast_cold
   * - buffer Vce over the range (V)
     - 0.530 to 1.252
     - 0.540 to 1.290
     - 0.528 to 1.246
     -
   * - Vbc, greatest (V)
     - 0.278
     - 0.235
     - 0.296
     -
   * - supply current, mean (mA)
     - 25.98 (25.95, 26.01)
     - 25.62 (25.58, 25.65)
     - 28.62 (28.59, 28.65)
     - at most 28.5 at fast_cold

The supply with the LO applied is 0.09 to 0.15 mA over the plan's 28.5
mA at fast_cold since the change of section 9.2, which moved N2 by 1.7 %
at the extreme corners. The specification's row allows 30 mA.

The buffer's on device has its least Vce at the top of the LO range, where
its emitter follows the larger base swing up. The Vbc of up to 0.38 V at 0
dBm is that of an on quad device whose base peaks while its collector is
low, within the model's range and without the signal swing, which the
swing bench adds.

6 Input match
=============

The match bench drives the baseband pins from the 100 ohm port of the
gm_cell benches with 0.25 pF per pin for wiring, and the LO and RF pins
rest on their ports. signoff runs it with the port floating, and ``make
mixer`` also with its centre tied at both ends of the common-mode range.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Target
   * - S11 worst to 500 MHz, floating (dB)
     - -14.0
     - -11.1
     - -17.5
     - at most -10
   * - S11 worst at 0.92 V and 1.00 V (dB)
     - -14.2, -14.4
     - -11.2, -11.3
     - -17.8, -17.9
     - at most -10
   * - R_in at 0 Hz, floating (ohm)
     - 48.1
     - 54.7
     - 42.2
     - 42.5 to 57.5

The S11 figures come from signoff run and ``make mixer`` with the clamp,
which moved none of them by more than 0.1 dB. The change of section 9.2
had lowered them from -25.5, -19.2 and -21.5 dB with the port floating
(section 9.2 gives why). R_in at fast_cold lies 0.3 ohm under the 15 % band of plan
section 1.2. The reference gives the gm_cell 9 % more current there than
the ideal 50 uA of its own benches, which raised gm1 and took R_in from
45.3 to 42.2 ohm. The worst S11 at 500 MHz holds the row with 1.1 dB to
spare at slow_hot.

7 Two-tone
==========

The twotone bench drives two tones of -20 dBm available each, at 100 and
120 MHz, from the 100 ohm baseband port, and -3 dBm of LO at 5 GHz from a
100 ohm source through the buffer's coupling capacitors. The RF pins
drive the 100 ohm differential load. The tones start at their peaks from
an operating point at zero, and the record runs 50 ns after 10 ns of
settling at a 2 ps step. twotone_fft.py takes each tone's gain as its
upper sideband at the RF pins over its voltage at the baseband pins, and
gives the smaller as gain_db. Each IM3 product gives an intercept from
the two tones of its own sideband, and oip3_dbm is the lowest of the four,
because both sidebands leave the mixer. The upper sideband's own
intercept is printed beside it as oip3_usb_dbm.

7.1 Short form
--------------

The table below gives the short form at the three corners, from signoff
run on the schematic with the clamp of section 3.4. Before the clamp the
same run gave OIP3 of 10.43, 9.89 and 11.05 dBm and 14.20, 14.31 and 14.33
dBm on the upper sideband, with gains and supply currents within 0.01 dB
and 0.01 mA of the table. Before the change of section 9.2 it gave gains
of 2.43, 1.63 and 3.12 dB and OIP3 of 9.18, 9.00 and 9.75 dBm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - gain_db (dB)
     - 2.37
     - 1.49
     - 3.15
     - at least 0
   * - oip3_dbm, lowest of both sidebands (dBm)
     - 10.62
     - 9.97
     - 11.41
     - at least 8
   * - oip3_usb_dbm, upper sideband (dBm)
     - 15.24
     - 15.44
     - 15.27
     -
   * - im3_dbc, worst product (dBc)
     - -56.5
     - -55.9
     - -57.7
     -
   * - rf_tone_dbm, output per tone (dBm)
     - -17.63
     - -17.95
     - -17.45
     -
   * - idd_ma, mean supply current (mA)
     - 25.90
     - 25.56
     - 28.54
     - at most 30
   * - clamp_peak_ua, clamp current (uA)
     - 1.2e-4
     - 0.042
     - 1.8e-5
     - at most 1
   * - clamp_sg_max_v, emitter over VREF (V)
     - 0.047
     - 0.204
     - 0.002
     -
   * - vce_min_quad_v, the quad's least Vce (V)
     - 0.764
     - 0.761
     - 0.759
     - at least 0.45, plan

The tone level is -20 dBm available per tone at every corner, and the
bench prints it as tone_level_dbm. vce_min_quad_v comes from signoff run
at 867f2e6, the first run that printed it, and the other figures of the
table are those of that run too. The upper sideband's intercept rose by
about 1 dB with the clamp. The clamp adds its drain junctions'
capacitance to each emitter node, as the capacitors tried in section 7.4
did, and no run has separated that from its other effects.

7.2 Long form, LO range and common-mode range
---------------------------------------------

``make mixer-twotone`` runs the long form, 100 and 105 MHz with a 200 ns
window, at the three corners, and the short form at both ends of the LO
range. The figures below are those with the clamp of section 3.4.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - tt
     - slow_hot
     - fast_cold
   * - long form
     - gain_db, oip3_dbm, idd_ma
     - 2.39, 11.19, 25.92
     - 1.52, 10.63, 25.57
     - 3.17, 12.15, 28.57
   * - long form
     - oip3_usb_dbm
     - 15.66
     - 15.97
     - 16.01
   * - LO -6 dBm
     - gain_db, oip3_dbm, idd_ma
     - 2.45, 8.72, 25.88
     - 1.52, 8.55, 25.53
     - 3.25, 9.26, 28.52
   * - LO 0 dBm
     - gain_db, oip3_dbm, idd_ma
     - 2.26, 12.66, 25.92
     - 1.40, 11.23, 25.57
     - 3.03, 14.03, 28.56

At tt the two forms give gains 0.03 dB apart, supply currents 0.02 mA
apart and OIP3 0.58 dB apart, over the 0.5 dB of plan section 3.1, and
the upper sideband's intercepts lie 0.42 dB apart. The short form gives
the lower OIP3. Before the clamp the OIP3 lay 0.49 dB apart, and before
the change of section 9.2 0.61 dB apart. IM3 depends on the tone spacing,
20 MHz in the short form and 5 MHz in the long. Two runs of the gm_cell
alone at tt, before that change, with its emitters held at VDD - 1.45 V
and 200 ns of settling, gave the worst IM3 at -58.9 dBc with the short
form's tones and -58.3 dBc with the long form's. The spacing thus also
acts through the rest of the mixer, and that part has not been traced.

The rows hold at both ends of the LO range at every corner. At -6 dBm of
LO the oip3 row keeps 0.55 dB at slow_hot, against 0.45 dB before the
clamp. Before the change of section 9.2 it missed there, at 7.82 dBm at
tt and 7.98 dBm at slow_hot.

With the port's centre tied at both ends of the baseband common-mode
range, the rows hold at tt and slow_hot.

.. list-table::
   :header-rows: 1

   * - Centre
     - tt: gain_db, oip3_dbm, idd_ma
     - slow_hot: gain_db, oip3_dbm, idd_ma
   * - 0.92 V
     - 2.43, 10.41, 26.07
     - 1.52, 9.86, 25.64
   * - 1.00 V
     - 2.45, 10.44, 26.16
     - 1.54, 9.90, 25.77

7.3 Level sweep
---------------

``make mixer-twotone`` runs the short form at slow_hot with tones from
-40 to -10 dBm available, with the swing bench beside it at each level.
The table gives the output per tone, the worst IM3 product against its
tone, the intercept and gain, and from the swing bench the half
peak-to-peak swing at Y, the least instantaneous tail and the least quad
Vce.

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
     - -37.96
     - -87.47
     - 5.78
     - 1.54
     - 0.032
     - 2.34
     - 0.872
   * - -35
     - -32.96
     - -82.81
     - 8.44
     - 1.53
     - 0.053
     - 2.15
     - 0.861
   * - -30
     - -27.96
     - -74.33
     - 9.21
     - 1.53
     - 0.090
     - 1.81
     - 0.844
   * - -25
     - -22.96
     - -65.26
     - 9.67
     - 1.52
     - 0.156
     - 1.26
     - 0.814
   * - -20
     - -17.95
     - -55.86
     - 9.97
     - 1.49
     - 0.270
     - 0.47
     - 0.761
   * - -15
     - -12.93
     - -45.59
     - 9.86
     - 1.37
     - 0.451
     - -0.10
     - 0.641
   * - -10
     - -8.71
     - -24.58
     - 3.62
     - 0.18
     - 0.637
     - -0.17
     - -0.172

The table comes from the run with the clamp of section 3.4. Around the
stated level, from -25 to -15 dBm, the worst IM3 product rises 2.97 dB
for each dB of tone, against 2.80 dB before the clamp. Below -30 dBm the
products fall under -100 dBm and the slope flattens, to 1.9 between -40
and -35 dBm. There ngspice's default tolerances may set them rather than
the circuit, and no run with tighter tolerances was made. At -10 dBm the
gain has fallen by 1.35 dB and IM3 rises 5.0 dB for each dB. The clamp
carries at most 0.16 uA up to -15 dBm and 0.86 mA at -10 dBm, where the
tails empty over part of the cycle.

At -20 dBm Y swings by 0.270 V, against 6.13 x 44.7 mV = 0.274 V from the
gain to Y that gm_op gives at slow_hot and the two tones' peak of 44.7 mV
per pin. The least quad Vce there is 0.761 V, above the plan's 0.45 V.
The tail is the quad's emitter current of one side, which carries the
emitter node's charging current at twice the LO. Its least value falls
from 4.87 mA at rest to 2.34 mA at -40 dBm for that reason, and to 0.47
mA at -20 dBm, so the tails do not empty at the stated level. They do
from -15 dBm on.

7.4 Sidebands
-------------

The runs of this section and the next were made before the change of
section 9.2 and were not repeated after it. The IM3 products of the two
sidebands differed by about 10 dB, while their tones agreed within 0.05
dB. After the change the two sidebands' intercepts lay 3.8 dB apart at tt,
and with the clamp 4.6 dB (section 7.1). A copy of the short form at tt that also
recorded the quad's emitter currents and voltages shows why. The tail
current's difference carries IM3 at -55.8 dBc at baseband, 3 dB worse than
the gm_cell alone with held emitters (-58.9 dBc). The quad's emitters also
ripple at twice the LO, 16.3 mV in common mode, and the tail current
carries components at twice the LO plus and minus the IM3 frequencies of
4.06 uA, as large as the baseband IM3 of 3.83 and 4.44 uA. The quad
shifts these onto the IM3 frequencies of both sidebands, where they add
to the baseband IM3 on the lower sideband and take from it on the upper.
With 0 dBm of LO the switching is faster, those components fall to 1.9
uA, and the lower sideband's IM3 falls from -53.7 to -56.8 dBc.

Capacitors from each emitter to VSS damp the ripple. In copies of the
run with 1, 2 and 4 pF on each emitter the ripple fell to 8.8, 5.6 and
3.1 mV, and the worse sideband's IM3 was -56.5, -56.9 and -54.0 dBc
against -53.7 dBc without. They were not taken, because the LO leak
follows the balance of the EP and EN capacitances (design review, Q2), and
a fraction of a percent of mismatch between two such capacitors is more
than the 2.4 fF that leaked at -39 dBc there.

7.5 Start of the tones
----------------------

A copy of the short form at tt with the tones starting at zero gave an
LO line of -51.4 dBc at the RF pins, 8.92 dBm of OIP3 and 12.96 dBm on the
upper sideband, against 9.18 and 14.67 dBm with the tones starting at
their peaks. A tone that starts at zero charges the level-shift
capacitors with its first half cycle, and the differential offset that
this leaves in the tails decays over tens of ns and leaks LO into the
window. A copy with the peak start and 200 ns of settling gave 9.22 and
14.70 dBm, within 0.04 dB of the short form, and an LO line of -100.9 dBc.
The repeat check of twotone_fft.py, at 1 % of the peak, passed the record
that starts at zero. It finds a tone off its bin or a record cut short,
not an offset that leaks at -51 dBc.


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
short form at -3 dBm per tone, two tones over 50 ns after 10 ns, and runs
outside CI (section 14.4). swing_check.py takes the collector, base and
emitter nets of every quad and LO buffer device from the record and
prints the largest instantaneous Vce of any npn13G2 over the window, and
of the quad and of the buffer apart, the smallest of the quad and of the
buffer, the largest reverse base-emitter voltage V_E - V_B of any of
them, the larger half peak-to-peak swing of the two Y nodes, the
smallest instantaneous tail current, the emitter current of a quad side,
and the larger clamp current. The table gives the three corners at -3
dBm of LO from the short form in signoff run on the schematic with the
clamp, and in brackets the long form's figures, which signoff ran before
the short form was taken.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Bound
   * - vce_max_v, the quad's (V)
     - 1.460 (1.463)
     - 1.473 (1.471)
     - 1.473 (1.474)
     - at most 1.5
   * - vce_max_lo_v, the buffer's (V)
     - 1.222
     - 1.269
     - 1.222
     -
   * - veb_max_v (V)
     - 0.700 (0.699)
     - 0.658 (0.657)
     - 0.697 (0.697)
     - at most 1.0, project goal
   * - vce_min_quad_v (V)
     - -0.981 (-0.971)
     - -0.913 (-0.896)
     - -0.986 (-0.980)
     -
   * - vce_min_lo_v (V)
     - 0.572 (0.572)
     - 0.581 (0.591)
     - 0.564 (0.560)
     -
   * - y_swing_v (V)
     - 0.693 (0.697)
     - 0.742 (0.742)
     - 0.679 (0.683)
     -
   * - tail_min_ma (mA)
     - -0.501 (-0.505)
     - -0.425 (-0.424)
     - -0.609 (-0.617)
     -
   * - clamp_max_ma (mA)
     - 3.25 (3.34)
     - 3.68 (3.74)
     - 3.56 (3.67)
     -

Before the clamp the long form gave vce_max_v of 1.466, 1.477 and 1.474 V
and veb_max_v of 1.121, 1.227 and 1.108 V, on the quad alone, as that
record held no buffer bases. The buffer's emitter-base junctions stay
forward biased at full swing, with V_E - V_B at -0.41 V or less over the
LO range in the clamp's runs of the long form.

At this level each N2 turns off over part of the cycle, while P3 still
drives its current into the emitter node of its side. Without the clamp
that node charged towards VDD, to 3.14 V at slow_hot, and put 1.23 V of
reverse bias on the quad's emitter-base junctions against the 1.0 V
BVEBO minimum of the SG13G2 process specification. The clamp now holds
the node at or below 2.57 V there and takes up to 3.74 mA in the long
form. The quad still runs in reverse over part of the cycle, with Vce down
to -0.99 V and a tail down to -0.62 mA, as its collector on the other side falls with the RF
swing and its base-collector junction comes into forward bias.

The vce_max row and the project's stretch row veb_max run the swing bench
at -6, -3 and 0 dBm of LO and share those runs, and a goal holds the
largest veb_max_v at or below 1.0 V. The table gives both ends of the LO
range from signoff run, with the long form in brackets from signoff sim
(section 14.4 for tt).

.. list-table::
   :header-rows: 1

   * - LO
     - Figure
     - tt
     - slow_hot
     - fast_cold
   * - -6 dBm
     - veb_max_v, vce_max_v (V)
     - 0.684, 1.483 (1.486)
     - 0.642, 1.500 (1.499)
     - 0.685, 1.498 (1.501)
   * - 0 dBm
     - veb_max_v, vce_max_v (V)
     - 0.720, 1.425 (1.428)
     - 0.682, 1.439 (1.435)
     - 0.714, 1.436 (1.436)

At -6 dBm of LO the short form gives 1.50001 V at slow_hot, over the
vce_max row's 1.5 V by 0.01 mV, and 1.4977 V at fast_cold. The long form
gives 1.4989 V at slow_hot and 1.5011 V at fast_cold (design review, M6),
so the row misses at -6 dBm in either form, at one corner or the other.
It stands as an open item until the mend of the corner space (section
14), which misses it by more.

The short form settles for 15 ns because its figures fall as the settling
grows. At tt and -3 dBm of LO, 5, 10, 20, 30 and 40 ns of settling at a 4
ps step gave veb_max_v of 0.735, 0.713, 0.692, 0.681 and 0.672 V against
0.699 V from the long form, and 15 ns at 2 ps gave 0.700 V. A 4 ps step
at 15 ns put vce_max_v 12 mV under the long form at 0 dBm of LO, and 2.5
ps put it 6 mV under at -3 dBm. Those runs are not kept. The short form
takes 12,600 steps against the long form's 30,100, and its runs took 21 s
against 48 s each, eight at once on the 8-core machine.

9 LO feedthrough
================

The feedthrough bench drives one tone of -14 dBm available at 100 MHz, the
peak envelope of the twotone's two tones, with -3 dBm of LO, and records
10 ns at a 4 ps step after 30 ns of settling (section 9.3). feedthrough_fft.py gives lo_ft_dbc, the LO line at
the RF pins over the upper sideband, and tail_diff_ma, the mean
difference of the two quad tails over the window. The row takes 30 fixed
seeds of the kit's mismatch models at tt.

9.1 Thirty samples
------------------

signoff run gives the figures below over the 30 seeds, at -14 dBm per
tone, with the clamp of section 3.4. The tail budget of plan section 1.2
is 0.09 mA and the quad's own share -36 dBc, both as the worst of 30.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit or budget
   * - worst lo_ft_dbc (dBc)
     - -31.04, sample 27, tails -0.062 mA apart
     - at most -25
   * - median lo_ft_dbc (dBc)
     - -43.7
     -
   * - largest tail difference (mA)
     - 0.063, sample 23, at -33.15 dBc
     - at most 0.09
   * - sigma of the tail difference (mA)
     - 0.027
     -
   * - quad alone, worst of 30 (dBc)
     - -43.14, seed 19
     - at most -36
   * - largest clamp current (uA)
     - 3.9e-4
     - at most 1

Before the clamp the same seeds gave -31.26 dBc worst (sample 27, tails
0.061 mA apart) and a median of -44.6 dBc. Sample by sample the clamp
moved lo_ft_dbc by -0.25 to +2.69 dB, the most on samples whose tails lie
within 0.02 mA, where the quad's and the buffer's own leak sets the
figure. R_ref and its capacitor stand at the end of the LO buffer's
netlist for this comparison. Inserted ahead of the buffer's pair, an
unconnected rppd alone moved the samples by -6.1 to +7.9 dB in a copy of the
design before the clamp, because the kit then draws the later devices
anew.

Without mismatch the figure is -81.2, -82.0 and -81.5 dBc at tt, slow_hot
and fast_cold, with the tails 0.21 to 0.25 uA apart (``make mixer``). The
quad alone is ``make study-quad-mismatch``: the landed quad on ideal and
equal 5 mA tails with a 2.7 mA peak signal, over seeds 1 to 30. Those
seeds draw only the quad's own devices, not the samples of the mixer.

``make study-feedthrough`` runs the bench over seeds 1 to 300, whose first
30 give the row's figures again. doc/feedthrough_samples.txt, which
studies/feedthrough_spread.py writes from that run, lists each seed's
figure and tail difference. The table gives the distribution of
lo_ft_dbc with the clamp.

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

The worst of the 300 lies at -26.65 dBc (seed 96, tails 0.105 mA apart),
the median at -40.9 dBc and the 99th percentile at -28.7 dBc, against
-26.76, -41.3 and -28.9 dBc before the clamp. The tail difference has a
sigma of 0.032 mA, and three of the 300 exceed the 0.09 mA budget, the
largest by 0.111 mA (seed 52). Across the samples the magnitude of the
tail difference and lo_ft_dbc correlate with a coefficient of 0.70.

9.2 Tail mismatch and the change to the transconductor
------------------------------------------------------

The first 30 samples of the mixer put the tails up to 0.23 mA apart and
the worst sample near -25 dBc. An operating-point study over the same 30
seeds, with the kit's mismatch switched off on every device but one group
at a time, gave the sigma of the tail difference from each group, before
and after the change below. Each sigma comes from 30 seeds and is good to
about 13 %.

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
as they see N1's noise.

The change lowered S11. A test of one device at tt gave an input
conductance at 500 MHz of 0.576 mS for one instance of 384 fingers and
0.298 mS for two of 192, with the capacitance 2.1 % apart, and that
conductance had damped the input. With 1, 2, 4, 8, 16 and 32 units the
mixer's S11 at slow_hot was -18.4, -15.3, -13.0, -11.7, -11.1 and -10.8
dB. Sixteen units keep the row with 1.1 dB to spare. The layout will
split N2 into strips in any case (design review, C5).

9.3 Settling
------------

The plan's 5 ns of settling left a third of the first 30 samples still
moving, and 10 ns left one sample of the changed design refused by
feedthrough_fft.py's repeat check (1.07 % of the peak against 1 %). A
mismatched transconductor shifts the mean of Y differentially when the
tone starts, and the level shift carries the last part of that shift to
P3 with a time constant near 15 ns. That sample gave -50.17 dBc after 30
ns and -49.96 dBc after 100 ns, so the bench settles for 30 ns.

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
``signoff sim`` of the twotone, match and swing benches at the three
corners gave the rows below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Rows failed
     - Figures of that run
   * - halved_degeneration
     - R_S of N2 halved in both halves
     - supply_current at every corner
     - supply 33.93, 33.32 and 37.52 mA; oip3 13.77, 10.66 and 15.26 dBm;
       S11 -10.12 dB at slow_hot
   * - doubled_load
     - R_L doubled on both sides
     - none
     - gain 3.81, 2.72 and 4.72 dB; oip3 10.11, 10.47 and 11.23 dBm;
       vce_max 1.416 V at fast_cold

halved_degeneration is a [[fault]] on supply_current, which signoff run
catches. The plan expected oip3, which held: the larger N2 current raises
Gm and IIP3 together. doubled_load stands as two [[fault]] entries on oip3
and conversion_gain, as the plan names them, and both are listed misses.
With 5 mA tails the collectors fall by a further 0.5 V, but at -20 dBm
per tone the quad stays out of saturation and the gain rises by 1.2 dB.

11 Start-up
===========

The startup bench ramps VDD from 0 V to the corner's supply in 1 us and
runs to 3 us. startup_check.py compares the reference current with its
operating-point value from the end of the ramp on and reports the worst
deviation, which must stay within 10 %. The figures come from ``make
mixer`` with the clamp of section 3.4, and the deviations are those of the
run before it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - worst deviation after the ramp (%)
     - 3.84
     - 1.75
     - 3.75
   * - supply current peak during the ramp (mA)
     - 52.1
     - 49.3
     - 54.8

The worst deviation falls at the end of the ramp in each case and decays
within the run. The supply peak comes from a burst near 0.87 us, seen at
tt in a copy of the startup deck that also saved the pins, N2's current
and the quad's Vbc. For about 25 ns the baseband pins rise from 0.82 to
1.26 V, N2 draws up to 23.8 mA, three times its current at rest, and the
quad saturates with Vbc up to 0.80 V. Its cause has not been traced.

A run at tt with the start-up injector xsi removed also started, because
leakage and ngspice's gmin lift the core out of its zero-current state.
The start-up check thus shows that the reference settles after the ramp
at each corner, not that the start-up path is needed in simulation.

12 Levels by hand
=================

The levels of section 4 follow from the op bench's currents and the
resistances of section 3.1 at tt. CM lies R_CM times the buffer tail below
VDD, 3.3 - 168.7 ohm x 3.387 mA = 2.728 V against 2.727 V simulated. The
quad's bases rest at CM less half the tail through R_B, 2.727 - 137.4 ohm
x 1.694 mA = 2.494 V against 2.494 V. V_E lies a Vbe below them. The kit
notes give 0.867 V at 3.5 mA for Nx 4 at tt, and 2.46 mA lowers it by
V_T ln(3.5 / 2.46) = 9 mV, so V_E = 2.494 - 0.858 = 1.636 V against 1.643 V
simulated. The buffer's bases sit R_bias times the base-bias current and
both base currents below VDD, 3.3 - 4.797 kohm x (0.2049 + 2 x 1.694 /
633) mA = 2.291 V against 2.294 V, with the kit notes' beta of 633. A
fully switched pair gives a drive of R_B times half the tail per side,
0.233 V, against 0.240 V at -6 dBm.

R_ref is 9.1 um of the 1 um rppd of R_bias, 4.797 kohm x 9.1 / 18.4 =
2.372 kohm by length, against 2.408 kohm from the op bench's drop and
current, the rest being the kit's end resistance. VREF then lies 2.291 -
2.372 kohm x 0.2049 mA = 1.805 V by hand against 1.800 V simulated.

The clamp's current was checked against DC runs of one clamp device, in
the kit's slow models at 85 C, that are not kept. At the peak of the
clamp's current in a copy of the slow_hot swing run at 0 dBm of LO, which
also recorded VREF, the record gives 3.741 mA with the node at 2.5516 V
and VREF at 1.4966 V, and the DC run 3.733 mA at that bias. The same DC
runs give P3's peak of 5.2 mA at a source-gate voltage of 1.140 V. With
VREF at its highest in that run, 1.5435 V, the node would sit at 2.684 V,
and the lowest quad base, 1.873 V, leaves 0.81 V of reverse bias, under
the 1.0 V of the process specification. With the 300 um clamp first drawn
the same sum came to 1.00 V, which is why the clamp is 600 um wide.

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
     - every branch current, the supply current, the levels of section 4,
       the clamp's current and VREF, and Vce, Vbc and Ic / Nx of every
       npn13G2 but the dummies
   * - lo_drive
     - .tran of the LO at 5 GHz, 1 ps step, 4 ns settling and a 2 ns window
     - the drive per side, mean levels and supply, and the extremes of
       Vce and Vbc
   * - startup
     - .op, then .tran of a 1 us supply ramp to 3 us with a 0.5 ns step
       limit
     - startup_check.py's deviation, ramp end and supply current peak
   * - twotone
     - .tran of two baseband tones and the LO, 2 ps step, 10 ns settling
       and a 50 ns window
     - twotone_fft.py's gain_db, oip3_dbm (the gain and OIP3 rows),
       oip3_usb_dbm, im3_dbc, rf_tone_dbm, the quad's least Vce
       vce_min_quad_v, and the deck's idd_ma (the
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

``make mixer`` runs op, startup, match at both ends of the common-mode
range and lo_drive at -6, -3 and 0 dBm at the three corners, and fails if
a corner's start-up deviation exceeds its limit. CI runs it after the
sign-off. It also runs the feedthrough bench without mismatch at the three
corners. Its 24 runs go side by side, as many at once as the machine has
cores, each with one ngspice thread, and their figures print in a fixed
order. ``make mixer-twotone`` runs the twotone runs of section 7.2 and
7.3 outside CI, ``make study-feedthrough`` the feedthrough over 300 seeds
and ``make study-quad-mismatch`` the quad alone over 30. The post-scripts
and feedthrough_spread.py have their own tests in tests/measure_tests.py.
The twotone, swing and feedthrough decks share their ports, sources and
analysis through benches/mixer_ports.inc, and the twotone and feedthrough
decks measure the clamp through benches/clamp_measure.inc. tests/run.sh
checks that file on the clamp cell with forced emitter nodes, where the
higher node peaks 1.25 V over VREF. Both orders give 9,043 uA against
9,037.6 uA from a DC run of one device at that bias, and 1.250 V.

14 Corner space
===============

The specification's ranges allow every MOS corner (tt, ss, ff, sf and fs),
VDD from 3.135 to 3.465 V, 0 to 85 C, passives from bcs to wcs and
npn13G2 from bcs to wcs, each on its own. The three signed-off corners are
three points of that space. ``make study-corners`` runs the schematic at
its 80 ends, outside CI, and writes doc/corner_space.txt.

14.1 Study
----------

studies/corner_space.py writes a configuration under build/ that is
signoff/mixer.toml with one corner for each end, res and cap taken
together as the passives. scripts/run_cases.sh then runs each bench case
at each of its ends through ``signoff sim``, as many runs at once as the
machine has cores, each in a run folder of its own with one ngspice
thread. The benches run at the ends below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Ends
     - Figures
   * - op, match
     - all 80
     - supply at rest, VDD - V_E, V_E less VREF, clamp current at rest, S11
   * - twotone
     - the 40 with passives wcs, where the on device has least room, and
       the ends of the op bench's extremes
     - gain, OIP3 of both sidebands, supply, the quad's least Vce, the
       clamp's peak
   * - swing, short form
     - the 40 with passives bcs, where V_E sits lowest against the
       collectors, at -6, -3 and 0 dBm of LO
     - largest Vce of the quad and of the buffer apart, largest reverse
       base-emitter voltage
   * - startup
     - the ends of the op bench's greatest and least supply and VDD - V_E
     - worst deviation of the reference after the ramp
   * - swing, long form
     - tt at each LO level, and the worst swing end
     - vce_max_v and veb_max_v beside the short form's

The table script picks the worst end of each figure and stars each value
past the plan's own limits of section 1.4 of the plan, 29 mA of supply,
1.47 V of Vce at any LO level, 0.45 V of least quad Vce at -20 dBm per
tone and 1 uA of clamp current. Which row a figure misses is taken from
``signoff sim``'s own verdict at that end. The table's code has its own
tests in tests/measure_tests.py.

14.2 Results
------------

The figures below come from ``make study-corners`` at 730de66 on the
schematic with the clamp of section 3.4, run on six of the eight cores
in 16 min 39 s. An earlier run of the same benches and table script,
whose last steps were run by hand, gave the same table. The table gives the worst end of
each figure. An end is written MOS, VDD, temperature, passives and
npn13G2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - End
     - Limit
     - Ends past it
   * - supply at rest, op (mA)
     - 34.27
     - sf, 3.465 V, 85 C, bcs, bcs
     - 29 (plan)
     - 20 of 80
   * - supply, twotone (mA)
     - 34.57
     - sf, 3.465 V, 85 C, bcs, bcs
     - 30 (row), 29 (plan)
     - 2 of 42
   * - VDD - V_E, greatest and least (V)
     - 1.806, 1.572
     - sf, 3.465 V, 85 C, bcs, wcs and fs, 3.135 V, 0 C, wcs, bcs
     -
     -
   * - V_E less VREF at rest (V)
     - +0.040
     - sf, 3.465 V, 85 C, bcs, wcs
     -
     -
   * - clamp current at rest, -20 dBm (uA)
     - 0.010, 0.92
     - ff, 3.465 V, 85 C, bcs, wcs and sf, 3.465 V, 85 C, bcs, wcs
     - 1 (plan)
     - 0
   * - S11 to 500 MHz (dB)
     - -11.13
     - ss, 3.135 V, 85 C, wcs, bcs
     - -10 (row)
     - 0
   * - gain (dB)
     - 1.49
     - ss, 3.135 V, 85 C, wcs, wcs
     - 0 (row)
     - 0
   * - OIP3, both sidebands (dBm)
     - 9.27
     - ff, 3.135 V, 0 C, wcs, bcs
     - 8 (row)
     - 0
   * - quad's least Vce at -20 dBm (V)
     - 0.688
     - ss, 3.465 V, 85 C, wcs, bcs
     - 0.45 (plan)
     - 0
   * - quad's largest Vce at -6, -3 and 0 dBm of LO (V)
     - 1.571, 1.544, 1.505
     - ss, 3.465 V, 85 C, bcs, wcs
     - 1.5 (row), 1.47 (plan)
     - 25 of 40 (row), 36 of 40 (plan)
   * - buffer's largest Vce at -6, -3 and 0 dBm of LO (V)
     - 1.304, 1.321, 1.335
     - sf, 3.465 V, 85 C, bcs, wcs
     - 1.47 (plan)
     - 0
   * - reverse base-emitter voltage (V)
     - 0.815
     - ss, 3.465 V, 0 C, bcs, bcs, 0 dBm of LO
     - 1.0 (goal)
     - 0
   * - start-up deviation (%)
     - 4.34
     - fs, 3.135 V, 0 C, wcs, bcs
     - 10
     - 0

Two rows miss inside the ranges, both at hot, low-resistance ends.
supply_current misses at both ends of the op bench's largest supply at
which the twotone runs, and vce_max at 25 of the 40 ends with passives
bcs, at 25 ends at -6 dBm of LO, 14 at -3 dBm and 1 at 0 dBm. The quad
sets vce_max at every end, with the buffer 0.11 V or more below it.
Every other row that the study runs and the veb_max goal hold at every
end at which they run, and lo_feedthrough is not run at the ends. The
twotone runs at the ends with passives wcs as the plan asks, so the ends
with passives bcs and a cold, fast MOS corner are not run for OIP3.

VDD - V_E spans 1.572 to 1.806 V over the 80 ends, against 1.657 to 1.695
V at the three corners (section 4). The largest Vce follows it at well
under one for one. At ss, 3.465 V, 85 C with passives bcs it is 1.571 V
at -6 dBm with npn13G2 wcs and 1.551 V with npn13G2 bcs, where the drop is
32 mV smaller.

14.3 Supply current by hand
---------------------------

The reference of a constant-gm core in weak inversion goes as V_T / R,
and every branch is a mirror of it, so the supply scales as T / R. At tt
the op bench gives 25.70 mA (section 4). From 27 to 85 C the temperature
ratio is 358.15 / 300.15 = 1.1932. The core's rppd falls to 234 / 260 =
0.900 of its sheet resistance at bcs and rises by 1 + 170e-6 x 58 + 0.4e-6
x 58^2 = 1.0112 with the kit's temperature coefficients, a ratio of 0.910,
with its end resistance, 2 % of the resistor, left out. The law gives
25.70 x 1.1932 / 0.910 = 33.69 mA at tt MOS, 85 C and passives bcs. The op
bench gives 34.05 mA there at 3.465 V and npn13G2 bcs, 1.1 % above the
law, and 32.72 mA at 3.135 V, 2.9 % below it. The law has no supply term,
and the reference itself moves from 32.54 to 33.22 uA between the two
supplies there, so the law holds within 2 % at the upper supply only.

14.4 Short and long swing forms
-------------------------------

The short form of section 8 and its long form, the twotone's short form at
-3 dBm per tone, ran side by side at tt over the LO range and at the
study's worst swing end. The table gives the long form less the short.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO (dBm)
     - vce_max_v, short and long (V)
     - veb_max_v, short and long (V)
   * - tt
     - -6
     - 1.4831, 1.4858 (+2.7 mV)
     - 0.6841, 0.6814 (-2.7 mV)
   * - tt
     - -3
     - 1.4595, 1.4626 (+3.1 mV)
     - 0.7004, 0.6991 (-1.3 mV)
   * - tt
     - 0
     - 1.4254, 1.4282 (+2.8 mV)
     - 0.7200, 0.7237 (+3.7 mV)
   * - ss, 3.465 V, 85 C, bcs, wcs
     - -6
     - 1.5710, 1.5737 (+2.8 mV)
     - 0.6926, 0.6776 (-15.0 mV)

The two forms agree within 4 mV at tt, against the plan's 10 mV. At the
worst swing end the short form gives veb_max_v 15 mV above the long form,
on the side of the goal.

14.5 Table of the ends
----------------------

The table below is doc/corner_space.txt, which studies/corner_space.py
wrote from the run of section 14.2. Its columns are the supply at rest
and in the twotone (mA), VDD - V_E and V_E less VREF at rest (V), the
clamp's current at rest and its peak at -20 dBm per tone (uA), S11 (dB),
gain (dB), OIP3 (dBm), the quad's least Vce at -20 dBm (V), and at each
LO level the largest Vce of the quad and of the buffer and the largest
reverse base-emitter voltage (V), and the start-up deviation (%).

.. literalinclude:: corner_space.txt
   :language: none

15 Open items
=============

The open items of the block are listed below.

- No layout exists for the mixer, lo_buffer, load, bias, decap or clamp,
  so every row holds on the schematic only, and the veb_max goal names
  the schematic's figure.
- The quad still runs in reverse over part of the cycle at full swing,
  with its reverse base-emitter bias held at 0.72 V at most (section 8).
- The vce_max row, now judged over -6, -3 and 0 dBm of LO, misses at
  -6 dBm, at 1.50001 V at slow_hot in the short form and 1.5011 V at
  fast_cold in the long form (section 8).
- Inside the specification's ranges supply_current misses at up to 34.57
  mA and vce_max at up to 1.571 V, both at hot, low-resistance ends, and
  20 of 80 ends draw over the plan's 29 mA at rest (section 14). The
  corner-space mend of plan section 1.4 is to hold both.
- At the worst swing end the short swing form gives veb_max_v 15 mV above
  the long form, against the plan's 10 mV, which the forms meet at tt
  (section 14.4).
- The supply current follows the T / R law within 2 % only at the upper
  supply, as the reference moves by 2 % between the two supplies (section
  14.3).
- doubled_load fails no row, and halved_degeneration fails supply_current
  but not the oip3 row that the plan expects (section 10).
- The oip3 row keeps only 0.55 dB at -6 dBm of LO and slow_hot, and the
  short and long two-tone forms give OIP3 0.58 dB apart at tt since the
  clamp, over the plan's 0.5 dB, with the short form the lower (section
  7.2).
- The IM3 of the two sidebands differs through the tail components at
  twice the LO (section 7.4). No fix has been taken.
- The supply with 0 dBm of LO is 28.65 mA at fast_cold, over the plan's
  28.5 mA, within the row's 30 mA (section 5).
- The reference rises 8.5 % at fast_cold. A deeper weak-inversion core (W
  / L of 100 at 2 um) rose 6 % in a run of the core alone, at ten times
  the gate area, and was not taken.
- Mismatch is simulated at tt only. The bias mirrors, the buffer tail
  and the buffer pair move the tails by 3.9 uA of sigma together with
  the quad, load and decap (section 9.2).
- The burst of section 11 during the supply ramp has not been traced to
  its source.
