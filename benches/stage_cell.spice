* ==============================================================================
* stage_cell.spice   supply, bias and ports of a drawn stage's own bench
* ==============================================================================
* Included by power_cell.sp and driver_cell.sp, which set vbias and place the
* stage core between in_p/in_n, out_p/out_n and bias, with its cross leads.

* ------------------------------------------------------------------------------
* Supply and bias reference, each with a 2 pF feed capacitor
* ------------------------------------------------------------------------------
vsupply  supply 0     {vdd}
rsupply  supply vcc   0.2
xcvcc    vcc    dvcc  cap_cmim w=36u l=36u m=1
xrvcc    dvcc   0     0 rsil w=10u l=2.6u m=1 b=0

vref     ref    0     {vbias}
rref     ref    bias  100
xcbias   bias   0     cap_cmim w=36u l=36u m=1

* ------------------------------------------------------------------------------
* 100 ohm differential ports
* ------------------------------------------------------------------------------
vport1   in_p   in_n  dc 0 ac 1 portnum 1 z0 100
vport2   out_p  out_n dc 0 ac 0 portnum 2 z0 100
rfloat1  in_p   0     1g
rfloat2  out_p  0     1g

* Rollett K and Mason's U at 190 GHz
.control
set num_threads=1
op
let supply_ma = -1e3*i(vsupply)
let vbe_v = v(base_p) - v(emit_p)
print supply_ma vbe_v

sp lin 3 189e9 191e9
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2*mag(s_1_2*s_2_1))
let ratio = s_2_1/s_1_2
let u = mag(ratio - 1)^2 / (2*k*mag(ratio) - 2*real(ratio))
let u_db = 10*log10(u)
meas sp k_190 find k at=190e9
meas sp u_190_db find u_db at=190e9
.endc
