.. ==============================================================================
.. design_review.rst   design review findings and the runs that cover them
.. ==============================================================================

Design review
=============

1 Findings
----------

The plan was reviewed before design work by reviewers who had only the
specification, the plan and the locked limits. A second review of the plan
added cases R1 to R4. The table below gives each failing case, its severity,
the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - An embedding set for K = 1.05 at tt loses K below 1 at ff_cold, where U
       rises by about 2.7 dB, and loses its boost at ss_hot, where U falls by
       as much.
     - blocking
     - Embedding, stage networks and feeds solved together over the four
       corners by tools/solve.tcl. The spread of U is too wide for any fixed
       embedding and bias law (sections 3 and 4), so stage_boost stays
       pending.
     - stage and driver benches at all four corners (section 5)
   * - DR2
     - The slow-corner budget ignored 85 C. S21 at ss_hot was about 7 to 8 dB.
     - blocking
     - ss_hot is measured first. S21 there stays below the 10 dB limit
       after three attempts and is pending with its best figure.
     - sparam at ss_hot (section 5)
   * - DR3
     - An emitter-follower helper needs the iref pin above the supply, and a
       280:1 ratio loses half the current to base current at ss_hot.
     - blocking
     - No helper. A PMOS mirror takes iref as a sink and feeds two
       diode-connected Nx=1 references at 0.6 mA each, ratios 11.5 and 10 per
       stage device, with base-current balance resistors.
     - idle bench at all four corners (section 6)
   * - DR4
     - The driver was asked for a 1 dB point equal to the power stage's
       input 1 dB point, with no interstage loss or margin.
     - blocking
     - The driver runs at 6.9 mA per side (5 mA until this revision) with
       the same devices as the power stage. Its 1 dB point is measured with the interstage probed, and the
       own row driver_margin holds it 3 dB above the power stage's input 1 dB
       point.
     - compress at every corner, driver_margin_db (section 7)
   * - DR5
     - At 10 mA per side into 35 ohm the peak Vce at ff_cold is 1.55 to
       1.60 V.
     - blocking
     - Power stage at 6 mA per side. Peak Vce is measured up to the 1 dB
       point.
     - compress at every corner, vce_peak_v (section 7)
   * - DR6
     - The Gma load at K = 1.05 has a port Q of about 16, which Q = 15 lines
       cannot match.
     - blocking
     - The networks are solved with the stages, and the stage port Q stays
       below 3. Line Q is 20.
     - load sweep of the first cut (recorded in its own review), tone at tt
   * - DR7
     - The cross-coupled capacitor landed on the base, so X_in lay outside
       the parallel loop.
     - major
     - The capacitor spans the outer nodes, and every lead inside the loop
       is a lumped line at the SPICE level.
     - stage bench: predicted and simulated K within 0.025 and the phase of A
       within 0.6 degrees at all four corners on the first cut, with X_in of
       +13 ohm in the driver; on the drawn power stage within 0.015 and 0.11
       degrees since the bench passes the cross-coupled branch with its loss
       and wiring (Design failures, entry 16)
   * - DR8
     - A symmetric power-up never excites a differential oscillation.
     - major
     - A 2 ps current kick into one base of each stage and into the
       interstage.
     - powerup bench, and a recorded run of the first cut with the
       cross-coupled capacitors doubled (section 8)
   * - DR9
     - Port mu cannot see a loop inside the amplifier, and an unbounded step
       damps a 150 GHz oscillation.
     - major
     - Loss path at the interstage, kick into the interstage, step held at
       0.2 ps.
     - powerup at ss_cold and ff_cold; k_min_1_400 from the stage bench
   * - DR10
     - Rows marked extracted pass on the schematic before anything is drawn.
     - major
     - The power stage and the bias mirror are drawn, pass DRC and LVS in
       their own configurations of kind analog, and the amplifier's benches
       simulate their extracted netlists. Every figure in the README is
       labelled schematic or extracted.
     - ``signoff run signoff/power_stage.toml`` and ``... bias_mirror.toml``,
       README results table
   * - R1
     - Series elements do not change A0 = Y21/Y12, so partial
       neutralisation cannot reach the phase of A at pi, and Cbc tracking
       works against both corner rows.
     - blocking
     - The partial-neutralisation rule was dropped. The stages use series
       capacitors, and the embedding was solved over all four corners.
       Holding K from 1.05 at ff_cold to the boost bound at ss_hot is not
       reached yet (sections 3 and 5).
     - stage and driver benches at all four corners
   * - R2
     - A differential antenna feed leaves the common mode open, and
       common-mode stability was never required.
     - blocking
     - Own row mu_common_mode (sparam.mu_cm_min at least 1.05 at every
       corner). Every network's shunt lines meet at a centre node grounded
       through rppd, so the common mode sees loss. The first cut's powerup
       bench left both common modes open, which is the one termination with
       no loop, so it covered nothing here. It now also runs with
       grounded-tap baluns at both ports.
     - sparam at every corner, powerup_balun (grounded-tap baluns) at
       every corner
   * - R3
     - Lead inductance of the cross-coupling capacitors and emitters was
       missing from the drawn core.
     - major
     - The far ends of the cross-coupling, input and output capacitors and
       the emitters are leaf ports, joined in booster.spice through
       lumped_line elements at 0.5 pH per um.
     - stage bench prediction against simulation
   * - R4
     - The power-up step was held at 0.2 ps only over the last 2 ns, so a
       growing oscillation was damped after the kick.
     - major
     - The maximum step is 0.2 ps from before the first kick to the end of
       the run, with trapezoidal integration.
     - powerup bench

2 Review of the first cut
-------------------------

The first cut (whole amplifier on the schematic, every bench at every corner)
was read and re-simulated by one reviewer who had no part in it. The table
below carries each finding with the fix taken here and the run that covers
it. T1 to T4 concern the gain tool and were fixed with the model's work, each
with its tool tests in tests/gainboost.test (``make tool-test``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - A fixed embedding cannot hold the K window. S21 was 3.1 dB at ss_hot,
       power-stage K 1.015 at ff_cold and boost 0.62 dB at ss_hot.
     - blocking
     - Corner laws analysed with the gain tool (section 3) and reviewed
       (section 4). No law reaches 2 dB of boost at ss_hot with K of at
       least 1.05 at ff_cold, so stage_boost and s21_190 stay pending with
       their best figures after three attempts (Design failures, sections 5
       to 7).
     - ``tclsh tools/corner_law.tcl``; stage, driver and sparam at every
       corner (section 5)
   * - C2
     - The 0.2 V tail drop and the feed drop cost about 0.8 dB of U at
       ss_hot.
     - major
     - Tail resistors bypassed at DC by a path of their own on each side (a
       300 pH line and a 5 ohm rppd) and 1.0 ohm emitter rsil, so the
       emitter drop is about 40 mV. Power-stage Vce is 1.10 V at ss_hot and
       1.16 V at tt in the idle bench.
     - idle bench, driver_vce_v and power_vce_v at every corner (section 6)
   * - C3
     - With grounded-tap baluns the common mode oscillated at ff_cold, and
       the input common mode was nearly lossless.
     - blocking
     - Each network's shunt lines meet at a centre node that goes to ground
       through an rppd resistor, so the common mode sees loss at every
       frequency and the differential mode does not. powerup runs with
       floating ports and powerup_balun with centre-tapped baluns (taps
       grounded through 8 pH), each with a common-mode kick.
     - mu_common_mode row, powerup and powerup_balun at every corner
   * - C4
     - v(iref) was 1.22 V at ss_hot on a 1.14 V supply.
     - blocking
     - The pin is now a sink interface: an external sink draws 1 mA from
       the diode of a PMOS mirror on vcc. Own row iref_headroom
       (idle.iref_headroom_v at least 0.25 V at every corner), and the same
       row on the drawn mirror alone.
     - idle at every corner; ``signoff run signoff/bias_mirror.toml``
   * - C5
     - The constant series R of lumped_line gave about 30 ohm at DC on a
       538 pH line and hid low-frequency instability.
     - major
     - lumped_line has a skin-effect loss (DC resistance r0/20, two R-L
       sections). With it mu fell to 1.02 at 1 GHz, and the rppd damping
       resistors of the network centres brought it back.
     - sparam mu rows at every corner
   * - C6
     - The driver's K was 0.975 at ff_cold with no row.
     - major
     - Own row driver_k (driver.k_190 at least 1.05 at every corner).
     - driver bench at every corner
   * - C7
     - The phase error of the stage bench could not see a sign flip.
     - major
     - Wrapped signed difference. Own rows on the prediction error (K within
       0.02, phase within 5 degrees) for both stages.
     - stage and driver benches
   * - C8
     - idle.sp and compress.sp repeated line inductances of booster.spice.
     - minor
     - idle.sp reads the collector currents from the devices, and compress.sp
       reads the interstage current in the line's inductor.
     - idle and compress benches
   * - C9
     - Mismatch ran at tt only and judged the differential mu alone.
     - minor
     - A recorded 10-sample sparam run at ss_hot with the common-mode mu
       printed (section 9).
     - ``signoff sim signoff/booster.toml sparam --corner ss_hot --samples 10``
   * - T1
     - The gain tool refuses a two-port whose U is not positive and prints
       no K or mu.
     - minor
     - K, mu and the phase of A are printed, u_db and gmax_db are left out
       with a note giving the reason, and only an embedding solve fails.
     - tool tests gain-3.5 to gain-3.7 (case active.s2p)
   * - T2
     - A reciprocal thru is refused as swapped when abs(Y12) equals abs(Y21)
       to rounding.
     - minor
     - The swap test allows 1 percent.
     - tool tests gain-3.8 and gain-3.9 (case thru.s2p)
   * - T3
     - Interpolation on a coarse grid has no note, and mu has no reference
       impedance.
     - minor
     - A note where the file points around the frequency lie more than
       10 percent of it apart, and mu_reference_ohm printed with mu.
     - tool tests format-5.9 and format-5.10 (case coarse.s2p), cli-1.1
   * - T4
     - A second option line is ignored and one after the data applies to all.
     - minor
     - Both are refused.
     - tool tests bad-7.24 and bad-7.25

3 Corner law
------------

A fixed embedding at a fixed current cannot follow the spread of U from
ss_hot to ff_cold. The candidates for a corner law were compared with
``tclsh tools/corner_law.tcl``, which simulates one bare npn13G2 (Nx=4) at
each corner at the current and Vce that a law gives there, takes its
Y-parameters at 190 GHz through the gain tool's own procedures, and searches a
fixed lossless embedding (cross-coupled capacitor, series input and output
capacitors behind 5 pH leads, all capacitors shifted by the cap_cmim corner)
for the largest least boost with K of at least 1.05 at every corner. Boost is
taken against the bare device without its degeneration. The embedding is
lossless, so each figure is an upper bound for the stage with its networks.

The table below gives the best embedding of each law at every corner. The
rising and falling laws set the stage current by the ratio of the reference
and stage emitter resistors (rppd against rsil, or the reverse), and the
drop is the emitter drop at tt.

.. list-table::
   :header-rows: 1

   * - Law
     - Corner
     - I (mA)
     - Vce (V)
     - U (dB)
     - K
     - Phase of A (deg)
     - Gma (dB)
     - Boost (dB)
   * - flat, 0.2 V
     - tt
     - 6.00
     - 0.980
     - 6.64
     - 1.362
     - 160.2
     - 9.27
     - 2.63
   * - 
     - ss_hot
     - 6.00
     - 0.851
     - 3.13
     - 1.928
     - 148.3
     - 4.30
     - 1.17
   * - 
     - ss_cold
     - 6.00
     - 0.925
     - 5.29
     - 1.465
     - 155.5
     - 7.47
     - 2.18
   * - 
     - ff_cold
     - 6.00
     - 1.093
     - 9.99
     - 1.053
     - 170.1
     - 14.47
     - 4.48
   * - rising, 0.2 V
     - tt
     - 6.00
     - 0.980
     - 6.64
     - 1.364
     - 174.4
     - 9.35
     - 2.71
   * - 
     - ss_hot
     - 4.96
     - 0.898
     - 3.10
     - 1.848
     - 161.4
     - 4.43
     - 1.32
   * - 
     - ss_cold
     - 6.72
     - 0.902
     - 5.32
     - 1.504
     - 165.9
     - 7.52
     - 2.20
   * - 
     - ff_cold
     - 7.29
     - 1.061
     - 10.13
     - 1.086
     - -171.0
     - 14.31
     - 4.18
   * - falling, 0.2 V
     - tt
     - 6.00
     - 0.980
     - 6.64
     - 1.320
     - 149.8
     - 9.25
     - 2.61
   * - 
     - ss_hot
     - 7.26
     - 0.851
     - 3.17
     - 1.872
     - 137.2
     - 4.27
     - 1.10
   * - 
     - ss_cold
     - 5.35
     - 0.925
     - 5.19
     - 1.386
     - 146.9
     - 7.42
     - 2.23
   * - 
     - ff_cold
     - 4.94
     - 1.093
     - 9.78
     - 1.069
     - 158.3
     - 13.97
     - 4.19
   * - flat, 0.2 V, 3 ohm rsil
     - tt
     - 6.00
     - 0.980
     - 6.27
     - 1.405
     - 173.3
     - 8.82
     - 2.56
   * - 
     - ss_hot
     - 6.00
     - 0.851
     - 2.77
     - 2.060
     - 155.3
     - 3.65
     - 0.89
   * - 
     - ss_cold
     - 6.00
     - 0.925
     - 4.98
     - 1.508
     - 166.2
     - 7.04
     - 2.06
   * - 
     - ff_cold
     - 6.00
     - 1.093
     - 9.59
     - 1.059
     - -169.8
     - 14.07
     - 4.47
   * - falling, 0.06 V
     - tt
     - 6.00
     - 1.120
     - 6.81
     - 1.332
     - 168.4
     - 9.60
     - 2.79
   * - 
     - ss_hot
     - 7.26
     - 1.039
     - 3.68
     - 1.772
     - 156.0
     - 5.16
     - 1.48
   * - 
     - ss_cold
     - 5.35
     - 1.062
     - 5.36
     - 1.405
     - 162.3
     - 7.75
     - 2.38
   * - 
     - ff_cold
     - 4.94
     - 1.196
     - 9.86
     - 1.080
     - -178.3
     - 14.10
     - 4.24
   * - flat, 0.015 V, 1.0 ohm rsil (power stage)
     - tt
     - 6.00
     - 1.165
     - 6.72
     - 1.314
     - 169.0
     - 9.57
     - 2.84
   * - 
     - ss_hot
     - 6.00
     - 1.100
     - 3.53
     - 1.711
     - 157.8
     - 5.02
     - 1.49
   * - 
     - ss_cold
     - 6.00
     - 1.105
     - 5.40
     - 1.393
     - 162.6
     - 7.80
     - 2.40
   * - 
     - ff_cold
     - 6.00
     - 1.229
     - 9.96
     - 1.078
     - -178.3
     - 14.26
     - 4.30
   * - same, driver at 5 mA
     - tt
     - 5.00
     - 1.165
     - 6.53
     - 1.306
     - 169.6
     - 9.38
     - 2.85
   * - 
     - ss_hot
     - 5.00
     - 1.100
     - 3.34
     - 1.706
     - 158.4
     - 4.81
     - 1.46
   * - 
     - ss_cold
     - 5.00
     - 1.105
     - 5.24
     - 1.387
     - 163.2
     - 7.64
     - 2.40
   * - 
     - ff_cold
     - 5.00
     - 1.229
     - 9.77
     - 1.068
     - -177.8
     - 14.14
     - 4.38

The least boost over the corners is 1.17 dB for the flat law, 1.32 dB rising,
1.10 dB falling, 0.89 dB with 3 ohm of emitter rsil, 1.48 dB falling with a
0.06 V drop, and 1.49 dB (power stage) and 1.46 dB (driver) for the chosen
law. A lossy rsil in series with the cross-coupled capacitor (5 to 40 ohm)
and rsil loading at either port (150 ohm and up) were tried in the same
search and never raised the least boost.

Three facts decide the law. No law reaches the 2 dB boost at ss_hot with K of
at least 1.05 at ff_cold, because U spreads by 6.2 to 6.9 dB between those
corners under every law while the cap_cmim shift (1.22 from wcs to bcs)
against a nearly constant Cbc moves \|A\| far less. The bias law moves the
least boost by at most 0.3 dB, and a closed-loop mirror dilutes even that
(section 4, L2). Vce at ss_hot is worth the most, about 0.3 dB of U for every
0.1 V. The chosen law is therefore a flat bias with the DC emitter drop cut to
about 15 mV (about 40 mV once each side got a DC path of its own against
mismatch, Design failures, entry 11): each stage's tail rsil stays for
common-mode degeneration at RF,
a 300 pH line carries the DC around it, and each emitter has 1.0 ohm of rsil.
With both stages at their lossless best at ss_hot (about 5.0 and 4.8 dB of
Gma), S21 there cannot reach 10 dB once 3 to 4 dB of network loss is paid, so
s21_190, tone_gain and stage_boost stay pending with their best figures.

The cost on the large-signal rows is the higher DC Vce at ff_cold (1.24 V in
the idle bench against 1.10 V in the first cut), which raises the peak Vce at
the 1 dB point there. The 1 dB point at ss_hot gains from the higher gain
there. Both are measured, not estimated, in section 7.

4 Review of the corner law
--------------------------

The corner analysis and the law proposed from it (a stage current rising
toward ss_hot from rsil in the reference emitters against rppd in the stage
tails, a 0.06 V emitter drop, 1 ohm emitter rsil, a PMOS sink interface and
networks solved over the four corners) were given with the specification and
the plan to one reviewer who had no part in them. The reviewer built the
mirror from kit devices in ngspice and reproduced the bare-device U of the
analysis within 0.01 dB and its least boost within 0.03 dB. The findings and
what was done with them are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - L1
     - Cutting the emitter drop raises DC Vce at ff_cold to about 1.19 V. With
       the first cut's 0.57 V swing at the 1 dB point, peak Vce is 1.73 to
       1.76 V, and the 1 dB point at ss_hot stays near -4 to -6 dBm. Neither
       row can be assumed to hold.
     - blocking
     - Both rows are judged by the compress bench after the networks were
       solved, and are listed with their figures where they miss
       (section 7).
     - compress at every corner
   * - L2
     - A closed-loop mirror does not produce the assumed law (5.8 to 6.2 mA
       at ss_hot and 5.6 to 5.8 mA at ff_cold instead of 7.3 and 4.9 mA),
       because base current, feed drops and self-heating dilute the
       resistor ratio.
     - major
     - The rising law was dropped. The mirror keeps rsil in the references and
       in the stage tails (a flat law), and the laws are no longer credited
       with a cost or benefit on the large-signal rows.
     - idle at every corner (section 6)
   * - L3
     - The PMOS output runs short of Vsd at ss_cold, and the reference and
       stage currents fall 12 to 24 percent there.
     - major
     - Base feeds halved to 1.1 kohm and the base-current balance resistors
       with them, and the emitter drop cut to about 15 mV (40 mV in the final
       design). Stage currents at
       ss_cold are still 13 to 14 percent low, which is recorded.
     - idle at ss_cold (section 6)
   * - L4
     - The degenerated row booked boost against the degenerated device's U.
       Against the bare device's U each ohm costs about 0.15 dB at tt and
       0.22 dB at ss_hot.
     - major
     - Boost is taken against the bare device, as the stage bench and the
       analysis script now do. The emitter rsil is 1.0 ohm (12 by 0.5 um),
       which the specification's rsil degeneration needs, and narrow enough
       to keep the drawn base lead short.
     - stage bench
   * - L5
     - The network solver maximises small-signal S21 with no large-signal
       bound, so it can raise the power stage's load and its swing.
     - major
     - Not built into the solver. The compress bench is run after each solve
       and its figures are recorded with the solved values.
     - compress at every corner (section 7)
   * - L6
     - Cutting the tail drop also cuts the common-mode degeneration, and the
       common-mode U of the stage rises by about 1.5 dB at ff_cold.
     - major
     - The tail rsil stays at its first-cut value for the common mode, and a
       300 pH line carries the DC around it. The network centres add
       common-mode loss.
     - mu_common_mode row, powerup_balun (grounded-tap baluns) at every
       corner
   * - L7
     - The PMOS is not simulated at its slow and fast process corners.
     - minor
     - Not a fault here. The corners carry process ss and ff, which load
       mos_ss and mos_ff (the run deck of the idle bench at ss_hot holds
       cornerMOSlv.lib mos_ss).
     - idle at every corner

5 Corner table of the chosen design
-----------------------------------

The table below was made with ``signoff sim signoff/booster.toml stage
--corner C`` on this revision, the driver rows with the driver at 6.9 mA in
``signoff run signoff/booster.toml`` (``.ci/run`` on a clean clone), where the
power stage and the mirror are the extracted cells, and with ``signoff sim
signoff/booster.toml stage --corner C --schematic`` for the power stage's
schematic without wire loads. The change of the driver's current left the
power stage's figures as they were. U is that of one bare npn13G2
(Nx=4) at the operating point of the embedded stage, and boost is Gma of the
embedded stage less that U, both at 190 GHz.

.. list-table::
   :header-rows: 1

   * - Stage
     - Corner
     - U (dB)
     - K
     - Phase of A (deg)
     - Gma (dB)
     - Boost (dB)
   * - power (extracted)
     - tt
     - 6.93
     - 1.536
     - 176.4
     - 8.15
     - 1.22
   * - 
     - ss_hot
     - 3.67
     - 2.055
     - 159.4
     - 3.79
     - 0.12
   * - 
     - ss_cold
     - 5.42
     - 1.656
     - 164.1
     - 6.29
     - 0.87
   * - 
     - ff_cold
     - 10.19
     - 1.130
     - -161.7
     - 12.76
     - 2.57
   * - power (schematic, no wire loads)
     - tt
     - 6.93
     - 2.423
     - 161.6
     - 7.21
     - 0.29
   * - 
     - ss_hot
     - 3.67
     - 2.671
     - 148.6
     - 3.47
     - -0.19
   * - 
     - ss_cold
     - 5.42
     - 2.279
     - 150.8
     - 5.67
     - 0.24
   * - 
     - ff_cold
     - 10.19
     - 2.537
     - -177.5
     - 10.49
     - 0.31
   * - driver (schematic)
     - tt
     - 7.04
     - 1.348
     - 146.1
     - 7.67
     - 0.63
   * - 
     - ss_hot
     - 3.76
     - 1.891
     - 135.0
     - 3.14
     - -0.62
   * - 
     - ss_cold
     - 5.53
     - 1.366
     - 138.3
     - 5.91
     - 0.38
   * - 
     - ff_cold
     - 10.31
     - 1.122
     - 156.8
     - 11.99
     - 1.67

The power stage's schematic without its wire loads has K of 2.28 to 2.67 and
boost of -0.19 to 0.31 dB over the corners with the same sizes, because the
drawn cell adds shunt capacitance at in_p and cin_p and coupling from the
collector and base to the emitter, which the embedding was solved with. S21
at 190 GHz is 12.09 dB at tt, 2.86 dB at ss_hot, 7.83 dB at ss_cold and
18.36 dB at ff_cold in the same clean-clone run. The analysis of section 3 bounds the boost at ss_hot near 1.5 dB for a
lossless embedding, so stage_boost, s21_190 and tone_gain stay pending.

6 Bias at every corner
----------------------

The table below is from the idle bench on this revision (``signoff sim
signoff/booster.toml idle --corner C``, the same figures as the clean-clone
run where both print them). Currents are per side, read from the
devices and averaged from 35 to 40 ns of a transient after a 1 ns supply and
reference ramp, and Vce is taken from collector to the device's own emitter.

.. list-table::
   :header-rows: 1

   * - Corner
     - Driver (mA)
     - Power stage (mA)
     - Driver Vce (V)
     - Power stage Vce (V)
     - v(iref) (V)
     - Supply power (mW)
   * - tt
     - 6.88
     - 5.91
     - 1.151
     - 1.156
     - 0.587
     - 33.3
   * - ss_hot
     - 6.26
     - 5.53
     - 1.091
     - 1.095
     - 0.504
     - 29.3
   * - ss_cold
     - 5.74
     - 5.03
     - 1.098
     - 1.102
     - 0.463
     - 26.9
   * - ff_cold
     - 7.08
     - 6.00
     - 1.213
     - 1.219
     - 0.682
     - 35.7

The reference pin stays at least 0.46 V above gnd, so a sink has 0.21 V more
than the 0.25 V it needs. The stage currents fall 15 to 17 percent at
ss_cold, where the PMOS outputs of the mirror run short of Vsd (section 4,
L3). The driver runs at 6.9 mA per side at tt since this revision (Design
failures, entry 14).

The mirror's fingers went from 20 to 33 um in this revision (Design
failures, entry 12). With the same 1 uA per um, the kit's PSP model gives a
PMOS diode Vsg of 0.49 V with 20 um fingers and 0.61 V with 33 um fingers
(an ngspice operating point of one diode at 1 mA, tt), and 0.46 V with 10 um
and 0.74 V with 100 um fingers. That is why v(iref) fell by about 0.12 V. The
ratios of the mirror do not depend on it, and the stage currents moved by
under 2 percent. The kit files read here give no range of finger width for
the model, so this dependence is recorded and was not checked against
measured data.

7 Large signal
--------------

The compress bench gave the figures below on this revision, with the driver
at 6.9 mA (``signoff run signoff/booster.toml`` in ``.ci/run`` on a clean
clone, 1 dB steps of 0.2 ns).

.. list-table::
   :header-rows: 1

   * - Corner
     - Output 1 dB point (dBm)
     - Driver 1 dB point (dBm)
     - Driver margin (dB)
     - Peak Vce (V)
     - Saturated output (dBm)
   * - tt
     - +2.46
     - +1.93
     - 4.30
     - 1.739
     - 5.14
   * - ss_hot
     - -2.03
     - -0.91
     - 0.10
     - 1.475
     - 1.80
   * - ss_cold
     - -0.03
     - +0.29
     - 2.60
     - 1.551
     - 3.36
   * - ff_cold
     - +4.96
     - +4.49
     - 8.64
     - 1.970
     - 6.89

The output 1 dB point misses at the slow corners and peak Vce misses at tt,
ss_cold and ff_cold. At ss_hot the amplifier's gain is 2.8 dB and the driver
compresses with the power stage, so the output 1 dB point is set by the
driver (Design failures, entry 14). Peak Vce is 1.74 V at tt, 1.55 V at
ss_cold and 1.97 V at ff_cold because the cut emitter drop raised the DC Vce
by about 0.1 V and the collector swing at the 1 dB point is large, largest
at ff_cold where the gain and the 1 dB point are highest. The power stage's
collector load is about 95 ohm per side at 190 GHz (the solver's load
figure, a 1 A differential current into the collectors with the amplifier
biased). A load under about 26 ohm per side would hold the swing under
0.26 V at ff_cold, but it costs about 5 dB of gain at every corner and would
fail tone_gain_typical, so the load was left where gain puts it (section 4,
L1 and L5).

Three further attempts (Design failures, entries 17 to 19) located the limit.
At the 1 dB point at ss_hot both stages swing down to a Vce of 0.72 to 0.73 V,
whatever their current: 30 percent more current in both stages moved the
output 1 dB point by 0.09 dB. The swing is bounded by the knee below which
the device's gain at 190 GHz collapses at 85 C, so the output power at the
1 dB point rises only as the collector loads fall. The boosted match puts the
power stage's load near 95 ohm and the driver's near 85 ohm per side. Loads
of 60 and 50 ohm (with the 30 percent more current) gave +0.12 dBm at ss_hot,
a driver margin of 0.81 dB there and peak Vce of 1.738 V at ff_cold, but S21
at tt fell to 9.98 dB and the power stage's boost to about zero. Within this
architecture at 1.14 V and 85 C, an output 1 dB point of 0 dBm at ss_hot, a
3 dB driver margin there and 10 dB of gain at tt with its mismatch spread do
not meet. Peak Vce at ff_cold fell only to 1.738 V with those loads, since
the 1 dB point there rose with them (+5.80 dBm) and the swing reaches down
to 0.50 V from a DC Vce of 1.21 V at that corner. output_p1db, driver_margin
and vce_peak stay pending with the kept design's figures.

8 Stability in the time domain
------------------------------

The powerup bench runs with floating 100 ohm ports and its twin
powerup_balun with centre-tapped baluns on both ports, each after a
one-sided and a common-mode kick. In ``signoff run signoff/booster.toml``
(``.ci/run`` on a clean clone of this design) the floating ports left at most
5.3e-8 mV of differential and 4.3e-5 mV of common-mode ringing, and the
baluns 6.8e-11 and 3.0e-7 mV, over all four corners. ``make unstable``
(cross-coupled capacitors doubled in a copy, both stages redrawn and
extracted) was run with the driver at 5 mA and the output rang at 1168 mV
differential and 76 mV common mode at tt, so the bench catches an
over-neutralised amplifier.

9 Mismatch
----------

Ten fixed-seed mismatch samples of the sparam bench at tt (``signoff run
signoff/booster.toml`` in ``.ci/run`` on a clean clone of this design) gave
S21 at 190 GHz from 11.03 to 12.43 dB and mu from 1.258 to 1.260. The
recorded run at ss_hot is ``signoff sim signoff/booster.toml sparam --corner
ss_hot --samples 10``. On this revision it gave S21 from 1.93 to 3.39 dB
(sigma 0.46 dB), mu from 1.235 to 1.236 and common-mode mu from 1.591 to
1.624, so the common mode stays stable over mismatch at the slow hot corner.

10 Crossed corners
------------------

Each block's shortest bench was run once at four crossings that the
specification's ranges allow, written in tests/cases/records.toml: fast
devices hot at the low supply (ff_hot_low: ff, 1.14 V, 85 C, passives bcs),
slow devices cold at the high supply (ss_cold_high: ss, 1.26 V, -20 C,
passives wcs), and the passives opposite the transistors at 1.2 V and 27 C
(fast_passives: ss devices with bcs resistors and capacitors, slow_passives:
ff devices with wcs resistors and capacitors). The figures below are from
``make crossed`` (sparam, stage, driver, idle and detector) and from
``signoff sim tests/cases/records.toml powerup --corner slow_passives`` and
its powerup_balun twin, on this revision (driver at 6.9 mA) with the power
stage and the mirror extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_cold_high
     - fast_passives
     - slow_passives
   * - S21 at 190 GHz (dB)
     - 14.16
     - 8.47
     - 5.19
     - 22.20
   * - 3 dB bandwidth (GHz)
     - 32.96
     - 38.95
     - 80.40
     - 18.98
   * - Worst S11, 182 to 198 GHz (dB)
     - -10.11
     - -9.27
     - -10.11
     - -3.26
   * - mu, 1 to 400 GHz
     - 1.254
     - 1.235
     - 1.289
     - 0.406
   * - Common-mode mu
     - 1.384
     - 1.510
     - 1.541
     - 1.242
   * - Power stage K at 190 GHz
     - 1.504
     - 1.574
     - 3.287
     - 0.483
   * - Power stage boost (dB)
     - 1.30
     - 1.02
     - -0.22
     - (K below 1)
   * - Driver K at 190 GHz
     - 1.643
     - 1.310
     - 3.393
     - 0.359
   * - Driver and power stage current (mA per side)
     - 7.60, 6.45
     - 6.24, 5.42
     - 5.60, 4.91
     - 8.58, 7.23
   * - v(iref) (V)
     - 0.608
     - 0.582
     - 0.538
     - 0.638
   * - Supply power (mW)
     - 34.5
     - 32.1
     - 27.8
     - 40.5
   * - Least detector slope (mV/dB)
     - 2.55
     - 2.87
     - 2.24
     - 2.73

The bias, the reference headroom, the common mode and the detector hold at
every crossing. The gain misses at the two crossings with slow devices
(ss_cold_high and fast_passives), as it does at the locked slow corners, for
the reason in section 3.

slow_passives fails. A fast npn13G2 with cap_cmim at wcs over-neutralises both
stages: K at 190 GHz is 0.48 and 0.36, the amplifier's mu falls to 0.41,
S11 rises to -3.3 dB, S22 to -0.23 dB, S21 peaks at 22.2 dB and the
bandwidth is 18.98 GHz. The stage currents there are 25 and 22 percent above
tt. The amplifier does not oscillate in its own terminations there: powerup
gave 6.4e-8 mV of differential and 1.5e-5 mV of common-mode ringing with
floating ports, and 8.5e-11 and 1.0e-7 mV with baluns. With the driver at
5 mA the same runs gave mu 0.52 and driver K 0.42, so the higher driver
current made this case worse. It is conditionally stable only: mu below 1
means that some passive source or load other than 100 ohm can make it
oscillate. The locked corners pair a fast device with low capacitance, which
hides this. A parallel element that tracks the device (a dummy npn13G2's
base-collector junction) was tried on the driver and widened the spread of K
over the corners instead (Design failures, entry 13), since K follows U of
the device. Holding K at slow_passives with a fixed embedding costs boost at
every corner, the limit of section 3, so the case is listed in
signoff/pending.

11 Review of the landed design
------------------------------

Sections 1 to 10 record the design as it stood when each was written, with
lumped inductors for its lines. The current design's figures are in sections
12 to 15 and in the datasheet.

The landed design (power stage and mirror drawn and extracted, model fitted,
datasheet) was reviewed before more work was planned: one reviewer read the
netlists and benches and re-simulated copies of the sign-off decks, two
checked the claims that six rows are out of reach with their own code and
probes, and one used the IP from a fresh clone. The plan's revision that
followed was read by one more reviewer (P1 to P5). The table carries each
finding with the fix taken here and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - Stability rested on the MIM corner. A fast cold device with typical
       cap_cmim gave mu 0.768, with wcs cap_cmim mu 0.033, and a 194 GHz
       oscillation into a 200 ohm source and a 25 ohm load.
     - blocking
     - Crossings in their own configuration with mu and ringing rows, a
       powerup bench with the mismatched terminations, and the solver holds
       mu at the crossings. The crossings rows are not met together with the
       rows met at the locked corners after three recorded attempts
       (section 13) and stay in signoff/pending with their best figures.
     - signoff/crossings.toml rows mu_min, mu_common_mode and the ringing
       rows of powerup, powerup_balun and powerup_mismatch; powerup_mismatch
       at every locked corner in signoff/booster.toml; the landed design
       ringing at 289.6 mV at ff_cold_cap_wcs (Design failures, entry 31)
   * - S2
     - Lines had no shunt capacitance. With the feeds as lines of the same
       inductance and Q, S21 at tt fell from 12.09 to 8.30 dB.
     - blocking
     - lumped_line carries l/z0^2 in eight sections of at most 15 degrees,
       feeds and chokes are shorted lines, and the embedding and networks
       were solved again on that model (section 12).
     - tests/line.test (``make line-test``, in make test); the solver's
       line table (section 12); sparam and tone at every corner in the
       sign-off run
   * - S3
     - Peak Vce 1.970 V at ff_cold and 1.739 V at tt.
     - blocking
     - No element holds both output_p1db and vce_peak at every corner (L1,
       P2, P3). Both carry out_of_reach records and stay printed with their
       best figures. The absolute maximum rating of input power at which
       peak Vce reaches 1.5 V is later work (the datasheet of the delivered
       IP).
     - compress at every locked corner and crossing (peak Vce printed at
       the crossings)
   * - S4
     - make layout exited 0 with a cap_cmim missing from the mirror.
     - major
     - The PCell helpers read their outputs back and the Makefile fails on a
       Magic script error (Design failures, entry 28).
     - make layout with a planted missing device in a copy, exit 2
   * - S5
     - The mirror's PMOS outputs had 0.13 to 0.15 V of Vsd at ss_cold and
       the stage currents moved 8.8 percent over the supply range.
     - major
     - Level-shift followers on the references, rppd reference emitters
       (Design failures, entries 24 to 27), reviewed as a change of a block
       (section 15).
     - idle at every corner, own rows driver_current and power_current, with
       the supply stepped from 1.14 to 1.26 V in the same run
   * - S6
     - ngspice printed the jmax warning for the emitter rsil of both stages.
     - major
     - The kit's resistor models set no jmax, and the warning came from an
       unconverged operating-point step of the model bench, now skipped
       (Design failures, entry 29). Against the process specification's
       contact rating the driver's emitter rsil was widened at the same
       resistance, and the power stage's stays within the rating (entry 30).
     - make jmax in make test, on every log of the sign-off runs
   * - S7
     - make sim failed on a fresh clone and stopped at the first missed row.
     - major
     - make sim builds the netlists, layouts and model and runs every bench
       of the configuration, failing only on a bench without figures.
     - make sim on a fresh clone with an empty HOME (commit 7338252: all
       eleven benches printed their figures, exit 0 in 13 min 24 s)
   * - S8
     - The model followed the transistors at 190 GHz only.
     - major
     - The three section shapes are fitted together so that their cascade
       follows the cascade of the block two-ports from 170 to 210 GHz
       (Design failures, entries 39 and 40).
     - model bench, row model_band_error (at most 1 dB from 175 to 205 GHz
       at every corner)
   * - S9
     - What a user takes was incomplete (netlists, Touchstone range,
       datasheet ratings, job count).
     - minor
     - make views writes one IP netlist of the extracted cells and the top
       cell, make touchstone covers 1 to 400 GHz at every corner, the
       datasheet gives absolute maximum ratings, the fitted model parameters
       and the detector's output at zero input, and every script that starts
       simulations takes a job count.
     - make user-deck in make test (tests/cases/user_deck.sp against the
       sparam bench at tt), make touchstone, datasheet sections 3, 12, 14
       and 15
   * - G1
     - One fixed lossless embedding bounds S21 at ss_hot near 6.4 dB and the
       least boost at 1.60 dB.
     - note
     - tone_gain, s21_190 and stage_boost carry out_of_reach records.
     - the locked limits
   * - L1
     - No kit resistor or diode drops more at ff_cold than at ss_hot, so the
       1 dB point and peak Vce cannot both be met.
     - note
     - output_p1db and vce_peak carry out_of_reach records, and
       driver_margin stays pending as an own row.
     - compress at every corner
   * - P1
     - The revised tt budget failed tone_gain_typical and the mismatch row.
     - blocking
     - The nominal S21 at tt is held at 11.1 dB or more by the solver's
       floor on the typical corner (section 12).
     - sparam with ten mismatch samples at tt, tone at tt
   * - P2, P3
     - A tail-fed power stage has no headroom at ss_cold and compresses
       early.
     - blocking
     - Not built, as P2 and P3 showed.
     - compress at every corner
   * - P4
     - The crossings left out a fast cold device with wcs resistors.
     - major
     - ff_cold_passives_wcs is a corner of the crossings configuration.
     - signoff/crossings.toml
   * - P5
     - The trim was rejected against the wrong row.
     - major
     - Weighed against the fixed embedding that holds the crossings. A trim
       from a MIM monitor wins 0.31 dB at tt and loses 0.23 dB at ss_hot, so
       the estimate of P5 holds only with a device monitor (section 14).
     - ``make trim`` (tools/trim.tcl)

12 Lines with their capacitance
-------------------------------

Every line of the networks and feeds is now a lumped_line with the shunt
capacitance of its z0 (eight sections of at most 15 degrees), and the drawn
wire of the extracted power stage stays a lead without capacitance. The
chokes became quarter-wave shorted lines, open at 190 GHz: the emitter DC
paths around the tail resistors and the lines of the three loss paths. The
feeds and the networks' shunt lines are shorted lines that set each node's
resonance, and the networks' series elements are lines. The three networks
are the subcircuits input_network, interstage_network and output_network of
booster.spice, which the model bench places by name.

With the lines first set to the landed reactances at 90 ohm, S21 at tt fell to
8.61 dB and the passband moved below 190 GHz (Design failures, entry 23). A
shorted line stores more energy than an inductor of the same reactance, so
its Q as an inductor is Q (2 sin 2t)/(2t + sin 2t) for a length of t radians:
11.7 at 60 degrees and 15.6 at 45 degrees for a line Q of 20. The lines were
therefore made 118 ohm, the kit's least TopMetal2 width of 2 um, which
shortens every resonating line. With the line Q raised to 40 as a diagnostic
on a 110 ohm design at 11.30 dB, S21 at tt rose by 2.4 dB: 0.51 dB from the
feeds, 0.56 dB from the networks' shunt lines, 1.06 dB from the series lines
and 0.25 dB from the quarter-wave lines.

The embedding and the networks were then solved by ``tclsh tools/solve.tcl
-extracted power_stage -extracted bias_mirror`` over the four locked corners
and the three crossings of section 13 (make solve writes the values back into
the schematics and booster.spice). Its merit now holds both stages' K at
1.06 or more at every locked corner with a steep penalty, holds S21 at tt at
10.85 dB or more, and holds the amplifier's mu at 1.08 or more in both modes
at the crossings. The table gives every line of the design as the solver
printed it.

.. list-table::
   :header-rows: 1

   * - Line
     - Role
     - z0 (ohm)
     - Length (um)
     - Inductance (pH)
     - Degrees at 190 GHz
   * - xdbase
     - driver base line, part of X_in
     - 118
     - 50.7
     - 33.5
     - 19.4
   * - xdfeed
     - driver collector feed
     - 118
     - 92.0
     - 60.8
     - 35.2
   * - xpfeed
     - power stage collector feed
     - 118
     - 111.0
     - 73.3
     - 42.5
   * - xdbypass, xpbypass
     - emitter DC paths
     - 118
     - 235.1
     - 155.3
     - 90.0
   * - xlpin
     - input shunt line
     - 118
     - 174.5
     - 115.3
     - 66.8
   * - xlsin
     - input series line
     - 118
     - 1.5
     - 1.0
     - 0.6
   * - xltin
     - input loss path
     - 118
     - 226.9
     - 149.9
     - 86.9
   * - xlpmid
     - interstage shunt line
     - 118
     - 171.2
     - 113.1
     - 65.6
   * - xlsmid
     - interstage series line
     - 118
     - 117.9
     - 77.8
     - 45.1
   * - xltmid
     - interstage loss path
     - 118
     - 223.8
     - 147.8
     - 85.7
   * - xlpout
     - output shunt line
     - 118
     - 100.9
     - 66.6
     - 38.6
   * - xlsout
     - output series line
     - 118
     - 127.9
     - 84.5
     - 49.0
   * - xltout
     - output loss path
     - 118
     - 227.1
     - 150.0
     - 86.9

The corner table of both stages below is from ``signoff sim
signoff/booster.toml stage|driver --corner C`` at the locked corners and
``signoff sim signoff/crossings.toml`` at the crossings, on this revision.
Gma and the boost are not defined where K is below 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Power stage U / K / phase of A / Gma / boost
     - Driver U / K / phase of A / Gma / boost
   * - tt
     - 6.94 dB / 2.60 / 156.6 deg / 6.90 dB / -0.04 dB
     - 7.05 dB / 1.39 / 138.9 deg / 7.53 dB / 0.48 dB
   * - ss_hot
     - 3.73 dB / 2.89 / 143.4 deg / 3.25 dB / -0.48 dB
     - 3.81 dB / 1.92 / 128.1 deg / 3.18 dB / -0.63 dB
   * - ss_cold
     - 5.55 dB / 2.48 / 144.8 deg / 5.46 dB / -0.09 dB
     - 5.65 dB / 1.43 / 131.2 deg / 5.86 dB / 0.22 dB
   * - ff_cold
     - 10.23 dB / 2.65 / 177.6 deg / 10.27 dB / 0.04 dB
     - 10.35 dB / 1.08 / 150.6 deg / 12.30 dB / 1.95 dB
   * - ff_cold_cap_typ
     - 10.23 dB / 1.48 / 179.7 deg / 11.50 dB / 1.27 dB
     - 10.35 dB / 0.60 / 149.5 deg / - / -
   * - ff_cold_cap_wcs
     - 10.23 dB / 0.89 / -178.9 deg / - / -
     - 10.35 dB / 0.34 / 148.2 deg / - / -
   * - ff_cold_passives_wcs
     - 10.26 dB / 0.88 / -179.1 deg / - / -
     - 10.37 dB / 0.34 / 148.2 deg / - / -

The crossings decide the power stage. With a fast cold device its K falls
from 2.65 with bcs MIM to 0.88 with wcs MIM, so its cross-coupled capacitor is
held where it gives no boost at the locked corners. The driver keeps its
boost at tt (0.48 dB) and at ff_cold (1.95 dB), and its K below 1 at the
crossings is carried by the interstage and input loss paths, which hold the
amplifier's mu above 1.1 there. S21 at 190 GHz is 10.80 dB at tt, 3.01 dB at
ss_hot, 7.66 dB at ss_cold and 17.07 dB at ff_cold, against 12.09, 2.86, 7.83
and 18.36 dB for the landed design with lumped inductors.

13 Crossings
------------

signoff/crossings.toml runs sparam, the three powerup benches, the stage and
driver benches and compress at three crossings of a fast cold npn13G2 (ff,
1.26 V, -20 C, hbt bcs) with typical and wcs cap_cmim and with wcs resistors
as well, with own rows on the amplifier's mu in both modes and the ringing of
every powerup bench. On the landed design the powerup bench with a 200 ohm
source and a 25 ohm load rang at 289.6 mV at ff_cold_cap_wcs and 326 mV at
ff_cold_passives_wcs, and mu was 0.033 and 0.008 (Design failures, entry 31),
which shows that the bench sees the oscillation.

The plan asked for S21 at tt of 11.1 dB or more, from the landed design's
mismatch spread of 1.06 dB. Three recorded attempts were made to hold that
together with the crossings, each a solver run from the previous best on the
extracted power stage.

.. list-table::
   :header-rows: 1

   * - Attempt
     - S21 at tt (dB)
     - mu at ff_cold_cap_wcs / passives_wcs
     - Limiting row
   * - 1, 110 ohm lines, crossings weighted 10 per unit of mu, K penalty 10
     - 10.78
     - 1.10 / 1.09
     - driver K at ff_cold 1.01, which fails driver_k
   * - 2, 110 ohm lines, crossings left out
     - 11.30
     - 0.06 / 0.03
     - power stage K at ff_cold 0.97, which fails stage_k
   * - 3, 118 ohm lines, steep K penalty, typical floor 10.85 dB (kept)
     - 10.80
     - 1.13 / 1.12
     - S21 at tt

Attempt 2 shows that the lines with their capacitance do not reach 11.1 dB at
tt with both stages' K held at ff_cold even without the crossings. The rows
behind that figure are still met by the kept design: ten fixed-seed mismatch
samples at tt give 10.21 to 11.24 dB (``signoff sim signoff/booster.toml
sparam --corner tt --samples 10``), a spread of 0.60 dB, so
s21_190_mismatch holds with 0.21 dB to spare, and the tone gain at tt is
10.76 dB. The nominal S21 at tt is 0.3 dB below the plan's 11.1 dB, and a per-die
trim from a MIM monitor would not recover it (section 14).

14 Per-die trim of the parallel element
---------------------------------------

A trim of the parallel element was weighed against a fixed embedding that
holds K at the crossings: a cap_cmim segment beside each cross-coupled
capacitor, switched by a 20 um sg13_lv_nmos (ten fingers of 2 um at 0.13 um,
gate to vcc or gnd through 10 kohm), with the state set once at wafer test
from a MIM monitor. It is not built. ``tclsh tools/trim.tcl`` runs the stage
and driver benches at the four locked corners and the three crossings, reads
the design's cross-coupled branch from the simulated netlist as the stage
bench does, and evaluates each embedding with the gain tool's cross-coupled
pair (-zcross), with the switch's on resistance and off capacitance taken
from an AC run of the kit's device at each corner. The figures below were
made on the landed design's values with the lines carrying their capacitance,
before the re-solve of section 12, and they are the tool's nodal model, not
a simulation of a stage with the switch in it.

The switch has 25 to 32 ohm of on resistance and 8.9 fF of off capacitance at
190 GHz. Even the kit's smallest cap_cmim (1.15 um side, about 2.2 fF) is a
coarse step for the 10 percent MIM spread of a 4 to 6 fF cross capacitor, so
only a wide switch, whose off capacitance shrinks the step, fits. Widths of
4, 20 and 48 um gave 12.63, 12.83 and 12.71 dB of two-stage Gma at tt, and
two segments found no solution at any width.

The table gives the two-stage Gma that each choice wins over the fixed
embedding that holds K of at least 1.05 at all seven corners.

.. list-table::
   :header-rows: 1

   * - Choice
     - tt (dB)
     - ss_hot (dB)
   * - Trim from a MIM monitor, 20 um switch
     - +0.31
     - -0.23
   * - The same trim with a lossless switch
     - +0.70
     - -0.06
   * - Best trim from a MIM monitor, any lossless cap_cmim
     - +1.08
     - 0
   * - Trim that also knew the device corner, lossless
     - +6.57
     - +5.53

A MIM monitor tells the MIM corner and not the device's. At each MIM corner
the limiting case is the fast cold device with that MIM, so at ss_hot the
trim must set the same capacitance as the fixed embedding and wins nothing,
and at tt it can only recover the spread between typical and wcs MIM. This
corrects the estimate of 0.9 to 1.1 dB per stage at ss_hot made when the
plan was revised (finding P5), which holds only for a trim that also knows
the device corner, for example from an npn13G2 monitor at wafer test. The
trim from a MIM monitor is not worth its switch and its test step, and the
trim with a device monitor is the lever for later work.

15 Review of the mirror's followers
-----------------------------------

The level-shift followers changed a block's circuit, so the change was read by
one reviewer who had no part in it, with the specification, the plan and the
change alone. The reviewer simulated the mirror in the whole amplifier with
its extracted layout: loop gain broken at each follower's gate by double
injection, kicks on the reference nodes, start-up from 1 ns and 10 us ramps,
standby, headroom at the supply's ends and the gain and stability benches
that the mirror feeds. No blocking fault was found. The loop has 45 to 63
degrees of phase margin at every locked corner and at the MIM crossings,
kicks decay at every corner, the block starts from both ramps, the stages
carry about 0 mA with the reference at 0, and every device keeps its
headroom. The table carries each fault with the fix taken here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - The idle bench divided by tt currents that a later change had moved
       (7.022 and 6.000 mA against the constants 6.899 and 5.900 mA), so
       both current rows read 1.7 percent high at every corner.
     - major
     - Constants taken again from the final design, and own tt rows that
       hold them within 0.5 percent.
     - idle rows driver_current_typical and power_current_typical (tt)
   * - R2
     - A follower can only sink, so at start-up the stage currents overshoot
       by 54 percent at tt and 75 percent at ff_cold, and the power stage
       settles within 10 percent only after 12.8 ns at the slow corners. The
       powerup bench's first kick at 10 ns lands before that.
     - minor
     - None yet. The ringing windows (about 17.9 to 19.9 ns and 28 to 30 ns)
       come after the currents settle, so the ringing rows hold. A faster
       pull-up of the reference node is listed in signoff/pending.
     - powerup at every corner; reviewer's start-up decks
   * - R3
     - The schematic gave 61 degrees of phase margin and 0.14 to 0.16 mA of
       follower feed, where the whole amplifier gives 48 and 45 degrees at
       tt and ff_cold and 0.125 mA at ss_cold, out of saturation.
     - minor
     - Notes restated as simulated.
     - xschem/bias_mirror.sch
   * - R4
     - The mirror cell bench's Vsd figures measured the follower feeds, and
       the docs gave the old mirror's v(iref) and supply power.
     - minor
     - The bench reads vcc less the PMOS outputs (0.64 and 0.68 V at
       ss_cold), and the docs take their figures from the final run.
     - mirror_cell at ss_cold; datasheet, section 9

16 Every block drawn
--------------------

With the driver and the detector drawn, every bench simulates the whole
amplifier from the four extracted cells. The driver shares the power stage's
drawing (layout/boosted_stage.tcl), and its leads enter booster.spice at
0.5 pH per um from the lengths that the script prints. Left on the networks
solved for the schematic driver, the drawn driver took S21 at tt from 10.80
to 8.57 dB and mu at ff_cold_cap_wcs to 0.43 (Design failures, entry 34).
The networks were solved again on the four extracted cells, and S21 at tt
then had to hold s21_190_mismatch, whose ten fixed-seed samples at tt lie up
to 0.6 dB below the nominal figure. The attempts, each a solver run from the
previous best and checked with ``signoff sim signoff/booster.toml sparam
--corner tt --samples 10``, are below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - S21 at tt (dB)
     - Least mismatch sample (dB)
     - mu at the crossings
     - Limiting row
   * - 1, networks solved, driver's base line shortened by its drawn lead
     - 10.48
     - 10.00
     - 1.09 / 1.10
     - s21_190_mismatch, on its limit
   * - 2, floors of the driver's K and the crossings' mu lowered to 1.055 and 1.06
     - 10.51
     - 9.94
     - 1.05 / 1.06
     - s21_190_mismatch
   * - 3, the driver's emitter rsil halved in length, solved again
     - 10.48
     - not run
     - 1.06 / 1.08
     - the driver's K at ff_cold, which took back the gain
   * - 4, the driver's series input capacitor from 4.4 to 8 um, solved again (kept)
     - 10.70
     - 10.09
     - 1.16 / 1.17
     - s21_190_mismatch, 0.09 dB above its limit

The spread comes from the kit's HBT mismatch model, which varies each
device's area, and so its capacitances, by 10 percent (one sigma) whatever
its Nx. On the design of attempt 2, doubling the stages' DC degeneration
lowered the stage currents by 10 percent and S21 at tt by 0.29 dB and left
the spread as it was (sigma 0.33 dB),
so the spread is the networks' tuning against the devices' capacitance and
not their currents. In attempt 4 the larger series capacitor lets the drawn
base lead set most of X_in, with 3.7 pH of base line where attempt 1 needed
20.6 pH, so less lossy inductance sits at the driver's base. That raised S21
at tt and the driver's K at ff_cold together, and the margin it gave at the
crossings was spent on the power stage's parallel element (boost at tt from
0.04 to 0.23 dB). The figures of the kept design are from the sign-off run
named in the datasheet.

In standby the output is set by what the off stages pass. With the sink off
the driver's bases sit at gnd and its Vbc at -vcc, where Cbc is smaller than
the cross-coupled capacitors that neutralise it when the stage is on, so the
off driver passes its input to its collectors almost unattenuated and the off
power stage gives about 13 dB of isolation (ac analysis at tt and ss_hot
with the drawn driver, before the networks were solved again). The rejection is that isolation plus the on gain, which is least
at ss_hot.

The lines of the kept design, as ``tclsh tools/solve.tcl`` prints them with
all four cells extracted, are below, each 118 ohm and 2.0 um wide; the n side
mirrors the p side.

.. list-table::
   :header-rows: 1

   * - Line
     - Length (um)
     - Inductance (pH)
     - Degrees at 190 GHz
   * - xdbase, the driver's base line
     - 5.6
     - 3.7
     - 2.1
   * - xdfeed, the driver's collector feed
     - 87.4
     - 57.7
     - 33.5
   * - xpfeed, the power stage's collector feed
     - 117.7
     - 77.8
     - 45.1
   * - xdbypass, xpbypass, the emitters' DC paths
     - 235.1
     - 155.3
     - 90.0
   * - xlpin, xlsin, xltin, the input network
     - 173.9, 1.5, 226.9
     - 114.9, 1.0, 149.9
     - 66.6, 0.6, 86.9
   * - xlpmid, xlsmid, xltmid, the interstage network
     - 161.7, 119.6, 223.8
     - 106.8, 79.0, 147.8
     - 61.9, 45.8, 85.7
   * - xlpout, xlsout, xltout, the output network
     - 99.8, 129.8, 227.1
     - 65.9, 85.8, 150.0
     - 38.2, 49.7, 86.9
