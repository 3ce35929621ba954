# manifold-booster

manifold-booster is a 190 GHz differential power driver for the illuminator of
an active sub-THz imaging sensor, built in IHP SG13G2. Two common-emitter
npn13G2 pairs are each brought close to Rollett K = 1 by a linear lossless
embedding (cross-coupled cap_cmim parallel element, series input and output
capacitors, and the leads and feeds around them), which lifts their gain above
Mason's U. A mirror biases both stages from an external reference current
that a sink draws from the iref pin, and an HBT envelope detector on the
output reports the output level.

```
           vcc                     vcc                      vcc
            |                       |                        |
in_p/in_n -> input   -> driver_stage -> interstage -> power_stage -> output  -> out_p/out_n
            network     (boosted)       network      (boosted)      network       |
                           ^                            ^                         v
                           |                            |               envelope_detector -> det_p/det_n
iref <--------------- bias_mirror ---------------------+-------------------------^
```

The leaf cells are xschem schematics in `xschem/`. Everything above them is
hand-written SPICE in `spice/`: `lumped_line.spice` (a TopMetal2 line over
the Metal1 ground with skin-effect loss, Q = 20 at 190 GHz, and the shunt
capacitance of its stated z0, in eight sections, and a lead without
capacitance for drawn wire) and `booster.spice` (the driver and power cores
with their feeds, the input, interstage and output networks as named
subcircuits, decoupling and the top cell). Feeds and chokes are shorted lines,
and every line of the design is 118 ohm and at most 120 degrees long at
190 GHz. Every leaf cell is drawn by the Magic scripts in `layout/` and
simulated from its extracted netlist.

| Port | Direction | Description |
|---|---|---|
| in_p, in_n | input | 190 GHz, 100 ohm differential. Each pin has a resistive DC path to gnd through the input network's shunt loss resistors, so a source at a DC level needs its own blocking capacitor |
| out_p, out_n | output | 100 ohm differential load. Each pin has a resistive DC path to gnd through the output network's shunt loss resistors, so a load at a DC level needs its own blocking capacitor |
| det_p, det_n | output | detector voltage, det_p - det_n rises with output power, load 100 kohm or more |
| iref | input | 1 mA drawn out of the pin by a sink to gnd, the pin stays at least 0.25 V above gnd |
| vcc | supply | 1.2 V (1.14 to 1.26 V) |
| gnd | supply | ground and substrate |

## Results

The figures below are from `signoff run` of `signoff/booster.toml`,
`signoff/crossings.toml` and the four cell configurations in `.ci/run` on a
clean clone of this design (commit 229d799). Every cell is drawn, and every
bench simulates the whole amplifier from the four extracted netlists. The
model column is the Verilog-A model fitted at tt by the model bench of the
same sign-off run. The worst corner is the one with the least margin among
the four locked corners, and the crossings rows are judged at the three
crossings of a fast cold npn13G2 with typical or wcs cap_cmim. The datasheet
(doc/datasheet.rst) has every row at every corner.

| Row | Limit | tt | Worst corner | Model, tt | Status |
|---|---|---|---|---|---|
| Tone gain at 190 GHz, tt | at least 10 dB | 10.66 dB | | | met |
| Tone gain at 190 GHz | at least 10 dB | 10.66 dB | 2.94 dB (ss_hot) | | out of reach |
| S21 at 190 GHz | at least 10 dB | 10.70 dB | 2.97 dB (ss_hot) | 10.66 dB | out of reach |
| S21 at 190 GHz, 10 mismatch samples | at least 10 dB | 10.09 dB (least) | | | met |
| S21 3 dB bandwidth | at least 20 GHz | 34.5 GHz | 28.0 GHz (ff_cold) | 30 GHz | met |
| mu, 1 to 400 GHz | above 1.05 | 1.25 | 1.22 (ss_cold) | | met |
| mu, 10 mismatch samples | above 1.05 | 1.247 (least) | | | met |
| Common-mode mu, 1 to 400 GHz (own row) | above 1.05 | 1.47 | 1.43 (ss_hot) | | met |
| S11, 182 to 198 GHz | at most -7 dB | -13.78 dB | -10.34 dB (ss_hot) | | met |
| Power stage boost over U | at least 2 dB | 0.13 dB | -0.39 dB (ss_hot) | | out of reach |
| Power stage K at 190 GHz | at least 1.05 | 2.36 | 2.23 (ff_cold) | | met |
| Driver K at 190 GHz (own row) | at least 1.05 | 1.65 | 1.09 (ff_cold) | | met |
| Gain tool's K prediction, power stage | within 0.02 | 0.005 | 0.012 (ff_cold) | | met |
| Gain tool's phase prediction, power stage | within 5 deg | 0.27 deg | 0.27 deg (ff_cold) | | met |
| Gain tool's K prediction, driver | within 0.02 | 0.006 | 0.007 (ss_cold) | | met |
| Gain tool's phase prediction, driver | within 5 deg | 0.13 deg | 0.14 deg (ss_hot) | | met |
| Output 1 dB compression | at least 0 dBm | +3.12 dBm | -0.95 dBm (ss_hot) | +3.44 dBm | out of reach |
| Peak Vce up to the 1 dB point | at most 1.5 V | 1.730 V | 1.950 V (ff_cold) | | out of reach |
| Driver margin over the power stage (own row) | at least 3 dB | 3.70 dB | 0.02 dB (ss_hot) | | pending |
| Differential ringing after kicks | at most 1 mV | 9.8e-9 mV | 1.8e-8 mV (ff_cold) | | met |
| Common-mode ringing after kicks | at most 1 mV | 1.8e-5 mV | 2.8e-4 mV (ss_cold) | | met |
| Differential ringing, baluns (own row) | at most 1 mV | 4.4e-11 mV | 7.3e-11 mV (ff_cold) | | met |
| Common-mode ringing, baluns (own row) | at most 1 mV | 1.4e-7 mV | 1.9e-6 mV (ss_cold) | | met |
| Differential ringing, 200 ohm source and 25 ohm load (own row) | at most 1 mV | 4.2e-9 mV | 8.0e-9 mV (ff_cold) | | met |
| Common-mode ringing, 200 ohm source and 25 ohm load (own row) | at most 1 mV | 1.8e-5 mV | 2.8e-4 mV (ss_cold) | | met |
| Supply power, tt | at most 65 mW | 35.3 mW | | | met |
| v(iref) with a 1 mA sink (own row) | at least 0.25 V | 0.503 V | 0.385 V (ss_cold) | | met |
| Driver current against tt (own row) | within 10 % | 0.00 % | +7.07 % (ff_cold) | | met |
| Power stage current against tt (own row) | within 10 % | 0.00 % | +4.74 % (ff_cold) | | met |
| Standby supply current (own row) | at most 50 uA | 2.34 uA | 2.59 uA (ff_cold) | | met |
| Output in standby below the on state (own row) | at least 30 dB | 46.6 dB | 35.5 dB (ss_hot) | | met |
| Settling after the sink turns on (own row) | at most 100 ns | 6.1 ns | 8.6 ns (ss_hot) | | met |
| mu at the crossings (own row) | above 1.05 | | 1.173 (ff_cold_passives_wcs) | | met |
| Common-mode mu at the crossings (own row) | above 1.05 | | 1.43 (ff_cold_passives_wcs) | | met |
| Ringing at the crossings, every powerup bench (own rows) | at most 1 mV | | 3.2e-8 mV differential, 1.7e-4 mV common mode | | met |
| Saturated output power, tt (stretch) | at least 3 dBm | 5.51 dBm | | 5.83 dBm | met |
| Detector slope, -10 to 0 dBm (stretch) | at least 2 mV/dB | 2.70 mV/dB | 2.19 mV/dB (ss_hot) | | met |
| Detector output at zero input (printed) | none | 0.00 mV | sigma 3.25 mV over 10 mismatch samples | | printed |
| Model S21 against transistors at 190 GHz | within 1 dB | | | 0.035 dB (0.037 at ff_cold) | met |
| Model S21 against transistors, 175 to 205 GHz (own row) | within 1 dB | | | 0.24 dB (0.27 at ff_cold) | met |
| Model detector slope, tt (own row) | at least 2 mV/dB | | | 2.07 mV/dB | met |
| Driver cell U at 190 GHz, own configuration | at least 1.5 dB | 5.68 dB | 2.52 dB (ss_hot) | | met |
| Power stage cell K, own configuration | at least 1.05 | 2.37 | 2.22 (ff_cold) | | met |
| Mirror cell v(iref), own configuration | at least 0.25 V | 0.504 V | 0.386 V (ss_cold) | | met |
| Detector cell slope, own configuration | at least 2 mV/dB | 2.72 mV/dB | 2.21 mV/dB (ss_hot) | | met |

Every line of the design carries the shunt capacitance of its z0, and the
embedding is held so that the amplifier stays unconditionally stable with a
fast cold device and wcs cap_cmim. That costs the power stage most of its
boost at the locked corners, and S21 at tt is 10.70 dB (Design review,
sections 12, 13 and 16). The rows marked out of reach carry out_of_reach
records in the locked limits and are printed with their best figures. Open
rows and parts are listed in `signoff/pending`, which `make test` prints. The
balun rows repeat the ringing rows with centre-tapped baluns on both ports,
whose taps are grounded through 8 pH. Each design failure met on the way is
in Design failures.

## Curves

The plots below are generated by `make curves` (tools/plots.tcl) from the
sparam, compress and detector benches at the four corners and the pulsed
bench at tt and ss_hot, each marking 190 GHz, the limit of its row or the
sink's edges. The datasheet is doc/datasheet.rst.

![S21](doc/plots/s21.png)
![S11](doc/plots/s11.png)
![mu](doc/plots/mu.png)
![compression](doc/plots/compression.png)
![peak Vce](doc/plots/vce.png)
![detector](doc/plots/detector.png)
![pulsed](doc/plots/pulsed.png)

## Using the IP

`make views` writes `build/views/booster.spice`, one netlist of the IP: the
four cells as extracted from their layouts, `lumped_line.spice` and
`booster.spice` with the top cell. A deck includes it once after the kit's
model `.lib` lines, beside the kit's `.spiceinit` (which loads the OSDI models
and sets the model search path) with `PDK=ihp-sg13g2` set. The deck below is
`tests/cases/user_deck.sp` without its title and comment lines. `make test`
runs it at tt (`make user-deck`) and holds its S21 at 190 GHz to the sparam
bench's within 0.1 dB.

```
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../../build/views/booster.spice

.temp 27
.option reltol=1e-4

vsupply  vcc    0     1.2
isink    iref   0     1m
rdetp    det_p  0     100k
rdetn    det_n  0     100k

xbooster in_p in_n out_p out_n det_p det_n iref vcc 0 booster

vport1   in_p   in_n  dc 0 ac 1 portnum 1 z0 100
vport2   out_p  out_n dc 0 ac 0 portnum 2 z0 100
rfloat1  in_n   0     1g
rfloat2  out_n  0     1g

.control
set num_threads=1
sp lin 21 180e9 200e9
let s21_db = db(s_2_1)
meas sp s21_190_db find s21_db at=190e9
.endc
.end
```

The slow and fast corners take `mos_ss`, `res_wcs`, `cap_wcs` and `hbt_wcs`
or `mos_ff`, `res_bcs`, `cap_bcs` and `hbt_bcs`, with the corner's
temperature and supply (datasheet, section 3). `xschem/booster.sym` places
the top cell in a schematic. `model/booster.va` is the behavioural view with
the same ports (datasheet, section 12), and `make touchstone` writes a
differential 100 ohm two-port of the amplifier from 1 to 400 GHz in 0.5 GHz
steps at the four corners and the three crossings (build/touchstone).

## Commands

```
make sim         # netlists, layouts and the model, then every bench of signoff/booster.toml at tt (build/sim)
make test        # netlists, layouts, the model, the tool, fit and line tests, signoff run of every configuration, signoff/pending, jmax, the user deck
make jmax        # fails on a jmax warning in any log under build/signoff, or on no logs
make layout      # GDS of the drawn cells from their Magic scripts (build/layout)
make model       # the Verilog-A model compiled by OpenVAF (build/model/booster.osdi)
make plots       # PNG of each drawn cell with its pin names and a scale bar in doc/plots
make curves      # PNG of S21, S11, mu, compression, peak Vce, the detector and the pulsed output in doc/plots
make records     # compression, AM-PM, two tones and the detector through the model
make touchstone  # a differential two-port of the amplifier, 1 to 400 GHz, per corner and crossing (build/touchstone)
make views       # one netlist of the IP, the extracted cells and the top cell (build/views/booster.spice)
make user-deck   # tests/cases/user_deck.sp on that netlist against the sparam bench at tt
make model-table # the fitted model parameters at the locked corners (doc/model_parameters.rst), JOBS=N at once
make solve       # embedding and networks over the locked corners and the crossings, written back, with the line table
make trim        # the per-die trim of the parallel element weighed at every corner (build/trim)
make corner-law  # lossless bound of each candidate bias law
make crossed     # each block's shortest bench at the crossed corners of tests/cases/records.toml
make loadsweep   # gain and output power against the load at tt
make unstable    # powerup with the cross-coupled capacitors doubled, must ring
```

The scripts behind curves, records, touchstone, model-table, solve, trim and
corner-law run at most `JOBS` simulations at once (`make curves JOBS=4`, or
`-jobs N` to the script), by default as many as the machine has cores.
`make test` is what CI runs (`.ci/run`). It needs ngspice, xschem, Magic,
KLayout, OpenVAF, tclsh with tcllib and tcltest, and the IHP SG13G2 PDK under
`$PDK_ROOT` (default `/opt/pdk`). `make curves` installs gnuplot from Debian where it is missing.

The project also needs `signoff`, the sign-off command of this team, which
runs every bench at every corner and mismatch sample, checks DRC and LVS of
the drawn cells, plants the faults and holds each figure to the
specification's limits. Its last line is the verdict. Only `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`, and CI accepts it while the design is incomplete.
`SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI.

## Tools

`tools/gainboost.tcl` reads a two-port from a Touchstone file and prints U,
Gma, K, mu (with the reference impedance it was computed at) and the phase of
A = Y21/Y12 at one frequency, with the lossless embedding that reaches a
target K with the phase of A at 180 degrees, or the K and phase that a given
embedding gives (`-xpar` or `-zcross`, with `-xout`). Where U is not positive
it prints the other figures and a note with the reason. It notes a frequency
that falls between file points more than 10 % of it apart, and it refuses a
second option line or one after the data. Its tests are
`tests/gainboost.test` (`make tool-test`).

| Option | Meaning |
|---|---|
| `-freq GHZ` | frequency (required) |
| `-k TARGET` | target K of the embedding, default 1.05 |
| `-xin OHM` | series input reactance, default 0 |
| `-xpar OHM`, `-xout OHM` | evaluate this parallel and output reactance instead of solving |
| `-zcross R X` | evaluate a cross-coupled pair whose halves are each R + jX, with its loss and port shunts |
| `-degeneration OHM` | series emitter resistance applied first |
| `-gma` | fail where K is below 1 |
| `-band FLO FHI` | also print the least K and mu in that band |

`tools/solve.tcl` walks the embedding capacitors, the lines that are not
drawn and the network values one at a time and keeps each move that raises
its merit: the least S21 at 190 GHz over the locked corners plus a quarter of
the mean of the others, less penalties on mu, S11, bandwidth, both stages' K
(steep), S21 at tt below a floor (`-typical`, 10.85 dB), the amplifier's mu
in both modes at the crossings of `signoff/crossings.toml` (`-crossing`,
`-weight`), and with `-load` and `-dload` the collector loads. It simulates
the drawn cells from their extracted netlists, holds every line at or below
120 degrees, prints each line's z0, width, length and electrical length, and
writes the values back into the schematics and `spice/booster.spice` (`make
solve`). `-jobs` sets how many simulations run at once and `-work` the run
folder. `tools/microstrip.tcl` gives z0 and the effective permittivity of a
TopMetal2 strip over Metal1 on the kit's layer stack, and `tools/trim.tcl`
weighs a per-die trim of the parallel element (Design review, section 14).
`tools/corner_law.tcl` gives the lossless bound of the boost for each
candidate bias law (Design review, section 3).

## Layout

Every leaf cell is drawn: `layout/driver_stage.tcl`,
`layout/power_stage.tcl`, `layout/bias_mirror.tcl` and
`layout/envelope_detector.tcl`. Each reads its device sizes from the
schematic's netlist, draws the kit's PCells through KLayout, and places and
wires them in Magic with the helpers of `layout/kit_devices.tcl`. The two
stages share one drawing, `layout/boosted_stage.tcl`, in which the pair and
the cross-coupled capacitors are mirror symmetric about the cell's axis and
the crossing leads are of equal length. Each stage's script prints the length
of every RF lead, from which the leads in `booster.spice` are taken at 0.5 pH
per um. The driver's 24 um wide emitter rsil reaches well past its pair, so
its base feed hangs below that resistor rather than beside it. The detector
places its four transistors in one row, sense, reference, reference, sense,
so that det_p and det_n share a centroid on the axis, and prints its sense
and base lead lengths. The mirror's PMOS devices share one row with a common
centroid and dummies at both ends. Each cell has a configuration of kind
analog (`signoff/driver_stage.toml`, `power_stage.toml`, `bias_mirror.toml`,
`envelope_detector.toml`) with DRC, LVS and one row on that cell alone, and
the layout fault (a cross-coupled capacitor's far plate joined to its own
side) must fail LVS in both stages. `make plots` draws each cell with its pin
names and a scale bar.

![driver stage](doc/plots/driver_stage.png)
![power stage](doc/plots/power_stage.png)
![bias mirror](doc/plots/bias_mirror.png)
![envelope detector](doc/plots/envelope_detector.png)

## Layout of the repository

| Path | Content |
|---|---|
| `xschem/` | leaf schematics: driver_stage, power_stage, bias_mirror, envelope_detector |
| `spice/` | lumped_line.spice, booster.spice |
| `layout/` | Magic scripts of the drawn cells, their KLayout PCell helpers, the plot script |
| `benches/` | sparam, stage (command), model (command), tone, compress, idle, pulsed, powerup, powerup_balun and powerup_mismatch (with powerup_kicks.spice), detector, detector_zero, loadsweep, the cell benches driver_cell and power_cell (with stage_cell.spice), detector_cell and mirror_cell, fourier.spice (Fourier functions shared by the transient benches) |
| `model/` | booster.va (Verilog-A model), fit.tcl (its fit from the block simulations) |
| `tools/` | gainboost.tcl, solve.tcl, microstrip.tcl (z0 of a TopMetal2 line), trim.tcl, corner_law.tcl, records.tcl, plots.tcl, touchstone.tcl, model_table.tcl, results_table.tcl, and text.tcl and sim_runs.tcl shared by the scripts |
| `signoff/` | booster.toml, booster.limits.toml (locked copy), crossings.toml (MIM and device crossings), driver_stage.toml, power_stage.toml, bias_mirror.toml, envelope_detector.toml, pending |
| `tests/` | gainboost.test, fit.test, line.test, cases/ (records.toml for the recorded runs, the patch of `make unstable`, user_deck.sp), faults/ |
| `doc/` | datasheet.rst (with results_table.rst, written by tools/results_table.tcl), model_parameters.rst (written by tools/model_table.tcl), design_review.rst, failures.rst, attempts/ (the recorded attempts on each row out of reach, a file each), plots/ |
