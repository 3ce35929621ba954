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
are shorted lines. Every leaf cell is drawn in Magic and every bench
simulates the whole amplifier from the four extracted netlists, with the
drawn leads entering at 0.5 pH per um. The embedding is held so that the
amplifier stays unconditionally stable with a fast cold npn13G2 and the
cap_cmim at its high corner, which the kit's locked corners do not pair
(section 9).

Unless a section names another command, every figure in this datasheet is
from ``signoff run`` of signoff/booster.toml, signoff/crossings.toml and the
four cell configurations in ``.ci/run`` on a clean clone of commit 229d799.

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
     - 190 GHz, 100 ohm differential. Each pin has a resistive DC path to
       gnd through the input network's shunt loss resistors, so a source at a
       DC level needs its own blocking capacitor
   * - out_p, out_n
     - output
     - into a 100 ohm differential load. Each pin has a resistive DC path to
       gnd through the output network's shunt loss resistors, so a load at a
       DC level needs its own blocking capacitor
   * - det_p, det_n
     - output
     - detector voltage, det_p - det_n rises with output power, load 100 kohm
       or more on each pin
   * - iref
     - input
     - 1 mA drawn out of the pin by a sink to gnd, the pin stays at least
       0.25 V above gnd. 0 mA is standby (section 11)
   * - vcc
     - supply
     - 1.2 V (1.14 to 1.26 V)
   * - gnd
     - supply
     - ground and substrate

ngspice takes a node named gnd as node 0, also as a subcircuit pin, so the
IP's gnd is the deck's ground wherever it is connected.

3 Absolute maximum ratings
--------------------------

Stress beyond the ratings below can damage the IP. They are not operating
conditions, and the specified figures hold only within section 4.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Rating
     - Basis
   * - vcc
     - 1.32 V
     - 10 percent above nominal. With no RF input the pairs' DC Vce is then
       1.28 V at ff_cold (idle bench with ``--at vdd=1.32``), below the
       npn13G2's least BVceo of 1.4 V (SG13G2 Process Specification,
       section 3.1), and the mirror's PMOS are the thin-oxide 1.2 V devices
       (same document, section 1)
   * - iref, no RF input
     - 1.5 mA
     - the stages' currents scale with iref, and the power stage's emitter
       rsil has 35 contacts at 0.3 mA each (same document, section 2.15),
       10.5 mA, against 6.28 mA per side at 1 mA at ff_cold (idle bench)
   * - iref, with drive up to +5 dBm
     - 1.0 mA
     - the power stage's mean collector current at +5 dBm of drive is
       10.04 mA at ff_cold (compress bench), against the same 10.5 mA, and
       10.7 mA at the MIM crossings (section 7), so drive held under the
       rating below keeps it there
   * - iref pin voltage
     - gnd to vcc
     - the pin is the gate and drain of the mirror's PMOS
   * - Available input power
     - see below
     - the drive at which the peak Vce of either pair first reaches 1.5 V,
       the limit of the vce_peak row

The available input power at which the peak collector-emitter voltage of
either pair first reaches 1.5 V is read by the compress bench in 1 dB steps
and interpolated between them. It is the drive that a user can hold while
the devices stay inside the vce_peak row, which the amplifier does not meet
at its 1 dB point (section 17).

.. list-table::
   :header-rows: 1

   * - Corner
     - Drive at 1.5 V peak Vce (dBm)
     - Output 1 dB point (dBm)
   * - tt
     - -11.9
     - +3.12
   * - ss_hot
     - -1.7
     - -0.95
   * - ss_cold
     - -7.1
     - +1.57
   * - ff_cold
     - -20.2
     - +5.34
   * - ff_cold_cap_wcs, the least crossing
     - -23.9
     - +4.95

4 Operating conditions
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

5 Results
---------

Every row of the specification and every own row of the project is listed
below with its figure at each corner. For a mismatch row the figure is the
worst of ten fixed-seed samples at tt, and for detector_zero_sigma it is the
standard deviation of those samples. The Netlist column says what was
simulated: extracted for the whole amplifier from the four extracted cells,
drawn for a figure of the layout, and model for a figure of the fitted
Verilog-A model. Status pending means the row is listed in signoff/pending
with its reason (section 17), and printed marks a row that is reported and
not bound.

.. include:: results_table.rst

The table is written by ``tclsh tools/results_table.tcl`` from the
spec/values.csv of ``signoff run signoff/booster.toml`` in ``.ci/run`` on a
clean clone, as its first line says.

6 Small-signal response
-----------------------

S21, S11 and mu against frequency come from the sparam bench at the four
corners (``make curves``, tools/plots.tcl), each plot marking 190 GHz and the
limit of its row. The 3 dB passband runs from 165.5 to 200 GHz at tt, 149.5 to
195 GHz at ss_hot, 158.5 to 196 GHz at ss_cold and 176.5 to 204.5 GHz at
ff_cold, and S21 at 190 GHz falls by 14.1 dB from ff_cold to ss_hot, largely
because the npn13G2's U does (Design review, section 3). The worst S22 from
182 to 198 GHz is -9.8 dB, at ff_cold. ``make touchstone`` writes the
two-port behind these curves (section 15).

.. image:: plots/s21.png
.. image:: plots/s11.png
.. image:: plots/mu.png

7 Large signal
--------------

The compress bench sweeps the available drive from -25 to +5 dBm in 1 dB
steps of 0.2 ns and reads the output power, the power into the power stage
and the peak Vce of every signal-path HBT. Its figures are below, with the
three crossings (``signoff sim signoff/crossings.toml compress --corner C``
on this design), where the bench runs without a row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output 1 dB point (dBm)
     - Driver 1 dB point (dBm)
     - Driver margin (dB)
     - Peak Vce (V)
     - Saturated output (dBm)
     - Drive at 1.5 V peak Vce (dBm)
   * - tt
     - +3.12
     - +2.68
     - 3.70
     - 1.730
     - 5.51
     - -11.9
   * - ss_hot
     - -0.95
     - +0.21
     - 0.02
     - 1.463
     - 2.57
     - -1.7
   * - ss_cold
     - +1.57
     - +1.48
     - 2.16
     - 1.588
     - 3.94
     - -7.1
   * - ff_cold
     - +5.34
     - +4.55
     - 7.11
     - 1.950
     - 7.21
     - -20.2
   * - ff_cold_cap_typ
     - +5.17
     - +4.29
     - 7.89
     - 1.943
     - 7.01
     - -22.0
   * - ff_cold_cap_wcs
     - +4.95
     - +3.94
     - 8.73
     - 1.930
     - 6.80
     - -23.9
   * - ff_cold_passives_wcs
     - +4.92
     - +3.80
     - 8.68
     - 1.923
     - 6.76
     - -23.8

At ss_hot both stages swing down to a Vce near 0.72 V at the 1 dB point, below
which the device's gain at 190 GHz collapses, so the output 1 dB point there
is set by the swing and not by the stage currents (Design failures, entries
17 to 19). Peak Vce exceeds 1.5 V at tt, ss_cold and ff_cold, most at
ff_cold, where the swing at the 1 dB point starts from a DC Vce of 1.22 V.
At the top of the sweep (+5 dBm) the power stage's mean collector current is
10.04 mA at ff_cold and 10.48 to 10.71 mA at the crossings, against the
10.5 mA of its emitter rsil's contacts (section 3).

.. image:: plots/compression.png
.. image:: plots/vce.png

8 Mismatch
----------

Ten fixed-seed mismatch samples of the sparam bench at tt, in the sign-off
run, gave S21 at 190 GHz from 10.09 to 11.14 dB and mu from 1.247 to 1.249.
The kit's mismatch model varies each npn13G2's area, and with it the device's
capacitances, by 10 percent (one sigma) whatever its Nx, and the spread of
S21 follows the networks' tuning against those capacitances rather than the
stage currents (Design review, section 16). The same samples of the
detector_zero bench give det_p - det_n at zero input with a standard
deviation of 3.25 mV (section 12).

9 Stability
-----------

mu of the differential two-port stays above 1.22 and the common-mode mu
above 1.43 from 1 to 400 GHz at every locked corner, and above 1.17 and 1.43
at the crossings of section 4. The powerup bench ramps the supply and the
reference and then kicks each stage one-sided and in common mode, with
floating 100 ohm ports, with centre-tapped baluns on both ports whose taps are
grounded through 8 pH, and with a 200 ohm source and a 25 ohm load. The
output rang at most 1.8e-8 mV differential and 2.8e-4 mV in common mode with
floating ports, 7.3e-11 and 1.9e-6 mV with the baluns and 8.0e-9 and 2.8e-4 mV
with the mismatched terminations at the locked corners, and at most 3.2e-8
and 1.7e-4 mV at the crossings, against a limit of 1 mV. An earlier design,
before the crossings were held, rang at 290 mV with the mismatched
terminations at ff_cold_cap_wcs (Design failures, entry 31), so the bench sees
that oscillation. With the cross-coupled capacitors doubled (``make
unstable`` on this design) the output rang at 1206 mV, so the bench still
sees an over-neutralised amplifier. The power stage's K at 190 GHz is at least 2.23 at every
locked corner and the driver's at least 1.09, and at the MIM crossings they
fall to 0.74 and 0.40 (``tclsh tools/solve.tcl`` on this design), where the
loss paths of the networks hold the amplifier's mu (Design review, sections
12 and 16).

10 Bias and supply
------------------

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

11 Standby and pulsed operation
-------------------------------

The IP is switched by its reference: with the sink off the mirror carries no
current and both stages and the detector are off. The pulsed bench drives
the input with a 190 GHz tone at -20 dBm available while the iref sink, off
from the start (10 Mohm of leakage), turns on at 3 ns and off at 63 ns with
1 ns edges. The output power is read in 10-period windows every 0.5 ns, and
the settled on state is the mean over 50 to 59 ns after the turn-on edge
begins.

.. list-table::
   :header-rows: 1

   * - Corner
     - Standby supply (uA)
     - Output on (dBm)
     - Output in standby (dBm)
     - Rejection (dB)
     - Settling to 0.5 dB (ns)
     - Overshoot (dB)
     - Output 30 dB down after turn-off (ns)
     - Supply 13 to 15 ns after turn-off (uA)
   * - tt
     - 2.34
     - -9.6
     - -56.2
     - 46.6
     - 6.1
     - 1.14
     - 6.1
     - 222
   * - ss_hot
     - 2.25
     - -17.8
     - -53.3
     - 35.5
     - 8.6
     - 0.76
     - 5.6
     - 249
   * - ss_cold
     - 1.92
     - -13.1
     - -54.0
     - 40.9
     - 6.6
     - 0.85
     - 5.6
     - 179
   * - ff_cold
     - 2.59
     - -3.0
     - -52.7
     - 49.7
     - 5.1
     - 1.28
     - 6.1
     - 208

The rows standby_supply (at most 50 uA, at the standby operating point),
standby_rejection (at least 30 dB, both before the first turn-on and from
10 ns after the turn-off) and turn_on_settle (at most 100 ns from the start
of the edge) hold at every corner. At turn-on the mirror's followers let the
output overshoot by about 1 dB for a few nanoseconds (section 10). After
turn-off the RF output falls within a few nanoseconds, but the supply
current decays slowly, since the mirror's gate node (about 5 pF of PMOS
gate) charges toward vcc through the diode-connected PMOS alone and its
current falls off roughly as the inverse of time (Design failures, entry 41).
In standby the output is what the off stages pass: with its bases at gnd the
off driver's Cbc is smaller than the cross-coupled capacitors that
neutralise it when it is on, so it passes its input nearly unattenuated, and
the off power stage isolates (Design review, section 16). The rejection is
least at ss_hot, where the on gain is least. The plot shows the output power in
each window at tt and ss_hot (``make curves``).

.. image:: plots/pulsed.png

12 Detector
-----------

The detector is a pair of emitter followers whose bases are coupled to
out_p and out_n through 11.4 fF, against a matched pair whose bases are held
at AC ground, so det_p - det_n carries the rectified output while the common
bias and its drift appear on both outputs. Each output has an rppd load and
a 0.1 pF filter. The four transistors are drawn in one row, sense,
reference, reference, sense, so that both outputs share a centroid.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least slope, -10 to 0 dBm (mV/dB)
     - Output at -10 / 0 dBm (mV)
     - Output at zero input (mV)
     - Common level at zero input (V)
   * - tt
     - 2.70
     - 11.9 / 74.5
     - -4.6e-11
     - 0.220
   * - ss_hot
     - 2.19
     - 9.4 / 65.2
     - 1.9e-11
     - 0.284
   * - ss_cold
     - 2.83
     - 12.9 / 76.5
     - 1.2e-12
     - 0.218
   * - ff_cold
     - 3.11
     - 14.3 / 82.1
     - 2.1e-11
     - 0.179

The slope is from the detector bench, which steps the output power in 1 dB
steps of 1.2 ns, and the zero-input figures from the detector_zero bench. The
drawn detector is symmetric, so det_p - det_n at zero input is zero to
within 1e-10 mV at every corner, and the offset that a user meets comes from
mismatch: over the ten fixed-seed samples at tt it has a standard deviation
of 3.25 mV (row detector_zero_sigma), which is larger than the reading at
-10 dBm of output. A chopped illuminator's lock-in removes it, and a
continuous-wave user reads det_p - det_n with the input off first and
subtracts it. The detector cell alone (signoff/envelope_detector.toml, a
tone on the sense pins from an ideal 100 ohm source) gives 2.72, 2.21, 2.81
and 3.13 mV/dB at the four corners.

.. image:: plots/detector.png

13 Area
-------

The drawn cells occupy the bounding boxes below, from the sign-off run of
each cell's configuration. The lines outside the drawn cells are 2 um wide
and 1.5 to 235 um long (Design review, section 12), about 4.2 mm of line in
all.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - driver_stage
     - 2373
   * - power_stage
     - 2162
   * - bias_mirror
     - 13671
   * - envelope_detector
     - 2000

Each picture below shows the cell's pin names and a scale bar (``make
plots``).

.. image:: plots/driver_stage.png
.. image:: plots/power_stage.png
.. image:: plots/bias_mirror.png
.. image:: plots/envelope_detector.png

14 Behavioural model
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
three section shapes (each centre and loaded Q) are fitted together in
model/fit.tcl, so that their cascade follows the cascade of the two block
two-ports from 170 to 210 GHz, with each section's gain held to its block at
190 GHz, each Q at 20 or less and the cascade nowhere more than 0.5 dB above
the blocks. Each limiter is fitted to its block's compression, and the
detector law and its time constant to the detector's steps. The pin drop and
the supply current come from the blocks' operating points, the detector's
own idle current left out. The bench then runs the model and compares its
S21 with a two-port of the whole transistor amplifier, at 190 GHz (row
model_s21_error) and as the largest difference of the magnitude of S21 from 175 to 205 GHz
in 1 GHz steps (row model_band_error, at most 1 dB). The model's figures at
each corner are below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model S21 at 190 GHz (dB)
     - Transistor S21 (dB)
     - Error at 190 GHz (dB)
     - Largest error, 175 to 205 GHz (dB)
     - Model output 1 dB point (dBm)
     - Model saturated output (dBm)
     - Model detector slope (mV/dB)
   * - tt
     - 10.66
     - 10.70
     - 0.035
     - 0.24 at 201 GHz
     - +3.44
     - 5.83
     - 2.07
   * - ss_hot
     - 2.94
     - 2.97
     - 0.031
     - 0.15 at 200 GHz
     - -0.18
     - 3.13
     - 1.74
   * - ss_cold
     - 7.52
     - 7.56
     - 0.034
     - 0.21 at 200 GHz
     - +2.07
     - 4.26
     - 2.09
   * - ff_cold
     - 17.01
     - 17.05
     - 0.037
     - 0.27 at 203 GHz
     - +5.41
     - 7.35
     - 2.20

The model's output 1 dB point is 0.06 to 0.77 dB above the transistors'. Its
limiters are fitted to each block compressing alone, and the cause of the
difference was not isolated. Its detector slope is 0.46 mV/dB lower at ss_hot
than the detector bench's (1.74 against 2.19 mV/dB, under the 2 mV/dB that
model_detector_slope holds at tt alone). The detector block is driven from a
100 ohm source, while the detector bench drives it through the amplifier's
output network, and which of the two sets the difference was not isolated.
The model's 3 dB bandwidth (29 to 31 GHz) is narrower than the transistors'
at the slow corners (37.5 and 45.5 GHz), where the driver block's passband is
lopsided and wide. The model's AM-PM stays under 0.1 degree up to its 1 dB
point, since its limiters are memoryless and real, so it does not stand for
the transistors' AM-PM.

The fitted parameters at every corner are in the model parameter table,
which ``make model-table`` (tools/model_table.tcl) writes from the model
bench at the four corners.

.. include:: model_parameters.rst

The model fault (tests/faults/detector_coupling_small.patch) draws the
detector's coupling capacitors at the kit's smallest size. The fitted
detector slope then falls and model_detector_slope fails in the sign-off
run.

Long records through the model are made by ``make records``
(tools/records.tcl, written to build/records/records.txt), which fits the
model at each corner with the model bench and then drives it alone:
compression, AM-PM and the detector from -30 to +12 dBm of available drive in
1 dB steps, and a two-tone test at 189.5 and 190.5 GHz from -36 to -6 dBm per
tone. The figures below are from ``make records`` on this design, whose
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
     - +3.52
     - 0.04
     - -61.1
     - -28.3
     - 1.4 / 74.4 / 151.1 / 157.0
   * - ss_hot
     - -0.14
     - 0.05
     - -66.4
     - -40.7
     - 0.4 / 14.5 / 71.9 / 94.8
   * - ss_cold
     - +2.14
     - 0.04
     - -70.9
     - -34.9
     - 1.0 / 45.7 / 122.8 / 130.8
   * - ff_cold
     - +5.49
     - 0.06
     - -44.7
     - -16.6
     - 5.9 / 164.1 / 192.7 / 193.7

The record's 1 dB point is interpolated on 1 dB steps of 0.3 ns and differs
from the model bench's by up to 0.09 dB. Below its knee the Rapp limiter has
no third-order term, so the model's IM3 rises faster than 3 dB per dB and no
intercept is quoted; it is not a prediction of the transistors' IM3.

15 Views
--------

The IP is delivered as the views below, each written by a make target from
the sources, so that a user takes no file from a sign-off run folder.

.. list-table::
   :header-rows: 1

   * - View
     - Target
     - Content
   * - build/views/booster.spice
     - ``make views``
     - one netlist of the IP: the four cells as extracted from their
       layouts, spice/lumped_line.spice and spice/booster.spice with the top
       cell ``booster``
   * - model/booster.va, build/model/booster.osdi
     - ``make model``
     - the behavioural model with the IP's ports (section 14)
   * - build/touchstone/booster_CORNER.s2p
     - ``make touchstone``
     - the differential two-port between 100 ohm ports from 1 to 400 GHz in
       0.5 GHz steps (799 points), transistors with all cells extracted, at
       the four corners and the three crossings of section 4
   * - xschem/booster.sym
     - none
     - the top cell's symbol for a schematic

A deck takes the IP netlist with one ``.include`` after the kit's model
``.lib`` lines for MOS, resistors, MIM and HBT, and runs beside the kit's
``.spiceinit``, which loads the OSDI models. tests/cases/user_deck.sp is
such a deck: the IP between 100 ohm differential ports with a 1 mA sink. It
runs at tt in ``make test`` (``make user-deck``), where S21 at 190 GHz is
10.707 dB against 10.699 dB from the sparam bench, within the 0.1 dB that
the target holds.

16 Changes from the MOS original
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
  (section 7).

17 Open rows
------------

The rows below are not met and are listed in signoff/pending with their best
figure and the analysis that limits them. tone_gain, s21_190, stage_boost,
output_p1db and vce_peak carry out_of_reach records in the locked limits, and
driver_margin stands after three recorded attempts (Design failures).

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure, worst corner
     - Limit
     - What limits it
   * - tone_gain, s21_190
     - 2.94 and 2.97 dB at ss_hot (10.66 and 10.70 dB at tt)
     - at least 10 dB
     - U of the npn13G2 falls 6.5 dB from ff_cold to ss_hot, and no fixed
       embedding that holds K at ff_cold and the amplifier's mu at the MIM
       crossings keeps the gain at ss_hot
   * - stage_boost
     - -0.39 dB at ss_hot (0.13 dB at tt)
     - at least 2 dB
     - the power stage's parallel element is held where the amplifier stays
       stable with a fast device and wcs MIM
   * - output_p1db
     - -0.95 dBm at ss_hot
     - at least 0 dBm
     - the Vce knee near 0.72 V at 85 C and the boosted match's load
   * - driver_margin
     - 0.02 dB at ss_hot
     - at least 3 dB
     - the driver swings to the same knee as the power stage
   * - vce_peak
     - 1.950 V at ff_cold
     - at most 1.5 V
     - the swing at the 1 dB point at the cold fast corner; section 3 gives
       the drive at which peak Vce reaches 1.5 V at each corner

Also open: the mirror's start-up overshoot (section 10), and S21 at 190 GHz
at the recorded crossings of slow devices with opposite passives (5.04 dB at
fast_passives, 7.97 dB at ss_cold_high, ``signoff sim
tests/cases/records.toml sparam --corner C``).
