.. ==============================================================================
.. failures.rst   design failures met on the way, with cause and fix
.. ==============================================================================

Design failures
===============

Each entry gives what failed, its cause and its fix. Figures from exploratory
sweeps outside the repository are marked as such. Those sweeps used the kit's
npn13G2 Y-parameters from ngspice and the lumped elements of this design, and
they are not committed.

1. Inductive series elements gave no boost
------------------------------------------

The plan realised X_in and X_out as lumped lines. In an exploratory sweep over
the cross-coupled capacitor, both lines (5 to 30 pH, wire included) and the
emitter resistance, the worst-corner boost of the power stage did not exceed
0.9 dB with K held at 1.08 or more. With 5 pH of base and collector wire
alone, most of the boost at the typical corner was gone, and the phase of A
settled near 120 degrees instead of 180 degrees.

Cause: the series elements rotate Y12 and Y21 by the same factor, and an
inductive rotation moves the phase of A away from 180 degrees for this device.

Fix: capacitive series elements. X_in is a series cap_cmim with the base lead,
and X_out a series cap_cmim after the collector lead, so both also block DC.
The collector is fed from the supply through its own lumped line, which is
part of the output resonance.

2. A high-impedance output tap could not be matched
---------------------------------------------------

A power stage with a 5.4 fF series output capacitor and a 250 pH feed held
K and boost well over the corners in the exploratory sweep, but the simulated
stage wanted a load of 3.7 + j125 ohm (port Q about 34). With Q = 20 lines the
two-stage amplifier reached only 10.4 dB at the typical corner with every
network value left free.

Cause: the embedding was chosen for K and boost alone, and the port Q that it
left was above the line Q.

Fix: the embedding and all three networks are solved together for gain,
input match, bandwidth and mu, with the stage K and boost as constraints, over
the four corners and with the cap_cmim corner shift. Port Q of the stages
stays below 3.

3. Common-mode instability from the tail resistor
-------------------------------------------------

The first stages had a 15 x 34 um rsil tail resistor. The sparam bench at the
typical corner, run by hand with stand-in bias, gave a differential mu of
1.21 and a common-mode mu of 0.17 at 156 GHz.

Cause: the substrate capacitance of the large resistor made the common-mode
emitter impedance capacitive, and a capacitive emitter impedance gives a
negative input resistance. The cross-coupled capacitors add to Cbc in common
mode, which raises the loop gain further.

Fix: a compact 6 um wide rsil tail of the same resistance. The common-mode mu
rose to 1.32 in the same run, and to 1.44 at the typical corner with the real
bias mirror (`signoff sim signoff/booster.toml sparam --corner tt`). It is
still 0.02 at ff_cold, which stays open.

4. Differential and half-circuit reactances in the stage bench
--------------------------------------------------------------

The first stage bench predicted K = -0.15 for the power stage against 1.39
simulated.

Cause: the two-ports of the stage bench are differential (100 ohm), where
every element of the half circuit appears at twice its impedance, and the
parallel element was passed to the gain tool at its half-circuit value.

Fix: the bench doubles the reactance. The prediction now agrees within 0.025
in K and 0.6 degrees in the phase of A at all four corners.

5. The bias law could not follow U
----------------------------------

The corner analysis (Design review, section 3) searched a fixed lossless
embedding for every candidate law. None reached 2 dB of boost at ss_hot with
K of at least 1.05 at ff_cold. The best, a flat law with headroom, gave
1.49 dB for the power stage and 1.46 dB for the driver. The rising law that
the plan proposed gave 1.32 dB on forced currents, and a closed-loop mirror
built by the reviewer did not produce it at all.

Cause: U of the npn13G2 spreads by 6.2 to 6.9 dB from ss_hot to ff_cold, and
the embedding's \|A\| follows only the cap_cmim shift and the device's own
change. The bias law moves the least boost by at most 0.3 dB.

Fix: none for the boost. The law was chosen for headroom (section 3 of the
review), and stage_boost, s21_190 and tone_gain stay pending with their best
figures. This is the second recorded attempt on those rows. The first cut
(an embedding solved with the networks over the four corners, entry 2) was
the first.

6. The PMOS sink mirror ran out of Vsd at ss_cold
-------------------------------------------------

With the reference pin turned into a sink (a PMOS diode on vcc feeding the
HBT references through PMOS outputs), the idle bench at ss_cold gave 4.36 and
5.16 mA per side in the driver and the power stage against 5.0 and 6.0 mA at
tt (``signoff sim signoff/booster.toml idle --corner ss_cold``).

Cause: each PMOS output drain sits at the HBT reference's collector, which is
one Vbe plus the emitter drop plus the base-current balance drop above
ground, so at 1.14 V and -20 C only 0.13 to 0.15 V of Vsd is left, at the
edge of saturation.

Fix, in part: the emitter drop was cut to about 15 mV and the base feeds and
balance resistors were halved. The currents at ss_cold moved by less than
0.01 mA, so the shortfall comes from the PMOS and stays recorded. A wider
PMOS needs a new row pattern in the layout script.

7. The drawn power stage lost its K
-----------------------------------

The first extraction of the power stage gave K = 1.075 at tt and 0.707 at
ff_cold in its own bench, against 1.40 and 1.075 on the schematic with its
2 fF wire estimates (``signoff run signoff/power_stage.toml``). In the
amplifier the extracted stage had K = 0.835 at tt and 0.434 at ff_cold.

Cause: the crossing leads of the cross-coupled capacitors and the in_p wire
between the cross and series capacitors carry more capacitance than the
estimate, and it adds to the parallel element.

Fix: the embedding and the networks are solved on the extracted netlist
(``tools/solve.tcl -extracted power_stage``), where the capacitor sizes are
moved in the extracted netlist and the drawn parasitics stay.

8. Shorter balance resistors shorted the mirror layout
------------------------------------------------------

Halving the length of the base-current balance resistors made the extraction
of the bias mirror fail with bias_driver, bias_power and bias_detector
shorted.

Cause: layout/bias_mirror.tcl places the output capacitors at a fixed offset
below the resistor row and routes the reference rails below the balance
resistors, so a resistor shorter than that offset puts a rail across the
capacitor plates.

Fix: the balance resistors keep their length and double their width, which
halves their resistance as well.

9. The networks solved on the extracted stage still miss at ss_hot
-------------------------------------------------------------------

The third recorded attempt on s21_190, tone_gain and stage_boost is the
chosen law with the embedding and all three networks solved by
tools/solve.tcl on the extracted power stage. Its merit rose over several
runs from S21 at ss_hot of 2.2 dB to about 2.9 dB with the typical corner
held above 11 dB, and the final design gives 2.47 dB at ss_hot with 11.61 dB
at tt (``signoff run signoff/booster.toml``).

Cause: the spread of U between ss_hot and ff_cold (section 5), and the
typical corner's S21 and mismatch samples, which are held first because they
were met before. Searches that put the least corner first pulled S21 at tt
below 10.1 dB.

Fix: none. The rows stay pending with these figures.

10. The drawn base lead undid the boost
---------------------------------------

After the first solve on the extracted cell, the power stage's phase of A was
106 degrees at tt and its boost 0.33 dB (``tools/solve.tcl -rounds 0``, stage
run log).

Cause: the drawn base lead is 28.5 um long (3.4 um of base wire, the cin
lead, the 2 um gap and a 20.7 um TopMetal1 wire from the cross-coupled to the
series capacitor), about 14 pH, against the 5 pH of the first cut. An
inductive X_in rotates the phase of A away from 180 degrees, as in entry 1.
Moving the series input capacitor also moved the drawn lead, because the
layout script places the capacitor beside the degeneration resistors.

Fix: the series input capacitor was cut to 48 fF, which cancels the lead to a
net X_in near zero, and held there while the solver moved the other values.
The phase of A at tt came back to 177 degrees. A layout with the series
capacitor at the cross-coupled capacitor's tap would shorten the lead.

11. A small emitter drop let the pair's currents part
-----------------------------------------------------

With the emitter drop cut to about 15 mV, the 10 mismatch samples of sparam
at tt reached down to 9.74 dB (``signoff sim signoff/booster.toml sparam
--corner tt --samples 10``), and the idle bench with mismatch showed the two
sides of each pair 13 percent apart (5.81 and 5.10 mA in the driver).

Cause: the only DC degeneration private to each side was the 1 ohm emitter
rsil and the base feed, so the pair's Vbe mismatch moved each side's
current freely. The tail resistor and its bypass line are shared.

Fix: each side has its own DC path around the tail, a 300 pH line and a
5 ohm rppd, which the line hides at RF. The mismatch samples now reach down
to 10.50 dB, and the mirror was retuned for the extra 30 mV of drop.

12. The whole sign-off run took over an hour
--------------------------------------------

CI on the clean clone of the previous revision passed in 3783 s, and the
compress run at ff_cold ended without figures at the 30 minute limit of a
single run.

Cause: every transient bench simulated the extracted bias mirror, whose 50,
30 and 30 fingers of 20 um and four dummy fingers extract as 114 PSP
devices. A copy of powerup cut to 1 ns with ngspice's rusage printed
(``signoff sim signoff/booster.toml powerup --corner tt``, with and without
``--schematic``) took 28.3 s against 6.2 s with the mirror's schematic (three
devices), and 23.4 s of it was device loading. The
benches also ran long: compress held each 1 dB step for 1 ns, detector
started each of its 11 steps and 24 probes from the idle point, idle took a
1 ps step over 40 ns with no RF input, and the load sweep, which no row
judges, ran at every corner.

Fix: the mirror's fingers are 33 um (990 and 594 um devices, 30, 18 and 18
fingers), the tallest that the two tap rails keep within the 20 um latch-up
distance, which gives 70 extracted devices and 17.3 s for the same 1 ns.
Compress steps are 0.2 ns (within 0.025 dB and 1.1 mV of 1 ns steps at tt),
detector is one rising staircase of 16 steps of 1.2 ns, idle takes a 10 ps
step (the same figures to the last printed digit), the load sweep moved to
``make loadsweep``, and powerup runs as two benches, one for each port
termination, which can run side by side. In the clean-clone run the benches
started in the order of the rows that name them, so powerup_balun, named by
the project's own rows, started last.

13. A fast device with high MIM capacitance loses K
---------------------------------------------------

At the crossed corner slow_passives (ff transistors at 1.2 V and 27 C, with
the resistor and capacitor corners at wcs), the amplifier's mu fell to 0.51
near 193 GHz, S11 rose to -3.96 dB and S22 to -0.40 dB, and the K of the
power stage and the driver at 190 GHz was 0.48 and 0.42 (``make crossed``,
driver at 5 mA). With the driver at 6.9 mA (entry 14) mu fell to 0.41 and
the driver's K to 0.36. The powerup bench there still showed no ringing with
floating ports or with baluns, so the amplifier is stable in its own 100 ohm
terminations and only conditionally stable.

Cause: the parallel element is a cap_cmim, whose corner moves apart from the
npn13G2's. The locked corners pair a fast device with low capacitance
(ff_cold with cap bcs), which reduces the neutralisation where the device is
strongest, and the crossing undoes that. The power stage's K moves by about
0.3 for each 5 percent of cross-coupled capacitance.

Fix: none. A parallel element that tracks the device was tried on the
driver's schematic in a scratch copy that was not kept: the base-collector
junction of a dummy npn13G2 (Nx=3, base and emitter on in_p, collector on
cross_n) beside a 1.15 um cap_cmim, which gives the same K of 1.448 at tt
with the driver at 5 mA (``signoff sim signoff/booster.toml driver --corner
C`` and ``signoff sim tests/cases/records.toml driver --corner C`` on the
edited netlist). It made
the spread wider: K 0.73 at ff_cold, 2.95 at ss_hot, 1.93 at ss_cold, 0.51
at slow_passives and 2.78 at fast_passives, against 1.24, 1.87, 1.46, 0.42
and 3.51 with the cap_cmim. K follows U of the device more than its
base-collector capacitance, and at the locked ff_cold the low cap_cmim corner
happens to offset the device's high U. The stage currents at slow_passives
are also 19 to 25 percent above tt (idle bench), which raises U further. The
case is listed in signoff/pending.

14. More driver current barely moved its 1 dB point at ss_hot
-------------------------------------------------------------

With the driver at 5 mA per side, its 1 dB point stood -0.16 dB from the
power stage's input 1 dB point at ss_hot and 1.84 dB at ss_cold, against
the 3 dB of the driver_margin row, and the output 1 dB point at ss_hot was
set by the driver (-2.09 dBm).

Raising the driver to 6.9 mA per side at tt (7.1 at ff_cold, 6.3 at ss_hot,
5.7 at ss_cold) through the reference's emitter and balance resistors gave
a margin of 0.10 dB at ss_hot, 2.60 dB at ss_cold and 4.30 dB at tt, and an
output 1 dB point of -2.03 dBm at ss_hot and -0.03 dBm at ss_cold
(``signoff sim signoff/booster.toml compress --corner C``, a copy of this
revision before it was committed). The driver's own 1 dB point rose by
only 0.26 dB at ss_hot for 32 percent more current.

Cause: at ss_hot the power stage's Gma is 3.8 dB, so its input 1 dB point
asks nearly as much power of the driver as the driver can deliver. The
small rise for 32 percent more current points to the driver's swing at its
Vce of 1.09 V, not its current, as the limit there. This was not isolated in
a separate run.

Fix, in part: the higher current was kept, since it also raised S21 at
190 GHz by 0.4 to 0.65 dB at every corner with K of the driver at ff_cold
still 1.12, at 4.7 mW more supply power at tt. This is the first recorded
attempt on driver_margin and output_p1db, which stay pending.

15. A DC drop in the collector feeds traded the slow corners for Vce
--------------------------------------------------------------------

As a first attempt on vce_peak, both stages' collector feeds were taken from
vcc through an rsil drop (about 14 and 17 ohm, 0.23 V at tt) decoupled by a
1.5 pF cap_cmim, in a copy of this revision that was not kept. The idle
Vce at tt fell from 1.15 to 0.91 V. ``signoff sim signoff/booster.toml
compress --corner C`` then gave peak Vce of 1.356 V at tt, 1.283 V at
ss_cold, 1.065 V at ss_hot and 1.660 V at ff_cold, with output 1 dB points of
+0.03, -1.49, -6.46 and +3.37 dBm, and sparam gave S21 at 190 GHz of 11.02,
6.87, 0.64 and 17.95 dB (tone gain at tt 10.92 dB).

Cause: U of the npn13G2 falls with Vce at every corner, most at ss_hot, and
the swing at the 1 dB point at ff_cold is 0.75 V, so even 0.23 V of drop
leaves ff_cold above 1.5 V while the slow corners lose 1 to 2.2 dB of gain
and 1.5 to 4.4 dB of output 1 dB point.

Fix: none. The drop was not kept. Peak Vce at ff_cold needs a smaller swing
at the 1 dB point there, which the gain held at tt does not leave room for
(Design review, section 7). vce_peak stays pending.

16. The gain tool's prediction missed the drawn stage
-----------------------------------------------------

With the power stage extracted, the stage bench's prediction of K missed the
simulated stage by 0.37 to 0.69 and the phase of A by 9 to 11 degrees, and
the driver's prediction of K missed by 0.0203 at ss_hot against a bound of
0.02 (``signoff sim signoff/booster.toml stage|driver --corner C``).

Cause: the bench passed the gain tool one lossless parallel reactance made
from the cap_cmim's drawn size and the lead's inductance. The difference of
the embedded and the open-cross two-ports at 190 GHz (taken once from the two
Touchstone files of the tt run) showed two things. On the drawn cell the
parallel element is 243 ohm, not 260: the wiring beside the cap adds 0.25 fF
from in_p to cross_n, and cross_n carries 1.2 fF to the rest of the cell and
0.58 fF to cross_p, which the lead turns into more through-capacitance. On
both stages the lead's loss (Q of 20) gives the element and its port shunts
real parts, and K at these points moves by 0.02 to 0.05 with them; the lossless
parallel reactance leaves them out.

Fix: the gain tool takes a cross-coupled pair as the impedance of one half
(option ``-zcross R X``), adding the parallel element and the port shunts with
their loss, and the stage bench builds that impedance from the simulated
netlist: the capacitance from in_p to cross_n (less that from in_n), the
capacitance from cross_n to the rest of the cell (to cross_p twice) and the
lead with its loss. The same runs then gave a K error of 0.013 to 0.015 and a
phase error under 0.11 degrees on the drawn power stage, and 0.0023 to 0.0031
and under 0.06 degrees on the driver, at all four corners.

17. More current in both stages left the 1 dB point where it was
----------------------------------------------------------------

As the second attempt on output_p1db and driver_margin, both stages' currents
were raised by about 30 percent at tt (driver 8.8 mA, power stage 7.7 mA per
side, supply power 42.2 mW) through the reference's emitter and balance
resistors, in a copy of this revision with the bias mirror's schematic and
the networks unchanged. ``signoff sim ... compress --corner ss_hot`` gave an
output 1 dB point of -1.94 dBm (-2.03 before) and a driver margin of -0.22 dB
(0.10 before); at ff_cold peak Vce was 1.959 V. sparam gave S21 at 190 GHz of
12.52, 3.19, 8.25 and 19.01 dB at tt, ss_hot, ss_cold and ff_cold, and the
driver's K at ff_cold fell to 1.062.

Cause: a copy of compress that also printed, for each step, the extremes of
Vce and of the collector current of the p-side devices showed that at the
1 dB point at ss_hot both stages swing down to a Vce of 0.72 to 0.73 V with
and without the extra current, while the current's trough rose from 0.5 to
1.7 mA. At 85 C and 1.14 V the gain at 190 GHz collapses where Vce dips
below about 0.72 V, so the swing, not the current, sets the 1 dB point. At
ff_cold the same swing reaches down to 0.50 V.

Fix: none kept. The output power at a knee-limited swing rises only as the
collector load falls (entries 18 and 19).

18. A lower power-stage load traded the boost for output power
--------------------------------------------------------------

As the third attempt on output_p1db and driver_margin and the second on
vce_peak, the networks were solved again with the power stage's collector
load held under 60 ohm per side (``tclsh tools/solve.tcl -extracted
power_stage -rounds 8 -load 60``, from 95 ohm) with the currents of entry 17,
in a copy of this revision whose power stage was redrawn and extracted at the
new sizes. The compress bench gave output 1 dB points of +3.99, -0.19, +2.33
and +6.01 dBm at tt, ss_hot, ss_cold and ff_cold, peak Vce of 1.627, 1.458,
1.506 and 1.783 V, and driver margins of 2.58, -0.62, 1.71 and 5.50 dB. S21
at 190 GHz fell to 11.34 dB at tt (tone gain 11.31 dB) and rose to 3.69 dB at
ss_hot; the power stage's boost fell to 0.07 dB at tt and -0.25 dB at ss_hot.

Cause: the load that the boosted match asks of the power stage (about 95 ohm)
is not the load that gives the most power at a swing limited by the knee.
Less load raises the power at the 1 dB point and lowers the swing for a given
power, so both the output 1 dB point and peak Vce gain, but the stage leaves
its boosted match and needs more drive, so the driver's margin falls.

Fix: none kept. It gives up the power stage's boost (stage_boost) and the
driver margin at tt, which is met now, for 1.8 dB of output 1 dB point at
ss_hot, still short of 0 dBm.

19. A lower driver load met the 1 dB point at ss_hot and lost the gain at tt
----------------------------------------------------------------------------

As the fourth attempt on output_p1db, the third on driver_margin and on
vce_peak, the networks of entry 18 were solved again with the driver's
collector load also held under 50 ohm per side (option -dload of
tools/solve.tcl, from about 85 ohm; ``tclsh tools/solve.tcl -extracted
power_stage -rounds 8 -load 60 -dload 50``). The compress bench gave output
1 dB points of +3.90, +0.12 and +5.80 dBm at tt, ss_hot and ff_cold, driver
margins of 3.56, 0.81 and 5.27 dB and peak Vce of 1.605, 1.406 and 1.738 V.
The solver's sparam runs gave S21 at 190 GHz of 9.98, 3.37, 7.44 and 15.02 dB
at tt, ss_hot, ss_cold and ff_cold.

Cause: as in entry 18, each stage's output power at the knee rises as its
load falls, and its gain falls with it. With both loads low enough for the
output 1 dB point at ss_hot, S21 at tt falls under the 10 dB of
tone_gain_typical, which is met now, and peak Vce at ff_cold stays 0.24 V
over its limit, since its 1 dB point is still 5.8 dBm there.

Fix: none kept. output_p1db, driver_margin and vce_peak stay pending after
three recorded attempts each (entries 14, 17 to 19 and 15, 18, 19), with the
analysis in the Design review, section 7.

20. The first model fit missed S21 by 2 dB
------------------------------------------

The first fit of the Verilog-A model took each section's gain, centre and Q
from a least-squares fit of its block's transfer from 150 to 230 GHz. At tt
the model's S21 at 190 GHz was 10.14 dB against 12.09 dB for the transistors
(``signoff sim signoff/booster.toml model --corner tt``), while the cascade of
the two block two-ports gave 12.10 dB.

Cause: the driver block's transfer (input network, driver and interstage
network) is not one resonance. It falls 2 dB from 190 to 170 GHz but 14.6 dB
from 190 to 230 GHz, and the best single resonance left 2.1 dB rms over the
band, most of it at the carrier.

Fix: each section's shape is fitted from 160 to 220 GHz and its gain is then
set so that the section matches its block at 190 GHz. The error fell to 0.03
to 0.04 dB at the four corners. The model's band stays narrower than the
transistors' (datasheet, section 12).

21. Four line sections missed the impedance of a quarter wave
-------------------------------------------------------------

The first lumped_line with shunt capacitance had four sections, 30 degrees
each at 120 degrees. A 90 degree line at 70 ohm into 70 ohm showed 72.8 ohm at
its input (tests/line.test, case line-2), 4 percent high against a 2 percent
tolerance, while its phase was within 0.6 degrees.

Cause: a lumped pi section with C = l/z0^2 has an image impedance of
z0/sqrt(1 - theta^2/4) for a section of theta radians, 2 percent high at 22.5
degrees, and a quarter wave transforms that error twice.

Fix: eight sections of at most 15 degrees. The same line shows 70.7 ohm and
-90.1 degrees. The powerup bench at tt took 2 min 53 s of CPU with four
sections against 2 min 39 s with the old single-section lines, so eight
sections stay within the time budget.

22. A line's ground pin named gnd was always node 0
---------------------------------------------------

The line test that leaves the line's ground pin floating behind 1 Tohm still
saw the line's capacitance (case line-6).

Cause: ngspice takes a node named gnd as node 0 wherever it appears, also as
a subcircuit pin, so the pin was tied to ground whatever it was connected to.

Fix: the pin is named ref. The top cell's own gnd port has the same property,
so the IP's gnd is node 0 in any deck that includes it (datasheet, section 2).

23. Lines with their capacitance moved the passband off 190 GHz
---------------------------------------------------------------

With every feed, choke and network line turned into a lumped_line with its
shunt capacitance (z0 = 90 ohm), the chokes into quarter-wave shorted lines
and the leads of the drawn cell kept as leads, S21 at 190 GHz fell from 12.09
to 8.61 dB at tt and to -0.79 dB at ss_hot, with the passband's peak (11.0 dB)
moved below 190 GHz and S11 at -7.6 dB (``tclsh tools/solve.tcl -rounds 0``
on the starting values). The driver's K at ff_cold fell from 1.12 to 0.69.

Cause: each feed was first replaced by a shorted line of the same reactance
at 190 GHz, but a shorted line's reactance rises faster with frequency than an
inductor's, and every series line adds its capacitance at both ends, so the
resonances of the networks and of both stages' outputs moved.

Fix: the lines at 110 ohm, which brought the passband's peak at tt to 11.4 dB
(9.9 dB at 190 GHz), then 118 ohm and the embedding and the networks solved
again with the line model (entry 33 and the Design review, section 12).

24. The mirror's currents fell at ss_hot through base current
-------------------------------------------------------------

The stage currents fell 9.0 percent (driver) and 6.5 percent (power stage)
from tt to ss_hot, where the mirror's PMOS outputs still had Vsd to spare.

Cause: the stages' base current was drawn out of the reference current, and
the npn13G2's beta falls from 482 at tt to 201 at ss_hot, so the reference
collector current fell from 0.529 to 0.479 mA while the PMOS output moved 3
percent.

Fix: a PMOS level-shift follower on each reference collector drives the
reference node and supplies the base current, and lifts the collector about
0.46 V above gnd, which also gives the PMOS outputs about 0.6 V of Vsd.

25. Followers with 33 um fingers left the reference no Vce
----------------------------------------------------------

With the followers drawn as the mirror's 33 um PMOS fingers, the reference
HBT had 0.25 V of Vce at tt.

Cause: the follower's Vsg was 0.63 V at that finger width.

Fix: 9.9 um fingers, with a Vsg of about 0.47 V and a reference Vce of about
0.40 V. The lower Vsg rests on the PSP model's finger-width behaviour, which
was not checked against measured data.

26. rsil reference emitters left the currents off at the temperature ends
-------------------------------------------------------------------------

With the reference HBTs at 1 mA over rsil emitter resistors, the stage
currents were 5 percent high at ss_hot and 7 percent low at ss_cold.

Cause: rsil's temperature coefficient (about +3100 ppm/K) against the stages'
own emitter drop at a different current density.

Fix: rppd emitter resistors in the references, whose lower temperature
coefficient cancels the drift. The driver is then -1.6 percent at ss_hot,
-2.1 percent at ss_cold and +6.1 percent at ff_cold against tt.

27. Balance resistors scaled to the new ratio widened the spread
----------------------------------------------------------------

Balance resistors of 8.3 and 7.1 kohm, scaled to the new mirror ratio, moved
ss_hot to -7 percent and ff_cold to +10 percent.

Cause: the larger balance resistors drop more at low beta, which tracks the
slow corners, and the smaller ones lost that.

Fix: the 14.2 and 12.7 kohm balance resistors kept.

28. make layout succeeded with a device missing
-----------------------------------------------

A KLayout PCell run that exits 0 without writing its file left the bias
mirror's GDS with two of its three cap_cmim, and make layout still exited 0.
Planted in a copy (the mirror's PCell helper exiting 0 before writing one
capacitor), the old tree again exited 0, with Magic printing only that the
cell could not be read.

Cause: Magic's gds read only warns on a missing file, Magic exits 0 after a
script error, and device files left by an earlier build could stand in for a
run that wrote nothing. In KLayout 0.30.8 a script that raises SystemExit
with a message also exits 0.

Fix: the PCell helpers delete their old outputs and read their files back,
the Magic scripts check every file, and the Makefile sources each script
under catch so that an error ends Magic with exit 1. The same plants then
stop make layout with exit 2 and the name of the missing device.

29. The jmax warning came from a solver step, not from a current
----------------------------------------------------------------

ngspice printed the kit's jmax warning in the model bench at ff_cold, for the
mirror's 1 um rsil, while no bench at any corner drives a resistor near a
current density the kit's models check.

Cause: the kit's resistor models set no jmax of their own, so the model's
default applies, which no real current here reaches. The warning came from a
first direct operating-point iteration of the power block that had not
converged, where ngspice also reported a temperature of NaN.

Fix: the model bench's decks skip that iteration (.option noopiter) and go to
gmin stepping, with the same operating point, and make test fails on any jmax
warning in the sign-off logs. The emitter rsil of both stages was checked
against the contact rating of the process specification instead (section 30).

30. The emitter rsil ran close to its contact rating
----------------------------------------------------

At +5 dBm of drive at ff_cold the power stage's emitter rsil (12 um wide)
carried 10.06 mA on average (27 mA peak) and the driver's 9.73 mA, against
about 10.5 mA for the roughly 35 contacts of a 12 um head at 0.3 mA each.
The SG13G2 Process Specification limits rsil by its contacts (section 2.7)
and gives 0.3 mA per contact for 11 years at 105 C (section 2.15).

Cause: the resistors were sized for resistance and a short base lead.

Fix: the driver's emitter rsil is 24 um wide and 2.285 um long (1.039 ohm
against 1.041 ohm at tt), with twice the contacts. Drawn the same way, the
power stage's wider resistor pushes its base feed and series input capacitor
outward and lengthens the base lead from 28.5 to 54 um, so the power stage
keeps its 12 um resistor and stays listed in signoff/pending.

31. The landed embedding oscillated at the MIM crossing
-------------------------------------------------------

The landed design, run in the powerup bench with a 200 ohm source and a 25
ohm load at ff_cold_cap_wcs (fast cold npn13G2 with wcs cap_cmim), rang at
289.6 mV differential and was still at 268.6 mV in the last 2 ns, and at
326 mV at ff_cold_passives_wcs (``signoff sim signoff/crossings.toml
powerup_mismatch --corner ff_cold_cap_wcs``). mu there was 0.033 and 0.008,
while the locked corners and the 100 ohm and balun terminations showed no
ringing.

Cause: the embedding had been solved with a fast device only against bcs
MIM, and the fast cold device with wcs MIM over-neutralises both stages
(power stage K 0.35, driver K 0.21 to 0.23 at 190 GHz).

Fix: the crossings are run in their own configuration and the solver holds
the amplifier's mu there (Design review, section 13).

32. The power stage's K prediction missed at ff_cold
----------------------------------------------------

With the power stage's cross-coupled capacitor held small for the crossings,
its K at ff_cold rose to 2.65 and the gain tool's prediction read 0.032 low
(stage_k_prediction, at most 0.02), and 0.019 low at tt.

Cause: the stage bench built the two-port without the parallel element by
leaving the far ends of the cross capacitors open. The floating cross node
still coupled in_p to the output side through the drawn cell's wiring
capacitance (9 aF to coll_n, 13 aF to out_n and more), about 0.015 fF of
extra cross coupling, which the prediction then added again. At K of 2.6 a
change of 1.5 percent in the cross capacitance moves K by 0.3, so that small
coupling was enough.

Fix: the far ends are grounded in that two-port, so the cross capacitors are
only shunts at the input, which leave K and the phase of A as they are. The
error fell to 0.016 at ff_cold and 0.005 at tt, and the driver's stayed at
0.002 to 0.003.

33. Lines at 110 ohm left S21 at tt below the plan
--------------------------------------------------

Solved over the locked corners with 110 ohm lines, S21 at tt reached 11.30 dB
only with the power stage's K at ff_cold at 0.97, and 10.78 dB with the
crossings held, where the driver's K at ff_cold fell to 1.01 (Design review,
section 13, attempts 1 and 2).

Cause: a shorted line used as an inductor has a lower Q than the line itself
(11.7 at 60 degrees for a line Q of 20), and the series lines add loss and
capacitance. With the line Q raised to 40 as a diagnostic, S21 at tt rose by
2.4 dB.

Fix: 118 ohm lines at the kit's least TopMetal2 width, which shortens every
resonating line, and a steep K penalty in the solver. S21 at tt is 10.80 dB
with the crossings held, 0.3 dB below the plan's 11.1 dB, and the mismatch
row holds with 0.21 dB to spare.

34. The drawn driver detuned the amplifier
------------------------------------------

With the driver drawn and the networks left as solved on its schematic, S21
at tt fell from 10.80 to 8.57 dB, S11 rose to -6.96 dB, the driver's K fell to
0.60 at tt and 0.16 at ff_cold, and mu at ff_cold_cap_wcs to 0.43.

Cause: the 19.3 um in_p wire between the cross and series capacitors lies in
series with X_in and adds 12.85 pH to the solved 33.5 pH base line, and the
drawn wiring adds about 0.2 fF to the cross-coupled capacitance.

Fix: the base line was shortened by the drawn lead (20.65 pH), which alone
restored K to 1.05 at tt, and the networks were solved again with all four
cells extracted.

35. The driver's first drawing broke MIM.e and TM1.b
----------------------------------------------------

Cause: the driver's taller emitter resistor (2.285 um) dropped the tail and
the cross capacitor, so the in_p wire ran below the series capacitor's plate
within 0.6 um of its MIM edge.

Fix: the cross capacitor is raised when in_p would pass below the series
plate, which also shortened in_p from 21.7 to 19.3 um and each cross lead
from 17.2 to 14.8 um.

36. A wide degeneration resistor pushed the input capacitor out
---------------------------------------------------------------

Cause: beside the driver's 24 um emitter resistor, the base feed would have
moved the series input capacitor about 12 um further from the base.

Fix: a cell may hang its base feed below the degeneration resistor and join
it to the base on a Metal2 riser. The driver does, the power stage does not,
and the power stage's GDS stayed the same.

37. The extracted detector missed its slope at ss_hot
-----------------------------------------------------

The drawn detector gave 1.90 mV/dB at ss_hot against the 2 mV/dB of
detector_slope (2.35 at tt).

Cause: the drawn base lead adds about 1.3 fF from each base to gnd and a few
tenths of a femtofarad to the emitter and the sense pin, which lowers the
coupling ratio from about 9/(9 + 5) to 9/(9 + 6.6).

Fix: the coupling and dummy capacitors were raised from 2.4 to 2.7 um
(11.4 fF). The slope is 2.19 mV/dB at ss_hot and S21 at tt falls by 0.03 dB.

38. The detector's coupling fault broke TM1.a
---------------------------------------------

Cause: at the kit's least cap_cmim side (1.15 um) the top plate is narrower
than the least TopMetal1 width of 1.64 um, and a lead joined halfway along
the plate left its narrow part exposed.

Fix: each lead covers its whole plate.

39. The model left the transistors away from 190 GHz
----------------------------------------------------

The fitted model peaked at 181 GHz against 186 GHz for the transistors and
was 1.48 dB off at 178 GHz at tt.

Cause: each section's shape was fitted on its own block and its gain then
forced at 190 GHz. One resonance cannot follow the driver block's lopsided
passband, and the fit never saw the cascade.

Fix: the three section shapes are fitted together so that their cascade
follows the cascade of the block two-ports from 170 to 210 GHz, each
section's gain still held to its block at 190 GHz. The row model_band_error
holds the model within 1 dB from 175 to 205 GHz.

40. The first joint fit invented gain below the band
----------------------------------------------------

Cause: with the cost counted inside the band alone, the fit placed a Q 55
resonance at 153 GHz at ss_hot, which gave the model up to 14 dB more gain
than the transistors at 154 GHz and a 3 dB bandwidth of 2 to 3 GHz.

Fix: at every file point the cascade may rise at most 0.5 dB above the
blocks, and each Q is held at 20 or less.

41. The supply current after turn-off decays slowly
---------------------------------------------------

The first pulsed bench read the standby supply 10 to 17 ns after the sink
turned off and found 248 uA at tt against 2.2 uA at the standby operating
point.

Cause: with the sink off, the mirror's gate node (about 5 pF of PMOS gate)
charges toward vcc through the diode-connected PMOS alone, whose current
falls in subthreshold roughly as the inverse of time, and the stages mirror
that current.

Fix: none in the circuit. The row standby_supply judges the standby
operating point, and the pulsed bench prints the supply current 13 to 15 ns
after the edge, which the datasheet gives. A resistive pull-up of the gate
node with a 10 ns time constant would be about 2 kohm and take about 0.3 mA
of the sink's 1 mA when it is on.

42. The drawn driver left the mismatch row on its limit
-------------------------------------------------------

Solved again with all four cells extracted, S21 at tt reached 10.48 dB and
the least of the ten mismatch samples 10.00 dB, and lowering the stability
floors or the driver's emitter resistance bought no more than 0.03 dB
(Design review, section 16).

Cause: the driver's X_in was set by 33 pH of lossy base inductance against a
30 fF series capacitor, and the drawn lead's capacitance and the emitter and
cross leads held the driver's K at ff_cold close to its row.

Fix: the driver's series input capacitor was raised from 4.4 to 8 um, so
that the drawn lead and 3.7 pH of line set X_in. S21 at tt rose to 10.70 dB,
the least mismatch sample to 10.09 dB, and mu at the crossings to 1.16.
