* idle: supply power and bias currents of booster with no RF input
* ==============================================================================
* idle.sp   supply power and collector currents, no RF input
* ==============================================================================

.include ../spice/lumped_line.spice
.include ../spice/booster.spice

* ------------------------------------------------------------------------------
* Supply and reference, 1 ns ramps from zero
* ------------------------------------------------------------------------------
vsupply  supply 0     pwl(0 0 1n {vdd})
rsupply  supply vcc   0.2
iref     iref   0     pwl(0 0 1n 1m)
rref     iref   0     100k

* ------------------------------------------------------------------------------
* Amplifier, inputs in the 100 ohm source, 100 ohm load
* ------------------------------------------------------------------------------
xdut in_p in_n out_p out_n det_p det_n iref vcc 0 booster
rdetp det_p 0 100k
rdetn det_n 0 100k

rsourcep in_p   0      50
rsourcen in_n   0      50
rload    out_p  out_n  100

.control
set num_threads=1
save supply vcc iref xdut.dcoll_p xdut.dcoll_n xdut.pcoll_p xdut.pcoll_n

* The HBT self-heating settles with rth*cth of about 5 ns, so the averages
* are taken over 35 to 40 ns.
tran 1p 40n 35n 1p
linearize

* collector currents from the drop across the series resistor of each feed
let r_driver  = 2*pi*190e9*71.4e-12/20
let r_power   = 2*pi*190e9*145.5e-12/20
let isupply   = (v(supply) - v(vcc))/0.2

let supply_ma = 1e3*mean(isupply)
let iref_v    = mean(v(iref))
let iref_headroom_v = iref_v
let pdc_mw    = 1e3*(mean(v(supply)*isupply) + iref_v*1e-3)
let driver_ma = 1e3*mean(v(vcc) - (v(xdut.dcoll_p) + v(xdut.dcoll_n))/2)/r_driver
let power_ma  = 1e3*mean(v(vcc) - (v(xdut.pcoll_p) + v(xdut.pcoll_n))/2)/r_power

print pdc_mw
print iref_v
print iref_headroom_v
print driver_ma
print power_ma
print supply_ma
.endc
.end
