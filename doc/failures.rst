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
