* user_deck: booster S-parameters from the IP netlist alone
* ==============================================================================
* user_deck.sp   the IP in a deck of its own, typical corner
* ==============================================================================
* Run beside the kit's .spiceinit, with PDK_ROOT and PDK=ihp-sg13g2 set.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../../build/views/booster.spice

.temp 27
.option reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, 1 mA reference sink and detector load
* ------------------------------------------------------------------------------
vsupply  vcc    0     1.2
isink    iref   0     1m
rdetp    det_p  0     100k
rdetn    det_n  0     100k

* ------------------------------------------------------------------------------
* Amplifier between 100 ohm differential ports
* ------------------------------------------------------------------------------
xbooster in_p in_n out_p out_n det_p det_n iref vcc 0 booster

vport1   in_p   in_n  dc 0 ac 1 portnum 1 z0 100
vport2   out_p  out_n dc 0 ac 0 portnum 2 z0 100
rfloat1  in_n   0     1g
rfloat2  out_n  0     1g

.control
set num_threads=1
sp lin 21 180e9 200e9
let s21_db = db(s_2_1)
meas sp s21_190_db find s21_db at=190e9
.endc
.end
