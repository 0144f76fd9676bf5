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
at the two extreme corners.

The top cell holds only the six sub-cells below, with no ideal element and
no m= on any subcircuit.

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
rppd resistors from the bases to the node IBASE terminate the LO in 100
ohm differential, and IBASE carries the base bias. The pair's collector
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
     - IBASE to VDD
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

4 Operating point
=================

The figures below come from the op bench of ``make mixer`` on the
schematic, with the baseband port floating, the LO pins resting on their
50 ohm source resistors and no LO applied. Currents are those of the BBP
half unless a row says otherwise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Target
   * - supply current (mA)
     - 25.69
     - 25.64
     - 28.00
     - near 25 at tt, at most 28.5 at fast_cold
   * - reference (uA)
     - 25.20
     - 25.30
     - 27.34
     -
   * - N1, R_F, P1 (mA)
     - 2.58, 0.457, 2.88
     - 2.65, 0.317, 2.86
     - 2.80, 0.565, 3.14
     - R_F at most 1 at fast_cold
   * - N2, P3 (mA)
     - 7.66, 2.745
     - 7.73, 2.730
     - 8.28, 3.002
     -
   * - quad tail, each side (mA)
     - 4.92
     - 5.00
     - 5.28
     -
   * - LO buffer tail (mA)
     - 3.39
     - 3.35
     - 3.72
     - 3 to 4
   * - bias overhead (mA)
     - 0.436
     - 0.435
     - 0.475
     - at most 0.7
   * - V_E, VDD - V_E (V)
     - 1.643, 1.657
     - 1.438, 1.697
     - 1.800, 1.665
     -
   * - CM, VDD - CM (V)
     - 2.727, 0.573
     - 2.507, 0.628
     - 2.898, 0.567
     -
   * - buffer emitter, VDD - level (V)
     - 1.437, 1.863
     - 1.164, 1.971
     - 1.619, 1.846
     -
   * - quad Vce, Vbc (V)
     - 1.167, -0.316
     - 1.147, -0.279
     - 1.190, -0.182
     - Vbc at most 0
   * - buffer Vce, Vbc (V)
     - 1.057, -0.209
     - 1.091, -0.279
     - 1.045, -0.182
     - Vbc at most 0
   * - Ic / Nx, largest (mA)
     - 0.614
     - 0.622
     - 0.659
     - at most 3

The bias overhead counts the core, the start-up, every output of the bias
cell and the base-bias current, which all flow from VDD. The four quad
devices share one Vce and one Vbc at rest, as do the two buffer devices.
The quad's bases rest half an R_B drop below CM, so V_E lies about 0.25 V
lower at rest than with the LO applied (section 5).

5 LO drive
==========

The lo_drive bench applies the LO at 5 GHz and reads ten cycles after 4 ns
of settling, with no baseband signal. The drive is the peak per side of
the difference of the quad's bases. The table gives the figures at -3 dBm
available and, in brackets, the least and greatest over -6, -3 and 0 dBm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Target
   * - drive per side (V)
     - 0.249 (0.239, 0.260)
     - 0.263 (0.250, 0.275)
     - 0.250 (0.241, 0.259)
     - about 0.25
   * - VDD - V_E, mean (V)
     - 1.512 (1.509, 1.520)
     - 1.556 (1.552, 1.567)
     - 1.508 (1.506, 1.516)
     - 1.25 to 1.6
   * - V_E less buffer emitter, mean (V)
     - 0.289 (0.253, 0.308)
     - 0.356 (0.320, 0.372)
     - 0.276 (0.241, 0.294)
     - about 0.3
   * - quad Vce, least and greatest (V)
     - 0.893, 1.250
     - 0.880, 1.232
     - 0.897, 1.284
     - greatest at most 1.4 at fast_cold
   * - quad Vce over the range (V)
     - 0.864 to 1.285
     - 0.859 to 1.260
     - 0.862 to 1.326
     -
   * - buffer Vce, least and greatest (V)
     - 0.636, 1.269
     - 0.650, 1.307
     - 0.632, 1.266
     - least at least 0.5 at slow_hot, greatest at most 1.4 at fast_cold
   * - buffer Vce over the range (V)
     - 0.549 to 1.279
     - 0.559 to 1.317
     - 0.549 to 1.277
     -
   * - Vbc, greatest (V)
     - 0.256
     - 0.214
     - 0.270
     -
   * - supply current, mean (mA)
     - 25.97 (25.93, 26.00)
     - 25.88 (25.85, 25.92)
     - 28.32 (28.29, 28.35)
     - at most 28.5 at fast_cold

The buffer's on device has its least Vce at the top of the LO range, where
its emitter follows the larger base swing up. The Vbc of up to 0.35 V at 0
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
     - -25.5
     - -19.2
     - -21.5
     - at most -10
   * - S11 worst at 0.92 V and 1.00 V (dB)
     - -25.8, -25.9
     - -19.3, -19.6
     - -20.6, -20.0
     - at most -10
   * - R_in at 0 Hz, floating (ohm)
     - 48.1
     - 54.7
     - 42.2
     - 42.5 to 57.5

R_in at fast_cold lies 0.3 ohm under the 15 % band of plan section 1.2. The
reference gives the gm_cell 9 % more current there than the ideal 50 uA of
its own benches, which raised gm1 and took R_in from 45.3 to 42.2 ohm. S11
holds with 9.5 dB to spare.

7 Start-up
==========

The startup bench ramps VDD from 0 V to the corner's supply in 1 us and
runs to 3 us. startup_check.py compares the reference current with its
operating-point value from the end of the ramp on and reports the worst
deviation, which must stay within 10 %.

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
     - 52.5
     - 50.2
     - 54.5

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

8 Levels by hand
================

The levels of section 4 follow from the op bench's currents and the
resistances of section 3.1 at tt. CM lies R_CM times the buffer tail below
VDD, 3.3 - 168.7 ohm x 3.387 mA = 2.728 V against 2.727 V simulated. The
quad's bases rest at CM less half the tail through R_B, 2.727 - 137.4 ohm
x 1.694 mA = 2.494 V against 2.494 V. V_E lies a Vbe below them. The kit
notes give 0.867 V at 3.5 mA for Nx 4 at tt, and 2.46 mA lowers it by
V_T ln(3.5 / 2.46) = 9 mV, so V_E = 2.494 - 0.858 = 1.636 V against 1.643 V
simulated. The buffer's bases sit R_bias times the base-bias current and
both base currents below VDD, 3.3 - 4.797 kohm x (0.2067 + 2 x 1.694 /
633) mA = 2.283 V against 2.285 V, with the kit notes' beta of 633. A
fully switched pair gives a drive of R_B times half the tail per side,
0.233 V, against 0.239 V at -6 dBm.

9 Benches
=========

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
       and Vce, Vbc and Ic / Nx of every npn13G2 but the dummies
   * - lo_drive
     - .tran of the LO at 5 GHz, 1 ps step, 4 ns settling and a 2 ns window
     - the drive per side, mean levels and supply, and the extremes of
       Vce and Vbc
   * - startup
     - .op, then .tran of a 1 us supply ramp to 3 us with a 0.5 ns step
       limit
     - startup_check.py's deviation, ramp end and supply current peak

``make mixer`` runs op, startup, match at both ends of the common-mode
range and lo_drive at -6, -3 and 0 dBm at the three corners, and fails if
a corner's start-up deviation exceeds its limit. CI runs it after the
sign-off. startup_check.py has its own tests in tests/measure_tests.py.

10 Open items
=============

The open items of the block are listed below.

- No layout exists for the mixer, lo_buffer, load, bias or decap, so the
  s11 row holds on the schematic only.
- The twotone, swing and feedthrough benches do not exist yet, so the
  conversion gain, OIP3, supply current with signal, vce_max and LO
  feedthrough rows are open. The supply with the LO applied and no signal
  is 28.32 mA at fast_cold at -3 dBm and 28.35 mA at 0 dBm, 0.15 mA under
  the plan's 28.5 mA.
- The reference rises 8.5 % at fast_cold. A deeper weak-inversion core (W
  / L of 100 at 2 um) rose 6 % in a run of the core alone, at ten times
  the gate area, and was not taken.
- Mismatch in the bias mirrors, the buffer tail and the buffer pair has
  not been simulated.
- The burst of section 7 during the supply ramp has not been traced to
  its source.
