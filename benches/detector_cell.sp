* detector_cell: envelope detector alone, 190 GHz tone on the sense pins
* ==============================================================================
* detector_cell.sp   detector slope and offset from an ideal differential tone
* ==============================================================================

* 0.95 V is the mirror's bias_detector output at tt. The bias is held fixed
* over the corners, so the cell is judged apart from the mirror.
.param vbias = 0.95

* ------------------------------------------------------------------------------
* Supply, bias and the output loads of the datasheet
* ------------------------------------------------------------------------------
vsupply  vcc    0     {vdd}
vbias    bias   0     {vbias}

xdut sense_p sense_n det_p det_n bias vcc 0 envelope_detector
rdetp    det_p  0     100k
rdetn    det_n  0     100k

* ------------------------------------------------------------------------------
* Tone
* ------------------------------------------------------------------------------
* Zero input for the first step, then -10 to 0 dBm in 100 ohm in 1 dB steps.
* Each side carries half of the differential peak sqrt(200 P), and each step
* is reached by a 20 ps ramp of the amplitude.
.func side(dbm) {sqrt(0.2*pow(10, dbm/10))/2}
.param step_time = 1.5n
.param ramp_time = 20p
.csparam sweep_step_time = {step_time}

vamplitude amplitude 0 pwl(
+ 0                          0
+ {1*step_time}              0
+ {1*step_time + ramp_time}  {side(-10)}
+ {2*step_time}              {side(-10)}
+ {2*step_time + ramp_time}  {side(-9)}
+ {3*step_time}              {side(-9)}
+ {3*step_time + ramp_time}  {side(-8)}
+ {4*step_time}              {side(-8)}
+ {4*step_time + ramp_time}  {side(-7)}
+ {5*step_time}              {side(-7)}
+ {5*step_time + ramp_time}  {side(-6)}
+ {6*step_time}              {side(-6)}
+ {6*step_time + ramp_time}  {side(-5)}
+ {7*step_time}              {side(-5)}
+ {7*step_time + ramp_time}  {side(-4)}
+ {8*step_time}              {side(-4)}
+ {8*step_time + ramp_time}  {side(-3)}
+ {9*step_time}              {side(-3)}
+ {9*step_time + ramp_time}  {side(-2)}
+ {10*step_time}             {side(-2)}
+ {10*step_time + ramp_time} {side(-1)}
+ {11*step_time}             {side(-1)}
+ {11*step_time + ramp_time} {side(0)}
+ {12*step_time}             {side(0)})
bsensep sense_p 0 v = v(amplitude)*sin(2*pi*190e9*time)
bsensen sense_n 0 v = -v(amplitude)*sin(2*pi*190e9*time)

.control
set num_threads=1
save det_p det_n

* ------------------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------------------
* A step counts as settled when its mean over the last 10 periods is within
* 0.1 mV of the mean over the 10 periods that end 0.4 ns earlier.
let steps      = 12
let period     = 1/190e9
let grid       = period/40
let stop_time  = steps*sweep_step_time
let window     = 40*10
let gap        = nint(0.4e-9/grid)

* ------------------------------------------------------------------------------
* Offset at zero input
* ------------------------------------------------------------------------------
op
let offset_mv = 1e3*(v(det_p) - v(det_n))
print offset_mv

* ------------------------------------------------------------------------------
* Staircase on a grid of 40 points per period
* ------------------------------------------------------------------------------
tran $&grid $&stop_time 0 $&grid
linearize
if length(time) ne nint(stop_time/grid) + 1
  echo Error: the staircase is off its grid
  quit 1
end
let vdet = 1e3*(v(det_p) - v(det_n))

let level   = vector(steps)
let drift   = 0
let step    = 0
while step lt steps
  let last  = nint((step + 1)*sweep_step_time/grid)
  let level[step] = mean(vdet[last - window,last - 1])
  let early = mean(vdet[last - gap - window,last - gap - 1])
  let drift = max(drift, abs(level[step] - early))
  let step  = step + 1
end
if drift gt 0.1
  echo Error: the detector output had not settled at the end of a step
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let slope_mv_db = 1e9
let step = 2
while step lt steps
  let slope_mv_db = min(slope_mv_db, level[step] - level[step - 1])
  let step = step + 1
end
let det_low_mv = level[1]
let det_high_mv = level[steps - 1]

print slope_mv_db
print det_low_mv
print det_high_mv
.endc
.end
