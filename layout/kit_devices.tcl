# ==============================================================================
# kit_devices.tcl   netlist sizes to IHP PCell cells for Magic
# ==============================================================================

set kit_devices_script [file join [file dirname [file normalize [info script]]] kit_devices.py]

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
# Returns a dict keyed by lower-case instance name, each with nodes, model and
# params (a dict of lower-case keys).

proc read_devices {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set devices [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set nodes {}
        set model ""
        set params [dict create]
        foreach token [lrange $line 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                if {$model ne ""} {
                    lappend nodes $model
                }
                set model $token
            }
        }
        dict set devices [string tolower [lindex $line 0]] \
            [dict create nodes $nodes model $model params $params]
    }
    return $devices
}

proc require_devices {devices netlist names} {
    foreach name $names {
        if {![dict exists $devices $name]} {
            error "$netlist has no $name"
        }
    }
}

# Each p device is drawn as the mirror image of its n partner.
proc require_mirrored {devices pairs} {
    foreach {p n} $pairs {
        if {[dict get $devices $p params] ne [dict get $devices $n params]} {
            error "$p and $n differ in size, so the pair cannot be mirrored"
        }
    }
}

# metres to a micron string on the 5 nm grid, such as 2.08u
proc microns {value} {
    set um [expr {round($value * 1e6 * 200.0) / 200.0}]
    return "[string trimright [string trimright [format %.3f $um] 0] .]u"
}

# ------------------------------------------------------------------------------
# PCells
# ------------------------------------------------------------------------------

proc pcell_of {name device} {
    set params [dict get $device params]
    set multiplier [expr {[dict exists $params m] ? [dict get $params m] : 1}]
    if {$multiplier != 1} {
        error "$name has m=$multiplier, and only single devices are drawn"
    }
    switch -- [string tolower [dict get $device model]] {
        npn13g2 {
            set count [expr {[dict exists $params nx] ? [dict get $params nx] : 1}]
            return [list npn13G2_nx$count npn13G2 [list Nx $count]]
        }
        cap_cmim {
            set width  [microns [dict get $params w]]
            set length [microns [dict get $params l]]
            return [list [string map {. p u ""} cmim_${width}x$length] cmim [list w $width l $length]]
        }
        rsil - rppd {
            set model  [string tolower [dict get $device model]]
            set width  [microns [dict get $params w]]
            set length [microns [dict get $params l]]
            set bends  [expr {[dict exists $params b] ? [dict get $params b] : 0}]
            if {$bends != 0} {
                error "$name has b=$bends, and only straight resistors are drawn"
            }
            return [list [string map {. p u ""} ${model}_${width}x$length] $model [list w $width l $length]]
        }
        default {
            error "$name is a [dict get $device model], which has no PCell here"
        }
    }
}

# Writes every distinct PCell of the netlist, plus the extra ones given as
# {NAME PCELL PARAMS}, into one GDS file, and sources the terminal boxes that
# come with it into the global array terminal. Returns instance -> cell name.
proc make_kit_cells {devices gds extra} {
    global env kit_devices_script

    set cells [dict create]
    set wanted [dict create]
    dict for {name device} $devices {
        lassign [pcell_of $name $device] kit pcell params
        dict set cells $name $kit
        dict set wanted $kit [list $pcell $params]
    }
    foreach item $extra {
        lassign $item kit pcell params
        dict set cells $kit $kit
        dict set wanted $kit [list $pcell $params]
    }

    set specs {}
    dict for {kit item} $wanted {
        lassign $item pcell params
        set pairs {}
        dict for {key value} $params {
            lappend pairs $key=$value
        }
        lappend specs "$kit:$pcell:[join $pairs ,]"
    }

    # A PCell run can exit 0 and write nothing, so old outputs are removed
    # first and each file must exist afterwards.
    set terminal_file [file rootname $gds].tcl
    file delete -force $gds $terminal_file
    set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    exec klayout -zz -rd devices=[join $specs {;}] -rd out=$gds -r $kit_devices_script >@ stdout 2>@ stderr
    foreach path [list $gds $terminal_file] {
        if {![file isfile $path] || [file size $path] == 0} {
            error "KLayout wrote no $path"
        }
    }

    uplevel #0 [list source $terminal_file]
    global terminal
    foreach kit [dict keys $wanted] {
        if {![info exists terminal($kit,bbox)]} {
            error "$terminal_file has no terminals of $kit"
        }
    }
    return $cells
}

# ------------------------------------------------------------------------------
# Layout session
# ------------------------------------------------------------------------------
# A drawing script is named after its cell. These set cell, netlist and build
# in the caller, and open the cell with the kit cells read in.

proc layout_paths {script} {
    upvar cell cell netlist netlist build build
    set cell    [file rootname [file tail $script]]
    set root    [file dirname [file dirname [file normalize $script]]]
    set netlist [file join $root build netlist $cell.spice]
    set build   [file join $root build layout]
    file mkdir $build
}

proc open_kit_layout {cell build devices extra} {
    set kit_cells [make_kit_cells $devices [file join $build ${cell}_devices.gds] $extra]
    gds readonly true
    gds rescale false
    gds read [file join $build ${cell}_devices.gds]
    load $cell -silent
    snap internal
    return $kit_cells
}

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# ------------------------------------------------------------------------------
# Mirrored pairs
# ------------------------------------------------------------------------------
# A point of the p half is (u, y) with x = -u. A device of the p half is
# placed unmirrored with its origin at u = U, and the n one is flipped about
# the axis, so a device x of px lands at u = U - px on both sides.

set placed [dict create]

proc place_pair {name kit origin_u origin_y} {
    global placed
    set origin_u [on_grid $origin_u]
    set origin_y [on_grid $origin_y]
    dict set placed $name [list $kit $origin_u $origin_y]
    box values [expr {-$origin_u}] $origin_y [expr {-$origin_u}] $origin_y
    getcell $kit child 0 0 parent [expr {-$origin_u}] $origin_y
    identify ${name}_p
    getcell $kit h child 0 0 parent $origin_u $origin_y
    identify ${name}_n
}

proc place_centre {name kit origin_x origin_y} {
    global placed
    set origin_x [on_grid $origin_x]
    set origin_y [on_grid $origin_y]
    dict set placed $name [list $kit [expr {-$origin_x}] $origin_y]
    getcell $kit child 0 0 parent $origin_x $origin_y
    identify $name
}

# device box in half coordinates: {u1 y1 u2 y2} with u1 < u2
proc half_box {name part} {
    global terminal placed
    lassign [dict get $placed $name] kit origin_u origin_y
    lassign $terminal($kit,$part) x1 y1 x2 y2
    return [list [expr {$origin_u - $x2}] [expr {$origin_y + $y1}] \
                 [expr {$origin_u - $x1}] [expr {$origin_y + $y2}]]
}

proc centre_u {box} { return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}] }
proc centre_y {box} { return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}] }

# Labels go on a pad of their own metal in the top cell, because a label
# over a subcell's shape alone names nothing. Level 6 is TopMetal1.
set port_count 0

proc label_port {name level x y} {
    global port_count
    set layer metal$level
    set half [expr {$level == 6 ? 0.9 : 0.25}]
    box values [on_grid [expr {$x - $half}]] [on_grid [expr {$y - $half}]] \
        [on_grid [expr {$x + $half}]] [on_grid [expr {$y + $half}]]
    paint $layer
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make [incr port_count]
}
