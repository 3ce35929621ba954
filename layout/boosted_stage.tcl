# ==============================================================================
# boosted_stage.tcl   Magic drawing shared by the boosted pairs
# ==============================================================================
# Sourced by power_stage.tcl and driver_stage.tcl, which set cell and root.
# Every size is read from build/netlist/$cell.spice.

set netlist [file join $root build netlist $cell.spice]
set build   [file join $root build layout]
file mkdir $build

# A degeneration resistor wider than the pair pushes a feed beside it, and
# with it the input capacitor, away from the base, so such a cell hangs the
# feed below the resistor instead.
if {![info exists feed_below_degeneration]} {
    set feed_below_degeneration 0
}

source [file join $root layout kit_devices.tcl]

# ------------------------------------------------------------------------------
# Sizes from the netlist
# ------------------------------------------------------------------------------

set devices [read_devices $netlist]
require_devices $devices $netlist {xq1 xq2 xc1 xc2 xc3 xc4 xc5 xc6 xr1 xr2 xr3 xr4 xr5}
require_mirrored $devices {xq1 xq2 xc1 xc2 xc3 xc4 xc5 xc6 xr2 xr3 xr4 xr5}

set kit_cells [open_kit_layout $cell $build $devices {{tap ptap1 {w 1u l 1u}}}]

# ------------------------------------------------------------------------------
# Drawing in half-cell coordinates
# ------------------------------------------------------------------------------
# A point of the p half is (u, y) with x = -u, so u grows away from the axis
# (place_pair and half_box).

set clearance 1.0
set lead       1.0
set cross_lead 0.5
set top_lead   2.0
set pin_gap   2.0

proc paint_box {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# half box in u, painted on both sides
proc paint_half {layer u1 y1 u2 y2} {
    paint_box $layer [expr {-$u1}] $y1 [expr {-$u2}] $y2
    paint_box $layer $u1 $y1 $u2 $y2
}

# via stack between metal levels, 1 = Metal1 to 6 = TopMetal1
proc vias {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        paint_box via$level $x1 $y1 $x2 $y2
    }
}

proc vias_half {from to u1 y1 u2 y2} {
    vias $from $to [expr {-$u1}] $y1 [expr {-$u2}] $y2
    vias $from $to $u1 $y1 $u2 $y2
}

proc pin_pair {net level u y} {
    label_port ${net}_p $level [expr {-$u}] $y
    label_port ${net}_n $level $u $y
}

# The lead inductances of the level above follow these lengths.
proc report_lead {net length} {
    puts [format "lead %-8s %5.1f um" $net $length]
}

# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------
# The channel between the pair holds the cross-coupled capacitors, the cross
# leads at u = near and u = far, and the tail resistor below them. The series
# input capacitor sits on the outer side of each transistor and the output
# capacitor above it.

set npn      [dict get $kit_cells xq1]
set cross    [dict get $kit_cells xc1]
set input    [dict get $kit_cells xc3]
set output   [dict get $kit_cells xc5]
set tail     [dict get $kit_cells xr1]
set feed     [dict get $kit_cells xr2]
set degen    [dict get $kit_cells xr4]

lassign $terminal($cross,mim) - - cross_w cross_l
set near [on_grid [expr {$cross_w / 2.0 + 0.6 + $clearance}]]
set far  [expr {$near + $cross_lead + $clearance}]
set cross_outer [expr {$near + $cross_w / 2.0 + 0.6}]

lassign $terminal($tail,bbox) tail_x1 tail_bottom tail_x2 tail_top
set tail_half [expr {($tail_x2 - $tail_x1) / 2.0}]
set inner [expr {max($far + $cross_lead / 2.0 + $clearance, $cross_outer + $clearance, $tail_half + $clearance)}]

lassign $terminal($npn,bbox) npn_x1 npn_y1 npn_x2 npn_y2
place_pair q $npn [expr {$inner + $npn_x2}] 0
set q_box [half_box q bbox]

# ------------------------------------------------------------------------------
# Collector lead and output capacitor
# ------------------------------------------------------------------------------

set collector [half_box q C]
set collector_u [centre_u $collector]
set coll_pin_y [expr {[lindex $q_box 3] + $clearance}]
paint_half metal1 [expr {$collector_u - $lead / 2}] [lindex $collector 1] \
    [expr {$collector_u + $lead / 2}] [expr {$coll_pin_y + 0.25}]
pin_pair coll 1 $collector_u $coll_pin_y
report_lead coll_p [expr {$coll_pin_y - [lindex $collector 3]}]

lassign $terminal($output,mim) - - output_w output_l
lassign $terminal($output,top) - output_top_y1 - -
set output_origin_u [expr {max($collector_u + $output_w / 2.0, $far + $cross_lead / 2.0 + $pin_gap + $output_w + 0.6)}]
set output_origin_y [expr {$coll_pin_y + $pin_gap + 1.0 - $output_top_y1}]
place_pair c_out $output $output_origin_u $output_origin_y
set output_top    [half_box c_out top]
set output_bottom [half_box c_out bottom]

set cout_u [expr {min(max($collector_u, [lindex $output_top 0] + $top_lead / 2), [lindex $output_top 2] - $top_lead / 2)}]
set cout_pin_y [expr {$coll_pin_y + $pin_gap}]
# A plate narrower than the stub is covered whole, to avoid a TopMetal1 notch.
set cout_top [expr {[lindex $output_top 1] + 0.5}]
if {[lindex $output_top 3] - [lindex $output_top 1] < $top_lead} {
    set cout_top [lindex $output_top 3]
}
paint_half metal6 [expr {$cout_u - $top_lead / 2}] [expr {$cout_pin_y - 0.9}] \
    [expr {$cout_u + $top_lead / 2}] $cout_top
pin_pair cout 6 $cout_u $cout_pin_y
report_lead cout_p [expr {[lindex $output_top 1] - $cout_pin_y}]

set out_y [expr {[lindex $output_bottom 1] + 0.5}]
pin_pair out 5 [expr {[lindex $output_bottom 0] + 0.5}] $out_y
report_lead out_p 0.0

# ------------------------------------------------------------------------------
# Emitter lead and degeneration
# ------------------------------------------------------------------------------
# The degeneration resistor sits below the transistor with its inner end under
# the inner end of the emitters, where the emitter lead drops on Metal2.

set emitter [half_box q E]
set emitter_u [lindex $emitter 0]
lassign $terminal($degen,bbox) - - - degen_top
lassign $terminal($degen,b) - - degen_b_x2 -
set degen_origin_y [expr {[lindex $q_box 1] - $clearance - $degen_top}]
place_pair r_degen $degen [expr {$emitter_u + $degen_b_x2}] $degen_origin_y
set degen_box [half_box r_degen bbox]

set degen_b [half_box r_degen b]
set degen_b_y [centre_y $degen_b]
paint_half metal2 $emitter_u [expr {$degen_b_y - 0.3}] [expr {$emitter_u + $lead}] [centre_y $emitter]
vias_half 1 2 $emitter_u [expr {$degen_b_y - 0.3}] [expr {$emitter_u + $lead}] [expr {$degen_b_y + 0.3}]
report_lead e_p [expr {[lindex $emitter 1] - $degen_b_y}]

# emit_p leaves the inner end of the lower pin toward the tail resistor
set degen_a [half_box r_degen a]
set degen_a_y [centre_y $degen_a]
set emit_pin_u [expr {$tail_half + $clearance + 0.5}]
paint_half metal1 $emit_pin_u [expr {$degen_a_y - 0.25}] \
    [expr {[lindex $degen_a 0] + 0.5}] [expr {$degen_a_y + 0.25}]
pin_pair emit 1 $emit_pin_u $degen_a_y
report_lead emit_p [expr {[lindex $degen_a 0] - $emit_pin_u}]

# ------------------------------------------------------------------------------
# Base lead and base feed
# ------------------------------------------------------------------------------
# The base lead runs outward along the base strip on Metal1. The feed resistor
# hangs below its end, beyond or below the degeneration resistor.

set base [half_box q B]
set base_y [centre_y $base]
set base_pin_u [expr {[lindex $q_box 2] + $clearance}]
paint_half metal1 [expr {[lindex $base 2] - 0.3}] [expr {$base_y - 0.3}] \
    [expr {$base_pin_u + 0.25}] [expr {$base_y + 0.3}]
pin_pair base 1 $base_pin_u $base_y
report_lead base_p [expr {$base_pin_u - [lindex $base 2]}]

lassign $terminal($feed,bbox) feed_x1 feed_y1 feed_x2 feed_y2
lassign $terminal($feed,b) feed_b_x1 - feed_b_x2 -
set feed_half [expr {($feed_x2 - $feed_x1) / 2.0}]
if {$feed_below_degeneration} {
    set feed_u [expr {max($base_pin_u, [lindex $q_box 2] + $clearance + $feed_half)}]
    set feed_origin_y [expr {[lindex $degen_box 1] - $clearance - $feed_y2}]
} else {
    set feed_u [expr {max($base_pin_u, [lindex $q_box 2] + $clearance + $feed_half, [lindex $degen_box 2] + $clearance + $feed_half)}]
    set feed_origin_y [expr {$base_y - 0.3 - $clearance - $feed_y2}]
}
set feed_origin_u [expr {$feed_u + ($feed_b_x1 + $feed_b_x2) / 2.0}]
place_pair r_feed $feed $feed_origin_u $feed_origin_y
set feed_box [half_box r_feed bbox]

# A feed below the degeneration resistor rises on Metal2 over its Metal1 pins.
set feed_b [half_box r_feed b]
if {$feed_below_degeneration} {
    set riser_y [expr {[lindex $feed_b 3] + 0.25}]
    paint_half metal1 [lindex $feed_b 0] [lindex $feed_b 1] [lindex $feed_b 2] [expr {$riser_y + 0.25}]
    vias_half 1 2 [lindex $feed_b 0] [expr {$riser_y - 0.25}] [lindex $feed_b 2] [expr {$riser_y + 0.25}]
    paint_half metal2 [lindex $feed_b 0] [expr {$riser_y - 0.25}] [lindex $feed_b 2] [expr {$base_y + 0.3}]
    vias_half 1 2 [lindex $feed_b 0] [expr {$base_y - 0.3}] [lindex $feed_b 2] [expr {$base_y + 0.3}]
} else {
    paint_half metal1 [lindex $feed_b 0] [lindex $feed_b 1] [lindex $feed_b 2] $base_y
}
paint_half metal1 [expr {$base_pin_u - 0.25}] [expr {$base_y - 0.3}] \
    [lindex $feed_b 2] [expr {$base_y + 0.3}]

# bias joins both feeds on Metal3 across the axis
set feed_a [half_box r_feed a]
set bias_y [expr {[lindex $feed_a 1] - 0.25}]
paint_half metal1 [lindex $feed_a 0] [expr {$bias_y - 0.25}] [lindex $feed_a 2] [lindex $feed_a 3]
vias_half 1 3 [lindex $feed_a 0] [expr {$bias_y - 0.25}] [lindex $feed_a 2] [expr {$bias_y + 0.25}]
paint_box metal3 [expr {-[lindex $feed_a 2]}] [expr {$bias_y - 0.25}] [lindex $feed_a 2] [expr {$bias_y + 0.25}]
label_port bias 3 0 $bias_y

# ------------------------------------------------------------------------------
# Tail resistor and substrate tap
# ------------------------------------------------------------------------------
# The tail resistor hangs in the channel from the level of the emitter pins.

lassign $terminal($tail,b) - - - tail_b_y2
place_centre r_tail $tail [expr {-($tail_x1 + $tail_x2) / 2.0}] [expr {$degen_a_y - ($tail_b_y2 - 0.13)}]
set tail_box [half_box r_tail bbox]
set tail_b [half_box r_tail b]
set tail_a [half_box r_tail a]
paint_box metal1 [expr {-[lindex $tail_b 2]}] [lindex $tail_b 1] [expr {-[lindex $tail_b 0]}] [expr {[lindex $tail_b 3] + 0.2}]
label_port tail 1 0 [expr {[lindex $tail_b 3] - 0.05}]

lassign $terminal(tap,bbox) tap_x1 tap_y1 tap_x2 tap_y2
set tap_origin_y [expr {[lindex $tail_a 1] - 0.2 - $clearance - $tap_y2}]
place_centre substrate_tap tap [expr {-($tap_x1 + $tap_x2) / 2.0}] $tap_origin_y
set tap_box [half_box substrate_tap tap]
paint_box metal1 -0.5 [centre_y $tap_box] 0.5 [lindex $tail_a 3]
paint_box metal1 [expr {-[lindex $tail_a 2]}] [lindex $tail_a 1] [expr {-[lindex $tail_a 0]}] [lindex $tail_a 3]
label_port gnd 1 0 [expr {[lindex $tail_a 1] - 0.5}]

# ------------------------------------------------------------------------------
# Input capacitors
# ------------------------------------------------------------------------------
# The cross-coupled capacitor sits in the channel above the tail resistor, and
# in_p runs from its top plate outward on TopMetal1 to the series capacitor,
# which faces the end of the base lead.
#
# A tall degeneration resistor drops the tail, and in_p would then pass below
# the series plate, within 0.6 um of its MIM edge. The cross-coupled capacitor
# is raised instead until in_p meets the plate's lower edge.

lassign $terminal($input,mim) - - input_w input_l
lassign $terminal($input,top) - input_top_y1 - -
lassign $terminal($cross,top) - cross_top_y1 - cross_top_y2
set input_origin_y [expr {$base_y - $input_l / 2.0}]
set input_plate_y  [expr {$input_origin_y + $input_top_y1}]
set cross_centre_y [expr {($cross_top_y1 + $cross_top_y2) / 2.0}]
set cross_origin_y [expr {[lindex $tail_box 3] + $clearance + 0.6}]
if {$cross_origin_y + $cross_centre_y + $top_lead / 2 < $input_plate_y} {
    set cross_origin_y [expr {$input_plate_y + $top_lead / 2 - $cross_centre_y}]
}
place_pair c_cross $cross [expr {$near + $cross_w / 2.0}] $cross_origin_y
set cross_top    [half_box c_cross top]
set cross_bottom [half_box c_cross bottom]

set input_inner [expr {max($base_pin_u + $pin_gap + $lead, [lindex $feed_box 2] + $clearance)}]
set input_origin_u [expr {$input_inner + $input_w + 0.6}]
place_pair c_in $input $input_origin_u $input_origin_y
set input_top    [half_box c_in top]
set input_bottom [half_box c_in bottom]

set cin_pin_u [expr {$base_pin_u + $pin_gap}]
paint_half metal5 [expr {$cin_pin_u - 0.25}] [expr {$base_y - $lead / 2}] \
    [expr {[lindex $input_bottom 0] + 0.5}] [expr {$base_y + $lead / 2}]
pin_pair cin 5 $cin_pin_u $base_y
report_lead cin_p [expr {[lindex $input_bottom 0] - $cin_pin_u}]

set in_y [centre_y $cross_top]
set input_top_u [centre_u $input_top]
set input_top_y [expr {min(max($in_y, [lindex $input_top 1] + $top_lead / 2), [lindex $input_top 3] - $top_lead / 2)}]
paint_half metal6 [lindex $cross_top 0] [expr {$in_y - $top_lead / 2}] \
    [expr {$input_top_u + $top_lead / 2}] [expr {$in_y + $top_lead / 2}]
paint_half metal6 [expr {$input_top_u - $top_lead / 2}] [expr {min($in_y, $input_top_y) - $top_lead / 2}] \
    [expr {$input_top_u + $top_lead / 2}] [expr {max($in_y, $input_top_y) + $top_lead / 2}]
set in_length [expr {[lindex $input_top 0] - [lindex $cross_top 2] + abs($input_top_y - $in_y)}]
pin_pair in 6 [expr {[lindex $cross_top 2] + 1.5}] $in_y
report_lead in_p $in_length

# ------------------------------------------------------------------------------
# Cross-coupling leads
# ------------------------------------------------------------------------------
# Each far plate rises on Metal5 at u = near, crosses the axis on Metal4 and
# rises again at u = far on the other side to beside that side's output
# plate. cross_n turns at low and cross_p at high, so the two cross at one
# point on two levels, and both are (end - plate top) + near + far long.

set plate_top [lindex $cross_bottom 3]
set low  [expr {$plate_top + 1.5}]
set high [expr {$low + $cross_lead + 2.0 * $clearance}]
set cross_end [expr {max($out_y, $high + $clearance) + 0.25}]
set half_lead [expr {$cross_lead / 2}]

foreach {net sign turn} [list cross_n -1 $low cross_p 1 $high] {
    set start_x [expr {$sign * $near}]
    set end_x   [expr {-$sign * $far}]
    paint_box metal5 [expr {$start_x - $half_lead}] [expr {$plate_top - 0.5}] \
        [expr {$start_x + $half_lead}] [expr {$turn + $half_lead}]
    paint_box metal4 [expr {$start_x - $sign * $half_lead}] [expr {$turn - $half_lead}] \
        [expr {$end_x + $sign * $half_lead}] [expr {$turn + $half_lead}]
    vias 4 5 [expr {$start_x - $half_lead}] [expr {$turn - $half_lead}] \
        [expr {$start_x + $half_lead}] [expr {$turn + $half_lead}]
    vias 4 5 [expr {$end_x - $half_lead}] [expr {$turn - $half_lead}] \
        [expr {$end_x + $half_lead}] [expr {$turn + $half_lead}]
    paint_box metal5 [expr {$end_x - $half_lead}] [expr {$turn - $half_lead}] \
        [expr {$end_x + $half_lead}] $cross_end
    label_port $net 5 $end_x [expr {$cross_end - 0.25}]
    report_lead $net [expr {$cross_end - 0.25 - $plate_top + $near + $far}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write [file join $build $cell.gds]
quit -noprompt
