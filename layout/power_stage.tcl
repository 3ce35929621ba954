# ==============================================================================
# power_stage.tcl   Magic layout of the boosted output pair
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/power_stage.tcl
# Every size is read from build/netlist/power_stage.spice, so the netlist is
# made first (make layout does both).

set cell [file rootname [file tail [info script]]]
set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root layout boosted_stage.tcl]
