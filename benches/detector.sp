* detector: envelope detector slope of booster, -10 to 0 dBm output
* ==============================================================================
* detector.sp   detector output against 190 GHz output power
* ==============================================================================

.include ../spice/lumped_line.spice
.include ../spice/booster.spice
.include ../benches/fourier.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply  supply 0     {vdd}
rsupply  supply vcc   0.2
iref     iref   0     1m
rref     iref   0     100k

* ------------------------------------------------------------------------------
* Amplifier, 100 ohm differential source and load
* ------------------------------------------------------------------------------
xdut in_p in_n out_p out_n det_p det_n iref vcc 0 booster
rdetp det_p 0 100k
rdetn det_n 0 100k

rsourcep sourcep in_p   50
rsourcen sourcen in_n   50
rload    out_p   out_n  100

* ------------------------------------------------------------------------------
* Stepped drive
* ------------------------------------------------------------------------------
* One transient rises in 1 dB steps of step_time each, with ramp_time between
* them, so each step settles from a 1 dB change instead of from the idle
* point. Steps of 0.8 ns left up to 0.13 mV of drift near 0 dBm at tt, and
* 1.2 ns steps left 0.036 mV. The control block sets the first level with
* alterparam.
.param first_dbm = -30
.param step_time = 1.2n
.param ramp_time = 20p
.csparam sweep_first_dbm = {first_dbm}
.csparam sweep_step_time = {step_time}

* Each side carries half the open-circuit differential peak behind 50 ohm,
* so the available power is amplitude^2/200 W.
bsourcep sourcep 0 v = sqrt(0.2*pow(10, ({first_dbm} + max(0, floor(time/{step_time}) - 1
+ + min(1, (time - floor(time/{step_time})*{step_time})/{ramp_time})))/10))*sin(2*pi*190e9*time)
bsourcen sourcen 0 v = -v(sourcep)

.control
set num_threads=1
save out_p out_n det_p det_n


* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* A step counts as settled when the detector output over its last 10 periods
* is within 0.1 mV of that 0.4 ns earlier, 5% of the 2 mV/dB slope bar.
let small_signal_db = 0
let lowest_dbm   = -10
let highest_dbm  = 0
let steps        = 16
let drift_max_mv = 0.1
let drift_gap    = 0.4e-9

let step_drive = vector(steps)
let step_pout  = vector(steps)
let step_det   = vector(steps)
let step_drift = vector(steps)

* ------------------------------------------------------------------------------
* Small-signal gain, inside the first step at -30 dBm
* ------------------------------------------------------------------------------
tran 0.13157894737p 0.5n 0.4n 0.13157894737p
let last    = length(time) - 1
let start   = time[last] - 10/190e9
let first   = nint(mean(time lt start)*length(time))
let span    = time[first - 1,last]
let blend   = (start - span[0])/(span[1] - span[0])
let span[0] = start
let vout    = v(out_p)[first - 1,last] - v(out_n)[first - 1,last]
let vout[0] = vout[0] + blend*(vout[1] - vout[0])
let small_signal_db = 10*log10((in_phase(vout, span)^2 + quadrature(vout, span)^2)/200/1e-3) - sweep_first_dbm
destroy all

* ------------------------------------------------------------------------------
* Staircase from 1 dB below the lowest output target
* ------------------------------------------------------------------------------
let drive = lowest_dbm - 1 - small_signal_db
alterparam first_dbm = $&drive
reset
let sweep_stop = steps*sweep_step_time
tran 0.13157894737p $&sweep_stop 0 0.13157894737p
if time[length(time) - 1] lt sweep_stop*(1 - 1e-9)
  echo Error: the transient is shorter than the staircase
  quit 1
end
let vout = v(out_p) - v(out_n)
let vdet = v(det_p) - v(det_n)

* Each window spans exactly 10 periods, opened by a point interpolated onto
* its start. The second window of a step ends drift_gap before the first.
let step = 0
while step lt steps
  let last    = nint(mean(time le (step + 1)*sweep_step_time)*length(time)) - 1
  let start   = time[last] - 10/190e9
  let first   = nint(mean(time lt start)*length(time))
  let span    = time[first - 1,last]
  let blend   = (start - span[0])/(span[1] - span[0])
  let span[0] = start
  let out_w    = vout[first - 1,last]
  let det_w    = vdet[first - 1,last]
  let out_w[0] = out_w[0] + blend*(out_w[1] - out_w[0])
  let det_w[0] = det_w[0] + blend*(det_w[1] - det_w[0])
  let step_drive[step] = drive + step
  let step_pout[step]  = 10*log10((in_phase(out_w, span)^2 + quadrature(out_w, span)^2)/200/1e-3)
  let step_det[step]   = 1e3*average(det_w, span)

  let last    = nint(mean(time le (step + 1)*sweep_step_time - drift_gap)*length(time)) - 1
  let start   = time[last] - 10/190e9
  let first   = nint(mean(time lt start)*length(time))
  let span    = time[first - 1,last]
  let blend   = (start - span[0])/(span[1] - span[0])
  let span[0] = start
  let det_w    = vdet[first - 1,last]
  let det_w[0] = det_w[0] + blend*(det_w[1] - det_w[0])
  let step_drift[step] = abs(step_det[step] - 1e3*average(det_w, span))
  let step = step + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The staircase must span -10 to 0 dBm. Every segment between two steps that
* overlaps that span counts, up to the first step at or above 0 dBm, and the
* detector output at -10 and 0 dBm is interpolated on the end segments.
if step_pout[0] gt lowest_dbm
  echo Error: the lowest step is above the lowest output target
  quit 1
end
if vecmax(step_pout) lt highest_dbm
  echo Error: the staircase never reached the highest output target
  quit 1
end

let slope_min_mv_per_db = 1e9
let drift_mv = 0
let done = 0
let step = 1
while step lt steps
  if done = 0
    if step_pout[step] gt lowest_dbm
      let rise = step_pout[step] - step_pout[step - 1]
      if rise le 0
        echo Error: the output power fell from one step to the next below the highest target
        quit 1
      end
      let slope = (step_det[step] - step_det[step - 1])/rise
      let slope_min_mv_per_db = min(slope_min_mv_per_db, slope)
      let drift_mv = max(drift_mv, max(step_drift[step], step_drift[step - 1]))
      if step_pout[step - 1] le lowest_dbm
        let det_low_mv = step_det[step - 1] + slope*(lowest_dbm - step_pout[step - 1])
      end
      if step_pout[step] ge highest_dbm
        let det_high_mv = step_det[step - 1] + slope*(highest_dbm - step_pout[step - 1])
        let done = 1
      end
    end
  end
  let step = step + 1
end
if drift_mv gt drift_max_mv
  echo Error: the detector output had not settled at the end of a step
  quit 1
end

print slope_min_mv_per_db
print det_low_mv
print det_high_mv

* curves for the datasheet plots
echo step_pout step_det > detector_curves.txt
let curve_row = 0
while curve_row lt steps
  let curve_pout = step_pout[curve_row]
  let curve_det  = step_det[curve_row]
  echo $&curve_pout $&curve_det >> detector_curves.txt
  let curve_row = curve_row + 1
end
.endc
.end
