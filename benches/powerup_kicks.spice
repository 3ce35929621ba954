* ==============================================================================
* powerup_kicks.spice   power-up, kicks and ringing measure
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
* Amplifier
* ------------------------------------------------------------------------------
xdut in_p in_n out_p out_n det_p det_n iref vcc 0 booster
rdetp det_p 0 100k
rdetn det_n 0 100k

* ------------------------------------------------------------------------------
* Port terminations
* ------------------------------------------------------------------------------
* balun = 0 leaves the ports on floating resistors, source_r from in_p to in_n
* and load_r from out_p to out_n. balun = 1 puts both ports on centre-tapped
* baluns, whose grounded taps close the common mode. The termination not in
* use is cut off by 1 Tohm. The deck sets balun, source_r, load_r and the
* termination's name.
.param source_float_r = {source_r + balun*1e12}
.param load_float_r   = {load_r + balun*1e12}
.param link_r         = {1m + (1 - balun)*1e12}
.param winding_l      = {100/(6.283185*190e9)}
.param coupling       = 0.98

rsource  in_p   in_n   {source_float_r}
rload    out_p  out_n  {load_float_r}

xbalun_in  in_p  in_n  port_balun
xbalun_out out_p out_n port_balun

* 1:1 balun with 100 ohm winding reactance at 190 GHz, secondary in 100 ohm
.subckt port_balun p n
rlink_p    p      wind_p  {link_r}
rlink_n    n      wind_n  {link_r}
lhalf_p    wind_p tap     {winding_l/(2*(1 + coupling))}
lhalf_n    tap    wind_n  {winding_l/(2*(1 + coupling))}
lsecondary sec    0       {winding_l}
khalves    lhalf_p lhalf_n    {coupling}
ksecond_p  lhalf_p lsecondary {coupling}
ksecond_n  lhalf_n lsecondary {coupling}
rsecondary sec    0       100

* tap lead to ground
ltap       tap    tap_via 8p
rtap       tap_via 0      0.3
.ends port_balun

* ------------------------------------------------------------------------------
* Kicks
* ------------------------------------------------------------------------------
* One-sided current pulses into the driver base, the interstage and the power
* stage base, then equal pulses into both bases of each stage for the common
* mode. The sources reach the nodes inside xdut by their flat names.
.param kick_time    = 10n
.param cm_kick_time = 20n
.param kick_current = 1m
.param kick_width   = 2p
.param kick_edge    = 0.5p
.csparam kick_at    = {kick_time}
.csparam cm_kick_at = {cm_kick_time}
.csparam kick_size  = {kick_current}

ikickdriver 0 xdut.dbase_p pulse(0 {kick_current} {kick_time} {kick_edge} {kick_edge} {kick_width} 1)
ikickmid    0 xdut.pin_p   pulse(0 {kick_current} {kick_time} {kick_edge} {kick_edge} {kick_width} 1)
ikickpower  0 xdut.pbase_p pulse(0 {kick_current} {kick_time} {kick_edge} {kick_edge} {kick_width} 1)

icmdriver_p 0 xdut.dbase_p pulse(0 {kick_current} {cm_kick_time} {kick_edge} {kick_edge} {kick_width} 1)
icmdriver_n 0 xdut.dbase_n pulse(0 {kick_current} {cm_kick_time} {kick_edge} {kick_edge} {kick_width} 1)
icmpower_p  0 xdut.pbase_p pulse(0 {kick_current} {cm_kick_time} {kick_edge} {kick_edge} {kick_width} 1)
icmpower_n  0 xdut.pbase_n pulse(0 {kick_current} {cm_kick_time} {kick_edge} {kick_edge} {kick_width} 1)

.control
set num_threads=1
save out_p out_n xdut.pcoll_p xdut.pcoll_n

* The step is held at 0.2 ps over the whole run. A print step below about
* 0.5 ps fails the first time point of the ramp from zero, so 0.2 ps is given
* as the maximum step alone.
tran 1p 30n 0 0.2p

let vdm_mv = 1e3*(v(out_p) - v(out_n))
let vcm_mv = 1e3*(v(out_p) + v(out_n))/2
let vcm_collector_mv = 1e3*(v(xdut.pcoll_p) + v(xdut.pcoll_n))/2

* The first 0.5 ns after each kick shows that it reached the circuit. Each
* kick is then judged over the 2 ns that end 0.1 ns before the next kick or
* at the end of the run.
let kick_end    = kick_at + 0.5e-9
let cm_kick_end = cm_kick_at + 0.5e-9
let first_end   = cm_kick_at - 0.1e-9
let first_start = first_end - 2e-9

meas tran kick_response_mv pp vdm_mv from=$&kick_at to=$&kick_end
meas tran cm_kick_response_mv pp vcm_collector_mv from=$&cm_kick_at to=$&cm_kick_end
if kick_response_mv lt 1
  echo Error: the one-sided kicks left less than 1 mV at the output, $termination ports
  quit 1
end
if cm_kick_response_mv lt 1
  echo Error: the common-mode kicks left less than 1 mV at the power stage collectors, $termination ports
  quit 1
end

meas tran dm_first_mv  pp vdm_mv from=$&first_start to=$&first_end
meas tran dm_second_mv pp vdm_mv from=28n to=30n
meas tran cm_first_mv  pp vcm_mv from=$&first_start to=$&first_end
meas tran cm_second_mv pp vcm_mv from=28n to=30n
let ringing_dm_mv = max(dm_first_mv, dm_second_mv)
let ringing_cm_mv = max(cm_first_mv, cm_second_mv)
print ringing_dm_mv
print ringing_cm_mv

let kick_ns    = 1e9*kick_at
let cm_kick_ns = 1e9*cm_kick_at
let kick_ma    = 1e3*kick_size
print kick_ns
print cm_kick_ns
print kick_ma
.endc
