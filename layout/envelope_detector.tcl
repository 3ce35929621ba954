# ==============================================================================
# envelope_detector.tcl   Magic layout of the matched envelope detector
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] kit_devices.tcl]
layout_paths [info script]

# ------------------------------------------------------------------------------
# Sizes from the netlist
# ------------------------------------------------------------------------------
# The sense and reference columns are drawn alike, each from its own sizes.

set partners {xq1 xq2 xq3 xq4 xc1 xc2 xc3 xc4 xr1 xr2 xr3 xr4 xr5 xr6 xc5 xc6}
set devices [read_devices $netlist]
require_devices $devices $netlist $partners
require_mirrored $devices $partners

set kit_cells [open_kit_layout $cell $build $devices {{tap ptap1 {w 1u l 1u}}}]

# ------------------------------------------------------------------------------
# Geometry in mirrored coordinates
# ------------------------------------------------------------------------------
# Rectangles are lists {u1 y1 u2 y2}, where u is the distance from the axis,
# with the p side at x = -u (place_pair and half_box).

set gap         1.0
set lead        0.6
set top_width   2.0
set stack_size  0.6

proc rectangle {u y width height} {
    set half_width  [expr {$width / 2.0}]
    set half_height [expr {$height / 2.0}]
    return [list [expr {$u - $half_width}] [expr {$y - $half_height}] \
                 [expr {$u + $half_width}] [expr {$y + $half_height}]]
}

proc span {u1 y1 u2 y2} {
    return [list [expr {min($u1, $u2)}] [expr {min($y1, $y2)}] [expr {max($u1, $u2)}] [expr {max($y1, $y2)}]]
}

proc fill {layers x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    foreach layer $layers {
        paint $layer
    }
}

# one rectangle on both sides
proc mirrored {layers area} {
    lassign $area u1 y1 u2 y2
    fill $layers [expr {-$u2}] $y1 [expr {-$u1}] $y2
    fill $layers $u1 $y1 $u2 $y2
}

# one rectangle given in x, across the axis or on one side
proc single {layers area} {
    fill $layers {*}$area
}

# via cuts from metal level low up to level high (6 is TopMetal1)
proc cuts {low high} {
    set layers {}
    for {set level $low} {$level < $high} {incr level} {
        lappend layers via$level
    }
    return $layers
}

proc print_lead {net length} {
    puts [format "rf lead %-8s %5.2f um" $net $length]
}

# ------------------------------------------------------------------------------
# Transistor row
# ------------------------------------------------------------------------------
# Q1 Q3 | Q4 Q2 in one row, so det_p (Q1, Q2) and det_n (Q3, Q4) share one
# centroid on the axis. Each transistor heads a column with its coupling or
# dummy capacitor below the base and its base feed on the inner side.

set npn [dict get $kit_cells xq1]
lassign $terminal($npn,bbox) npn_x1 npn_y1 npn_x2 npn_y2
set npn_half [expr {($npn_x2 - $npn_x1) / 2.0}]

set cap_half 0.0
foreach name {xc1 xc3} {
    lassign $terminal([dict get $kit_cells $name],bbox) x1 - x2 -
    set cap_half [expr {max($cap_half, ($x2 - $x1) / 2.0)}]
}
set feed [dict get $kit_cells xr1]
lassign $terminal($feed,bbox) feed_x1 feed_y1 feed_x2 feed_y2
set feed_width [expr {$feed_x2 - $feed_x1}]
set feed_offset [expr {$cap_half + $gap + $feed_width / 2.0}]

set inner [on_grid [expr {max($npn_half, $feed_offset + $feed_width / 2.0) + $gap / 2.0}]]
set outer [on_grid [expr {$inner + 2.0 * $npn_half + $gap}]]
place_pair q_ref   $npn $inner 0
place_pair q_sense $npn $outer 0

# ------------------------------------------------------------------------------
# Coupling and dummy capacitors, base leads and base feeds
# ------------------------------------------------------------------------------
# The bottom plate rises on a Metal5 tab to a via stack just below the
# transistor, and Metal1 joins the stack to the base strip and to the top
# of the feed resistor.

set stack_y [expr {$npn_y1 - $gap + $stack_size / 2.0 - 0.3}]
set cap_top [expr {$stack_y - $stack_size / 2.0 - 0.2}]

foreach {column capacitor resistor} {q_sense xc1 xr1 q_ref xc3 xr3} {
    set kit [dict get $kit_cells $capacitor]
    lassign $terminal($kit,bbox) - - - bbox_y2
    lassign $terminal($kit,mim) mim_x1 - mim_x2 -
    set column_u [lindex [dict get $placed $column] 1]
    place_pair ${column}_cap $kit [expr {$column_u + ($mim_x1 + $mim_x2) / 2.0}] [expr {$cap_top - $bbox_y2}]

    set bottom [half_box ${column}_cap bottom]
    mirrored metal5 [rectangle $column_u [expr {([lindex $bottom 3] + $stack_y + $stack_size / 2.0) / 2.0}] \
        0.9 [expr {$stack_y + $stack_size / 2.0 - [lindex $bottom 3] + 0.6}]]
    set base [half_box $column B]
    mirrored metal1 [span [expr {$column_u - $lead / 2.0}] [expr {$stack_y - $stack_size / 2.0}] \
        [expr {$column_u + $lead / 2.0}] [lindex $base 3]]

    set kit [dict get $kit_cells $resistor]
    lassign $terminal($kit,b) b_x1 b_y1 b_x2 b_y2
    place_pair ${column}_feed $kit [expr {$column_u - $feed_offset + ($b_x1 + $b_x2) / 2.0}] \
        [expr {$stack_y - ($b_y1 + $b_y2) / 2.0}]
    set feed_top [half_box ${column}_feed b]
    mirrored metal1 [span [lindex $feed_top 0] [lindex $feed_top 1] $column_u [lindex $feed_top 3]]
    mirrored [list metal1 metal2 metal3 metal4 metal5 {*}[cuts 1 5]] [rectangle $column_u $stack_y $stack_size $stack_size]

    set mim [half_box ${column}_cap mim]
    set base_lead($column) [expr {[lindex $base 1] - [lindex $mim 3]}]
}

# ------------------------------------------------------------------------------
# Sense leads and ground spine
# ------------------------------------------------------------------------------
# sense_p leaves the coupling capacitor's top plate outward to a pin at the
# cell edge. The dummies' top plates run inward to a TopMetal1 spine on the
# axis, which carries gnd up to the rail at the top of the cell. Each lead
# covers its plate whole, because a plate under 1.64 um joined to wider
# TopMetal1 breaks its width rule.

set sense_top [half_box q_sense_cap top]
set sense_y [centre_y $sense_top]
set sense_pin_u [expr {[lindex $sense_top 2] + 0.9 + 0.5}]
mirrored metal6 [span [lindex $sense_top 0] [expr {$sense_y - $top_width / 2.0}] \
    $sense_pin_u [expr {$sense_y + $top_width / 2.0}]]
label_port sense_p 6 [expr {-$sense_pin_u}] $sense_y
label_port sense_n 6 $sense_pin_u $sense_y
print_lead sense_p [expr {$sense_pin_u - [lindex $sense_top 2]}]
print_lead sense_n [expr {$sense_pin_u - [lindex $sense_top 2]}]
print_lead base_p  $base_lead(q_sense)
print_lead base_n  $base_lead(q_sense)
print_lead ref_p   $base_lead(q_ref)

set dummy_top [half_box q_ref_cap top]
set spine_half [expr {$top_width / 2.0 - 0.1}]
set spine_bottom [expr {[centre_y $dummy_top] - $top_width / 2.0}]
mirrored metal6 [span 0 $spine_bottom [lindex $dummy_top 2] [expr {$spine_bottom + $top_width}]]

# ------------------------------------------------------------------------------
# Bias bus
# ------------------------------------------------------------------------------

set sense_foot [half_box q_sense_feed a]
set bias_u [lindex $sense_foot 2]
single metal1 [list [expr {-$bias_u}] [expr {[lindex $sense_foot 1] - 0.2}] $bias_u [lindex $sense_foot 3]]
label_port bias 1 0 [expr {[lindex $sense_foot 1] + 0.05}]

# ------------------------------------------------------------------------------
# Collectors and the vcc rail
# ------------------------------------------------------------------------------

set vcc_y1 [expr {$npn_y2 + $gap}]
set vcc_y2 [expr {$vcc_y1 + 1.0}]
foreach column {q_sense q_ref} {
    set collector [half_box $column C]
    mirrored metal1 [span [lindex $collector 0] [lindex $collector 1] [lindex $collector 2] $vcc_y1]
}
set collector [half_box q_sense C]
single metal1 [list [expr {-[lindex $collector 2]}] $vcc_y1 [lindex $collector 2] $vcc_y2]
label_port vcc 1 0 [expr {($vcc_y1 + $vcc_y2) / 2.0}]

# ------------------------------------------------------------------------------
# Emitter bars
# ------------------------------------------------------------------------------
# det_n joins the inner emitters on a Metal2 bar and det_p the outer ones on
# a Metal3 bar above it, which the outer emitters reach through via2 on
# their own strips. Both bars run to the output leads at u = output, det_p
# rising on the p side and det_n on the n side.

set output [on_grid [expr {$outer + $gap}]]
set det_n_y [expr {$vcc_y2 + $gap + 0.3}]
set det_p_y [expr {$det_n_y + $gap + 0.6}]

set emitter [half_box q_ref E]
mirrored metal2 [span [expr {$inner - 0.4}] [lindex $emitter 1] [expr {$inner + 0.4}] [expr {$det_n_y + 0.3}]]
mirrored [list metal2 metal3 via2] [rectangle $outer 0 0.6 0.6]
mirrored metal3 [span [expr {$outer - 0.4}] 0 [expr {$outer + 0.4}] [expr {$det_p_y + 0.3}]]

set bar_u [expr {$output + 0.4}]
single metal2 [list [expr {-$bar_u}] [expr {$det_n_y - 0.3}] $bar_u [expr {$det_n_y + 0.3}]]
single metal3 [list [expr {-$bar_u}] [expr {$det_p_y - 0.3}] $bar_u [expr {$det_p_y + 0.3}]]

# ------------------------------------------------------------------------------
# Filter capacitors and emitter loads
# ------------------------------------------------------------------------------
# Each filter capacitor sits between the spine and its output lead. Its top
# plate reaches the lead's via stack on TopMetal1, and its bottom plate joins
# the spine over a Metal5 bridge across the axis. The emitter load stands on
# the lead and ends on the gnd rail.

set filter [dict get $kit_cells xc5]
lassign $terminal($filter,bbox) filter_x1 filter_y1 filter_x2 filter_y2
set filter_origin_u [expr {$output - $gap - 0.5 + $filter_x1}]
set filter_origin_y [expr {$det_p_y + 0.3 + $gap + 0.5 - $filter_y1}]
if {$filter_origin_u - $filter_x2 < $spine_half + 0.1} {
    error "the filter capacitor does not fit between the spine and the output lead"
}
place_pair filter $filter $filter_origin_u $filter_origin_y
set filter_top [half_box filter top]
set filter_bottom [half_box filter bottom]
if {[lindex $filter_top 0] - $spine_half < 1.64} {
    error "the filter's top plate comes within 1.64 um of the spine"
}

set output_stack_y [expr {[lindex $filter_top 1] + $top_width / 2.0}]
mirrored metal6 [span [centre_u $filter_top] [expr {$output_stack_y - $top_width / 2.0}] \
    [expr {$output + $top_width / 2.0}] [expr {$output_stack_y + $top_width / 2.0}]]

set load [dict get $kit_cells xr5]
lassign $terminal($load,a) load_x1 load_y1 load_x2 load_y2
set load_foot_y [expr {$output_stack_y + 1.2}]
place_pair load $load [expr {$output + ($load_x1 + $load_x2) / 2.0}] [expr {$load_foot_y - ($load_y1 + $load_y2) / 2.0}]
set load_foot [half_box load a]
set load_head [half_box load b]

# p side from the det_p bar, n side from the det_n bar
fill metal2 [expr {-$output - 0.4}] [expr {$det_p_y - 0.3}] [expr {-$output + 0.4}] $output_stack_y
fill {metal2 metal3 via2} [expr {-$output - 0.3}] [expr {$det_p_y - 0.3}] [expr {-$output + 0.3}] [expr {$det_p_y + 0.3}]
fill metal2 [expr {$output - 0.4}] [expr {$det_n_y - 0.3}] [expr {$output + 0.4}] $output_stack_y
mirrored metal1 [span [lindex $load_foot 0] $output_stack_y [lindex $load_foot 2] [lindex $load_foot 3]]
mirrored [list metal1 metal2 metal3 metal4 metal5 metal6 {*}[cuts 1 6]] \
    [rectangle $output $output_stack_y 0.9 0.9]
set pin_y [expr {($det_p_y + $output_stack_y) / 2.0}]
label_port det_p 2 [expr {-$output}] $pin_y
label_port det_n 2 $output $pin_y

set bridge_y [expr {[lindex $filter_bottom 3] - 1.5}]
single metal5 [list [expr {-[lindex $filter_bottom 0] - 0.5}] [expr {$bridge_y - 0.6}] \
    [expr {[lindex $filter_bottom 0] + 0.5}] [expr {$bridge_y + 0.6}]]
single {metal5 metal6 via5} [list -0.45 [expr {$bridge_y - 0.45}] 0.45 [expr {$bridge_y + 0.45}]]

# ------------------------------------------------------------------------------
# Ground rail and substrate tap
# ------------------------------------------------------------------------------

set ground_y1 [lindex $load_head 1]
set ground_y2 [expr {$ground_y1 + 1.0}]
single metal1 [list [expr {-[lindex $load_head 2]}] $ground_y1 [lindex $load_head 2] $ground_y2]
set ground_y [expr {($ground_y1 + $ground_y2) / 2.0}]
single metal6 [list -$spine_half $spine_bottom $spine_half [expr {$ground_y + $top_width / 2.0}]]
single [list metal1 metal2 metal3 metal4 metal5 metal6 {*}[cuts 1 6]] [list -0.45 [expr {$ground_y - 0.45}] 0.45 [expr {$ground_y + 0.45}]]

lassign $terminal(tap,bbox) tap_x1 tap_y1 tap_x2 tap_y2
lassign $terminal(tap,tap) - tap_m1_y1 - -
place_centre substrate_tap tap [expr {-($tap_x1 + $tap_x2) / 2.0}] [expr {$ground_y2 - 0.1 - $tap_m1_y1}]
label_port gnd 1 [expr {-[lindex $load_head 2] + 0.5}] $ground_y

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

gds write [file join $build $cell.gds]
quit -noprompt
