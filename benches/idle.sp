* idle: supply power and bias currents of booster with no RF input
* ==============================================================================
* idle.sp   supply power and collector currents, no RF input
* ==============================================================================

.include ../spice/lumped_line.spice
.include ../spice/booster.spice

* ------------------------------------------------------------------------------
* Supply and reference, 1 ns ramps from zero
* ------------------------------------------------------------------------------
* The supply holds {vdd} for 40 ns, then 1.14 V and 1.26 V for 30 ns each.

vsupply  supply 0     pwl(0 0 1n {vdd} 40n {vdd} 40.1n 1.14 70n 1.14 70.1n 1.26 100n 1.26)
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
save supply vcc iref
+ xdut.dcoll_p xdut.dcoll_n xdut.xdriver.xstage.e_p xdut.xdriver.xstage.e_n
+ xdut.pcoll_p xdut.pcoll_n xdut.xpower.xstage.e_p xdut.xpower.xstage.e_n
+ @q.xdut.xdriver.xstage.xq1.qnpn13g2[ic] @q.xdut.xdriver.xstage.xq2.qnpn13g2[ic]
+ @q.xdut.xpower.xstage.xq1.qnpn13g2[ic] @q.xdut.xpower.xstage.xq2.qnpn13g2[ic]

* The HBT self-heating settles with rth*cth of about 5 ns, so each average
* is taken over the last 5 ns of a supply setting. With no RF input a 10 ps
* step gives the same figures as a 1 ps step to the last printed digit at tt.
tran 10p 100n 35n 10p
linearize
if length(time) ne 6501
  echo idle: expected 6501 points from 35 to 100 ns
  quit 1
end

* ------------------------------------------------------------------------------
* Stage currents over time
* ------------------------------------------------------------------------------
let driver_a = (@q.xdut.xdriver.xstage.xq1.qnpn13g2[ic] + @q.xdut.xdriver.xstage.xq2.qnpn13g2[ic])/2
let power_a  = (@q.xdut.xpower.xstage.xq1.qnpn13g2[ic] + @q.xdut.xpower.xstage.xq2.qnpn13g2[ic])/2
let isupply  = (v(supply) - v(vcc))/0.2

* ------------------------------------------------------------------------------
* At {vdd}, 35 to 40 ns
* ------------------------------------------------------------------------------
let supply_ma = 1e3*mean(isupply[0,500])
let pdc_mw    = 1e3*mean(v(supply)[0,500]*isupply[0,500])
let iref_v    = mean(v(iref)[0,500])
let iref_headroom_v = iref_v

let driver_p_ma = 1e3*mean(@q.xdut.xdriver.xstage.xq1.qnpn13g2[ic][0,500])
let driver_n_ma = 1e3*mean(@q.xdut.xdriver.xstage.xq2.qnpn13g2[ic][0,500])
let power_p_ma  = 1e3*mean(@q.xdut.xpower.xstage.xq1.qnpn13g2[ic][0,500])
let power_n_ma  = 1e3*mean(@q.xdut.xpower.xstage.xq2.qnpn13g2[ic][0,500])
let driver_ma   = (driver_p_ma + driver_n_ma)/2
let power_ma    = (power_p_ma + power_n_ma)/2

let driver_vce = (v(xdut.dcoll_p) - v(xdut.xdriver.xstage.e_p) + v(xdut.dcoll_n) - v(xdut.xdriver.xstage.e_n))/2
let power_vce  = (v(xdut.pcoll_p) - v(xdut.xpower.xstage.e_p) + v(xdut.pcoll_n) - v(xdut.xpower.xstage.e_n))/2
let driver_vce_v = mean(driver_vce[0,500])
let power_vce_v  = mean(power_vce[0,500])

* ------------------------------------------------------------------------------
* Error against the typical corner
* ------------------------------------------------------------------------------
* Per-side currents at tt from signoff sim signoff/booster.toml idle
* --corner tt, with the extracted mirror and the quarter-wave emitter DC
* paths of this revision. The rows driver_current_typical and
* power_current_typical fail when the design moves away from them.
let driver_typical_ma = 7.0132
let power_typical_ma  = 5.9936
let driver_error_pct  = 100*(driver_ma/driver_typical_ma - 1)
let power_error_pct   = 100*(power_ma/power_typical_ma - 1)

* ------------------------------------------------------------------------------
* Supply step, 1.14 V over 65 to 70 ns and 1.26 V over 95 to 100 ns
* ------------------------------------------------------------------------------
let driver_low_ma  = 1e3*mean(driver_a[3000,3500])
let driver_high_ma = 1e3*mean(driver_a[6000,6500])
let power_low_ma   = 1e3*mean(power_a[3000,3500])
let power_high_ma  = 1e3*mean(power_a[6000,6500])
let driver_supply_pct = 100*(driver_high_ma - driver_low_ma)/driver_ma
let power_supply_pct  = 100*(power_high_ma - power_low_ma)/power_ma

print pdc_mw
print iref_v
print iref_headroom_v
print supply_ma
print driver_ma
print driver_p_ma
print driver_n_ma
print power_ma
print power_p_ma
print power_n_ma
print driver_vce_v
print power_vce_v
print driver_error_pct
print power_error_pct
print driver_low_ma
print driver_high_ma
print power_low_ma
print power_high_ma
print driver_supply_pct
print power_supply_pct
.endc
.end
