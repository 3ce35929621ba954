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
