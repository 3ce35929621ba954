* detector_zero: detector output of booster with no RF input
* ==============================================================================
* detector_zero.sp   det_p - det_n and its common level at zero input
* ==============================================================================

.include ../spice/lumped_line.spice
.include ../spice/booster.spice

vsupply  supply 0     {vdd}
rsupply  supply vcc   0.2
iref     iref   0     1m
rref     iref   0     100k

xdut in_p in_n out_p out_n det_p det_n iref vcc 0 booster
rdetp det_p 0 100k
rdetn det_n 0 100k

rsourcep in_p   0      50
rsourcen in_n   0      50
rload    out_p  out_n  100

.control
set num_threads=1
op
let det_zero_mv  = 1e3*(v(det_p) - v(det_n))
let det_common_v = (v(det_p) + v(det_n))/2
print det_zero_mv
print det_common_v
.endc
.end
