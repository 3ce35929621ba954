* pulsed: the reference sink switched off and on under a 190 GHz tone
* ==============================================================================
* pulsed.sp   standby and turn-on of booster under a 190 GHz tone
* ==============================================================================

.include ../spice/lumped_line.spice
.include ../spice/booster.spice
.include ../benches/fourier.spice

* ------------------------------------------------------------------------------
* Supply and switched reference sink
* ------------------------------------------------------------------------------
* The sink is off from the start, turns on at 3 ns and off again at 63 ns,
* each edge 1 ns. An off sink is taken as 10 Mohm of leakage to gnd.

vsupply  supply 0     {vdd}
rsupply  supply vcc   0.2
iref     iref   0     pwl(0 0 3n 0 4n 1m 63n 1m 64n 0)
rleak    iref   0     10meg

* ------------------------------------------------------------------------------
* Amplifier, -20 dBm available from a 100 ohm differential source
* ------------------------------------------------------------------------------
xdut in_p in_n out_p out_n det_p det_n iref vcc 0 booster
rdetp det_p 0 100k
rdetn det_n 0 100k

.param available_dbm = -20
.param amplitude     = {sqrt(0.2*pow(10, available_dbm/10))}

vsourcep sourcep 0      dc 0 sin(0 {amplitude} 190e9 0 0 0)
vsourcen sourcen 0      dc 0 sin(0 {amplitude} 190e9 0 0 180)
rsourcep sourcep in_p   50
rsourcen sourcen in_n   50
rload    out_p   out_n  100

.control
set num_threads=1
save out_p out_n supply vcc

* 16 points a period, read on that grid
tran 0.328947368421p 78n 0 0.328947368421p
linearize
if length(time) ne 237121
  echo Error: expected 237121 points to 78 ns
  quit 1
end

let vout    = v(out_p) - v(out_n)
let isupply = (v(supply) - v(vcc))/0.2

* ------------------------------------------------------------------------------
* Output power in 10-period windows, one every 0.5 ns
* ------------------------------------------------------------------------------
let windows   = 156
let window_ns = vector(windows)
let window_dbm = vector(windows)
let index = 0
while index lt windows
  let first = 1520*index
  let span  = time[first,first + 160]
  let wave  = vout[first,first + 160]
  let window_ns[index]  = 1e9*time[first]
  let window_dbm[index] = 10*log10((in_phase(wave, span)^2 + quadrature(wave, span)^2)/200/1e-3 + 1e-30)
  let index = index + 1
end

* ------------------------------------------------------------------------------
* On state, settled over 50 to 59 ns after the sink's edge begins
* ------------------------------------------------------------------------------
* The settled power is the mean of those windows. The settling time runs
* from the start of the edge to the end of the last window outside 0.5 dB.
let on_mw  = mean(10^(window_dbm[106,124]/10))
let on_dbm = 10*log10(on_mw)

let settle_ns = 0
let index = 6
while index lt 106
  if abs(window_dbm[index] - on_dbm) gt 0.5
    let settle_ns = window_ns[index] + 10/190 - 3
  end
  let index = index + 1
end
let overshoot_db = vecmax(window_dbm[6,105]) - on_dbm

* ------------------------------------------------------------------------------
* Standby
* ------------------------------------------------------------------------------
* The standby supply current is that of the operating point with the sink
* off, over 1 to 2.9 ns. After the sink turns off, the mirror's gate node
* charges through the diode-connected PMOS alone, so the supply current
* falls off slowly, and it is printed 13 to 15 ns after the edge. The
* standby output is the larger of the two standby intervals.
let standby_dbm = max(vecmax(window_dbm[2,4]), vecmax(window_dbm[146,155]))
let standby_rejection_db = on_dbm - standby_dbm
let standby_supply_ua = 1e6*mean(isupply[3040,8816])
let off_supply_ua = 1e6*mean(isupply[231040,237120])

let turn_off_ns = -1
let index = 126
while index lt windows
  if turn_off_ns lt 0
    if window_dbm[index] lt on_dbm - 30
      let turn_off_ns = window_ns[index] + 10/190 - 63
    end
  end
  let index = index + 1
end
if turn_off_ns lt 0
  echo Error: the output did not fall 30 dB within 15 ns of the sink turning off
  quit 1
end

print on_dbm
print standby_dbm
print standby_rejection_db
print standby_supply_ua
print settle_ns
print overshoot_db
print off_supply_ua
print turn_off_ns

* envelope for the datasheet plot
echo time_ns pout_dbm > pulsed_curves.txt
let index = 0
while index lt windows
  let curve_time = window_ns[index]
  let curve_pout = window_dbm[index]
  echo $&curve_time $&curve_pout >> pulsed_curves.txt
  let index = index + 1
end
.endc
.end
