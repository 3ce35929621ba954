* powerup: ringing of booster after power-up and current kicks
* ==============================================================================
* powerup.sp   time-domain stability, power-up then base kicks
* ==============================================================================

.include ../spice/lumped_line.spice
.include ../spice/booster.spice

.options method=trap

* ------------------------------------------------------------------------------
* Supply and reference, 1 ns ramps from zero
* ------------------------------------------------------------------------------
vsupply  supply 0     pwl(0 0 1n {vdd})
rsupply  supply vcc   0.2
iref     iref   0     pwl(0 0 1n 1m)
rref     iref   0     100k

* ------------------------------------------------------------------------------
* Amplifier, floating 100 ohm at input and output
* ------------------------------------------------------------------------------
xdut in_p in_n out_p out_n det_p det_n iref vcc 0 booster
rdetp det_p 0 100k
rdetn det_n 0 100k

rsource  in_p   in_n   100
rload    out_p  out_n  100

* ------------------------------------------------------------------------------
* Kicks
* ------------------------------------------------------------------------------
* One-sided current pulses into the driver base, the interstage and the power
* stage base. The sources reach the nodes inside xdut by their flat names.
.param kick_time    = 10n
.param kick_current = 1m
.param kick_width   = 2p
.param kick_edge    = 0.5p
.csparam kick_at    = {kick_time}
.csparam kick_size  = {kick_current}

ikickdriver 0 xdut.dbase_p pulse(0 {kick_current} {kick_time} {kick_edge} {kick_edge} {kick_width} 1)
ikickmid    0 xdut.pin_p   pulse(0 {kick_current} {kick_time} {kick_edge} {kick_edge} {kick_width} 1)
ikickpower  0 xdut.pbase_p pulse(0 {kick_current} {kick_time} {kick_edge} {kick_edge} {kick_width} 1)

.control
set num_threads=1
save out_p out_n

* The step is held at 0.2 ps over the whole run. A print step below about
* 0.5 ps fails the first time point of the ramp from zero, so 0.2 ps is given
* as the maximum step alone.
tran 1p 30n 0 0.2p

let vdm_mv = 1e3*(v(out_p) - v(out_n))
let vcm_mv = 1e3*(v(out_p) + v(out_n))/2

* The first 0.5 ns after the kicks shows that they reached the circuit.
let kick_end = kick_at + 0.5e-9
meas tran kick_response_mv pp vdm_mv from=$&kick_at to=$&kick_end
if kick_response_mv lt 1
  echo Error: the kicks left less than 1 mV at the output
  quit 1
end

meas tran ringing_dm_mv pp vdm_mv from=28n to=30n
meas tran ringing_cm_mv pp vcm_mv from=28n to=30n

let kick_ns = 1e9*kick_at
let kick_ma = 1e3*kick_size
print kick_ns
print kick_ma
.endc
.end
