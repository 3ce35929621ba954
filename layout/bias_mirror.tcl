# ==============================================================================
# bias_mirror.tcl   Magic layout of the bias mirror from kit devices
# ==============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
#     layout/bias_mirror.tcl
# Run from the project root after make netlist. Writes build/layout/bias_mirror.gds.

set root      [pwd]
set netlist   $root/build/netlist/bias_mirror.spice
set output    $root/build/layout/bias_mirror.gds
set devices   $root/build/layout/bias_mirror_devices
set helper    $root/layout/bias_mirror_pcells.py
set kit       $::env(PDK_ROOT)/ihp-sg13g2
set ::env(KLAYOUT_PATH) $kit/libs.tech/klayout

file mkdir $devices

# ------------------------------------------------------------------------------
# Device sizes from the netlist
# ------------------------------------------------------------------------------

proc meters {value} {
    set scale {T 1e12 G 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp -nocase {^([-+0-9.eE]+?)(meg|[TGkmunpf])?$} $value -> number suffix]} {
        if {$suffix eq ""} { return [expr {double($number)}] }
        return [expr {$number * [dict get $scale [string tolower $suffix]]}]
    }
    error "cannot read the value $value"
}

proc microns {value} { return [expr {[meters $value] * 1e6}] }

set handle [open $netlist]
set text [string map {"\n+" " "} [read $handle]]
close $handle

set instance [dict create]
foreach line [split $text "\n"] {
    if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} continue
    set nodes {}
    set params [dict create]
    foreach word $rest {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend nodes $word
        }
    }
    dict set params model [lindex $nodes end]
    dict set params nodes [lrange $nodes 0 end-1]
    dict set instance $name $params
}

proc size {name key} { return [dict get $::instance $name $key] }

foreach name {M1 M2 M3 M4 M5 M6 M7 Q1 Q2 R1 R2 R3 R4 R5 R6 R7 C1 C2 C3} {
    if {![dict exists $instance $name]} { error "bias_mirror.spice has no X$name" }
}

# ------------------------------------------------------------------------------
# PMOS units
# ------------------------------------------------------------------------------
# Each mirror device is split into equal units, the greatest common width of
# the five. The matched three share one centroid, and the follower feeds M4
# and M5 close the row at either end.

proc gcd {a b} { while {$b} { lassign [list $b [expr {$a % $b}]] a b }; return $a }

set mirror {M1 M2 M3 M4 M5}
set width_nm {}
foreach name $mirror { lappend width_nm [expr {round([microns [size $name w]] * 1000)}] }
set unit_nm [lindex $width_nm 0]
foreach nm $width_nm { set unit_nm [gcd $unit_nm $nm] }
set fingers {}
foreach name $mirror nm $width_nm {
    set units($name) [expr {$nm / $unit_nm}]
    set total [size $name ng]
    if {$total % $units($name)} { error "X$name: ng=$total does not split into $units($name) units" }
    lappend fingers [expr {$total / $units($name)}]
}
if {[llength [lsort -unique $fingers]] != 1} { error "the mirror devices differ in finger width" }
set unit_fingers [lindex $fingers 0]
set gate_l   [microns [size M1 l]]
set unit_w   [expr {$unit_nm / 1000.0}]
set finger_w [expr {$unit_w / $unit_fingers}]

set pattern {M4 M1 M2 M3 M3 M2 M1 M1 M2 M3 M3 M2 M1 M1 M2 M3 M3 M2 M1 M5}
foreach name $mirror {
    if {[llength [lsearch -all $pattern $name]] != $units($name)} {
        error "the unit pattern needs 6, 6, 6, 1 and 1 units, the netlist gives\
            $units(M1), $units(M2), $units(M3), $units(M4) and $units(M5)"
    }
}
foreach name {M6 M7} {
    if {[size $name w] ne [size M6 w] || [size $name ng] ne [size M6 ng]} {
        error "the followers M6 and M7 differ in size"
    }
}
set follower_w    [microns [size M6 w]]
set follower_ng   [size M6 ng]
set follower_l    [microns [size M6 l]]
set follower_fw   [expr {$follower_w / $follower_ng}]

set pitch      [expr {$gate_l + 0.38}]
set unit_span  [expr {$unit_fingers * $pitch + 0.3}]
set dummy_span [expr {2 * $pitch + 0.3}]
set gap        0.8
set row_right  [expr {2 * $dummy_span + [llength $pattern] * $unit_span + ([llength $pattern] + 1) * $gap}]

# The followers sit right of the row in its well, above the drain tracks.
set follower_pitch [expr {$follower_l + 0.38}]
set follower_span  [expr {$follower_ng * $follower_pitch + 0.3}]
set follower_x(M6) [expr {$row_right + 3.5}]
set follower_x(M7) [expr {$follower_x(M6) + $follower_span + 3.0}]
set well_right     [expr {$follower_x(M7) + $follower_span + 2.0}]

# The references and their resistors sit right of the three output caps, and
# the drain drops right of the references, even where the row is shorter.
set caps_right 3.0
foreach name {C1 C2 C3} {
    set caps_right [expr {$caps_right + [microns [size $name w]] + 6.0}]
}
set span_right [expr {max($well_right, $caps_right + 28.5)}]

# ------------------------------------------------------------------------------
# Kit devices into GDS, one PCell per KLayout run
# ------------------------------------------------------------------------------

proc um_string {value} { return [format "%gu" $value] }

# A PCell run can exit 0 and write nothing, so the old file goes first and
# the new one must exist.
proc pcell {cell name params} {
    set file $::devices/$cell.gds
    file delete -force $file
    exec klayout -zz -n sg13g2 -r $::helper -rd pcell=$name -rd params=$params \
        -rd cell=$cell -rd out=$file 2>@1
    if {![file isfile $file] || [file size $file] == 0} {
        error "KLayout wrote no $file for $cell"
    }
    return $file
}

set gds_files {}
lappend gds_files [pcell pmos_unit pmos \
    "w=[um_string $unit_w] l=[um_string $gate_l] ng=$unit_fingers"]
lappend gds_files [pcell pmos_dummy pmos \
    "w=[um_string [expr {2 * $finger_w}]] l=[um_string $gate_l] ng=2"]
lappend gds_files [pcell pmos_follower pmos \
    "w=[um_string $follower_w] l=[um_string $follower_l] ng=$follower_ng"]
foreach name {R1 R2 R3 R4 R5 R6 R7} {
    if {[size $name model] ne "rppd"} { error "X$name: the layout draws rppd, the netlist asks for [size $name model]" }
}
foreach name {R1 R2 R3 R4 R5 R6 R7} {
    lappend gds_files [pcell rppd_$name rppd \
        "w=[um_string [microns [size $name w]]] l=[um_string [microns [size $name l]]] b=0"]
}
foreach name {C1 C2 C3} {
    lappend gds_files [pcell cmim_$name cmim \
        "w=[um_string [microns [size $name w]]] l=[um_string [microns [size $name l]]]"]
}
lappend gds_files [pcell ntap_rail ntap1 "w=[um_string $well_right] l=1u"]
lappend gds_files [pcell ptap_rail ptap1 "w=[um_string [expr {$span_right + 13.0}]] l=1u"]
foreach name {Q1 Q2} {
    if {[size $name nx] != 1} { error "X$name: the kit cell npn13G2 has Nx=1, the netlist asks for [size $name nx]" }
}

# ------------------------------------------------------------------------------
# Drawing helpers, in microns
# ------------------------------------------------------------------------------

proc box_um {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc rect {layer x1 y1 x2 y2} {
    box_um [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc via {layer x y {size 0.8}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box_um $x1 $y1 $x2 $y2
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}

# ------------------------------------------------------------------------------
# Read the devices
# ------------------------------------------------------------------------------

gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
foreach file $gds_files { gds read $file }

load bias_mirror -force
select top cell
snap internal

# ------------------------------------------------------------------------------
# PMOS row: dummy, 11 units, dummy
# ------------------------------------------------------------------------------
# Fingers stand upright, sources (even strips) run down to the vcc rail and
# drains reach their own metal2 track through via1.

set top        $finger_w

set track(M1) [expr {$top - 0.7}]
set track(M2) [expr {$top * 0.55}]
set track(M4) [expr {$top * 0.40}]
set track(M3) [expr {$top * 0.25}]
set track(M5) [expr {$top * 0.10}]

proc strip_x {origin index} { return [expr {$origin + 0.15 + $index * $::pitch}] }
proc gate_x  {origin index} { return [expr {$origin + 0.34 + $index * $::pitch}] }

set x 0.0
set row_cells [concat DUMMY $pattern DUMMY]
set first_gate {}
set last_gate  {}
foreach name $row_cells {
    if {$name ne "DUMMY" && ![info exists unit_x($name)]} { set unit_x($name) $x }
    if {$name eq "DUMMY"} {
        place pmos_dummy $x 0
        set count 2
    } else {
        place pmos_unit $x 0
        set count $unit_fingers
    }

    # sources to the rail, drains to a track
    for {set index 0} {$index <= $count} {incr index} {
        set center [strip_x $x $index]
        if {$index % 2 == 0 || $name eq "DUMMY"} {
            rect metal1 [expr {$center - 0.08}] -0.7 [expr {$center + 0.08}] 0.1
        } else {
            via via1 $center $track($name) 0.29
        }
    }

    # gate strap above the fingers
    set left  [gate_x $x 0]
    set right [expr {[gate_x $x [expr {$count - 1}]] + $gate_l}]
    rect poly $left [expr {$top + 0.1}] $right [expr {$top + 0.62}]
    rect pc   [expr {$left + 0.07}] [expr {$top + 0.25}] [expr {$right - 0.07}] [expr {$top + 0.55}]
    if {$name eq "DUMMY"} {
        set dummy_gate($x) [list $left $right]
    } else {
        if {$first_gate eq ""} { set first_gate $left }
        set last_gate $right
        via via1 [expr {$x + $unit_span / 2.0}] [expr {$top + 0.4}] 0.29
    }

    set span [expr {$name eq "DUMMY" ? $dummy_span : $unit_span}]
    set x [expr {$x + $span + $gap}]
}

# gate bus of the mirror, iref
rect metal1 $first_gate [expr {$top + 0.25}] $last_gate [expr {$top + 0.55}]

# dummy gates tied to vcc at the row ends
foreach origin [array names dummy_gate] {
    lassign $dummy_gate($origin) left right
    if {$origin == 0} {
        rect metal1 -1.2 [expr {$top + 0.25}] $right [expr {$top + 0.55}]
        rect metal1 -1.2 -2.9 -0.7 [expr {$top + 2.1}]
    } else {
        rect metal1 $left [expr {$top + 0.25}] [expr {$row_right + 1.2}] [expr {$top + 0.55}]
        rect metal1 [expr {$row_right + 0.7}] -2.9 [expr {$row_right + 1.2}] [expr {$top + 2.1}]
    }
}

# vcc rails over ntap strips below and above the row, one well for the row.
# Two taps keep every point of the 33 um fingers within the latch-up distance.
place ntap_rail -0.5 -2.9
rect metal1 -1.2 -2.9 [expr {$well_right + 1.2}] -0.7
place ntap_rail -0.5 [expr {$top + 1.1}]
rect metal1 -1.2 [expr {$top + 1.1}] [expr {$well_right + 1.2}] [expr {$top + 2.1}]
rect nwell -1.7 -3.5 [expr {$well_right + 1.7}] [expr {$top + 2.7}]

# drain tracks, collectors on M2 and M3, reference nodes on M4 and M5
set iref_left -4.0
rect metal2 $iref_left [expr {$track(M1) - 0.3}] $last_gate [expr {$top + 0.7}]
set drop(M3) [expr {$span_right + 2.5}]
set drop(M2) [expr {$span_right + 5.0}]
set drop(M4) [expr {$span_right + 7.5}]
set drop(M5) [expr {$span_right + 10.0}]
set ground_drop [expr {$span_right + 12.5}]
foreach name {M2 M3 M4 M5} {
    set start [expr {$name in {M4 M5} ? $unit_x($name) : $dummy_span + $gap}]
    rect metal2 $start [expr {$track($name) - 0.5}] [expr {$drop($name) + 0.4}] [expr {$track($name) + 0.5}]
    via via2 $drop($name) $track($name)
}

# ------------------------------------------------------------------------------
# Level-shift followers in the same well
# ------------------------------------------------------------------------------
# Even strips are drains to gnd and odd strips sources to the reference
# node. Each gate drops on metal1 beside its device to its collector track.

set follower_y [expr {$top - $follower_fw}]
set follower_source(M6) [expr {$top - 1.5}]
set follower_source(M7) [expr {$top - 3.5}]
set follower_ground     [expr {$follower_y + 1.5}]
set follower_gate(M6)   M2
set follower_gate(M7)   M3
set follower_ref(M6)    M4
set follower_ref(M7)    M5

foreach name {M6 M7} {
    set origin $follower_x($name)
    place pmos_follower $origin $follower_y
    for {set index 0} {$index <= $follower_ng} {incr index} {
        set center [strip_x $origin $index]
        if {$index % 2 == 0} {
            via via1 $center $follower_ground 0.29
        } else {
            via via1 $center $follower_source($name) 0.29
        }
    }
    set node $follower_ref($name)
    rect metal2 [expr {$origin + 0.1}] [expr {$follower_source($name) - 0.4}] \
        [expr {$drop($node) + 0.4}] [expr {$follower_source($name) + 0.4}]
    via via2 $drop($node) $follower_source($name)

    set left  [gate_x $origin 0]
    set right [expr {[gate_x $origin [expr {$follower_ng - 1}]] + $follower_l}]
    rect poly $left [expr {$top + 0.1}] $right [expr {$top + 0.62}]
    rect pc   [expr {$left + 0.07}] [expr {$top + 0.25}] [expr {$right - 0.07}] [expr {$top + 0.55}]
    set lane [expr {$origin - 1.0}]
    rect metal1 [expr {$lane - 0.25}] [expr {$top + 0.25}] [expr {$right - 0.07}] [expr {$top + 0.55}]
    set collector $follower_gate($name)
    rect metal1 [expr {$lane - 0.25}] $track($collector) [expr {$lane + 0.25}] [expr {$top + 0.55}]
    via via1 $lane $track($collector) 0.29
}
rect metal2 [expr {$follower_x(M6) + 0.1}] [expr {$follower_ground - 0.4}] \
    [expr {$ground_drop + 0.4}] [expr {$follower_ground + 0.4}]
via via2 $ground_drop $follower_ground

# ------------------------------------------------------------------------------
# HBT references and their resistors
# ------------------------------------------------------------------------------
# Each reference has its emitter resistor to the right and its base-current
# balance to the left. Local leads stay on metal1 and metal2, and the long
# runs to the mirror drains are on metal3.

set qy      -10.6
set qx(Q1)  [expr {$span_right - 24.0}]
set qx(Q2)  [expr {$span_right - 8.0}]
set res_top -16.0

proc resistor {cell x top length} {
    place $cell $x [expr {$top - $length}]
}

set lead(Q1) [expr {$qy + 4.2}]
set lead(Q2) [expr {$qy + 2.4}]
set ref(Q1) M2
set ref(Q2) M3
set emitter(Q1) R1
set emitter(Q2) R2
set balance(Q1) R3
set balance(Q2) R4

foreach q {Q1 Q2} {
    set cx $qx($q)
    place npn13G2 $cx $qy

    # collector lead to the mirror drain
    rect metal1 [expr {$cx - 0.3}] [expr {$qy + 1.05}] [expr {$cx + 0.3}] [expr {$lead($q) + 0.4}]
    via via1 $cx $lead($q)
    rect metal2 [expr {$cx - 0.4}] [expr {$lead($q) - 0.4}] [expr {$drop($ref($q)) + 0.4}] [expr {$lead($q) + 0.4}]
    via via2 $drop($ref($q)) $lead($q)

    # emitter down to the emitter resistor
    set r $emitter($q)
    set rl [microns [size $r l]]
    set rw [microns [size $r w]]
    set rx [expr {$cx + 1.5}]
    resistor rppd_$r $rx $res_top $rl
    rect metal2 [expr {$cx - 0.4}] [expr {$qy - 0.5}] [expr {$cx + 0.4}] [expr {$res_top + 1.0}]
    rect metal1 [expr {$cx - 0.4}] [expr {$res_top + 0.13}] [expr {$rx + $rw - 0.02}] [expr {$res_top + 1.0}]
    via via1 $cx [expr {$res_top + 0.6}]
    set ground_x($r) [list [expr {$rx + 0.02}] [expr {$rx + $rw - 0.02}] [expr {$res_top - $rl - 0.13}]]

    # base to the balance resistor
    set r $balance($q)
    set rl [microns [size $r l]]
    set rw [microns [size $r w]]
    set bx [expr {$cx - 3.0}]
    resistor rppd_$r $bx $res_top $rl
    rect metal1 $bx [expr {$qy - 1.3}] [expr {$cx - 0.9}] [expr {$qy - 1.0}]
    rect metal1 [expr {$bx + 0.02}] [expr {$qy - 1.3}] [expr {$bx + $rw - 0.02}] [expr {$res_top + 0.13}]
    set balance_foot($q) [list [expr {$bx + $rw / 2.0}] [expr {$res_top - $rl - 0.13}]]
}

# ------------------------------------------------------------------------------
# Reference rails along the bottom of the resistors
# ------------------------------------------------------------------------------
# ref_driver and ref_power run left on metal2 from the balance resistors'
# far ends to the output feeds, and up on metal3 to the follower sources.

set rail(M2) [expr {$res_top - [microns [size R3 l]] - 1.2}]
set rail(M3) [expr {$res_top - [microns [size R4 l]] - 1.2}]
set rail_left 2.0

set reference_drop(M2) M4
set reference_drop(M3) M5
foreach q {Q1 Q2} {
    lassign $balance_foot($q) fx fy
    set name $ref($q)
    set up $reference_drop($name)
    rect metal1 [expr {$fx - 0.3}] $fy [expr {$fx + 0.3}] $rail($name)
    via via1 $fx $rail($name) 0.6
    rect metal2 $rail_left [expr {$rail($name) - 0.4}] [expr {$drop($up) + 0.4}] [expr {$rail($name) + 0.4}]
    via via2 $drop($up) $rail($name)
    set follower [expr {$name eq "M2" ? "M6" : "M7"}]
    rect metal3 [expr {$drop($up) - 0.4}] $rail($name) [expr {$drop($up) + 0.4}] $follower_source($follower)

    # collector lead up to the mirror track
    rect metal3 [expr {$drop($name) - 0.4}] $lead($q) [expr {$drop($name) + 0.4}] $track($name)
}

# ------------------------------------------------------------------------------
# Output feeds and decoupling
# ------------------------------------------------------------------------------
# Each cap's top plate leaves on TopMetal1 to a via stack beside it, and its
# bottom plate drops to the ground rail on the other side.

set cap_y   [expr {$res_top - 20.0}]
set feed_y  [expr {$cap_y - 6.0}]
set ground_y [expr {min($rail(M2), $rail(M3)) - 3.0}]

set outputs {
    C1 R5 M2 bias_driver
    C2 R6 M3 bias_power
    C3 R7 M3 bias_detector
}
set cx 3.0
foreach {c r name port} $outputs {
    set side [microns [size $c w]]
    place cmim_$c $cx $cap_y

    # top plate stack, TopMetal1 down to metal2
    set sx [expr {$cx + $side + 2.4}]
    set sy [expr {$cap_y + $side / 2.0}]
    rect metal6 [expr {$cx + $side - 2.0}] [expr {$sy - 1.0}] [expr {$sx + 1.0}] [expr {$sy + 1.0}]
    via via5 $sx $sy 1.0
    via via4 $sx $sy
    via via3 $sx $sy
    via via2 $sx $sy

    # feed resistor between the rail and the stack
    set rl [microns [size $r l]]
    set rw [microns [size $r w]]
    set fx [expr {$sx - $rw / 2.0}]
    place rppd_$r $fx $feed_y
    rect metal2 [expr {$sx - 0.4}] [expr {$feed_y + $rl + 0.5}] [expr {$sx + 0.4}] $sy
    rect metal1 [expr {$fx + 0.02}] [expr {$feed_y + $rl + 0.13}] [expr {$fx + $rw - 0.02}] [expr {$feed_y + $rl + 1.0}]
    via via1 $sx [expr {$feed_y + $rl + 0.6}] 0.6
    pin $port metal2 [expr {$sx - 0.4}] [expr {$feed_y + $rl + 1.2}] [expr {$sx + 0.4}] [expr {$feed_y + $rl + 2.4}]

    rect metal1 [expr {$fx + 0.02}] [expr {$feed_y - 0.13}] [expr {$fx + $rw - 0.02}] [expr {$feed_y - 1.0}]
    rect metal1 [expr {$sx - 0.3}] [expr {$feed_y - 1.0}] [expr {$sx + 0.3}] $rail($name)
    via via1 $sx $rail($name) 0.6

    # bottom plate to ground
    set gx [expr {$cx - 1.6}]
    rect metal5 [expr {$gx - 0.5}] [expr {$sy - 1.0}] [expr {$cx}] [expr {$sy + 1.0}]
    via via4 $gx $sy
    via via3 $gx $sy
    via via2 $gx $sy
    via via1 $gx $sy
    rect metal1 [expr {$gx - 0.4}] $ground_y [expr {$gx + 0.4}] $sy

    set cx [expr {$cx + $side + 6.0}]
}

# ------------------------------------------------------------------------------
# Ground rail over a ptap strip
# ------------------------------------------------------------------------------

foreach r {R1 R2} {
    lassign $ground_x($r) left right foot
    rect metal1 $left $foot $right $ground_y
}
place ptap_rail 0.0 [expr {$ground_y - 1.5}]
rect metal1 -1.2 [expr {$ground_y - 1.5}] [expr {$ground_drop + 1.0}] $ground_y

# follower drains down to the rail
rect metal3 [expr {$ground_drop - 0.4}] [expr {$ground_y - 0.75}] [expr {$ground_drop + 0.4}] $follower_ground
via via2 $ground_drop [expr {$ground_y - 0.75}]
via via1 $ground_drop [expr {$ground_y - 0.75}]
rect metal2 [expr {$ground_drop - 0.4}] [expr {$ground_y - 1.15}] [expr {$ground_drop + 0.4}] [expr {$ground_y - 0.35}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin iref metal2 $iref_left [expr {$track(M1) - 0.3}] [expr {$iref_left + 1.0}] [expr {$top + 0.7}]
pin vcc  metal1 -1.2 -2.9 0.0 -0.7
pin gnd  metal1 -1.2 [expr {$ground_y - 1.5}] 0.0 $ground_y

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
puts "bias_mirror: [box values]"
gds write $output
quit -noprompt
