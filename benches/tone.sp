* tone: 190 GHz transient gain of booster at -20 dBm available
* ==============================================================================
* tone.sp   190 GHz large-signal gain at -20 dBm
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

* Each side carries half the open-circuit differential peak behind 50 ohm,
* so the available power is amplitude^2/200 W.
.param available_dbm = -20
.param amplitude     = {sqrt(0.2*pow(10, available_dbm/10))}
.csparam source_dbm  = {available_dbm}

vsourcep sourcep 0      dc 0 sin(0 {amplitude} 190e9 0 0 0)
vsourcen sourcen 0      dc 0 sin(0 {amplitude} 190e9 0 0 180)
rsourcep sourcep in_p   50
rsourcen sourcen in_n   50
rload    out_p   out_n  100

.control
set num_threads=1
save out_p out_n


tran 0.065789473684p 2n 1.9n 0.065789473684p

* last 10 periods, opened by a point interpolated onto its start
let last    = length(time) - 1
let start   = time[last] - 10/190e9
let first   = nint(mean(time lt start)*length(time))
let span    = time[first - 1,last]
let blend   = (start - span[0])/(span[1] - span[0])
let span[0] = start
let vout    = v(out_p)[first - 1,last] - v(out_n)[first - 1,last]
let vout[0] = vout[0] + blend*(vout[1] - vout[0])

let pout_dbm = 10*log10((in_phase(vout, span)^2 + quadrature(vout, span)^2)/200/1e-3)
let gain_db  = pout_dbm - source_dbm
print gain_db
print pout_dbm
.endc
.end
