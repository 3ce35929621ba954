* detector: envelope detector slope of booster, -10 to 0 dBm output
* ==============================================================================
* detector.sp   detector output against 190 GHz output power
* ==============================================================================

.include ../spice/lumped_line.spice
.include ../spice/booster.spice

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

* Each side carries half the open-circuit differential peak behind 50 ohm,
* so the available power is amplitude^2/200 W. The control block sets the
* drive with alterparam.
.param drive_dbm = -30
.param amplitude = {sqrt(0.2*pow(10, drive_dbm/10))}
.csparam small_signal_dbm = {drive_dbm}

vsourcep sourcep 0      dc 0 sin(0 {amplitude} 190e9 0 0 0)
vsourcen sourcen 0      dc 0 sin(0 {amplitude} 190e9 0 0 180)
rsourcep sourcep in_p   50
rsourcen sourcen in_n   50
rload    out_p   out_n  100

.control
set num_threads=1
save out_p out_n det_p det_n

* Fourier coefficients and mean by the trapezoidal rule on the raw time points
define in_phase(x, t) 2*mean((x[1,length(x)-1]*cos(2*pi*190e9*t[1,length(t)-1]) + x[0,length(x)-2]*cos(2*pi*190e9*t[0,length(t)-2]))*(t[1,length(t)-1] - t[0,length(t)-2]))*(length(x) - 1)/(2*(t[length(t)-1] - t[0]))
define quadrature(x, t) 2*mean((x[1,length(x)-1]*sin(2*pi*190e9*t[1,length(t)-1]) + x[0,length(x)-2]*sin(2*pi*190e9*t[0,length(t)-2]))*(t[1,length(t)-1] - t[0,length(t)-2]))*(length(x) - 1)/(2*(t[length(t)-1] - t[0]))
define average(x, t) mean((x[1,length(x)-1] + x[0,length(x)-2])*(t[1,length(t)-1] - t[0,length(t)-2]))*(length(x) - 1)/(2*(t[length(t)-1] - t[0]))

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* A step counts as settled when the detector output over its last 10 periods
* is within 0.1 mV of that 0.5 ns earlier, 5% of the 2 mV/dB slope bar.
let small_signal_db = 0
let targets      = 11
let lowest_dbm   = -10
let probes       = 24
let drift_max_mv = 0.1

let probe_drive  = vector(probes)
let probe_pout   = vector(probes)
let step_drive   = vector(targets)
let step_pout    = vector(targets)
let step_det     = vector(targets)
let step_drift   = vector(targets)

* ------------------------------------------------------------------------------
* Small-signal gain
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
let small_signal_db = 10*log10((in_phase(vout, span)^2 + quadrature(vout, span)^2)/200/1e-3) - small_signal_dbm
destroy all

* ------------------------------------------------------------------------------
* Output power against drive, 1 dB steps from 1 dB below the lowest target
* ------------------------------------------------------------------------------
let count = 0
let reached = 0
let drive = lowest_dbm - 1 - small_signal_db
while count lt probes
  if reached = 0
    alterparam drive_dbm = $&drive
    reset
    tran 0.13157894737p 0.5n 0.4n 0.13157894737p
    let last    = length(time) - 1
    let start   = time[last] - 10/190e9
    let first   = nint(mean(time lt start)*length(time))
    let span    = time[first - 1,last]
    let blend   = (start - span[0])/(span[1] - span[0])
    let span[0] = start
    let vout    = v(out_p)[first - 1,last] - v(out_n)[first - 1,last]
    let vout[0] = vout[0] + blend*(vout[1] - vout[0])
    let probe_drive[count] = drive
    let probe_pout[count]  = 10*log10((in_phase(vout, span)^2 + quadrature(vout, span)^2)/200/1e-3)
    if probe_pout[count] gt lowest_dbm + targets - 1
      let reached = count + 1
    end
    destroy all
    let drive = drive + 1
  end
  let count = count + 1
end
if reached = 0
  echo Error: the drive probes never reached the highest output target
  quit 1
end

* ------------------------------------------------------------------------------
* Settled steps at output targets of -10 to 0 dBm
* ------------------------------------------------------------------------------
* Each drive is interpolated from the probes, and the output power that it
* gives is measured again in the settled step.
let step = 0
while step lt targets
  let target  = lowest_dbm + step
  let probe   = 1
  let drive   = 1e3
  while probe lt reached
    if probe_pout[probe - 1] le target
      if probe_pout[probe] gt target
        let drive = probe_drive[probe - 1] + (target - probe_pout[probe - 1])/(probe_pout[probe] - probe_pout[probe - 1])
      end
    end
    let probe = probe + 1
  end
  if drive gt 100
    echo Error: no drive found for an output of $&target dBm
    quit 1
  end

  alterparam drive_dbm = $&drive
  reset
  tran 0.13157894737p 3n 2.4n 0.13157894737p
  let last    = length(time) - 1
  let start   = time[last] - 10/190e9
  let first   = nint(mean(time lt start)*length(time))
  let span    = time[first - 1,last]
  let blend   = (start - span[0])/(span[1] - span[0])
  let span[0] = start
  let vout    = v(out_p)[first - 1,last] - v(out_n)[first - 1,last]
  let vdet    = v(det_p)[first - 1,last] - v(det_n)[first - 1,last]
  let vout[0] = vout[0] + blend*(vout[1] - vout[0])
  let vdet[0] = vdet[0] + blend*(vdet[1] - vdet[0])
  let step_drive[step] = drive
  let step_pout[step]  = 10*log10((in_phase(vout, span)^2 + quadrature(vout, span)^2)/200/1e-3)
  let step_det[step]   = 1e3*average(vdet, span)

  let last    = nint(mean(time le time[length(time) - 1] - 0.5n)*length(time)) - 1
  let start   = time[last] - 10/190e9
  let first   = nint(mean(time lt start)*length(time))
  let span    = time[first - 1,last]
  let blend   = (start - span[0])/(span[1] - span[0])
  let span[0] = start
  let vdet    = v(det_p)[first - 1,last] - v(det_n)[first - 1,last]
  let vdet[0] = vdet[0] + blend*(vdet[1] - vdet[0])
  let step_drift[step] = abs(step_det[step] - 1e3*average(vdet, span))
  destroy all
  let step = step + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The steps must span -10 to 0 dBm within 0.5 dB, and the slope of the end
* segments stands for the part beyond the first and last step.
if step_pout[0] gt lowest_dbm + 0.5
  echo Error: the lowest step fell short of the lowest target
  quit 1
end
if step_pout[targets - 1] lt lowest_dbm + targets - 1.5
  echo Error: the highest step fell short of the highest target
  quit 1
end
if vecmax(step_drift) gt drift_max_mv
  echo Error: the detector output had not settled at the end of a step
  quit 1
end

let slope_min_mv_per_db = 1e9
let step = 1
while step lt targets
  let slope = (step_det[step] - step_det[step - 1])/(step_pout[step] - step_pout[step - 1])
  let slope_min_mv_per_db = min(slope_min_mv_per_db, slope)
  let step = step + 1
end
let det_low_mv  = step_det[0]
let det_high_mv = step_det[targets - 1]

print slope_min_mv_per_db
print det_low_mv
print det_high_mv
.endc
.end
