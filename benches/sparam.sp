* sparam: mixed-mode S-parameters of booster, 1 to 400 GHz
* ==============================================================================
* sparam.sp   mixed-mode S-parameters and stability of booster
* ==============================================================================

.include ../spice/lumped_line.spice
.include ../spice/booster.spice

* Some mismatch samples passed a current through the driver's emitter rsil in
* the first direct operating-point iteration that set off the kit's jmax
* warning before it converged, so the operating point goes straight to gmin
* stepping.
.option noopiter

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply  supply 0     {vdd}
rsupply  supply vcc   0.2
iref     iref   0     1m
rref     iref   0     100k

* ------------------------------------------------------------------------------
* Amplifier, single-ended 50 ohm ports
* ------------------------------------------------------------------------------
xdut in_p in_n out_p out_n det_p det_n iref vcc 0 booster
rdetp det_p 0 100k
rdetn det_n 0 100k

vport1 in_p  0 dc 0 ac 1 portnum 1 z0 50
vport2 in_n  0 dc 0 ac 0 portnum 2 z0 50
vport3 out_p 0 dc 0 ac 0 portnum 3 z0 50
vport4 out_n 0 dc 0 ac 0 portnum 4 z0 50

.control
set num_threads=1
sp lin 799 1e9 400e9

* differential (100 ohm) and common-mode (25 ohm) two-ports
let dd11 = 0.5*(s_1_1 - s_1_2 - s_2_1 + s_2_2)
let dd12 = 0.5*(s_1_3 - s_1_4 - s_2_3 + s_2_4)
let dd21 = 0.5*(s_3_1 - s_3_2 - s_4_1 + s_4_2)
let dd22 = 0.5*(s_3_3 - s_3_4 - s_4_3 + s_4_4)
let cc11 = 0.5*(s_1_1 + s_1_2 + s_2_1 + s_2_2)
let cc12 = 0.5*(s_1_3 + s_1_4 + s_2_3 + s_2_4)
let cc21 = 0.5*(s_3_1 + s_3_2 + s_4_1 + s_4_2)
let cc22 = 0.5*(s_3_3 + s_3_4 + s_4_3 + s_4_4)

* Edwards-Sinsky mu, with conj(x) written out as real(x) - j(imag(x))
let ddet = dd11*dd22 - dd12*dd21
let mu_dm = (1 - mag(dd11)^2) / (mag(dd22 - ddet*(real(dd11) - j(imag(dd11)))) + mag(dd12*dd21))
let cdet = cc11*cc22 - cc12*cc21
let mu_common = (1 - mag(cc11)^2) / (mag(cc22 - cdet*(real(cc11) - j(imag(cc11)))) + mag(cc12*cc21))

let s21db = db(dd21)
let s11db = db(dd11)
let s22db = db(dd22)
let s12db = db(dd12)
let freq = real(frequency)

* gain at the carrier
meas sp s21_190_db find s21db at=190e9

* 3 dB band: the contiguous passband around 190 GHz, 3 dB below its peak
let index = 0
let carrier = 0
let points = length(freq)
while index < points
  if freq[index] < 190e9
    let carrier = index
  end
  let index = index + 1
end
let low = carrier
let high = carrier
let peak = s21db[carrier]
let grown = 1
while grown > 0
  let grown = 0
  if low > 0
    if s21db[low - 1] >= peak - 3
      let low = low - 1
      let grown = 1
      if s21db[low] > peak
        let peak = s21db[low]
      end
    end
  end
  if high < points - 1
    if s21db[high + 1] >= peak - 3
      let high = high + 1
      let grown = 1
      if s21db[high] > peak
        let peak = s21db[high]
      end
    end
  end
end
* Raising the peak may leave an edge above the new threshold, so both edges
* are walked back to the last point within 3 dB.
while s21db[low] < peak - 3
  let low = low + 1
end
while s21db[high] < peak - 3
  let high = high - 1
end
let bandwidth_3db_ghz = (freq[high] - freq[low]) / 1e9
let band_edge_low_ghz = freq[low] / 1e9
let band_edge_high_ghz = freq[high] / 1e9
let band_peak_db = peak
print bandwidth_3db_ghz band_edge_low_ghz band_edge_high_ghz band_peak_db

* input match over the band, stability over the whole sweep
meas sp s11_max_db max s11db from=182e9 to=198e9
meas sp s22_max_db max s22db from=182e9 to=198e9
meas sp s12_max_db max s12db from=1e9 to=400e9
meas sp mu_min min mu_dm from=1e9 to=400e9
meas sp mu_cm_min min mu_common from=1e9 to=400e9

* curves for the datasheet plots and the differential two-port for Touchstone
set wr_singlescale
set wr_vecnames
wrdata sparam_curves.txt s21db s11db mu_dm mu_common
let dd11_re = real(dd11)
let dd11_im = imag(dd11)
let dd21_re = real(dd21)
let dd21_im = imag(dd21)
let dd12_re = real(dd12)
let dd12_im = imag(dd12)
let dd22_re = real(dd22)
let dd22_im = imag(dd22)
wrdata sparam_differential.txt dd11_re dd11_im dd21_re dd21_im dd12_re dd12_im dd22_re dd22_im
.endc
.end
