.. ==============================================================================
.. design_review.rst          review findings and their state
.. ==============================================================================

=============
Design review
=============

1 Findings of the plan review
=============================

The table below carries findings R1 to R11 of the plan's design review,
each with the run or test that covers it and its state. The figures of a
finding are filled in as the issue that owns it lands.

.. list-table::
   :header-rows: 1
   :widths: 5 14 22 7 22 18 12

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - S11 misses -10 dB at slow_hot
     - Z_Y near 1.1 kohm gives R_in near 82 ohm, and Cgd1 multiplied by
       gm1 R_F of 16 gives C_in near 3.65 pF per side. S11 at 500 MHz is
       -8.4 to -9.6 dB at slow_hot before wiring.
     - high
     - Cascode N1C on N1, gm1 R_F near 8, long-channel P1, gm1 from the
       full R_in expression at slow_hot, 3 pF input budget.
     - match bench on the gm_cell schematic at all corners, then on the
       extracted netlist.
     - met on the schematic. ``make gm-cell`` gives S11 of -10.9 dB
       worst to 500 MHz at slow_hot with 0.25 pF per pin, R_in 55.4 ohm
       and 2.31 pF per side since the change of M3, and the mixer -11.1
       dB (gm_cell datasheet, section 6, and finding M4). The extracted
       netlist is open.
   * - R2
     - OIP3 budget does not close
     - Node Y carries 15 times the input into N3, so N3 distortion
       dominates and OIP3 lands near +1 to +4 dBm. Y sits at 2.63 V at
       slow_hot with about 0.3 V of swing left.
     - high
     - gm1 R_F near 8, small gm3, source degeneration on N2 sized from
       an OIP3 sweep at slow_hot.
     - twotone at slow_hot with tones from -40 to -20 dBm, 3:1 slope and
       the swing at Y.
     - met on the schematic. The P3 path of Q7 replaced N3. ``make
       gm-cell`` gives an IM3 slope of 3.05 and IIP3 of 9.18 dBm at
       slow_hot, and at least 0.130 V of Vds - Vdsat on every device over
       the -20 dBm window. The mixer's twotone gives OIP3 of 9.97 dBm at
       slow_hot, the lowest over both sidebands, and 15.44 dBm on the
       upper sideband, with the clamp of H1 (signoff run). ``make mixer-twotone`` sweeps the tones at
       slow_hot with the twotone and swing benches side by side, for the
       slope of IM3, the swing at Y and the least tail at each level
       (mixer datasheet, section 7.3). The worst IM3 product rises 2.97
       dB for each dB from -25 to -15 dBm, and Y swings by 0.270 V at -20
       dBm, against 0.274 V by hand from gm_op's gain to Y.
   * - R3
     - halved_degeneration can fail no row
     - Without degeneration the fault halved R_F, which lowers Gm by 0.4
       to 1.9 dB and improves OIP3 and S11.
     - high
     - N2 gets its own R_S, halved in schematic and layout by the fault.
       A fault that fails no row stays a listed miss.
     - signoff faults at schematic level, then on the extracted netlist.
     - in part. A run of the patched schematic failed supply_current at
       every corner (33.3 to 37.5 mA) and held oip3 (10.66 dBm worst at
       slow_hot), so the fault is a [[fault]] on supply_current, which
       signoff run catches (mixer datasheet, section 10). The layout part
       waits for the gm_cell layout.
   * - R4
     - doubled_load cannot fail vce_max
     - With 2 R_L the collectors sit near 1.35 V, below V_E, so every
       quad Vce falls while gain and OIP3 collapse.
     - high
     - doubled_load names spec:oip3 and spec:conversion_gain as two
       entries.
     - signoff faults at schematic level.
     - listed miss. A run of the patched schematic failed no row: the
       gain rose to 2.72 dB at slow_hot and OIP3 stayed at 10.11 dBm or
       more, as the quad keeps out of saturation at -20 dBm with 5 mA
       tails. The two entries stand in signoff/pending (mixer datasheet,
       section 10).
   * - R5
     - Deleting the top guard ring fails neither DRC nor LVS
     - LU.b forces ties near every NMOS, so with inner taps the outer
       ring is redundant.
     - high
     - Each sub-block's own ring is its only substrate tie, and the fault
       deletes the gm_cell's ring.
     - deleted_guard_ring fault with LU.b reported.
     - in part. The quad and the three test cells tie the substrate only
       through their ring (section 5). The fault comes with the gm_cell
       layout.
   * - R6
     - Supply current has no margin
     - The budget summed to 30.0 mA at tt without N3, and an rppd-fed
       reference rises about 20 % at fast_cold to about 36 mA.
     - high
     - Supply-independent reference with start-up, 25 mA at tt, N3
       counted inside the quad current.
     - twotone idd_ma at fast_cold on the schematic, and an .op table of
       branch currents.
     - met on the schematic. The bias cell's constant-gm core with rppd
       gives 25.20, 25.30 and 27.34 uA at tt, slow_hot and fast_cold.
       The twotone's idd_ma is 25.90, 25.56 and 28.54 mA with LO and
       tones applied (signoff run), and at most 28.57 mA at fast_cold
       over the long form and the LO range (mixer datasheet, section 7).
       With 0 dBm of LO and no tones the supply is 28.65 mA at fast_cold,
       over the plan's 28.5 mA. The extracted netlist is open.
   * - R7
     - LO buffer bias contradicts the quad
     - Emitters above 1.9 V put the on device at Vce -0.28 V with the
       quad bases at 2.42 V, or the off device at 1.565 V at fast_cold.
     - high
     - High collector at V_E + Vbe through R_CM, 0.25 V peak drive,
       emitters near 1.15 V, base bias tracking VDD.
     - .op of Vce and Vbc of every npn13G2 at tt and fast_cold, and the
       swing bench.
     - met on the schematic. R_CM sets the high collector at VDD - 0.57
       V, and the op bench gives a buffer Vce of 1.036 to 1.081 V and Vbc
       of -0.17 V or less at rest. With -6 to 0 dBm of LO the buffer's Vce
       stays within 0.528 and 1.290 V at the three corners (mixer
       datasheet, section 5), and at full swing its least Vce is 0.560 V
       (swing bench, section 8), all with the clamp of H1.
   * - R8
     - Quad on devices saturate
     - The budget left out the LO peak. On devices sit at Vce 0.43 V at
       tt at rest and 0.19 to 0.28 V at slow_hot with swing.
     - high
     - V_C - V_E - V_LO - v_out at least 0.45 V at slow_hot and full
       swing, R_L near 100 ohm, 0.25 V LO drive.
     - swing bench at slow_hot printing the smallest quad Vce.
     - in part. With the LO alone the least quad Vce is 0.867 V at
       slow_hot (lo_drive, mixer datasheet, section 5). At -20 dBm per
       tone the swing bench gives 0.761 V at slow_hot (``make
       mixer-twotone``, mixer datasheet, section 7.3). At full
       swing, -3 dBm per tone, the tails empty and the quad runs in
       reverse, with Vce down to -0.98 V with the clamp of H1 and -1.50
       V before it (swing bench in signoff run, mixer datasheet, section
       8, finding M5).
   * - R9
     - CI cannot end within 60 minutes
     - At 2 ps and 220 ns an extracted twotone run takes about 12
       minutes, 88 minutes on two cores in all.
     - high
     - Short bench forms in CI, long forms outside, a timed extracted
       run before the top layout, a compute table in doc/.
     - timed short twotone on the first extracted gm_cell and quad, and
       the CI wall time of each landing.
     - in part. One short twotone run on the mixer schematic at tt takes
       51 s of wall time (section 5). The layout-only runs of section 5
       are the first entries of the wall-time record. The timed extracted
       run is open.
   * - R10
     - The match bench cannot measure DC and loads the bias
     - ac dec from 0 Hz is refused, and a 50 ohm port to ground pulls
       about 35 mA from a pin near 1.75 V.
     - medium
     - DC-coupled input, a port whose centre tap follows the pins' mean,
       ac lin from 0 Hz.
     - match bench printing S11 at 0 Hz, and an .op check that the pin
       moves less than 10 mV with the port connected.
     - met on the schematic. gm_match runs .ac lin from 0 Hz and gives
       S11 at 0 Hz of -25.9 dB worst (slow_hot). With a DC-coupled 50
       ohm source on each pin at either end of the stated common-mode
       range, the pins move at most 3.8 mV from their floating level
       (gm_cell datasheet, section 5).
   * - R11
     - npn13G2 le is ignored by the model
     - le only feeds an unused parameter, so a stretched device passes
       LVS and simulates at 2.5 times its rated current.
     - medium
     - le and we stay at the PCell default, sizing by Nx, Ic / Nx at most
       3 mA.
     - npn_device refuses another le or we, and an .op check of Ic / Nx
       on every npn13G2.
     - met on the schematic. The primitive test refuses le 1.2 and 0.89
       um and we 0.12 um, and the PCell body carries le 0.9u and we
       0.07u (section 5). The op bench prints Ic / Nx of every npn13G2,
       at most 0.659 mA at fast_cold at rest (mixer datasheet, section
       4).

2 Cases of the second plan review
=================================

The second review (issue 3) was worked by reading alone. The cases below
held for the plan and are kept open against the parts that they concern.
They keep the issue's numbers. Its case 2, an LO input with no DC bias,
did not hold, because the plan already AC-couples the LO and biases the
buffer bases from a divider on VDD (plan section 1.1).

.. list-table::
   :header-rows: 1
   :widths: 5 20 30 25 20

   * - No.
     - Case
     - Failing case
     - Rule kept
     - State
   * - S1
     - The feedthrough figure depends on the baseband level
     - LO leakage from a fixed mismatch stays constant while the wanted
       sideband follows the tone. With 0.1 mA of tail mismatch and Gm of
       55 mS, the ratio 2 x 0.1 mA / (Gm x Vdiff) is -28.8 dBc at -13 dBm
       available (0.1 V peak) and -18.8 dBc at -23 dBm. The plan fixes
       -10 dBm for the bench, but the specification row does not state a
       level and no datasheet prints it.
     - The feedthrough bench holds one available tone level at every
       corner and sample, and the datasheet prints that level beside
       lo_ft_dbc. The plan now sets -14 dBm, the peak envelope of the
       two -20 dBm tones of the twotone bench (finding C4).
     - met on the schematic. The feedthrough bench drives -14 dBm at every
       sample and prints it as tone_level_dbm beside lo_ft_dbc (mixer
       datasheet, section 9).
   * - S3
     - The DC-coupled baseband port has no common-mode range
     - The input biases itself at X, which moves with corner. A floating
       bench source follows X, but a DC-coupled driver 0.2 V off X with
       50 ohm per side and 150 ohm common-mode input resistance draws
       1 mA per side, doubles the drop across R_F and lifts Y by about
       0.65 V, which leaves P1 almost no headroom at 3.135 V.
     - The baseband pins get a stated common-mode range that the input
       bias accepts, and the benches drive DC-coupled 50 ohm sources at
       both ends of it.
     - met on the gm_cell schematic. The stated range is 0.92 to 1.00 V,
       and an input common-mode loop on the I_aux sinks holds X, so the
       current through R_F stays within 0.27 to 0.51 mA over it. The
       match, twotone and op benches run at both ends at three corners
       (gm_cell datasheet, section 5). The mixer's match bench gives
       -11.1 dB worst at both ends, and its twotone holds every row there
       at tt and slow_hot (mixer datasheet, sections 6 and 7.2).

3 Findings of the runs on the landed quad
=========================================

The runs on the landed quad (plan review, section 5) gave the findings
below. They keep the review's numbers. Q6 and Q7 belong to the
transconductor (section 4).

.. list-table::
   :header-rows: 1
   :widths: 5 20 30 25 20

   * - No.
     - Finding
     - Fix
     - Test or run
     - State
   * - Q1
     - The quad's off device sets vce_max at fast_cold and full swing, and
       a fixed emitter level cannot hold 1.5 V.
     - The quad's emitter level follows VDD, with VDD - V_E in the window
       of plan section 1.3.
     - op bench at the three corners and the swing bench, with the LO
       buffer and the mixer.
     - met on the schematic. V_E follows VDD through R_CM. With -6 to 0
       dBm of LO, VDD - V_E is 1.509 to 1.566 V at the three corners. At
       full swing the swing bench gives vce_max_v of 1.463, 1.471 and
       1.474 V at tt, slow_hot and fast_cold with the clamp of H1 (signoff
       run, mixer datasheet, section 8). At -6 dBm of LO it gives 1.501 V
       at fast_cold, over the row (finding M6).
   * - Q2
     - The quad's EP and EN wiring differed by 1.7 fF to VSS, and the
       extracted quad leaked LO with no device mismatch.
     - EP and EN swap tracks over every bar and agree within 0.8 % to
       VSS and 0.02 % to each output (primitives, section 5.1).
     - ``make study-quad-leak``. The extracted quad leaks at -79 to
       -80 dBc against -47 dBc for the previous layout, with the 2.7 mA
       feedthrough signal (primitives, section 5.3).
     - met for the mixer's quad at Nx 4. The Nx 2 test cell is 2.5 %
       apart to VSS, a listed miss.
   * - Q3
     - Magic's extraction gives the quad's wiring no resistance.
     - Hand estimate of every emitter and base route (primitives, section
       5.2): EP 2.24 ohm and EN 0.95 ohm to each device at typical values.
     - ``make study-quad-routes`` puts the estimate in series with each
       emitter. The unequal routes leak LO at -49 to -52 dBc at typical
       values and -47.4 dBc at slow_hot with high values.
     - estimate written. In a single row the outer pair lies a pitch
       further from the centre, so EP keeps about 1.3 ohm more than EN.
       The leak is inside the quad's -36 dBc share but is not seen by the
       extraction that signoff simulates.
   * - Q5
     - A Gm floor of 46 mS at slow_hot gives a conversion gain near
       -0.6 dB there once the quad's 0.42 dB is counted.
     - The floor is Gm (R_L parallel 50 ohm) of at least 1.85 at
       slow_hot (plan section 1.2).
     - gm_cell benches at slow_hot and the twotone bench.
     - the floor is missed since the change of finding M3: the gm_cell
       gives 1.826 at slow_hot from Gm of 54.8 mS at 100 MHz. The
       mixer's twotone gives 1.48 dB at slow_hot, above the 0 dB row and
       the budget's +1 dB (signoff run).
   * - Q4
     - The quad's own mismatch leaks LO as its DC current sets it, so
       the feedthrough row rests on the tails' DC difference.
     - The row is split: tails at most 0.09 mA apart and the quad at most
       -36 dBc, both worst of 30 at -14 dBm.
     - ``make study-quad-mismatch``: the landed quad on ideal and equal
       5 mA tails with a 2.7 mA peak signal, over seeds 1 to 30.
     - met. The worst seed leaks at -43.14 dBc (mixer datasheet, section
       9.1).

4 Findings on the transconductor
================================

The sizing runs of the plan review (section 5) and its review of the
transconductor change (section 6) gave the findings below, which the
gm_cell schematic of issue 12 answers. The figures come from ``make
gm-cell`` and are listed per corner in the gm_cell datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 20 30 25 20

   * - No.
     - Finding
     - Fix
     - Test or run
     - State
   * - Q6
     - An NMOS follower N3 from Y does not fit between VDD and the quad
       emitter.
     - The cancelling path is P3, a degenerated PMOS from VDD driven by
       the other half's Y through a level shift.
     - gm_op prints the terms of the Gm hand check. By hand 68.71 mS at
       tt against 66.62 mS simulated at 0 Hz (gm_cell datasheet, section
       7).
     - met on the schematic
   * - Q7
     - P3 with an ideal loop drew 27.6 mA at tt for the cell and tails,
       and a fixed I_aux let P3 run from 3.45 to 7.5 mA.
     - A level-shift loop referred to a P3 and R_S3 replica, an input
       common-mode loop on the I_aux sinks, and 5 mA tails.
     - gm_op, gm_noise and gm_twotone at three corners. Since the change
       of M3, P3 carries 2.691 to 2.752 mA, the cell and tails draw 21.96,
       21.75 and 22.90 mA, the least tail at -20 dBm is 2.13 mA, and the
       noise figure is 4.34 dB with P3 and 7.70 dB with its gates held at
       slow_hot.
     - met on the schematic but for the OIP3 estimate at slow_hot (R2)
   * - C1
     - The current through R_F reached 3.5 mA per side at fast_cold.
     - The level shift lets Y sit 0.12 to 0.17 V above X, and the
       current through R_F is held to at most 1 mA at fast_cold.
     - gm_op at three corners. The current through R_F is 0.456, 0.317
       and 0.560 mA at tt, slow_hot and fast_cold, and 0.27 to 0.56 mA
       over the common-mode range.
     - met on the schematic. With the bias cell the op bench of the
       mixer gives 0.457, 0.316 and 0.567 mA. The twotone's idd_ma is
       28.54 mA at fast_cold.
   * - C2
     - With V_E at VDD - 1.45 V and the buffer's emitters left at
       1.15 V, the buffer's off device saw about 1.6 V at tt and 1.7 V
       at fast_cold.
     - The buffer's bases sit a constant drop below VDD, set by R_bias
       and a reference-derived current, so its emitters follow VDD about
       0.3 V under V_E.
     - op and lo_drive at three corners. V_E lies 0.216 to 0.355 V over
       the buffer's mean emitter, and the buffer's Vce stays within 0.528
       and 1.290 V over -6 to 0 dBm of LO (mixer datasheet, section 5).
     - met on the schematic. At full swing the buffer's least Vce is 0.560
       V and the largest Vce of any npn13G2 1.474 V (swing bench in
       signoff run with the clamp of H1, mixer datasheet, section 8).
   * - C3
     - S11 at slow_hot missed with wiring because R_in rises as Z_Y
       falls.
     - Z_in to 500 MHz from the full Z_Y, with 0.25 pF per pin in the
       match bench.
     - gm_match at slow_hot with the wiring allowance gives -17.1 dB
       worst to 500 MHz before the change of finding M3, and -10.9 dB
       after it.
     - met on the mixer schematic, -11.1 dB at slow_hot against the
       row's -10 dB, with and without the clamp of H1. The gm_cell's own -11 dB budget is missed by 0.1 dB
       since M3 (finding M4).
   * - C4
     - At -20 dBm the quad's own leak grows against the smaller sideband,
       and the tails had been given the whole -25 dBc.
     - The feedthrough tone is -14 dBm, and the row is split: tails at
       most 0.09 mA apart and the quad at most -36 dBc, both worst of 30.
     - feedthrough in signoff run over 30 seeds at tt, with the tails'
       difference printed for each sample, and ``make
       study-quad-mismatch`` for the quad alone.
     - met on the schematic since finding M3. With the clamp of H1 the
       worst sample gives -31.04 dBc with the tails 0.062 mA apart, the
       largest difference is 0.063 mA, and the quad alone leaks at -43.14
       dBc worst. Over 300
       seeds (``make study-feedthrough``) the worst is -26.65 dBc and
       three samples exceed 0.09 mA (mixer datasheet, section 9.1).

5 Runs
======

The layouts were built by ``make layout`` and judged by ``signoff run
signoff/mixer.toml`` on a clean clone with an empty HOME, which ended in
SIGNOFF OPEN with drc, lvs and pex passing on every drawn cell. The table
below gives the wall time of ``.ci/run`` at each landing, on the 8-core
development machine. From issue 13 the whole run also holds ``make
mixer``, which took 131 s of the 209 s at issue 13 and 114 s of the 228 s
at issue 14, and from issue 14 the sign-off runs the twotone bench at the
three corners.

.. list-table::
   :header-rows: 1

   * - Landing
     - Build and sign-off (s)
     - Whole run (s)
   * - switching quad (issue 4)
     - 21
     - 47
   * - balanced quad routes (issue 11)
     - 16
     - 40
   * - transconductor schematic and benches (issue 12)
     - 17
     - 52
   * - mixer schematic and its benches (issue 13)
     - 20
     - 209
   * - two-tone bench in the sign-off (issue 14)
     - 57
     - 228
   * - swing, feedthrough and faults in the sign-off (issue 15)
     - 591
     - 1005
   * - emitter clamp, veb_max over the LO range, bench cases side by side
       (issue 19)
     - 398
     - 546
   * - vce_max over the LO range, short swing form, corner-space study
       (issue 28)
     - 238
     - 350
   * - corner-space mend and two kept ends (issue 29)
     - 420
     - 557
   * - mos_mirror and npn_pair test cells (issue 20)
     - 540
     - 686
   * - resistor_array and cap_bank test cells (issue 21)
     - 469
     - 618
   * - netlist reduction and four-unit loop capacitor (issue 22, in part)
     - 461
     - 605
   * - nine array cells of the transconductor (issue 22)
     - 666
     - 864
   * - twotone settling, tails and faults, new kept end (issue 34, in part)
     - 628
     - 795

The run of issue 15 was also made with the job held to two of the eight
cores by taskset, as on the CI machine. It took 1355 s to the end of the
sign-off, 296 s for ``make mixer`` and 1719 s in all, against the 60
minutes that CI allows.

From issue 19 ``make mixer`` runs its 24 cases side by side, as many at
once as there are cores, and took 49 s of the 546 s on eight cores. The
sign-off also runs the swing bench at -6, -3 and 0 dBm of LO for the
veb_max row. The whole job ran 100 ngspice runs: 57 in signoff run (3
twotone, 12 swing, 3 match and 30 feedthrough runs for the rows, and 9
twotone runs for the three faults), 24 in ``make mixer`` and 19 in ``make
test``. The 12 swing runs hold 3 for the vce_max row and 9 for veb_max,
which repeats the -3 dBm runs. The eight-core times of the table come
from a run at 2c3a1b1. A run at 6005d80, with the same code, held to two
cores by taskset while other work used the remaining six, took 1124 s to
the end of the sign-off, 98 s for ``make mixer`` and 1286 s in all.

From issue 28 the vce_max row runs over -6, -3 and 0 dBm of LO and shares
its swing runs with veb_max, nine in place of twelve, and the swing bench
runs its short form. The whole job ran 97 ngspice runs: 54 in signoff run
(3 twotone, 9 swing, 3 match and 30 feedthrough runs for the rows, and 9
twotone runs for the three faults), 24 in ``make mixer`` and 19 in ``make
test``. The eight-core times of the table come from a run at 867f2e6, in
which the rows took 127 s and the faults 104 s. A run at 730de66, with
the same code, held to two cores by taskset while the corner-space study
used the remaining six, took 752 s to the end of the sign-off, 93 s for
``make mixer`` and 919 s in all, against 1286 s at issue 19.

From issue 29 every row runs at five corners, the three of the
specification and the two ends that the corner-space study after the mend
gives as the worst of supply_current and vce_max, and halved_degeneration
has a second entry on oip3. signoff run ran 75 ngspice runs: 5 twotone,
15 swing, 5 match and 30 feedthrough runs for the rows, and 20 twotone
runs for the four fault entries. ``make mixer`` still runs its 24 cases at
the three corners of the specification, and ``make test`` the same
ngspice cases as at issue 28. The eight-core times of the table come from
a run at ce6e994, in which the rows took 196 s and the faults 215 s, with
no other work on the machine. The same commit held to two cores by
taskset, again alone on the machine, took 1362 s to the end of the
sign-off, 110 s for ``make mixer`` and 1555 s in all, against the 60
minutes that CI allows. A run at 05f4a46, with the same circuits and
configuration, held to two cores while make mixer-twotone used the other
six, took 1829 s to the end of the sign-off and 2084 s in all.

Issue 20 adds four test cells to drc, lvs and pex and ``make balance``
after the sign-off, with the rows and faults of issue 29 unchanged. The
eight-core times of the table come from a run at 33c862c alone on the
machine. The same commit held to two cores by taskset, while other work
used the remaining six, took 1826 s to the end of the sign-off, 136 s for
``make mixer`` and 2042 s in all.

Issue 21 adds five test cells to drc, lvs and pex and ``make passives``
after ``make balance``. The eight-core times of the table come from a run
at b18c274 alone on the machine. The same commit held to two cores by
taskset, while ``make gm-cell`` and other work used the remaining six,
took 1473 s to the end of the sign-off, 113 s for ``make mixer`` and 1658
s in all.

The first part of issue 22 adds the reduction's tests to ``make test``
and changes no check of the sign-off. The eight-core times of the table
come from a run at f047f6d alone on the machine. A run at fcdab24, with
the same code, held to two cores by taskset and alone on the machine,
took 1776 s to the end of the sign-off, 131 s for ``make mixer`` and 2000
s in all, against 1555 s at issue 29. signoff reported 86 s there for
drc, lvs and pex of the 13 library cells and 943 s for the rows.

Issue 22 adds the transconductor's nine array cells to drc, lvs and pex,
each MOS array signed off on its reduced netlist that ``make layout``
builds, and their balance to ``make balance``. The rows and faults are
those of issue 29, now run on the schematic with the arrays' subcircuits
and their end dummies. The eight-core times of the table come from a run
at 496f2db alone on the machine, in which drc, lvs and pex of the 22
library cells took 53 s, the rows 305 s and the faults 322 s. A run at
2850f04, with N2 and P3 the only arrays, held to two cores by taskset
while studies used the remaining six, took 2289 s to the end of the
sign-off, 131 s for ``make mixer`` and 2535 s in all, with 305 s for lvs
and pex of the 15 library cells. The new netlists draw new mismatch
samples, and the feedthrough row gave -29.6 dBc at 496f2db against the
-31.88 dBc of the run at 8b8929b (mixer datasheet, section 9.1).

The first part of issue 34 lets the twotone settle for 20 ns and print
the tails' least current, and moves vce_max's kept corner to ff, 3.465 V,
0 C, bcs, wcs. signoff run then catches doubled_load_oip3, three of the
four fault entries, and runs the same 25 twotone runs as before. The
eight-core times of the table come from a run at 147a87f alone on the
machine, in which the rows took 250 s and the faults 345 s. A run at
f1f5239, with the same code, held to two cores by taskset and alone on
the machine, took 1892 s to the end of the sign-off, 126 s for ``make
mixer`` and 2116 s in all, against the 60 minutes that CI allows. One
twotone at tt on one core took 87 s with 20 ns of settling against 81 s
with 10 ns, while the corner study used five other cores.

The table below gives the wall time of single bench runs on the mixer
schematic, each in one ngspice thread on the same machine, from the
``signoff sim`` runs of issue 14. The extracted netlist has not been
timed.

.. list-table::
   :header-rows: 1

   * - Bench and form
     - Steps of 2 ps
     - Wall time (s)
   * - twotone short form, one corner, run alone
     - 30,100
     - 51
   * - twotone long form, three corners at once
     - 105,100
     - 170 to 184

From issue 15 the sign-off also runs the swing bench at three corners,
the feedthrough bench over 30 mismatch samples and the three planted
faults. In a whole ``signoff run`` on the same machine, with up to eight
runs at once, each run took the wall time below, and the run took 7 min
of wall time and 36 min of processor time.

.. list-table::
   :header-rows: 1

   * - Bench and form
     - Steps
     - Wall time in the full run (s)
   * - twotone short form, one corner
     - 30,100 of 2 ps
     - 92 to 96
   * - swing, one corner
     - 30,100 of 2 ps
     - 77 to 79
   * - feedthrough, one mismatch sample
     - 10,050 of 4 ps
     - 34 to 35

The areas and wiring capacitances below are the ones that the run of
issue 11 printed, and for the cells of issues 20, 21 and 22 those of
their runs.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Area (um2)
     - Wiring (fF)
   * - npn_device
     - one npn13G2 Nx 2 in a ptap ring
     - 105.37
     - 1.59
   * - guard_ring
     - sg13_hv_nmos in a ptap ring and sg13_hv_pmos in an ntap ring
     - 89.977
     - 2.06
   * - npn_quad
     - quad of npn13G2 Nx 2 with 0.5 um between bodies
     - 774.7
     - 27.25
   * - quad
     - mixer switching quad, npn13G2 Nx 4
     - 1046
     - 39.58
   * - mirror_nmos
     - sg13_hv_nmos mirror 1:4 with end dummies (issue 20)
     - 273.89
     - 22.56
   * - pair_pmos
     - sg13_hv_pmos pair in ABBA, body on source (issue 20)
     - 223.80
     - 17.62
   * - array_nmos
     - two sg13_hv_nmos devices in two rows of four units (issue 20)
     - 914.85
     - 114.24
   * - npn_pair
     - emitter-coupled npn13G2 Nx 3 pair with end dummies (issue 20)
     - 549.43
     - 8.99
   * - rppd_pair
     - two rppd resistors of eight segments each, interleaved (issue 21)
     - 3918.4
     - 273.17
   * - rppd_series
     - ten rppd segments in series (issue 21)
     - 2863.7
     - 219.73
   * - rhigh_filter
     - four rhigh segments in series (issue 21)
     - 144.8
     - 9.55
   * - rsil_tap
     - rsil resistor of two segments with a tap between (issue 21)
     - 259.75
     - 17.04
   * - cap_pair
     - two cap_cmim capacitors of two units each, interleaved (issue 21)
     - 5901.4
     - 88.06
   * - n2_array
     - N2 of both halves in twelve strips, with R_S (issue 22)
     - 21907
     - 3566.4
   * - p3_array
     - P3 of both halves and its replica in 21 units, with R_S3 (issue 22)
     - 11611
     - 749.9
   * - n1_array
     - N1 and N1C of both halves (issue 22)
     - 2177.3
     - 300.9
   * - p1_array
     - P1 of both halves and the IBP mirror (issue 22)
     - 7986.5
     - 745.4
   * - aux_array
     - I_aux of both halves and the input loop's pair (issue 22)
     - 1690.6
     - 143.2
   * - shift_array
     - shift sources and the level-shift loop's devices (issue 22)
     - 2763.8
     - 165.8
   * - rf_pair
     - R_F of both halves (issue 22)
     - 653.63
     - 47.15
   * - rls_pair
     - R_ls of both halves, four segments each (issue 22)
     - 1480.7
     - 123.17
   * - cls_pair
     - C_ls of both halves (issue 22)
     - 4986.9
     - 61.84

6 Findings of the mixer schematic
=================================

The start-up, two-tone, swing and feedthrough runs of the mixer schematic
gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 20 30 25 20

   * - No.
     - Finding
     - Fix
     - Test or run
     - State
   * - M1
     - The gm_cell's level-shift loop rang after a disturbance. In the
       startup bench with P3's current saved, P3 swung from 0.25 to 5.05
       mA over 1.5 to 3 us at tt against its 2.745 mA at rest, with a
       period near 310 ns and about 20 % decay a cycle. The loop's 100 ns
       input filters sat inside its crossover. The gm_twotone bench's
       200 ns of settling was chosen while the loop rang, and has not
       been tried shorter since.
     - R_z of 5.3 kohm in series with the loop's 9.6 pF capacitor puts a
       zero near 3 MHz.
     - The same run with R_z held P3 within 2.667 and 2.773 mA over 1.5 to
       3 us at tt and slow_hot, and within 2.984 and 3.028 mA at
       fast_cold. The probe was an edited copy of the startup deck and is
       not kept.
     - met on the schematic. The gm_cell figures come from ``make
       gm-cell`` after the change (gm_cell datasheet, section 6).
   * - M2
     - The IM3 of the two sidebands differs by about 10 dB. At tt with -3
       dBm of LO the upper sideband's worst product lies at -64.7 dBc and
       the lower's at -53.7 dBc. The quad's emitters ripple at twice the
       LO, 16.3 mV in common mode, and the tail current carries 4.06 uA at
       twice the LO plus and minus the IM3 frequencies, as much as its
       baseband IM3. The quad moves these onto both sidebands, where they
       add to the baseband IM3 on one and take from it on the other. The
       ripple grows as the switching slows, so at -6 dBm of LO the oip3
       row misses, at 7.82 dBm at tt and 7.98 dBm at slow_hot.
     - None taken. Capacitors of 1 to 4 pF from each emitter to VSS
       damped the ripple, but the LO leak follows the EP and EN balance
       (Q2). Faster edges at the quad's bases, from a larger buffer tail
       with a smaller R_B, are the next change to try.
     - twotone_fft.py takes the lowest intercept over both sidebands, so
       the oip3 row sees the worse one. ``make mixer-twotone`` runs the
       LO range. The emitter currents were seen in an edited copy of the
       twotone deck, which is not kept (mixer datasheet, section 7.4).
     - open. Since the change of M3 the oip3 row holds at -6, -3 and 0
       dBm of LO at every corner, with 0.55 dB to spare at -6 dBm and
       slow_hot since the clamp of H1, and the sidebands' intercepts lie
       4.6 dB apart at tt.
   * - M3
     - The quad's tails were up to 0.23 mA apart over the first 30
       mismatch samples, against the 0.09 mA of C4, and the worst sample
       leaked near -25 dBc. The kit draws each instance's length with 3 nm
       of sigma whatever its size, so N2 as one instance of 384 fingers
       gave 94 uA of sigma alone. The small R_S, R_S3 and R_ls and the
       shift source gave most of the rest.
     - N2 as 16 units and P3 as ten on each side, the small resistors four
       to sixteen times larger at the same value, and xish at 80 by 4 um.
     - An operating-point study over seeds 1 to 30 with one group's
       mismatch at a time (mixer datasheet, section 9.2), then the
       feedthrough row in signoff run. The study's decks are copies in a
       scratch folder and are not kept.
     - met on the schematic. The tails' sigma fell from 123 to 27.5 uA.
   * - M4
     - The change of M3 lowered S11 at slow_hot from -19.2 to -11.1 dB in
       the mixer and to -10.9 dB in the gm_cell. In a one-device run
       the kit model gives one instance of 384 fingers twice the input
       conductance at 500 MHz of two instances of 192, and that
       conductance had damped the input.
     - None taken. Sixteen units keep the mixer's row with 1.1 dB to
       spare, and the layout will split N2 into strips in any case (C5).
     - mixer match at slow_hot with 1 to 32 units of N2 (mixer datasheet,
       section 9.2).
     - open. The gm_cell's own -11 dB budget of plan section 1.2 is
       missed by 0.1 dB, and its noise figure fell by about 2 dB with
       the same change (gm_cell datasheet, section 6).
   * - M5
     - At full swing, -3 dBm per tone, each N2 turns off over part of the
       cycle while P3 still feeds its emitter node, which rises above the
       quad's bases and collectors. The quad runs in reverse, with Vce
       down to -1.50 V and tails of down to -0.64 mA.
     - The clamp of finding H1 holds the emitter node. The quad still
       runs in reverse over part of the cycle, because its collector falls
       with the RF swing.
     - swing bench in signoff run at three corners and -6 to 0 dBm of LO
       (mixer datasheet, section 8).
     - in part. The reverse base-emitter bias is 0.72 V at most (H1).
       With the clamp, Vce falls to -0.98 V and the tails to -0.62 mA,
       and the base-collector junction comes into forward bias.
   * - M6
     - At -6 dBm of LO and full swing the largest Vce of any npn13G2 is
       1.501 V at fast_cold, over the vce_max row's 1.5 V, and it was
       1.503 V at slow_hot before the clamp. The row runs the bench at
       -3 dBm only, so signoff does not see it, but the stated LO range
       reaches -6 dBm.
     - The locked vce_max row now runs over -6, -3 and 0 dBm of LO (X3),
       so signoff sees it. The design is not changed yet.
     - the vce_max row of signoff run over the LO range, on the swing
       short form (mixer datasheet, section 8).
     - open. The short form misses at slow_hot, 1.50001 V, and gives
       1.4977 V at fast_cold, where the long form gives 1.4989 and 1.5011
       V. It stands in signoff/pending until the corner-space mend.
   * - M7
     - With the clamp the short and long two-tone forms give OIP3 0.58 dB
       apart at tt, over the plan's 0.5 dB, where they were 0.49 dB apart
       before it. The short form gives the lower figure, so the oip3 row
       in CI is the stricter of the two.
     - None taken yet.
     - ``make mixer-twotone`` at three corners (mixer datasheet, section
       7.2).
     - open

7 Findings of the full-swing change
===================================

H1 and D3 come from runs on the mixer schematic that the plan's review
made, and V1 to V4 from one reviewer who read the change that answers
them with only the specification, the plan and the change before it
landed. The reviewer ran the cases named below on a copy of the design
with the change applied.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - H1
     - At two tones of -3 dBm each the side whose N2 turns off still
       gets P3's current, and its emitter node rises to 3.14 V at
       slow_hot. The quad's emitter-base junctions reach 1.23 V of
       reverse bias at slow_hot, 1.12 V at tt and 1.11 V at fast_cold,
       against the 1.0 V BVEBO minimum of the SG13G2 process
       specification.
     - high
     - swing_check.py prints veb_max_v over every quad and buffer device.
       A PMOS clamp on each emitter node, source and NWell on the node and
       gate on VREF, takes the current to VSS once the node rises about
       0.4 V over VREF. VREF sits R_ref below the buffer's base bias, a
       constant drop below VDD (mixer datasheet, section 3.4).
     - The project's veb_max row runs the swing bench at -6, -3 and 0 dBm
       of LO at the three corners, and a [[goal]] holds its largest value
       at or below 1.0 V. The clamp's current is printed by the op,
       twotone and feedthrough benches.
     - met on the schematic. veb_max_v is 0.634 to 0.724 V over the LO
       range and the corners, and 0.649 to 0.688 V at the common-mode
       ends. The clamp carries at most 4.8e-4 uA at rest, 0.042 uA at
       -20 dBm and 3.9e-4 uA over the 30 feedthrough samples. The
       extracted netlist is open.
   * - D3
     - A limit on P3's current cannot hold H1. At -20 dBm per tone P3
       reaches 3.88 mA at slow_hot, and with P3 limited at 4.0 mA the
       reverse bias at full swing stays at 1.226 V, since the node charges
       while N2 is off and its own capacitance holds it. The bases swing
       from 1.893 to 2.500 V, so a junction clamp referred to the bases
       would leave about 1.1 V.
     - high
     - No current limit. The clamp's reference sits 0.66 to 0.81 V below
       the quad base common mode, it is sized for P3's 5.2 mA peak, and
       its two devices load EP and EN alike.
     - swing bench at three corners with the clamp, op and twotone with
       its current, and the 5.2 mA point by hand from a DC run of one
       clamp device (mixer datasheet, section 12).
     - met on the schematic. At 5.2 mA the node would sit 0.81 V over the
       lowest base at slow_hot. The EP and EN balance with the clamp's
       wells waits for the layout.
   * - V1
     - The first clamp, 300 um wide, was not checked at P3's 5.2 mA. P3
       peaks at 5.17 mA at slow_hot and 0 dBm of LO, and a DC run gave
       the clamp 5.2 mA at 1.370 V over VREF. With VREF 58 mV above its
       rest level during full swing and the lowest base at 1.873 V, the
       reverse bias would be 0.998 V.
     - medium
     - The clamp is 600 um wide in 60 fingers.
     - The same sum with the 600 um clamp, 1.140 V over VREF and VREF
       101 mV above rest, gives 0.81 V (mixer datasheet, section 12).
     - met on the schematic
   * - V2
     - The first goal saw only the bench's -3 dBm of LO with the port
       floating. At 0 dBm the reverse bias is larger, 0.791 V at tt with
       the first clamp against 0.767 V at -3 dBm. The goal names only the
       schematic's figure.
     - low
     - The veb_max row runs over -6, -3 and 0 dBm of LO. ``make
       mixer-twotone`` runs the swing bench at both ends of the
       common-mode range.
     - signoff run, and ``make mixer-twotone``
     - in part. The goal moves to the extracted figure with the mixer's
       layout.
   * - V3
     - The clamp's comments said that it conducts about 0.5 V over VREF,
       where 1 uA flows at 0.40 to 0.44 V for the first clamp, and that
       P3's current is taken to VSS, where the quad still runs in reverse
       (tails -0.427 mA at slow_hot). At rest EP sits 4 mV below VREF at
       slow_hot against 0.16 to 0.21 V at the other corners, so VREF does
       not follow the bases across process, though it is off in every
       case run.
     - low
     - The comments give the figures of the DC runs and say that the
       quad carries the rest in reverse. VREF is kept, as the clamp stays
       off with 0.17 V of margin at slow_hot and -20 dBm.
     - op at the three corners, twotone over the LO and common-mode
       ranges (mixer datasheet, sections 4 and 7)
     - met on the schematic
   * - V4
     - The base-bias mirror's drain moved from BB to VREF, 1.44 V at
       slow_hot, so its current falls by 0.9 % and the buffer's bases rise
       by about 10 mV. No row moves.
     - low
     - None needed. The shift is written in the mixer datasheet, section
       3.4.
     - op before and after the change
     - met on the schematic

The reviewer also ran the start-up ramp with the clamp. The quad's
reverse bias stayed at or below 0.45 V and the buffer's junctions
forward biased, and the clamp carried up to 0.26 mA during the ramp.
The clamp's source-drain voltage reached 3.13 V at most and its
source-gate voltage lay between -0.70 and 1.19 V. The reviewer's decks
are not kept.

8 Findings of the corner space
==============================

X1 to X3 come from runs of the mixer schematic at ends of the
specification's ranges that the plan's review made through ``signoff
sim``, and C1 to C5 from one reviewer who read the plan's change that
answers them (plan review, section 8). The corner-space study of the
mixer datasheet, section 14, repeated the runs on the landed schematic
with ``make study-corners`` at 730de66, and again after the mend of
section 9 at 9b0cde8. The state of each finding gives both runs.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - X1
     - The reference goes as T / R, and the signed-off corners pair heat
       with high resistance. Supply current is 34.5 mA in the twotone
       bench at sf, 3.465 V, 85 C, passives bcs, npn13G2 wcs, and the op
       bench is over 30 mA at 20 of 80 ends.
     - high
     - The cut is budgeted branch by branch (C1), to hold 29 mA at the
       worst end.
     - ``make study-corners``, before and after the mend, with the worst
       end kept as a corner in CI
     - closed. Before the mend the study gave 34.57 mA in the twotone at
       sf, 3.465 V, 85 C, bcs, bcs and 20 of 80 ends over 29 mA at rest.
       After it the twotone's worst is 28.75 mA at ff, 3.465 V, 85 C,
       bcs, bcs, a kept corner, and no end is over 29 mA (section 9).
   * - X2
     - vce_max is 1.532 V at -3 dBm of LO and 1.559 V at -6 dBm at the
       same end, and VDD - V_E spans 1.573 to 1.806 V against 1.658 to
       1.696 V at the three corners.
     - high
     - All four terms of VDD - V_E are designed out (C2), to hold
       vce_max at or below 1.47 V at -6 dBm at every end.
     - swing short form at every LO level at the 40 ends with passives
       bcs
     - closed. Before the mend the short form missed the row at 25 of
       the 40 ends, at up to 1.571 V. After it the worst is 1.423 V on
       the quad at tt, 3.465 V, 0 C, bcs, wcs and -6 dBm, a kept corner,
       and VDD - V_E spans 1.516 to 1.621 V (section 9).
   * - X3
     - The vce_max row ran at -3 dBm of LO only, where the stated drive
       reaches -6 dBm. At -6 dBm the schematic gives 1.501 V at
       fast_cold (M6).
     - high
     - The locked row carries the LO range, and its swing runs are shared
       with the veb_max row.
     - signoff run, vce_max/schematic at nine points
     - done. signoff run judges the row at -6, -3 and 0 dBm at the three
       corners, nine swing runs in place of twelve. It misses at slow_hot
       and -6 dBm (M6).
   * - C1
     - A change that scales every branch alike cannot bring the supply to
       29 mA, because the worst S11 end is hot as well and would fall to
       about 21.3 mA, with S11 between -10.4 and -8.6 dB.
     - high
     - N1 and P1 stay on the constant-gm current, and the other branches
       carry the cut from a current with less spread.
     - match at the hot, high-resistance ends, twotone supply at the worst
       end, gain at slow_hot
     - closed. N1 and P1 stay on the PTAT core's current, and N2, P3,
       the level shift and the buffer take mixes of a PTAT and a CTAT
       current. S11 is -11.07 dB worst after the mend, at ss, 3.135 V,
       85 C, wcs, bcs, gain 1.06 dB at ss, 3.135 V, 85 C, wcs, wcs, and
       the twotone supply 28.75 mA at its worst end (section 9).
   * - C2
     - Temperature moves VDD - V_E by only 0.09 to 0.11 V. Passives,
       supply and the npn13G2 corner move it too, and the on device's
       worst end is hot with passives wcs, where a shift of V_E alone
       would take it under its 0.45 V floor.
     - high
     - The drop and R_L come from one current type through one resistor
       type, the drop follows VDD one for one, and the collector level
       moves with V_E.
     - twotone printing the quad's least Vce at the 40 ends with passives
       wcs, swing at the 40 ends with passives bcs
     - in part. The drop of V_E and R_L's drop are products of rppd and
       currents of the bias cell, ITAIL's mix cancels V_BE over
       temperature, and the quad's least Vce is 0.490 V worst after the
       mend at ff, 3.465 V, 85 C, wcs, bcs. The drop follows VDD at about
       0.92 V/V, not one for one (B8).
   * - C3
     - With three LO levels and two more corners the schematic CI would
       grow to about 39 twotone-length runs, about 59 minutes on 2 cores.
     - high
     - A short swing form of one tone at the two-tone peak amplitude over
       one baseband period, agreeing with the two-tone long form within 10
       mV at tt.
     - 2-core CI time, and the swing forms at tt
     - in part. Before the mend the short form agreed within 4 mV at tt
       over the LO range and took 12,600 steps of 2 ps against 30,100, not the plan's one
       eighth, as its window must start 15 ns after the tone (mixer
       datasheet, section 8). At the worst swing end it gives veb_max_v
       15 mV above the long form. After the mend the forms agree within
       5.5 mV on vce_max_v at tt, but veb_max_v of the short form is 11.4
       and 12.1 mV above the long form's at -6 and -3 dBm, over the plan's
       10 mV and on the side of the goal (B9). CI times are in section 5.
   * - C4
     - The clamp's reference follows VDD but not V_E, and V_E sits up to
       40 mV above it at rest at the hot, low-resistance ends, so a mend
       that raises V_E there turns the clamp on.
     - medium
     - The clamp's reference is derived from the same drop as V_E.
     - op and twotone at every end with the clamp's current
     - closed. VREF is a tap of a divider from VDD to the buffer's
       emitters (section 9, B6). After the mend V_E sits 0.017 V above
       VREF at most, and the clamp carries 0.0073 uA at rest and 0.18 uA
       at -20 dBm at most. The faults' patched runs were repeated.
   * - C5
     - The op bench's top of VDD - V_E does not rank vce_max, so a kept
       corner taken from it may not be the swing bench's worst end.
     - medium
     - The swing bench runs at every LO level at the 40 ends with passives
       bcs and prints the quad's and the buffer's largest Vce apart.
     - the study's table, and a test that each kept corner is the worst
       of its table
     - closed. The corners kept are the worst ends of the study after
       the mend, and studies/corner_space.py kept checks them against the
       committed table in ``make test``.

9 Findings of the corner-space mend
===================================

The mend of plan section 1.4 gives the bias cell a CTAT core beside its
PTAT core, feeds N1 and P1 from the PTAT core alone and every other branch
from mixes of the two, holds N2's current with a replica loop on a common
node under R_S, takes the clamp's reference from a divider between VDD
and the buffer's emitters, and raises R_L from 100 to 124 ohm. B1 to B9
come from the runs that led to it, single runs of the op, match, twotone,
swing and startup benches through ``signoff sim`` at chosen ends, and two
runs of ``make study-corners``, the first stopped after its twotone
stage. P1 to P11 come from one reviewer who read the change with only the
specification, the plan and the change before it landed, and ran the
cases named on a copy of the design with the change applied, at most two
simulations at once. The mixer datasheet, sections 3 and 14, gives the
design and the study after the mend.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - B1
     - N2's gate sits at V_X, which the input loop holds at N1's replica,
       so N2's current followed the PTAT law whatever fed the other
       branches. Before the mend N2 carried 10.31 mA per half at sf,
       3.465 V, 85 C, bcs, bcs against 7.66 mA at tt.
     - high
     - R_S of both halves returns to a node NB that the triode device M_T
       holds a few tens of millivolts above VSS. A replica of N2, R_S and
       M_T at 1/384 with its gate at XREF draws its share of IBN, the
       mix that is flat in temperature, and drives M_T's gate.
     - op at the study's 80 ends
     - closed. N2 carries 6.87 mA per half at tt, 8.19 mA at ff, 3.465
       V, 85 C, bcs, bcs and 5.68 mA at tt, 3.135 V, 0 C, wcs, wcs.
   * - B2
     - The replica's drain sits at M_T's gate, 1.0 to 2.4 V over the
       ends, while N2's drains sit at V_E, so channel-length modulation
       moves N2 off the ratio of 384. The study's op runs give 406 at ff,
       3.465 V, 85 C, bcs, bcs and 351 at tt, 3.135 V, 0 C, wcs, wcs. The
       error adds to the supply at the hot end and takes from the tails
       at the cold end.
     - medium
     - A cascode on the replica's drain with its gate an rppd drop below
       VDD was tried with R_S at 11 ohm and M_T at 1536 um. M_T's gate
       then rose to 2.80 V at tt, 3.135 V, 0 C, wcs, wcs, where the
       replica drew 33.7 uA against its share of 37.6 uA, and the cascode
       was taken out. The budget carries the error.
     - op at tt, 3.135 V, 0 C, wcs, wcs and sf, 3.465 V, 85 C, bcs, bcs
     - open, carried in the budget
   * - B3
     - R_S was first lowered from 14.7 to 11 ohm, so that the loop had
       room at the cold, high-resistance ends. S11 then reached -10.57 dB
       at ss, 3.135 V, 85 C, wcs, wcs, against the plan's -11 dB, as the
       bootstrap of N2's gate capacitance fell with gm2 R_S.
     - high
     - Three values of R_S were run at that end, 11, 14.7 and 16 ohm, for
       -10.57, -11.02 and -11.14 dB. R_S is 16 ohm, and M_T is 3072 um so
       that the loop keeps its room.
     - match at the 80 ends
     - closed. -11.07 dB worst, at ss, 3.135 V, 85 C, wcs, bcs.
   * - B4
     - With R_S at 16 ohm and P3 at its former share of IBN, the first
       study after the change gave OIP3 of 7.23 dBm at tt, 3.135 V, 0 C,
       wcs, wcs, under the row's 8 dBm. The tails of 3.35 mA emptied on
       the tone peaks.
     - high
     - P3's replica mirror is 19.6 um in place of 23.1 um, 15 % less, and
       26 % less than before the mend. It moves current from P3 to the
       tails at the same supply.
     - twotone at the 40 ends with passives wcs
     - closed. 9.95 dBm at that end, 9.27 dBm worst, at ff, 3.135 V, 85
       C, wcs, wcs.
   * - B5
     - The cut currents lowered the gain at slow_hot to 0.73 dB in the
       first study after the change and 0.79 dB with P3's cut, against
       the plan's 1 dB at slow_hot for the layout.
     - medium
     - R_L is 124 ohm in place of 100 ohm. A run at 130 ohm gave 1.15 dB
       but a quad least Vce of 0.473 V at ff, 3.465 V, 85 C, bcs, bcs,
       and 124 ohm keeps more of the 0.45 V floor.
     - twotone at the 40 ends with passives wcs and the extremes
     - closed. Gain 1.06 dB worst at ss, 3.135 V, 85 C, wcs, wcs, and
       the quad's least Vce 0.490 V worst.
   * - B6
     - VREF was first a tap between the buffer's bases and emitters. The
       tap carried a fraction of V_BE, and V_E less VREF moved from
       -0.052 V at tt, 3.135 V, 0 C, wcs, wcs to +0.001 V at ss, 3.135 V,
       85 C, wcs, wcs. The base-bias drop also took the divider's current.
     - high
     - The divider runs from VDD to the buffer's emitters, which sit the
       bases' drop and one V_BE below VDD as the quad's emitters do.
     - op and twotone at every end with the clamp's current
     - closed. V_E less VREF spans -0.057 to +0.017 V over the 80 ends,
       and the clamp carries 0.18 uA at most at -20 dBm.
   * - B7
     - The CTAT core's start-up first sensed the NMOS diode's node, which
       rises before the loop conducts, and the core stayed off until 0.1
       us after the ramp, 99.9 % off at its end at five ends. An injector
       into VSS then pulled the PMOS diode low and held it, 430 % over
       the operating point at tt.
     - high
     - The sense device watches R_c's top, which rises only with the
       loop's current, and the injector drives from the PMOS diode into
       the NMOS diode, as in the PTAT core.
     - startup at the five kept and signed-off corners and at the study's
       extremes, checking both cores
     - closed. The CTAT core settles within 0.46 % at five ends, and the
       worst of both cores is 4.81 % at fs, 3.135 V, 0 C, wcs, wcs.
   * - B8
     - VDD - V_E follows VDD at about 0.92 V/V, not one for one. It rises
       24 to 27 mV from 3.135 to 3.465 V over the study's ends, 25.1 mV at
       tt, 85 C, bcs, bcs, where the buffer's tail rises 2.9 % through the
       output conductance of the cores and mirrors.
     - medium
     - A PTAT core with 2 um channels cut the rise to 20 mV but put its
       start-up deviation at 10.6 % at fs, 3.135 V, 0 C, wcs, wcs, over
       the 10 % limit, and was taken out. Cascoded outputs are left for
       the bias cell's layout.
     - op at both supplies
     - open. vce_max keeps 47 mV below the plan's 1.47 V at its worst end.
   * - B9
     - After the mend the short swing form gives veb_max_v 11.4 and 12.1 mV
       above the long form at tt at -6 and -3 dBm of LO, over the plan's
       10 mV. vce_max_v agrees within 5.5 mV.
     - low
     - None taken. The short form is the higher, on the side of the goal,
       and the goal keeps 0.27 V.
     - the study's forms at tt
     - open
   * - P1
     - studies/corner_space.py kept compared names only. A table with the
       supply at 31.20 mA and the quad at 1.520 V at the kept ends passed,
       as did a kept corner named ff_3v465_85c_bcs_bcs with process tt, and
       the study's configuration then dropped that end.
     - high
     - kept checks each kept corner's process, supply, temperature and
       corners against its name, refuses a worst end past the plan's
       limit, and refuses two ends equal at the table's precision. The
       table prints the supply to 1 uA and Vce to 0.1 mV.
     - tests of a relabelled process and supply, a worst end just past
       and just within 29 mA, and a tie, in ``make test``
     - closed
   * - P2
     - The N2 tail loop has little gain where NB sits a few millivolts up.
       Its DC loop gain is +12 dB at ff, 3.465 V, 85 C, bcs, bcs, -7 dB at
       tt and -17.9 dB at ss, 3.135 V, 0 C, wcs, wcs, where a 10 mV offset
       on the replica's gate takes TG from 2.35 to 2.64 V and from 20 mV
       on the loop is at its limit with N2 at 5.70 mA. N2 runs from 0.911
       to 1.068 of its ratio.
     - medium
     - Not taken here. A cascode that holds the replica's drain at V_E and
       an amplifier on M_T's gate would hold the ratio and the gain. The
       change belongs with the gm_cell's arrays (plan step 7), which draw
       N2, R_S and M_T.
     - loop gain over 20 dB and the ratio within 2 % at the 80 ends, and
       an offset sweep of 15 mV at ss, 3.135 V, 0 C, wcs, wcs
     - open
   * - P3
     - The quad tails run from 3.77 to 5.82 mA over the ends, 1.54 times,
       close to the PTAT core's 1.63, against IBN's 1.30. In the -20 dBm
       two-tone at ff, 3.135 V, 0 C, wcs, wcs the tail's least current is
       0.07 mA on a 3.82 mA mean, so a tail nearly empties on a tone peak.
       OIP3 still holds at 9.87 dBm there.
     - medium
     - With P2. The twotone bench should print the tails' least current
       and the study should carry it against the plan's rule.
     - twotone with the tails' least current at the 80 ends
     - in part. The twotone prints tail_min_ma, each tail averaged over
       one LO period, and ``make study-corners`` on the tree of 147a87f
       carries it at the 80 ends. It falls under the plan's 1.5 mA at the
       20 ends at 0 C with passives wcs, 1.169 mA at ff, 3.135 V, 0 C,
       wcs, wcs, with OIP3 9.91 dBm there (mixer datasheet, section
       14.2). The tails' spread is not mended.
   * - P4
     - VDD - V_E rises 26 to 27 mV over the supply range, differs by 44 to
       47 mV between passives bcs and wcs and by 25 mV between the npn13G2
       corners. Only temperature is cancelled. R_L's current comes from
       IBN, R_CM's from ITAIL and R_bias's from the base diode, three
       mixes, and the short, wide rppd carry a contact term that does not
       follow the sheet.
     - medium
     - Not taken here (B8). Matched drains on the tail, base and core
       mirrors, one rppd width for the drops, and one mix for R_L and
       R_CM.
     - op at the 80 ends with the supply term under 5 mV and the passives
       term under 15 mV
     - open. vce_max keeps 47 mV and the quad's least Vce 40 mV.
   * - P5
     - V_E less VREF spans -57 to +17 mV over the ends and moves 49 mV with
       temperature alone, so VREF is not taken from the same drop as V_E.
       The clamp stays within its limit, 0.23 uA in the two-tone and 0.42
       uA at the -14 dBm feedthrough tone, both at ff, 3.465 V, 85 C, bcs,
       wcs. The comments of the LO buffer and the clamp gave a fixed
       distance and 1 uA at 0.4 V, which do not hold.
     - medium
     - The comments now give the measured spread and the threshold's
       spread. A VREF referred to the quad's bases through a matched
       V_BE is not taken.
     - op at the 80 ends, twotone and feedthrough at ff, 3.465 V, 85 C,
       bcs, wcs
     - in part
   * - P6
     - The study runs the twotone at the 40 ends with passives wcs and the
       extremes only. The clamp reads 0.225 and 0.231 uA in the two-tone at
       ff, 85 C, bcs, wcs at both supplies, neither in the study, OIP3 is
       9.36 dBm at ff, 3.465 V, 0 C, bcs, wcs, and the feedthrough's clamp
       is not in the study at all, though plan section 1.4 asks for it at
       every end.
     - medium
     - Not taken here. The twotone and a feedthrough run without mismatch
       at all 80 ends, with a clamp column each.
     - the study's table with clamp_2t, a feedthrough clamp and oip3 at
       the 80 ends
     - closed. ``make study-corners`` on the tree of 147a87f runs both at
       the 80 ends. The clamp reads 0.23 uA in the two-tone and 0.22 uA at
       the feedthrough tone, both at ff, 3.465 V, 85 C, bcs, wcs, and OIP3
       is 9.23 dBm worst at ff, 3.135 V, 0 C, bcs, wcs.
   * - P7
     - The start-up check judges the two cores only. At ss, 3.135 V, 0 C,
       wcs, wcs the tail loop's gate TG is at 1.99 V at the bench's end of
       3 us against 2.35 V at rest, and reaches 2.33 V at 8 us. The tests
       had no case of a CTAT operating point with two values, nor of the
       time of a CTAT deviation.
     - medium
     - The two test cases are added. Judging TG and the supply after a
       longer run is not taken.
     - tests in ``make test``, and a start-up run to 10 us
     - in part
   * - P8
     - No CI time was recorded with the two kept corners. One feedthrough
       of 30 samples at one end took 7 min 14 s with two runs at once.
     - medium
     - The CI times with the kept corners are in section 5.
     - ``.ci/run`` on 8 cores and on 2 by taskset
     - closed
   * - P9
     - NB carries both halves' N2 current, 13.7 mA at tt, into M_T of
       about 0.8 ohm, while each R_S is 16 ohm. 0.3 ohm more in one half's
       return gave 0.083 mA of DC tail difference at tt, and 0.1 ohm 0.028
       mA, against the 0.09 mA split of plan section 1.2. The "c"
       extraction does not see it.
     - medium
     - NB is routed alike from both R_S arrays, and its and N2S's
       resistance join the balance targets of plan section 4.1, with the
       gm_cell's layout.
     - feedthrough on an "rc" extraction, and the balance study
     - open
   * - P10
     - The LO buffer's tail runs 2.15 to 3.07 mA, under the plan's 3 to 4
       mA, and the gain was shown at -3 dBm of LO only.
     - low
     - make mixer's lo_drive gives 0.231 V per side at slow_hot and -6
       dBm, and the twotone at 0 dBm of LO gives 0.99 dB of gain at
       slow_hot (mixer datasheet, sections 5 and 7.2).
     - lo_drive and twotone over the LO range
     - in part. The gain at 0 dBm sits 0.01 dB under the plan's 1 dB.
   * - P11
     - kept read the table's rounded cells and broke ties by the order of
       the ends. The supply's two worst ends lie 45 uA apart, under the
       table's 0.01 mA.
     - low
     - The supply prints to 1 uA and Vce to 0.1 mV, and kept refuses a
       tie (P1).
     - a tie case in ``make test``
     - closed
   * - F3
     - The doubled_load copy's twotone record repeated only to 1.05 to 1.55
       % of its peak after 10 ns of settling at four corners, so signoff
       reported the oip3 entry in error and no catch.
     - high
     - The quad's bases, the LO buffer's collectors, settle with about 7
       ns when the quad nears saturation. The twotone settles for 20 ns,
       with the tolerance, window, step and tones unchanged.
     - the patched copy at 20 and 30 ns, the unpatched design at 10 and
       20 ns at the five corners, and signoff run catching
       doubled_load_oip3
     - closed for the short form. The patched record repeats within 0.24
       %, the unpatched within 0.034 %, whose gain moves by 0.0003 dB and
       OIP3 by 0.042 dB (mixer datasheet, section 10). The long form does
       not repeat on the patched copy, whose slow loops drift over its 200
       ns window.
   * - G4
     - A longer settling makes every twotone dearer, and CI has 60 minutes
       on 2 cores.
     - medium
     - 20 ns in place of the 30 ns that the plan review tried. One
       twotone at tt on one core took 87 s against 81 s at 10 ns, while
       the corner study used five other cores.
     - the CI times of section 5
     - in part. The whole job took 2116 s on two cores at f1f5239
       (section 5), and the extracted gm_cell twotone is not yet timed.
   * - E1
     - S11 fails with the arrays' extracted netlists, oip3 at -6 dBm of LO
       with the port's centre tied, and no supply ramp was stated.
     - high
     - Written as failing in the datasheets and pending list.
     - none
     - open
