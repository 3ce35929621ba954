* compress: 190 GHz drive sweep of booster, -25 to +5 dBm available
* ==============================================================================
* compress.sp   190 GHz compression, saturation and collector swing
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

rsourcep sourcep in_p   50
rsourcen sourcen in_n   50
rload    out_p   out_n  100

* ------------------------------------------------------------------------------
* Stepped drive
* ------------------------------------------------------------------------------
* One transient holds each level for step_time and ramps to the next over
* ramp_time. The bias then settles from a 1 dB change at each step instead of
* from the idle point. At tt, steps of 0.2 ns gave the figures of 1 ns steps
* within 0.025 dB and 1.1 mV in a quarter of the run time.
.param first_dbm = -25
.param steps     = 31
.param step_time = 0.2n
.param ramp_time = 20p
.csparam sweep_first_dbm = {first_dbm}
.csparam sweep_steps     = {steps}
.csparam sweep_step_time = {step_time}

* Each side carries half the open-circuit differential peak behind 50 ohm,
* so the available power is amplitude^2/200 W.
bsourcep sourcep 0 v = sqrt(0.2*pow(10, ({first_dbm} + max(0, floor(time/{step_time}) - 1
+ + min(1, (time - floor(time/{step_time})*{step_time})/{ramp_time})))/10))*sin(2*pi*190e9*time)
bsourcen sourcen 0 v = -v(sourcep)

.control
set num_threads=1
save out_p out_n supply vcc iref xdut.pin_p xdut.pin_n
+ l.xdut.xinterstage.xlsmid_p.xb.lseries#branch l.xdut.xinterstage.xlsmid_n.xb.lseries#branch
+ @c.xdut.xinterstage.xlsmid_p.cb[i] @c.xdut.xinterstage.xlsmid_n.cb[i]
+ xdut.dcoll_p xdut.dcoll_n xdut.xdriver.xstage.e_p xdut.xdriver.xstage.e_n
+ xdut.pcoll_p xdut.pcoll_n xdut.xpower.xstage.e_p xdut.xpower.xstage.e_n
+ @q.xdut.xdriver.xstage.xq1.qnpn13g2[ic] @q.xdut.xdriver.xstage.xq2.qnpn13g2[ic]
+ @q.xdut.xpower.xstage.xq1.qnpn13g2[ic] @q.xdut.xpower.xstage.xq2.qnpn13g2[ic]


* 40 points a period over the whole sweep
let sweep_stop = sweep_steps*sweep_step_time
tran 0.13157894737p $&sweep_stop 0 0.13157894737p

* ------------------------------------------------------------------------------
* Waveforms
* ------------------------------------------------------------------------------
* The reference current is drawn from vcc, so the supply alone carries all
* the power.
* The interstage current into the power stage is the current of the last
* section of the series line xlsmid less that of its end capacitor, positive
* from dout to pin.
let vout     = v(out_p) - v(out_n)
let psupply  = v(supply)*(v(supply) - v(vcc))/0.2
let imid_p   = l.xdut.xinterstage.xlsmid_p.xb.lseries#branch - @c.xdut.xinterstage.xlsmid_p.cb[i]
let imid_n   = l.xdut.xinterstage.xlsmid_n.xb.lseries#branch - @c.xdut.xinterstage.xlsmid_n.cb[i]
let vce_dp   = v(xdut.dcoll_p) - v(xdut.xdriver.xstage.e_p)
let vce_dn   = v(xdut.dcoll_n) - v(xdut.xdriver.xstage.e_n)
let vce_pp   = v(xdut.pcoll_p) - v(xdut.xpower.xstage.e_p)
let vce_pn   = v(xdut.pcoll_n) - v(xdut.xpower.xstage.e_n)

if time[length(time) - 1] lt sweep_steps*sweep_step_time*(1 - 1e-9)
  echo Error: the transient is shorter than the sweep
  quit 1
end

let drive    = vector(sweep_steps) + sweep_first_dbm
let pout     = vector(sweep_steps)
let pmid     = vector(sweep_steps)
let pdc      = vector(sweep_steps)
let vce_step = vector(sweep_steps)

* ------------------------------------------------------------------------------
* Each step: fundamental powers over its last 10 periods, Vce over all of it
* ------------------------------------------------------------------------------
* Each window is opened by a point interpolated onto its start, so that it
* spans exactly 10 periods.
let step = 0
while step lt sweep_steps
  let last    = nint(mean(time le (step + 1)*sweep_step_time)*length(time)) - 1
  let start   = time[last] - 10/190e9
  let first   = nint(mean(time lt start)*length(time))
  let span    = time[first - 1,last]
  let blend   = (start - span[0])/(span[1] - span[0])
  let span[0] = start

  let out_w    = vout[first - 1,last]
  let pin_p_w  = v(xdut.pin_p)[first - 1,last]
  let pin_n_w  = v(xdut.pin_n)[first - 1,last]
  let imid_p_w = imid_p[first - 1,last]
  let imid_n_w = imid_n[first - 1,last]
  let supply_w = psupply[first - 1,last]
  let out_w[0]    = out_w[0] + blend*(out_w[1] - out_w[0])
  let pin_p_w[0]  = pin_p_w[0] + blend*(pin_p_w[1] - pin_p_w[0])
  let pin_n_w[0]  = pin_n_w[0] + blend*(pin_n_w[1] - pin_n_w[0])
  let imid_p_w[0] = imid_p_w[0] + blend*(imid_p_w[1] - imid_p_w[0])
  let imid_n_w[0] = imid_n_w[0] + blend*(imid_n_w[1] - imid_n_w[0])
  let supply_w[0] = supply_w[0] + blend*(supply_w[1] - supply_w[0])

  let pmid_w = 0.5*(in_phase(pin_p_w, span)*in_phase(imid_p_w, span)
+                  + quadrature(pin_p_w, span)*quadrature(imid_p_w, span)
+                  + in_phase(pin_n_w, span)*in_phase(imid_n_w, span)
+                  + quadrature(pin_n_w, span)*quadrature(imid_n_w, span))
  if pmid_w le 0
    echo Error: no power flows into the power stage at step $&step
    quit 1
  end
  let pout[step] = 10*log10((in_phase(out_w, span)^2 + quadrature(out_w, span)^2)/200/1e-3)
  let pmid[step] = 10*log10(pmid_w/1e-3)
  let pdc[step]  = 1e3*average(supply_w, span)

  let begin = nint(mean(time lt step*sweep_step_time)*length(time))
  let vce_step[step] = max(max(vecmax(vce_dp[begin,last]), vecmax(vce_dn[begin,last])),
+                          max(vecmax(vce_pp[begin,last]), vecmax(vce_pn[begin,last])))
  let drive[step] = sweep_first_dbm + step
  let step = step + 1
end

* ------------------------------------------------------------------------------
* 1 dB points, interpolated between steps
* ------------------------------------------------------------------------------
* Vce up to the 1 dB point is the largest step peak below it, and the peak
* interpolated to it from the two steps around it.
let gain        = pout - drive
let driver_gain = pmid - drive
let power_gain  = pout - pmid

let output_found = 0
let step = 1
while step lt sweep_steps
  if output_found = 0
    if gain[step] le gain[0] - 1
      let output_found = 1
      let fraction = (gain[step - 1] - gain[0] + 1)/(gain[step - 1] - gain[step])
      let op1db_dbm      = pout[step - 1] + fraction*(pout[step] - pout[step - 1])
      let pdc_at_p1db_mw = pdc[step - 1] + fraction*(pdc[step] - pdc[step - 1])
      let vce_peak_v     = vce_step[step - 1] + fraction*(vce_step[step] - vce_step[step - 1])
      let below = 0
      while below lt step
        let vce_peak_v = max(vce_peak_v, vce_step[below])
        let below = below + 1
      end
      print op1db_dbm
      print vce_peak_v
      print pdc_at_p1db_mw
    end
  end
  let step = step + 1
end

* driver output 1 dB point, from the power delivered into pin_p and pin_n
let driver_found = 0
let step = 1
while step lt sweep_steps
  if driver_found = 0
    if driver_gain[step] le driver_gain[0] - 1
      let driver_found = 1
      let fraction = (driver_gain[step - 1] - driver_gain[0] + 1)/(driver_gain[step - 1] - driver_gain[step])
      let driver_op1db_dbm = pmid[step - 1] + fraction*(pmid[step] - pmid[step - 1])
      print driver_op1db_dbm
    end
  end
  let step = step + 1
end

* power stage input 1 dB point, from its own gain pout - pmid
let power_found = 0
let step = 1
while step lt sweep_steps
  if power_found = 0
    if power_gain[step] le power_gain[0] - 1
      let power_found = 1
      let fraction = (power_gain[step - 1] - power_gain[0] + 1)/(power_gain[step - 1] - power_gain[step])
      let power_ip1db_dbm = pmid[step - 1] + fraction*(pmid[step] - pmid[step - 1])
      print power_ip1db_dbm
    end
  end
  let step = step + 1
end

* A point that is not reached within the sweep is left out, so that its
* figure and the margin are missing rather than stale.
if output_found = 0
  echo note: the output does not reach its 1 dB point within the sweep
end
if driver_found = 0
  echo note: the driver does not reach its 1 dB point within the sweep
end
if power_found = 0
  echo note: the power stage does not reach its input 1 dB point within the sweep
end
if driver_found = 1
  if power_found = 1
    let driver_margin_db = driver_op1db_dbm - power_ip1db_dbm
    print driver_margin_db
  end
end

let psat_dbm = vecmax(pout)
print psat_dbm

* mean collector current per side over the last 10 periods of the top step,
* which the emitter contacts must carry
let top_last  = length(time) - 1
let top_start = time[top_last] - 10/190e9
let top_first = nint(mean(time lt top_start)*length(time))
let top_span  = time[top_first,top_last]
let ic_dp = @q.xdut.xdriver.xstage.xq1.qnpn13g2[ic][top_first,top_last]
let ic_dn = @q.xdut.xdriver.xstage.xq2.qnpn13g2[ic][top_first,top_last]
let ic_pp = @q.xdut.xpower.xstage.xq1.qnpn13g2[ic][top_first,top_last]
let ic_pn = @q.xdut.xpower.xstage.xq2.qnpn13g2[ic][top_first,top_last]
let driver_ic_top_ma = 1e3*max(average(ic_dp, top_span), average(ic_dn, top_span))
let power_ic_top_ma  = 1e3*max(average(ic_pp, top_span), average(ic_pn, top_span))
print driver_ic_top_ma
print power_ic_top_ma

* available drive at which the peak Vce of either pair first reaches 1.5 V,
* left out where the first step already reaches it
let vce_limit_found = 0
if vce_step[0] ge 1.5
  let vce_limit_found = 2
  echo note: peak Vce reaches 1.5 V at the first step of the sweep
end
let step = 1
while step lt sweep_steps
  if vce_limit_found = 0
    if vce_step[step] ge 1.5
      let vce_limit_found = 1
      let fraction = (1.5 - vce_step[step - 1])/(vce_step[step] - vce_step[step - 1])
      let vce_limit_drive_dbm = drive[step - 1] + fraction*(drive[step] - drive[step - 1])
      print vce_limit_drive_dbm
    end
  end
  let step = step + 1
end
if vce_limit_found = 0
  echo note: peak Vce stays below 1.5 V over the sweep
end

* curves for the datasheet plots
echo drive pout gain vce > compress_curves.txt
let curve_row = 0
while curve_row lt sweep_steps
  let curve_drive = drive[curve_row]
  let curve_pout  = pout[curve_row]
  let curve_gain  = gain[curve_row]
  let curve_vce   = vce_step[curve_row]
  echo $&curve_drive $&curve_pout $&curve_gain $&curve_vce >> compress_curves.txt
  let curve_row = curve_row + 1
end
.endc
.end
