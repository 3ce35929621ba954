#!/usr/bin/env tclsh
# ==============================================================================
# solve.tcl   embedding and networks solved over the four corners
# ==============================================================================
# Usage: tclsh tools/solve.tcl ?-rounds N? ?-write? ?-start FILE? ?-extracted CELL?
#                              ?-load OHM? ?-dload OHM? ?-step FRACTION? ?-k FLOOR?
#                              ?-typical DB? ?-crossing MU? ?-weight W? ?-crossings FILE? ?-jobs N?
#                              ?-work FOLDER?
#
# Run from the project root after `make netlist`. Every round walks the design
# values one at a time, tries each a step up and down, and keeps a move that
# raises the merit. The merit is the least S21 at 190 GHz over the corners
# plus a quarter of the mean of the others, less penalties for every row that
# the run can see (mu in both modes, S11, bandwidth, the K of both stages, S21
# at tt, with -load the power stage's collector load above OHM per side, and
# with -dload the driver's).
# Steps halve when a round keeps nothing.
# -write puts the values back into the schematics and booster.spice, which is
# how booster.spice is re-derived.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools text.tcl]
source [file join $root tools microstrip.tcl]
source [file join $root tools sim_runs.tcl]
cd $root

proc fail {message} {
    puts stderr "solve: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------
# name  file  instances  kind  low  high
# kind line: l in pH. kind cap: square cap_cmim side in um. kind rppd: l in um
# at the instance's own width. Each p and n pair moves together. The lower
# bounds keep the kit's least cap_cmim side (1.15 um) and rppd length (0.5 um),
# and the upper bound of a line is also held at 120 degrees for its z0, the
# longest that lumped_line models in 15 degree sections.
# The series input capacitors of both stages are left out, because their size
# moves the drawn base lead (layout/boosted_stage.tcl prints the lengths).

set variables {
    driver_cross   driver_stage  {C1 C2}               cap   1.2   6.0
    driver_out     driver_stage  {C5 C6}               cap   1.5  10.0
    driver_base    booster       {xdbase_p xdbase_n}   line  3    150
    driver_feed    booster       {xdfeed_p xdfeed_n}   line  10   150
    power_cross    power_stage   {C1 C2}               cap   1.2   6.0
    power_out      power_stage   {C5 C6}               cap   1.5  10.0
    power_feed     booster       {xpfeed_p xpfeed_n}   line  10   150
    input_shunt    booster       {xlpin_p xlpin_n}     line  30   150
    input_series   booster       {xlsin_p xlsin_n}     line  1    120
    input_cap      booster       {xcpin_p xcpin_n}     cap   1.2   6.0
    input_loss     booster       {xrin_p xrin_n}       rppd  0.5   6.0
    input_stub     booster       {xltin_p xltin_n}     line  80   150
    middle_shunt   booster       {xlpmid_p xlpmid_n}   line  30   150
    middle_series  booster       {xlsmid_p xlsmid_n}   line  1    150
    middle_loss    booster       {xrmid_p xrmid_n}     rppd  0.5   6.0
    middle_stub    booster       {xltmid_p xltmid_n}   line  80   150
    output_shunt   booster       {xlpout_p xlpout_n}   line  10   150
    output_series  booster       {xlsout_p xlsout_n}   line  1    150
    output_loss    booster       {xrout_p xrout_n}     rppd  0.5   8.0
    output_stub    booster       {xltout_p xltout_n}   line  80   150
}

# The same capacitors in a netlist, found by their nets, since an extracted
# netlist numbers its devices afresh.
set nets {
    C1 {in_p cross_n}  C2 {in_n cross_p}
    C3 {in_p cin_p}    C4 {in_n cin_n}
    C5 {cout_p out_p}  C6 {cout_n out_n}
}

set sources {
    driver_stage  xschem/driver_stage.sch
    power_stage   xschem/power_stage.sch
    booster       spice/booster.spice
}

# ------------------------------------------------------------------------------
# Corners from the locked limits and the crossings
# ------------------------------------------------------------------------------
# A crossing is judged on the amplifier's mu in both modes and each stage's K
# is printed there, so it runs sparam and the stage benches only.

proc corners {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set text [read_text $path]
    set result {}
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        regexp {^(.*?)(?:\n\[|$)} $rest -> body
        set corner [dict create res typ cap typ hbt typ]
        foreach line [split $body \n] {
            if {[regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
                dict set corner $key [string trim $value]
            }
        }
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                fail "a corner in $path has no $key"
            }
        }
        lappend result $corner
    }
    if {[llength $result] == 0} {
        fail "no corner in $path"
    }
    return $result
}

proc header {corner} {
    global env
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set process [dict get $corner process]
    set text "* [dict get $corner name]\n"
    append text ".lib $models/cornerMOSlv.lib mos_$process\n"
    append text ".lib $models/cornerMOShv.lib mos_$process\n"
    append text ".lib $models/cornerRES.lib res_[dict get $corner res]\n"
    append text ".lib $models/cornerCAP.lib cap_[dict get $corner cap]\n"
    append text ".lib $models/cornerHBT.lib hbt_[dict get $corner hbt]\n"
    append text ".lib $models/cornerDIO.lib dio_tt\n"
    append text ".option reltol=1e-4\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".param vdd=[dict get $corner vdd]\n"
    return $text
}

# ------------------------------------------------------------------------------
# Reading and writing values
# ------------------------------------------------------------------------------
# A line is found by its instance name: the first word in SPICE, name=NAME in
# a schematic, where the netlist calls the same device XNAME.

proc instance_pattern {kind file instance} {
    global nets
    if {$file eq "booster"} {
        return "(?i)^$instance\\s"
    }
    if {$kind eq "netlist"} {
        lassign [dict get $nets $instance] first second
        return "(?i)^X\\S*\\s+$first\\s+$second\\s+cap_cmim\\s"
    }
    return "\\[format %c 123]name=$instance\\s"
}

proc get_value {text pattern kind} {
    foreach line [split $text \n] {
        if {![regexp $pattern $line]} {
            continue
        }
        switch -- $kind {
            line {
                if {[regexp {\sl=([0-9.eE+-]+)p(\s|$)} $line -> value]} { return $value }
            }
            cap {
                if {[regexp {\sw=([0-9.eE+-]+)(u?)(\s|$)} $line -> value micro]} {
                    return [expr {$micro eq "u" ? $value : $value * 1e6}]
                }
            }
            rppd {
                if {[regexp {\sl=([0-9.eE+-]+)\s} $line -> value]} { return [expr {$value * 1e6}] }
            }
        }
        fail "no $kind value on '$line'"
    }
    fail "no line matches $pattern"
}

proc set_value {text pattern kind value} {
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            incr found
            switch -- $kind {
                line {
                    regsub {(\sl=)[0-9.eE+-]+p(\s|$)} $line [format {\1%.4gp\2} $value] line
                }
                cap {
                    set side [format %.4ge-6 $value]
                    regsub {(\sw=)[0-9.eE+-]+u?(\s|$)} $line "\\1$side\\2" line
                    regsub {(\sl=)[0-9.eE+-]+u?(\s|$)} $line "\\1$side\\2" line
                }
                rppd {
                    regsub {(\sl=)[0-9.eE+-]+(\s)} $line [format {\1%.4ge-6\2} $value] line
                }
            }
        }
        lappend lines $line
    }
    if {$found != 1} {
        fail "$found lines match $pattern, not one"
    }
    join $lines \n
}

# A drawn cell is simulated from its extracted netlist, whose capacitors keep
# the drawn parasitics when their sizes move.
proc netlist_path {cell} {
    global extracted
    if {$cell in $extracted} {
        return build/extracted/$cell.spice
    }
    return build/netlist/$cell.spice
}

# ------------------------------------------------------------------------------
# Work tree
# ------------------------------------------------------------------------------
# build/solve (or -work) holds copies of booster.spice, the netlists, the benches it runs
# and the gain tool, laid out as in the project so that the benches' relative
# includes hold.

set rounds 6
set write 0
set start ""
set extracted {}
set load_limit 0
set driver_load_limit 0
set first_step 0.10
set k_floor 1.06
set typical_floor 10.85
set crossing_floor 1.08
set crossing_weight 10.0
set crossings signoff/crossings.toml
set slots [take_jobs argv]
set work [file join $root build solve]
for {set index 0} {$index < [llength $argv]} {incr index} {
    switch -- [lindex $argv $index] {
        -rounds    { set rounds [lindex $argv [incr index]] }
        -write     { set write 1 }
        -start     { set start [lindex $argv [incr index]] }
        -extracted { lappend extracted [lindex $argv [incr index]] }
        -load      { set load_limit [lindex $argv [incr index]] }
        -dload     { set driver_load_limit [lindex $argv [incr index]] }
        -step      { set first_step [lindex $argv [incr index]] }
        -k         { set k_floor [lindex $argv [incr index]] }
        -typical   { set typical_floor [lindex $argv [incr index]] }
        -crossing  { set crossing_floor [lindex $argv [incr index]] }
        -weight    { set crossing_weight [lindex $argv [incr index]] }
        -crossings { set crossings [lindex $argv [incr index]] }
        -work      { set work [lindex $argv [incr index]] }
        default    { fail "unknown option [lindex $argv $index]" }
    }
}
set work [file normalize $work]
file delete -force $work
foreach folder {spice benches tools netlist runs} {
    file mkdir [file join $work $folder]
}
file copy spice/lumped_line.spice [file join $work spice]
file copy benches/sparam.sp benches/stage.tcl [file join $work benches]
file copy tools/gainboost.tcl tools/text.tcl [file join $work tools]
foreach cell {driver_stage power_stage bias_mirror envelope_detector} {
    set path [netlist_path $cell]
    if {![file exists $path]} {
        fail "$path is missing, run make netlist (and signoff extract for a drawn cell) first"
    }
}
set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set env(PDK) ihp-sg13g2

proc current_values {} {
    global variables
    set values {}
    foreach {name file instances kind low high} $variables {
        if {$file eq "booster"} {
            set text [read_text spice/booster.spice]
            set pattern [instance_pattern source $file [lindex $instances 0]]
        } else {
            set text [read_text [netlist_path $file]]
            set pattern [instance_pattern netlist $file [lindex $instances 0]]
        }
        dict set values $name [get_value $text $pattern $kind]
    }
    return $values
}

# xschem writes a top-level netlist with its .subckt line commented out.
proc subcircuit {cell text} {
    if {[regexp -line {^\.subckt\s} $text]} {
        return $text
    }
    set header ""
    set body ""
    foreach line [split $text \n] {
        if {[regexp {^\*\*\.subckt\s+(.*)$} $line -> rest]} {
            set header ".subckt $rest"
        } elseif {$header ne "" && $body eq "" && [regexp {^\*\+(.*)$} $line -> rest]} {
            append header " $rest"
        } elseif {[regexp {^[^*.]} $line]} {
            append body $line \n
        }
    }
    if {$header eq ""} {
        fail "the netlist of $cell has no .subckt line"
    }
    return "$header\n$body.ends $cell\n"
}

proc write_work {values} {
    global variables work
    set texts [dict create booster [read_text spice/booster.spice]]
    foreach cell {driver_stage power_stage bias_mirror envelope_detector} {
        dict set texts $cell [read_text [netlist_path $cell]]
    }
    foreach {name file instances kind low high} $variables {
        set text [dict get $texts $file]
        set mode [expr {$file eq "booster" ? "source" : "netlist"}]
        foreach instance $instances {
            set text [set_value $text [instance_pattern $mode $file $instance] $kind \
                [dict get $values $name]]
        }
        dict set texts $file $text
    }
    write_text [file join $work spice booster.spice] [dict get $texts booster]
    set cells ""
    foreach cell {driver_stage power_stage bias_mirror envelope_detector} {
        append cells [subcircuit $cell [dict get $texts $cell]] \n
    }
    write_text [file join $work netlist cells.spice] $cells
}

# ------------------------------------------------------------------------------
# One evaluation: sparam and both stage benches at every corner
# ------------------------------------------------------------------------------

proc figures_of {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Collector load of a stage: a differential 1 A at 190 GHz into its
# collectors, with the amplifier biased and both ports in 100 ohm. The swing at
# the 1 dB point is about 1.4 times the stage current into this impedance.
proc load_deck {head sparam stage} {
    set collector [dict get {power pcoll driver dcoll} $stage]
    set text "* $stage stage collector load\n$head"
    foreach line [split $sparam \n] {
        if {[regexp -nocase {^(\.include|vsupply|rsupply|iref|rref|xdut|rdet)} $line]} {
            append text $line \n
        }
    }
    append text "rsource in_p in_n 100\nrload out_p out_n 100\n"
    append text "icollp 0 xdut.${collector}_p dc 0 ac 1\nicolln xdut.${collector}_n 0 dc 0 ac 1\n"
    append text ".control\nset num_threads=1\nac lin 1 190e9 190e9\n"
    append text "let ${stage}_load_ohm = mag(v(xdut.${collector}_p) - v(xdut.${collector}_n))/2\n"
    append text "print ${stage}_load_ohm\n.endc\n.end\n"
    return $text
}

proc evaluate {values} {
    global work corner_list crossing_list spiceinit slots
    write_work $values
    set jobs {}
    foreach corner [concat $corner_list $crossing_list] {
        set name [dict get $corner name]
        set crossing [expr {$corner in $crossing_list}]
        set folder [file join $work runs $name]
        file delete -force $folder
        file mkdir $folder/sparam $folder/power $folder/driver
        set head [header $corner]
        write_text $folder/header.spice $head
        foreach sub {sparam power driver} {
            file copy -force $spiceinit $folder/$sub/.spiceinit
        }
        set deck [read_text [file join $work benches sparam.sp]]
        set deck [string map [list ../spice/ [file join $work spice]/] $deck]
        set first [string first \n $deck]
        set deck "[string range $deck 0 $first]$head.include [file join $work netlist cells.spice]\n[string range $deck [expr {$first + 1}] end]"
        write_text $folder/sparam/sparam.sp $deck
        lappend jobs [list $name sparam [list sh -c "cd $folder/sparam && ngspice -b sparam.sp > run.log 2>&1"]]
        if {!$crossing} {
            foreach {sub stage} {load power dload driver} {
                file mkdir $folder/$sub
                file copy -force $spiceinit $folder/$sub/.spiceinit
                write_text $folder/$sub/load.sp [load_deck $head $deck $stage]
                lappend jobs [list $name $sub [list sh -c "cd $folder/$sub && ngspice -b load.sp > run.log 2>&1"]]
            }
        }
        set cap [dict get $corner cap]
        foreach stage {power driver} {
            lappend jobs [list $name $stage [list sh -c "cd $folder/$stage && SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=[file join $work netlist cells.spice] SIGNOFF_DIR=$folder/$stage SIGNOFF_CAP=$cap tclsh [file join $work benches stage.tcl] $stage > run.log 2>&1"]]
        }
    }

    # at most slots runs at once, one thread each
    set running {}
    foreach job $jobs {
        while {[llength $running] >= $slots} {
            after 50
            set still {}
            foreach pid $running {
                if {![catch {exec kill -0 $pid}]} {
                    lappend still $pid
                }
            }
            set running $still
        }
        lappend running [exec {*}[lindex $job 2] &]
    }
    foreach pid $running {
        while {![catch {exec kill -0 $pid}]} {
            after 50
        }
    }

    set result {}
    foreach job $jobs {
        lassign $job name sub
        set log [file join $work runs $name $sub run.log]
        set text [expr {[file exists $log] ? [read_text $log] : ""}]
        dict set result $name $sub [figures_of $text]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Merit
# ------------------------------------------------------------------------------
# Margins above the limits at the locked corners: mu 1.10, S11 -8.5 dB,
# bandwidth 24 GHz. K and the typical S21 have floors of their own (-k,
# -typical). K's penalty is steep, since both stages' K rows are met at every
# locked corner. The crossings weigh less than the typical S21 and its floor,
# since the rows met at the locked corners come first, and they are held on
# the amplifier's mu in both modes (-crossing, default 1.08, with -weight per
# unit of mu, default 10). The typical floor (default 10.85 dB) keeps the
# least of the ten mismatch samples at tt, about 0.6 dB below the nominal
# S21 on this design, above the 10 dB limit.

proc merit {result} {
    global load_limit k_floor typical_floor driver_load_limit crossing_list crossing_floor crossing_weight
    set crossing_names {}
    foreach corner $crossing_list {
        lappend crossing_names [dict get $corner name]
    }
    set worst 1e9
    set total 0.0
    set count 0
    set penalty 0.0
    set missing 0
    dict for {name corner} $result {
        set sparam [dict get $corner sparam]
        foreach key {s21_190_db mu_min mu_cm_min s11_max_db bandwidth_3db_ghz} {
            if {![dict exists $sparam $key]} {
                incr missing
            }
        }
        foreach stage {power driver} {
            if {![dict exists [dict get $corner $stage] k_190]} {
                incr missing
            }
        }
        if {$missing} {
            continue
        }
        if {$name in $crossing_names} {
            set penalty [expr {$penalty + $crossing_weight * max(0.0, $crossing_floor - [dict get $sparam mu_min])
                + $crossing_weight * max(0.0, $crossing_floor - [dict get $sparam mu_cm_min])}]
            continue
        }
        set worst [expr {min($worst, [dict get $sparam s21_190_db])}]
        set total [expr {$total + [dict get $sparam s21_190_db]}]
        incr count
        set penalty [expr {$penalty + 20.0 * max(0.0, 1.10 - [dict get $sparam mu_min])
            + 20.0 * max(0.0, 1.10 - [dict get $sparam mu_cm_min])
            + 2.0 * max(0.0, [dict get $sparam s11_max_db] + 8.5)
            + 0.5 * max(0.0, 24.0 - [dict get $sparam bandwidth_3db_ghz])}]
        foreach stage {power driver} {
            set k [dict get $corner $stage k_190]
            set penalty [expr {$penalty + 200.0 * max(0.0, $k_floor - $k)}]
        }
        foreach {sub stage limit} [list load power $load_limit dload driver $driver_load_limit] {
            if {$limit <= 0} {
                continue
            }
            if {![dict exists [dict get $corner $sub] ${stage}_load_ohm]} {
                incr missing
                continue
            }
            set load [dict get $corner $sub ${stage}_load_ohm]
            set penalty [expr {$penalty + 0.3 * max(0.0, $load - $limit)}]
        }
    }
    if {$missing} {
        return -1e9
    }

    # The typical corner keeps a margin above the limit, since
    # tone_gain_typical and the mismatch samples are held there.
    set typical [dict get $result tt sparam s21_190_db]
    set penalty [expr {$penalty + 20.0 * max(0.0, $typical_floor - $typical)}]
    expr {$worst + 0.25 * ($total - $worst) / max(1, $count - 1) - $penalty}
}

proc report {result} {
    dict for {name corner} $result {
        set sparam [dict get $corner sparam]
        set line [format "%-8s" $name]
        foreach key {s21_190_db bandwidth_3db_ghz mu_min mu_cm_min s11_max_db} {
            if {[dict exists $sparam $key]} {
                append line [format " %s %.3f" $key [dict get $sparam $key]]
            }
        }
        foreach stage {power driver} {
            set figures [dict get $corner $stage]
            foreach key {k_190 boost_db} {
                if {[dict exists $figures $key]} {
                    append line [format " %s_%s %.3f" $stage $key [dict get $figures $key]]
                }
            }
        }
        if {[dict exists $corner load power_load_ohm]} {
            append line [format " load %.1f" [dict get $corner load power_load_ohm]]
        }
        if {[dict exists $corner dload driver_load_ohm]} {
            append line [format " dload %.1f" [dict get $corner dload driver_load_ohm]]
        }
        puts $line
    }
}

# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------
# Every lumped_line of booster.spice with its z0, drawn length and electrical
# length at 190 GHz. A line longer than 120 degrees fails, since lumped_line
# splits it into eight sections of at most 15 degrees.

proc line_z0 {instance} {
    foreach line [split [read_text spice/booster.spice] \n] {
        if {[regexp "(?i)^$instance\\s.*\\slumped_line\\s.*\\sz0=(\[0-9.eE+-\]+)" $line -> z0]} {
            return $z0
        }
    }
    fail "no lumped_line $instance with a z0 in booster.spice"
}

proc longest_line {instance} {
    expr {[line_z0 $instance] * (120.0 / 180.0 * acos(-1.0)) / (2.0 * acos(-1.0) * 190e9) * 1e12}
}

proc line_table {path} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {(?i)^(x\S+)\s.*\slumped_line\s+l=([0-9.eE+-]+)p\s+z0=([0-9.eE+-]+)} $line -> name picohenry z0]} {
            set inductance [expr {$picohenry * 1e-12}]
            set degrees [microstrip::degrees $inductance $z0 190e9]
            set width [expr {[microstrip::width $z0] * 1e6}]
            set length [expr {[microstrip::length $inductance $z0] * 1e6}]
            lappend rows [format "%-12s %6.1f ohm %5.1f um wide %6.1f um %6.1f pH %6.1f deg" \
                $name $z0 $width $length $picohenry $degrees]
            if {$degrees > 120.0} {
                fail "$name is $degrees degrees long, above the 120 degrees of lumped_line"
            }
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

set corner_list [corners signoff/booster.limits.toml]
set crossing_list [expr {$crossings eq "none" ? {} : [corners $crossings]}]
set values [current_values]
if {$start ne ""} {
    set values [dict merge $values [read_text $start]]
}
set result [evaluate $values]
set best [merit $result]
puts [format "start: merit %.3f" $best]
report $result

set step $first_step
for {set round 1} {$round <= $rounds} {incr round} {
    set kept 0
    foreach {name file instances kind low high} $variables {
        foreach direction {1 -1} {
            set trial $values
            set value [expr {[dict get $values $name] * (1.0 + $direction * $step)}]
            if {$kind eq "line"} {
                set high [expr {min($high, [longest_line [lindex $instances 0]])}]
            }
            set value [expr {min($high, max($low, $value))}]
            if {$value == [dict get $values $name]} {
                continue
            }
            dict set trial $name $value
            set trial_result [evaluate $trial]
            set trial_merit [merit $trial_result]
            if {$trial_merit > $best + 0.005} {
                set values $trial
                set best $trial_merit
                set result $trial_result
                incr kept
                puts [format "round %d step %.3f: %s %.4g, merit %.3f" $round $step $name $value $best]
                flush stdout
                break
            }
        }
    }
    if {$kept == 0} {
        set step [expr {$step / 2.0}]
    }
}

puts [format "final: merit %.3f" $best]
report $result
puts "lines:"
foreach row [line_table [file join $work spice booster.spice]] {
    puts "  $row"
}
write_text [file join $work values.tcl] "$values\n"
puts "values: $values"

# ------------------------------------------------------------------------------
# Writing back
# ------------------------------------------------------------------------------

if {$write} {
    foreach {file path} $sources {
        set text [read_text $path]
        foreach {name vfile instances kind low high} $variables {
            if {$vfile ne $file} {
                continue
            }
            foreach instance $instances {
                set text [set_value $text [instance_pattern source $file $instance] $kind \
                    [dict get $values $name]]
            }
        }
        write_text $path $text
    }
    puts "written: [dict values $sources]"
}
