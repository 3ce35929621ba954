# ==============================================================================
# driver_stage.tcl   Magic layout of the boosted driver pair
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/driver_stage.tcl
# Every size is read from build/netlist/driver_stage.spice, so the netlist is
# made first (make layout does both).

set cell [file rootname [file tail [info script]]]
set root [file dirname [file dirname [file normalize [info script]]]]

# The 24 um emitter rsil reaches well past the pair, so the base feed hangs
# below it to keep the input capacitor beside the base pin.
set feed_below_degeneration 1

source [file join $root layout boosted_stage.tcl]
