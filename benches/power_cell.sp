* power_cell: stability factor of the drawn power stage at 190 GHz
* ==============================================================================
* power_cell.sp   Rollett K of the embedded power stage, 100 ohm ports
* ==============================================================================

.include ../spice/lumped_line.spice
.include ../spice/booster.spice

* 0.95 V gives about 6 mA per side at tt, as the mirror sets. A fixed
* voltage moves the current more over the corners than the mirror does.
.param vbias = 0.95

* stage with its leads and feeds, cross-coupling leads as in booster
xcore in_p in_n cross_p cross_n out_p out_n base_p base_n coll_p coll_n
+ emit_p emit_n bias vcc 0 power_core
xlead_p  cross_p out_p lumped_lead l=7.55p
xlead_n  cross_n out_n lumped_lead l=7.55p

.include ../benches/stage_cell.spice
.end
