* driver_cell: gain and stability of the drawn driver stage at 190 GHz
* ==============================================================================
* driver_cell.sp   U and K of the embedded driver stage, 100 ohm ports
* ==============================================================================

.include ../spice/lumped_line.spice
.include ../spice/booster.spice

* 0.968 V gives about 7 mA per side at tt, as the mirror sets.
.param vbias = 0.968

* stage with its leads and feeds, cross-coupling leads as in booster
xcore in_p in_n cross_p cross_n out_p out_n base_p base_n coll_p coll_n
+ emit_p emit_n bias vcc 0 driver_core
xlead_p  cross_p out_p lumped_lead l=8.4p
xlead_n  cross_n out_n lumped_lead l=8.4p

.include ../benches/stage_cell.spice
.end
