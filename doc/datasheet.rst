.. ==============================================================================
.. datasheet.rst   manifold-booster 190 GHz differential power driver
.. ==============================================================================

manifold-booster datasheet
==========================

1 Design
--------

manifold-booster is a 190 GHz differential power driver in IHP SG13G2 for the
illuminator of an active sub-THz imaging sensor. Two common-emitter npn13G2
pairs (Nx = 4) are each embedded in a linear lossless network that brings them
near Rollett K = 1 with the phase of A = Y21/Y12 near 180 degrees, which lifts
their available gain above Mason's U. The parallel element is a cross-coupled
cap_cmim pair, the series elements are the input and output capacitors with
their leads, and each stage is held at K of at least 1.05. A mirror biases
both stages from a 1 mA reference that an external sink draws from the iref
pin, and an HBT envelope detector on the output gives a differential voltage
that rises with the output power.

The signal path is shown below.

.. code-block:: text

              vcc                     vcc                      vcc
               |                       |                        |
   in_p/in_n -> input   -> driver_stage -> interstage -> power_stage -> output  -> out_p/out_n
               network     (boosted)       network      (boosted)      network       |
                              ^                            ^                         v
                              |                            |               envelope_detector -> det_p/det_n
   iref <--------------- bias_mirror ---------------------+-------------------------^

The leaf cells (driver_stage, power_stage, bias_mirror, envelope_detector) are
xschem schematics. The networks, leads, feeds and the top cell are SPICE in
spice/booster.spice. Every line is a 118 ohm TopMetal2 line over the Metal1
ground with skin-effect loss (Q = 20 at 190 GHz) and its shunt capacitance,
in eight lumped sections (spice/lumped_line.spice), and the feeds and chokes
are shorted lines. The power stage and the bias mirror are drawn in Magic and
simulated from their extracted netlists. The driver and the detector are
simulated from their schematics. The embedding is held so that the amplifier
stays unconditionally stable with a fast cold npn13G2 and the cap_cmim at its
high corner, which the kit's locked corners do not pair (section 8).

Unless a section names another command, every figure in this datasheet is
from ``signoff run`` of signoff/booster.toml, signoff/crossings.toml and
signoff/power_stage.toml in ``.ci/run`` on a clean clone of commit 1e0fab4.

2 Ports
-------

The top cell is ``booster in_p in_n out_p out_n det_p det_n iref vcc gnd``
(spice/booster.spice, symbol xschem/booster.sym).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in_p, in_n
     - input
     - 190 GHz, 100 ohm differential, DC-blocked inside
   * - out_p, out_n
     - output
     - into a 100 ohm differential load, DC-blocked inside
   * - det_p, det_n
     - output
     - detector voltage, det_p - det_n rises with output power, load 100 kohm
       or more on each pin
   * - iref
     - input
     - 1 mA drawn out of the pin by a sink to gnd, the pin stays at least
       0.25 V above gnd
   * - vcc
     - supply
     - 1.2 V (1.14 to 1.26 V)
   * - gnd
     - supply
     - ground and substrate

ngspice takes a node named gnd as node 0, also as a subcircuit pin, so the
IP's gnd is the deck's ground wherever it is connected.

3 Operating conditions
----------------------

The amplifier is specified over the four corners below, which set the kit's
MOS, resistor, capacitor and HBT corners together.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Passives and HBT
     - vcc (V)
     - Temperature (C)
   * - tt
     - typical
     - typical
     - 1.20
     - 27
   * - ss_hot
     - slow
     - wcs
     - 1.14
     - 85
   * - ss_cold
     - slow
     - wcs
     - 1.14
     - -20
   * - ff_cold
     - fast
     - bcs
     - 1.26
     - -20

The stability rows are also judged at three crossings of a fast cold device
with passives that the locked corners do not pair, since the cap_cmim (back
end) and the npn13G2 (front end) vary independently on silicon.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS and HBT
     - Resistors
     - cap_cmim
     - vcc (V)
     - Temperature (C)
   * - ff_cold_cap_typ
     - fast
     - bcs
     - typical
     - 1.26
     - -20
   * - ff_cold_cap_wcs
     - fast
     - bcs
     - wcs
     - 1.26
     - -20
   * - ff_cold_passives_wcs
     - fast
     - wcs
     - wcs
     - 1.26
     - -20

The source and the load are 100 ohm differential. The reference is a 1 mA
sink to gnd with at least 100 kohm of output resistance.

4 Results
---------

Every row of the specification and every own row of the project is listed
below with its figure at each corner. For a mismatch row the figure is the
worst of ten fixed-seed samples at tt. The Netlist column says what was
simulated: extracted where every cell of the bench is drawn, extracted with a
schematic driver or detector where the bench also holds one of those, and
model for a figure of the fitted Verilog-A model. Status pending means the
row is listed in signoff/pending with its reason (section 14).

.. include:: results_table.rst

The table is written by ``tclsh tools/results_table.tcl`` from the
spec/values.csv of ``signoff run signoff/booster.toml`` in ``.ci/run`` on a
clean clone, as its first line says.

5 Small-signal response
-----------------------

S21, S11 and mu against frequency come from the sparam bench at the four
corners (``make curves``, tools/plots.tcl). The 3 dB passband runs from 168 to
200 GHz at tt, 155 to 196 GHz at ss_hot, 162 to 196 GHz at ss_cold and 179 to
205 GHz at ff_cold, and S21 at 190 GHz falls by 14.1 dB from ff_cold to
ss_hot, largely because the npn13G2's U does (Design review, section 3).

.. image:: plots/s21.png
.. image:: plots/s11.png
.. image:: plots/mu.png

6 Large signal
--------------

The compress bench sweeps the available drive from -25 dBm in 1 dB steps of
0.2 ns and reads the output power, the power into the power stage and the
peak Vce of every signal-path HBT. Its figures are below, with the three
crossings, where the bench runs without a row on the 1 dB point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output 1 dB point (dBm)
     - Driver 1 dB point (dBm)
     - Driver margin (dB)
     - Peak Vce (V)
     - Saturated output (dBm)
   * - tt
     - +3.14
     - +2.60
     - 3.48
     - 1.735
     - 5.55
   * - ss_hot
     - -0.89
     - +0.18
     - -0.13
     - 1.467
     - 2.65
   * - ss_cold
     - +1.65
     - +1.51
     - 2.05
     - 1.593
     - 4.02
   * - ff_cold
     - +5.33
     - +4.53
     - 6.94
     - 1.956
     - 7.22
   * - ff_cold_cap_typ
     - +5.23
     - +4.26
     - 7.60
     - 1.952
     - 7.04
   * - ff_cold_cap_wcs
     - +5.02
     - +3.79
     - 8.29
     - 1.940
     - 6.84
   * - ff_cold_passives_wcs
     - +4.95
     - +3.68
     - 8.30
     - 1.930
     - 6.80

At ss_hot both stages swing down to a Vce near 0.72 V at the 1 dB point, below
which the device's gain at 190 GHz collapses, so the output 1 dB point there
is set by the swing and not by the stage currents (Design failures, entries
17 to 19). Peak Vce exceeds 1.5 V at tt, ss_cold and ff_cold, most at
ff_cold, where the swing at the 1 dB point starts from a DC Vce of 1.22 V.

.. image:: plots/compression.png

7 Mismatch
----------

Ten fixed-seed mismatch samples of the sparam bench at tt, in the sign-off
run, gave S21 at 190 GHz from 10.21 to 11.24 dB and mu from 1.245 to 1.247.
The recorded run ``signoff sim signoff/booster.toml sparam --corner ss_hot
--samples 10`` on the same commit gave S21 from 2.47 to 3.53 dB and
common-mode mu from 1.392 to 1.407.

8 Stability
-----------

mu of the differential two-port stays above 1.22 and the common-mode mu
above 1.40 from 1 to 400 GHz at every locked corner, and above 1.12 and 1.40
at the crossings of section 3. The powerup bench ramps the supply and the
reference and then kicks each stage one-sided and in common mode, with
floating 100 ohm ports, with centre-tapped baluns on both ports whose taps are
grounded through 8 pH, and with a 200 ohm source and a 25 ohm load. The
output rang at most 1.7e-8 mV differential and 1.2e-4 mV in common mode with
floating ports, 9.3e-11 and 8.6e-7 mV with the baluns and 7.5e-9 and 1.2e-4 mV
with the mismatched terminations at the locked corners, and at most 3.1e-8
and 6.3e-5 mV at the crossings, against a limit of 1 mV. The landed design,
before the crossings were held, rang at 290 mV with the mismatched
terminations at ff_cold_cap_wcs (Design failures, entry 31), so the bench sees
that oscillation. With the cross-coupled capacitors doubled (``make
unstable``) the output rang at 1207 mV, so the bench still sees an
over-neutralised amplifier. The power stage's K at 190 GHz
is at least 2.48 at every locked corner and the driver's at least 1.08, and at
the crossings they fall to 0.88 and 0.34, where the loss paths of the
networks hold the amplifier's mu (Design review, section 12).

9 Bias and supply
-----------------

The idle bench reads the stage currents from the devices after a 1 ns supply
and reference ramp, with no RF input, and then steps the supply to 1.14 V and
to 1.26 V in the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Driver (mA per side)
     - Power stage (mA per side)
     - Driver Vce (V)
     - Power stage Vce (V)
     - v(iref) (V)
     - Supply power (mW)
     - Change from 1.14 to 1.26 V, driver / power stage (%)
   * - tt
     - 7.01
     - 5.99
     - 1.152
     - 1.158
     - 0.503
     - 35.3
     - 2.87 / 2.86
   * - ss_hot
     - 6.85
     - 6.00
     - 1.088
     - 1.095
     - 0.410
     - 33.1
     - 2.20 / 2.18
   * - ss_cold
     - 6.83
     - 5.89
     - 1.092
     - 1.098
     - 0.385
     - 32.8
     - 2.86 / 2.81
   * - ff_cold
     - 7.51
     - 6.28
     - 1.213
     - 1.220
     - 0.605
     - 39.0
     - 3.79 / 3.73

Each stage's current stays within 7.1 percent of its tt value at every corner
(rows driver_current and power_current). The mirror's PMOS outputs keep about
0.6 V of Vsd behind the level-shift followers, which also supply the stages'
base current, so neither the slow corners nor the supply move the currents
much (Design review, section 15). At start-up the followers let the stage
currents overshoot by 54 percent at tt for a few nanoseconds.

10 Detector
-----------

The detector is a pair of emitter followers whose bases are coupled to
out_p and out_n through 9 fF, against a matched pair whose bases are held at
AC ground, so det_p - det_n carries the rectified output while the common
bias and its drift appear on both outputs. Each output has an rppd load and
a 0.1 pF filter. The detector bench gave a least slope between 1 dB steps from -10 to
0 dBm of output of 2.75 mV/dB at tt and 2.23 mV/dB at ss_hot (2.87 mV/dB at
ss_cold and 3.20 mV/dB at ff_cold).

.. image:: plots/detector.png

11 Area
-------

The drawn power stage occupies 2165 um2 (bounding box, 59.5 by 36.4 um) and
the bias mirror 13671 um2 (121.6 by 112.4 um). The driver and the detector are
not drawn. The lines outside the drawn cells are 2 um wide and 1.5 to 235 um
long (Design review, section 12), about 4.2 mm of line in all.

.. image:: plots/power_stage.png
.. image:: plots/bias_mirror.png

12 Behavioural model
--------------------

model/booster.va is a Verilog-A model of the whole amplifier, compiled by
OpenVAF (``make model``). It has the IP's ports and three resonators in
cascade: the driver section (gain, centre, loaded Q), the power section
(gain, centre, loaded Q) and the output network's band shape (centre, loaded
Q, unity gain at its centre). A Rapp soft limiter sits ahead of each gain
section, set by a clip amplitude and a knee. The detector squares the output,
filters it with one pole and maps the mean square through
slope * ln(1 + mean square / knee^2) plus an offset. The iref pin sources
its current from vcc through a drop and 100 ohm, and the supply current
follows it.

The model bench (benches/model.tcl) fits the model at each corner from three
block simulations on the same netlists as the sign-off run: the driver block
(input network, driver and interstage network, cut at the power stage's
input) and the power block (power stage, output network and detector) as
two-ports and as drive sweeps, and the detector alone as a drive sweep. The
two-ports are cascaded in model/fit.tcl. Each section's shape is fitted from
160 to 220 GHz and its gain is set to match its block at 190 GHz. Each
limiter is fitted to its block's compression, and the detector law and its
time constant to the detector's steps. The pin drop and the supply current
come from the blocks' operating points, the detector's own idle current left
out. The fit
never reads the whole amplifier's S21. The bench then runs the model and
compares its S21 at 190 GHz with a two-port of the whole transistor amplifier.
The model's figures at each corner are below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model S21 at 190 GHz (dB)
     - Transistor S21 (dB)
     - Error (dB)
     - Model output 1 dB point (dBm)
     - Model saturated output (dBm)
     - Model detector slope (mV/dB)
   * - tt
     - 10.77
     - 10.80
     - 0.035
     - +3.37
     - 5.82
     - 2.15
   * - ss_hot
     - 2.98
     - 3.02
     - 0.031
     - -0.19
     - 3.15
     - 1.80
   * - ss_cold
     - 7.62
     - 7.66
     - 0.033
     - +2.05
     - 4.28
     - 2.17
   * - ff_cold
     - 17.04
     - 17.07
     - 0.037
     - +5.36
     - 7.34
     - 2.27

These figures are from ``signoff sim signoff/booster.toml model --corner C``
on this revision, the same runs that the sign-off run makes. The model's
output 1 dB point is 0.03 to 0.70 dB above the transistors'. Its limiters are
fitted to each block compressing alone, and the cause of the difference was
not isolated. Its detector slope is 0.43 mV/dB lower at ss_hot than the
detector bench's (1.80 against 2.23 mV/dB, under the 2 mV/dB that
model_detector_slope holds at tt alone). The detector block is driven from a
100 ohm source, while the detector bench drives it through the amplifier's
output network, and which of the two sets the difference was not isolated. Its
3 dB bandwidth (24 to 29 GHz) is narrower than the transistors' (26 to 41
GHz), because a single resonance does not follow the driver block's asymmetric
passband. The model's AM-PM stays under 0.1 degree up to its 1 dB point,
since its limiters are memoryless and real, so it does not stand for the
transistors' AM-PM.

The model fault (tests/faults/detector_coupling_small.patch) draws the
detector's coupling capacitors at the kit's smallest size. The fitted
detector slope then falls and model_detector_slope fails in the sign-off
run.

Long records through the model are made by ``make records``
(tools/records.tcl, written to build/records/records.txt), which fits the
model at each corner with the model bench and then drives it alone:
compression, AM-PM and the detector from -30 to +12 dBm of available drive in
1 dB steps, and a two-tone test at 189.5 and 190.5 GHz from -36 to -6 dBm per
tone. The figures below are from ``make records`` on this revision, whose
fits printed the same figures as the model bench of the sign-off run. They
come from the model, not from the transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output 1 dB point (dBm)
     - AM-PM up to it (deg)
     - IM3 at -20 dBm per tone (dBc)
     - IM3 at -12 dBm per tone (dBc)
     - Detector at -30 / -10 / 0 / +5 dBm drive (mV)
   * - tt
     - +3.45
     - 0.07
     - -60.2
     - -27.7
     - 1.5 / 76.5 / 153.1 / 159.0
   * - ss_hot
     - -0.13
     - 0.05
     - -66.1
     - -40.4
     - 0.4 / 14.9 / 73.3 / 96.3
   * - ss_cold
     - +2.12
     - 0.07
     - -70.1
     - -34.4
     - 1.0 / 47.1 / 124.5 / 132.1
   * - ff_cold
     - +5.45
     - 0.04
     - -44.6
     - -16.7
     - 6.3 / 168.0 / 197.0 / 198.3

The record's 1 dB point is interpolated on 1 dB steps of 0.3 ns and differs
from the model bench's by up to 0.09 dB. Below its knee the Rapp limiter has
no third-order term, so the model's IM3 rises faster than 3 dB per dB and no
intercept is quoted; it is not a prediction of the transistors' IM3.

13 Changes from the MOS original
--------------------------------

The technique comes from the gain-boosted 28 nm FD-SOI MOS amplifier of the
reference thesis (Development of integrated emission architectures for THz
applications in 28nm FD-SOI CMOS technology, S. Sadlo, 2023, sections 4.1 to
4.5). Three things were changed.

- The active device is the npn13G2 HBT, whose U at 190 GHz is 6.9 dB at tt
  at the stage's current. Its Cbc is the feedback that the cross-coupled pair
  cancels.
- Lines are lumped sections with a stated Q of 20 at 190 GHz and the shunt
  capacitance of a stated characteristic impedance, outside the drawn core.
  A TopMetal2 line over the Metal1 ground spans about 118 ohm at the kit's
  least TopMetal2 width (2 um) to 39 ohm at 40 um. This range was found with
  Hammerstad and Jensen's microstrip formulas (tools/microstrip.tcl, tested in
  tests/line.test against a textbook case) on the kit's typical layer stack
  for parasitic extraction: 14.1 um of oxide (relative permittivity 4.1)
  between Metal1 and TopMetal2, and a 3 um thick TopMetal2. The oxide cover
  above the line is not counted, so z0 is a few percent high. Every line of
  the design is 118 ohm at the least width of 2 um, with an effective
  permittivity of 2.8 and 0.66 pH per um, so a quarter wave at 190 GHz is
  about 235 um long. A narrow line keeps the resonating feeds and network
  lines short, which raises their Q as inductors. The
  leads inside the core are drawn and enter the netlist at 0.5 pH per um
  without capacitance, which the extraction holds.
- The supply is 1.2 V (1.14 to 1.26 V) over -20 to 85 C, so that the peak
  collector-emitter voltage is meant to stay under the npn13G2's breakdown
  near 1.6 V. The design does not hold that at tt, ss_cold and ff_cold
  (section 6).

14 Open rows
------------

The rows below are not met and are listed in signoff/pending with their best
figure and the analysis that limits them. tone_gain, s21_190, stage_boost,
output_p1db and vce_peak carry out_of_reach records in the locked limits, and
driver_margin stands after three recorded attempts (Design failures).

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Limit
     - What limits it
   * - tone_gain, s21_190
     - 2.98 and 3.01 dB at ss_hot
     - at least 10 dB
     - U of the npn13G2 falls 6.5 dB from ff_cold to ss_hot, and no fixed
       embedding that holds K at ff_cold and the amplifier's mu at the MIM
       crossings keeps the gain at ss_hot
   * - stage_boost
     - -0.48 dB at ss_hot
     - at least 2 dB
     - the power stage's parallel element is held where the amplifier stays
       stable with a fast device and wcs MIM
   * - output_p1db
     - -0.89 dBm at ss_hot
     - at least 0 dBm
     - the Vce knee near 0.72 V at 85 C and the boosted match's load
   * - driver_margin
     - -0.13 dB at ss_hot
     - at least 3 dB
     - the driver swings to the same knee as the power stage
   * - vce_peak
     - 1.956 V at ff_cold
     - at most 1.5 V
     - the swing at the 1 dB point at the cold fast corner

Also open: the mirror's start-up overshoot (section 9), and S21 at 190 GHz
at the recorded crossings of slow devices with opposite passives (4.92 dB at
fast_passives, 8.08 dB at ss_cold_high, ``make crossed``).
