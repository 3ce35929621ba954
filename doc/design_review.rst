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
the fix or the reason for none, and the test or run that covers it. Figures
are from the schematic.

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
       corners, with the cap_cmim corner shift. The measured spread is still
       too wide (section 2), so the corner closure remains open.
     - stage and driver benches at all four corners (section 2)
   * - DR2
     - The slow-corner budget ignored 85 C. S21 at ss_hot was about 7 to 8 dB.
     - blocking
     - ss_hot is measured first. S21 at ss_hot is 3.1 dB, below the 10 dB
       limit, and stays pending.
     - sparam at ss_hot (section 2)
   * - DR3
     - An emitter-follower helper needs the iref pin above the supply, and a
       280:1 ratio loses half the current to base current at ss_hot.
     - blocking
     - No helper, a diode-connected Nx=1 reference at 1 mA, ratios 12 and 10,
       and a base-current balance resistor in the reference's base path.
       Without a helper v(iref) still reaches 1.22 V at ss_hot (section 3).
     - idle bench at all four corners (section 3)
   * - DR4
     - The driver was asked for a 1 dB point equal to the power stage's
       input 1 dB point, with no interstage loss or margin.
     - blocking
     - The driver runs at 5 mA per side with the same devices as the power
       stage. Its 1 dB point is measured with the interstage probed.
     - compress at tt, ss_cold and ff_cold, driver_op1db_dbm (section 4)
   * - DR5
     - At 10 mA per side into 35 ohm the peak Vce at ff_cold is 1.55 to
       1.60 V.
     - blocking
     - Power stage at 6 mA per side. Peak Vce is measured up to the 1 dB
       point.
     - compress at ff_cold and ss_cold, vce_peak_v (section 4)
   * - DR6
     - The Gma load at K = 1.05 has a port Q of about 16, which Q = 15 lines
       cannot match.
     - blocking
     - The networks are solved with the stages, and the stage port Q stays
       below 3. Line Q is 20.
     - load sweep of the power stage (section 4), tone at tt
   * - DR7
     - The cross-coupled capacitor landed on the base, so X_in lay outside
       the parallel loop.
     - major
     - The capacitor spans the outer nodes, and every lead inside the loop
       is a lumped line at the SPICE level.
     - stage bench: predicted and simulated K within 0.025 and the phase of A
       within 0.6 degrees at all four corners, with X_in of +13 ohm in the
       driver
   * - DR8
     - A symmetric power-up never excites a differential oscillation.
     - major
     - A 2 ps current kick into one base of each stage and into the
       interstage.
     - powerup bench, and a recorded run with the cross-coupled capacitors
       doubled (section 5)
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
     - Own pending keys power_stage_layout and bias_mirror_layout, and every
       figure labelled schematic.
     - signoff/pending, README results table
   * - R1
     - Series elements do not change A0 = Y21/Y12, so partial
       neutralisation cannot reach the phase of A at pi, and Cbc tracking
       works against both corner rows.
     - blocking
     - The partial-neutralisation rule was dropped. The stages use series
       capacitors, and the embedding was solved over all four corners.
       Holding K from 1.05 at ff_cold to the boost bound at ss_hot is not
       reached yet (section 2).
     - stage and driver benches at all four corners
   * - R2
     - A differential antenna feed leaves the common mode open, and
       common-mode stability was never required.
     - blocking
     - Own row mu_common_mode (sparam.mu_cm_min at least 1.05 at every
       corner). Every loss path runs from line to ground. A large tail
       resistor gave a common-mode mu of 0.17 and was replaced. The row is
       met at tt (1.44) and fails at ff_cold (0.02).
     - sparam at every corner, powerup with the output left open in common
       mode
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

2 Corner table of the embedded stages
-------------------------------------

The table below was made with ``signoff sim signoff/booster.toml stage
--corner C``, ``... driver --corner C`` and ``... sparam --corner C`` for each
corner C, on the schematic. U is that of one bare npn13G2 (Nx=4) at the
operating point of the embedded stage, and boost is Gma of the embedded stage
less that U, both at 190 GHz.

.. list-table::
   :header-rows: 1

   * - Stage
     - Corner
     - U (dB)
     - K
     - Phase of A (deg)
     - Gma (dB)
     - Boost (dB)
   * - power
     - tt
     - 6.60
     - 1.400
     - 178.3
     - 8.71
     - 2.12
   * - power
     - ss_hot
     - 2.98
     - 2.151
     - 161.8
     - 3.60
     - 0.62
   * - power
     - ss_cold
     - 5.24
     - 1.506
     - 171.7
     - 6.96
     - 1.72
   * - power
     - ff_cold
     - 9.94
     - 1.015
     - -167.0
     - 14.41
     - 4.47
   * - driver
     - tt
     - 6.48
     - 1.259
     - 147.3
     - 7.67
     - 1.19
   * - driver
     - ss_hot
     - 3.01
     - 1.891
     - 134.1
     - 2.67
     - -0.34
   * - driver
     - ss_cold
     - 5.15
     - 1.278
     - 139.3
     - 6.05
     - 0.89
   * - driver
     - ff_cold
     - 9.79
     - 0.975
     - 160.3
     - none (K below 1)
     - none

S21 at 190 GHz is 12.1 dB at tt, 3.1 dB at ss_hot, 9.0 dB at ss_cold and
18.5 dB at ff_cold. The common-mode mu falls to 0.02 at ff_cold.

U moves by 7 dB between ss_hot and ff_cold, where the plan expected about
5.4 dB. A fixed embedding therefore cannot hold both ends. With the phase of A
at pi, K + 1 = (\|A\| + 1)^2 / (2 \|A\| U), so \|A\| would have to follow U by
a factor of about 4.8 from ss_hot to ff_cold. The cap_cmim corner shift
(plus or minus 10 percent against an almost constant Cbc) supplies part of
that, and the device itself a factor of 1.9. The corner closure must add a
bias that raises gm at ss_hot and lowers it at ff_cold, or accept a lower K
window with more margin taken from the ff_cold gain. This is the input to the
next step of the work, and every corner row that it touches stays pending.

3 Bias at every corner
----------------------

The table below was made with ``signoff sim signoff/booster.toml idle
--corner C``. Currents are per side, from the drop across each collector feed,
averaged from 35 to 40 ns of a transient after a 1 ns supply and reference
ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Driver (mA)
     - Power stage (mA)
     - v(iref) (V)
     - Supply power (mW)
   * - tt
     - 5.03
     - 5.96
     - 1.125
     - 27.6
   * - ss_hot
     - 5.00
     - 5.96
     - 1.217
     - 26.3
   * - ss_cold
     - 5.03
     - 5.96
     - 1.180
     - 26.3
   * - ff_cold
     - 4.95
     - 5.87
     - 1.069
     - 28.4

Every stage current is within 2 percent of its target (5 and 6 mA). The
reference pin needs 1.22 V of compliance at ss_hot and 1.18 V at ss_cold,
above the 1.14 V supply of those corners, because a power stage base sits at
a Vbe of 0.95 V plus the 0.19 V tail drop, and the base-current balance adds
its own drop. The plan expected 1.0 to 1.06 V. The reference source must
therefore come from a rail at least 0.1 V above vcc, or the tail drop must
fall in the corner closure. This is open.

4 Large signal and load
-----------------------

The compress bench (``signoff sim signoff/booster.toml compress --corner C``)
gave the figures below. The 1 dB points are output powers, and the driver's is
the power delivered into the power stage input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output 1 dB point (dBm)
     - Driver 1 dB point (dBm)
     - Peak Vce (V)
     - Saturated output (dBm)
   * - tt
     - +1.20
     - +0.90
     - 1.42
     - +3.67
   * - ss_hot
     - -4.45
     - -2.70
     - 1.08
     - +0.28
   * - ss_cold
     - -0.31
     - -0.46
     - 1.31
     - +2.11
   * - ff_cold
     - +3.73
     - +2.05
     - 1.67
     - +5.81

The driver compresses at about the same drive as the power stage, not 3 dB
later as the plan asked (DR4). Peak Vce at ff_cold is 1.67 V, above the 1.5 V
limit (DR5), because the ff_cold gain drives the power stage further into
compression before the 1 dB point. Both stay open for the corner closure.

The load sweep (``signoff sim signoff/booster.toml loadsweep --corner tt``)
varies the differential load of the whole amplifier. Small-signal gain is
highest near the 100 ohm load that the networks were designed for, and the
output power at +2 dBm of drive rises with the load.

.. list-table::
   :header-rows: 1

   * - Load (ohm)
     - Small-signal gain (dB)
     - Output at +2 dBm drive (dBm)
   * - 50
     - 11.40
     - 2.52
   * - 70
     - 11.82
     - 3.17
   * - 100
     - 11.99
     - 3.63
   * - 140
     - 11.90
     - 3.81

5 Stability in the time domain
------------------------------

The powerup bench held ringing below 1e-7 mV (differential) and 1e-6 mV
(common mode) at every corner in ``signoff run signoff/booster.toml``, after
kicks that moved the output by 88 to 176 mV. ``make unstable`` doubles every
cross-coupled capacitor in a copy of the tree and runs the same bench at tt.
There the output rang at 970 mV differential and 77 mV common mode over the
last 2 ns, so the bench catches an oscillating amplifier.

The common-mode mu of 0.02 at ff_cold did not show as ringing with the
floating 100 ohm loads of the powerup bench. A potentially unstable common
mode only oscillates with some terminations, so the sparam row, not the
powerup bench, is the gate for it.
