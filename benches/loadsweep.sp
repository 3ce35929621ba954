* loadsweep: booster gain and output power against the differential load
* ==============================================================================
* loadsweep.sp   gain and output power against the load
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
* Amplifier, 100 ohm differential source, swept load
* ------------------------------------------------------------------------------
xdut in_p in_n out_p out_n det_p det_n iref vcc 0 booster
rdetp det_p 0 100k
rdetn det_n 0 100k

* available power = amplitude^2/200 W
vsourcep sourcep 0      dc 0 sin(0 0.0141 190e9 0 0 0)
vsourcen sourcen 0      dc 0 sin(0 0.0141 190e9 0 0 180)
rsourcep sourcep in_p   50
rsourcen sourcen in_n   50
rload    out_p   out_n  100

.control
set num_threads=1
save out_p out_n


* loads in ohm, drives in dBm available
let loads  = vector(4)
let loads[0] = 50
let loads[1] = 70
let loads[2] = 100
let loads[3] = 140
let drives = vector(2)
let drives[0] = -20
let drives[1] = 2

let row = 0
while row < 4
  alter rload = loads[row]
  let column = 0
  while column < 2
    let amplitude = sqrt(0.2*10^(drives[column]/10))
    alter vsourcep sin = [ 0 $&amplitude 190e9 0 0 0 ]
    alter vsourcen sin = [ 0 $&amplitude 190e9 0 0 180 ]
    tran 0.13157894737p 1.5n 1.4n 0.13157894737p
    let last  = length(time) - 1
    let start = time[last] - 10/190e9
    let first = nint(mean(time lt start)*length(time))
    let span  = time[first - 1,last]
    let blend = (start - span[0])/(span[1] - span[0])
    let span[0] = start
    let vout  = v(out_p)[first - 1,last] - v(out_n)[first - 1,last]
    let vout[0] = vout[0] + blend*(vout[1] - vout[0])
    let resistance = loads[row]
    let pout = 10*log10((in_phase(vout, span)^2 + quadrature(vout, span)^2)/(2*resistance)/1e-3)
    let gain = pout - drives[column]
    let ohm = loads[row]
    if column = 0
      echo "gain_small_$&ohm = $&gain"
    else
      echo "pout_2dbm_$&ohm = $&pout"
    end

    * Loop counters live in the constant plot, so the finished transient is
    * dropped only after that plot is current again.
    setplot const
    destroy all
    let column = column + 1
  end
  let row = row + 1
end
.endc
.end
