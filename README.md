# manifold-booster

manifold-booster is a 190 GHz differential power driver for the illuminator of
an active sub-THz imaging sensor, built in IHP SG13G2. Two common-emitter
npn13G2 pairs are each brought close to Rollett K = 1 by a linear lossless
embedding (cross-coupled cap_cmim parallel element, series input and output
capacitors, and the leads and feeds around them), which lifts their gain above
Mason's U. A resistor-ratio mirror biases both stages from an external
reference current, and an HBT envelope detector on the output reports the
output level.

```
           vcc                     vcc                      vcc
            |                       |                        |
in_p/in_n -> input   -> driver_stage -> interstage -> power_stage -> output  -> out_p/out_n
            network     (boosted)       network      (boosted)      network       |
                           ^                            ^                         v
                           |                            |               envelope_detector -> det_p/det_n
iref ---------------> bias_mirror ---------------------+-------------------------^
```

The leaf cells are xschem schematics in `xschem/`. Everything above them is
hand-written SPICE in `spice/`: `lumped_line.spice` (a line section as L with
a series R for Q = 20 at 190 GHz) and `booster.spice` (networks, loss paths,
leads, feeds, decoupling and the top cell).

## Results

Every figure below is from the schematic, simulated in ngspice with the kit's
models. No block is drawn yet, so no figure comes from an extracted layout or
from the model. The command that made them is `signoff run
signoff/booster.toml` (every corner), and `signoff sim signoff/booster.toml
BENCH --corner C` for a single bench and corner. The worst corner is the one
with the least margin.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Tone gain at 190 GHz, tt | at least 10 dB | 12.01 dB | | met |
| Tone gain at 190 GHz | at least 10 dB | 12.01 dB | 3.05 dB (ss_hot) | pending |
| S21 at 190 GHz | at least 10 dB | 12.09 dB | 3.12 dB (ss_hot) | pending |
| S21 at 190 GHz, 10 mismatch samples | at least 10 dB | 11.53 dB (least) | | met |
| S21 3 dB bandwidth | at least 20 GHz | 42.9 GHz | 36.5 GHz (ff_cold) | met |
| mu, 1 to 400 GHz | above 1.05 | 1.35 | 1.27 (ff_cold) | met |
| mu, 10 mismatch samples | above 1.05 | 1.24 (least) | | met |
| Common-mode mu, 1 to 400 GHz (own row) | above 1.05 | 1.44 | 0.024 (ff_cold) | pending |
| S11, 182 to 198 GHz | at most -7 dB | -15.3 dB | -11.3 dB (ff_cold) | met |
| Power stage boost over U | at least 2 dB | 2.12 dB | 0.62 dB (ss_hot) | pending |
| Power stage K at 190 GHz | at least 1.05 | 1.40 | 1.015 (ff_cold) | pending |
| Output 1 dB compression | at least 0 dBm | +1.20 dBm | -4.45 dBm (ss_hot) | pending |
| Peak Vce up to the 1 dB point | at most 1.5 V | 1.42 V | 1.67 V (ff_cold) | pending |
| Differential ringing after kicks | at most 1 mV | below 1e-7 mV | below 1e-7 mV | met |
| Common-mode ringing after kicks | at most 1 mV | below 1e-6 mV | below 1e-6 mV | met |
| Supply power, tt | at most 65 mW | 27.6 mW | | met |
| Saturated output power, tt (stretch) | at least 3 dBm | 3.67 dBm | | met |
| Detector slope, -10 to 0 dBm (stretch) | at least 2 mV/dB | 2.81 mV/dB | 2.28 mV/dB (ss_hot) | met |
| Model S21 against transistors | within 1 dB | | | not built |

The benches also print figures that no row judges. Their values at the
typical corner, on the schematic, are below (`signoff sim
signoff/booster.toml BENCH --corner tt`).

| Bench | Figure | tt |
|---|---|---|
| stage | U of one bare npn13G2 (Nx=4), Gma of the embedded power stage | 6.60 dB, 8.71 dB |
| stage | phase of A, K predicted by the gain tool against simulated | 178.3 deg, 1.385 against 1.400 |
| stage | least K of the embedded power stage, 1 to 400 GHz | 0.69 at 27 GHz |
| driver | boost, K and phase of A of the embedded driver stage | 1.19 dB, 1.26, 147.3 deg |
| sparam | S22 and S12 worst in band, band edges | -10.5 dB, -31.4 dB, 160.8 to 203.8 GHz |
| tone | output power at -20 dBm available | -7.99 dBm |
| compress | driver 1 dB point, supply power at the 1 dB point | +0.90 dBm, 27.8 mW |
| idle | collector current per side, driver and power stage | 5.03 mA, 5.96 mA |
| idle | v(iref), supply current | 1.125 V, 22.0 mA |
| powerup | kick, output excursion after it | 1 mA for 2 ps at 10 ns, 128 mV |
| detector | det_p - det_n at -10 and 0 dBm output | 12.3 mV, 77.6 mV |

Open rows and parts are listed in `signoff/pending`, which `make test` prints.
The reasons behind the corner spread are in the Design review, section 2, and
each design failure met on the way is in Design failures.

## Commands

```
make sim     # netlists, then every bench at the typical corner
make test    # netlists, the gain tool's tests, signoff run, signoff/pending
```

`make test` is what CI runs (`.ci/run`). It needs ngspice, xschem, tclsh with
tcllib and tcltest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

The project also needs `signoff`, the sign-off command of this team, which
runs every bench at every corner and mismatch sample, plants the faults and
holds each figure to the specification's limits. Its last line is the
verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, and CI accepts it while
the design is incomplete. `SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI.

## Tools

`tools/gainboost.tcl` reads a two-port from a Touchstone file and prints U,
Gma, K, mu and the phase of A = Y21/Y12 at one frequency, with the lossless
embedding that reaches a target K with the phase of A at 180 degrees, or the
K and phase that a given embedding gives (`-xpar`, `-xout`). Its tests are
`tests/gainboost.test` (`make tool-test`).

| Option | Meaning |
|---|---|
| `-freq GHZ` | frequency (required) |
| `-k TARGET` | target K of the embedding, default 1.05 |
| `-xin OHM` | series input reactance, default 0 |
| `-xpar OHM`, `-xout OHM` | evaluate this parallel and output reactance instead of solving |
| `-degeneration OHM` | series emitter resistance applied first |
| `-gma` | fail where K is below 1 |
| `-band FLO FHI` | also print the least K and mu in that band |

## Layout of the repository

| Path | Content |
|---|---|
| `xschem/` | leaf schematics: driver_stage, power_stage, bias_mirror, envelope_detector |
| `spice/` | lumped_line.spice, booster.spice |
| `benches/` | sparam, stage (command), tone, compress, idle, powerup, detector, loadsweep |
| `tools/` | gainboost.tcl |
| `signoff/` | booster.toml, booster.limits.toml (locked copy), pending |
| `tests/` | gainboost.test, cases/, faults/ |
| `doc/` | design_review.rst, failures.rst |
