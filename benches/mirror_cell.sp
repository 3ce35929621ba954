* mirror_cell: bias_mirror alone, sink reference, npn13G2 stage loads
* ==============================================================================
* mirror_cell.sp   bias mirror into bench copies of the stage devices
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and 1 mA sink, 1 ns ramps
* ------------------------------------------------------------------------------
vsupply  supply 0     pwl(0 0 1n {vdd})
rsupply  supply vcc   0.2
iref     iref   0     pwl(0 0 1n 1m)
rref     iref   0     100k

xdut iref bias_driver bias_power bias_detector vcc 0 bias_mirror

* ------------------------------------------------------------------------------
* Stage loads, Nx=4 pairs behind 2.2 kohm feeds
* ------------------------------------------------------------------------------
* The tails are cut to about 50 mV of emitter drop, the drop that the
* reference emitters are sized for.
vdriver  vcc    coll_d  0
xqd1     coll_d base_d1 emit_d1 0 npn13G2 Nx=4
xqd2     coll_d base_d2 emit_d2 0 npn13G2 Nx=4
xrfd1    bias_driver base_d1 0 rppd w=0.5e-6 l=4e-6 m=1 b=0
xrfd2    bias_driver base_d2 0 rppd w=0.5e-6 l=4e-6 m=1 b=0
xred1    emit_d1 tail_d 0 rsil w=10e-6 l=1e-6 m=1 b=0
xred2    emit_d2 tail_d 0 rsil w=10e-6 l=1e-6 m=1 b=0
xrtd     tail_d 0 0 rsil w=6e-6 l=2.32e-6 m=1 b=0

vpower   vcc    coll_p  0
xqp1     coll_p base_p1 emit_p1 0 npn13G2 Nx=4
xqp2     coll_p base_p2 emit_p2 0 npn13G2 Nx=4
xrfp1    bias_power base_p1 0 rppd w=0.5e-6 l=4e-6 m=1 b=0
xrfp2    bias_power base_p2 0 rppd w=0.5e-6 l=4e-6 m=1 b=0
xrep1    emit_p1 tail_p 0 rsil w=10e-6 l=1e-6 m=1 b=0
xrep2    emit_p2 tail_p 0 rsil w=10e-6 l=1e-6 m=1 b=0
xrtp     tail_p 0 0 rsil w=6e-6 l=1.6e-6 m=1 b=0

* detector bias, a 1 uA load
rdetector bias_detector 0 1meg

.control
set num_threads=1
save vcc iref bias_driver bias_power bias_detector xdut.coll_driver xdut.coll_power vdriver#branch vpower#branch

* Self-heating settles in about 5 ns, so the figures are averaged over 15 to 20 ns.
tran 10p 20n 15n 10p
linearize

let iref_headroom_v = mean(v(iref))
let driver_ma       = 1e3*mean(i(vdriver))/2
let power_ma        = 1e3*mean(i(vpower))/2
let vsd_driver_v    = mean(v(vcc) - v(xdut.coll_driver))
let vsd_power_v     = mean(v(vcc) - v(xdut.coll_power))
let detector_bias_v = mean(v(bias_detector))

print iref_headroom_v
print driver_ma
print power_ma
print vsd_driver_v
print vsd_power_v
print detector_bias_v
.endc
.end
