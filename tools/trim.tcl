#!/usr/bin/env tclsh
# ==============================================================================
# trim.tcl   per-die trim of the parallel element, weighed
# ==============================================================================
# Usage: tclsh tools/trim.tcl ?-jobs N? ?-units N? ?-segments 1|2? ?-reuse? ?-work FOLDER?
#        tclsh tools/trim.tcl switch
#
# Run from the project root after `make netlist layout model`. The second form
# is the command bench `switch`, which the first adds to its own copy of the
# sign-off configuration under FOLDER (build/trim). Without -units every
# switch width of the sweep is solved and the one with the most two-stage Gma
# at tt is kept. -reuse takes the runs already in FOLDER.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools text.tcl]
source [file join $root tools gainboost.tcl]
source [file join $root tools sim_runs.tcl]
cd $root

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

set omega [expr {2.0 * acos(-1.0) * 190e9}]

# ------------------------------------------------------------------------------
# Switch
# ------------------------------------------------------------------------------
# One unit is two 1 um fingers at the least length, simulated in the kit's RF
# mode, drain and source at 0 V as in_p and cross_n sit, bulk on gnd. The gate
# is driven to vcc or gnd through 10 kohm, so that it floats at 190 GHz and
# the off state sees Cgd and Cgs in series.

set unit_width 2.0
set unit_device "w=2u l=0.13u ng=2 m=1 rfmode=1"

proc switch_bench {} {
    global env unit_device
    foreach name {SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            fail "$name is not set"
        }
    }
    cd $env(SIGNOFF_DIR)
    foreach state {on off} gate [list "{vdd}" 0] {
        write_text $state.sp [format {* sg13_lv_nmos switch, %s
.include %s
vgate drive 0 %s
rgate drive gate 10k
xswitch drain gate source 0 sg13_lv_nmos %s
vport1 drain 0 dc 0 ac 1 portnum 1 z0 50
vport2 source 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50
.control
set num_threads=1
sp lin 3 180e9 200e9
wrs2p %s.s2p
.endc
.end} $state $env(SIGNOFF_HEADER) $gate $unit_device $state]
        file delete -force $state.s2p
        if {[catch {exec ngspice -b $state.sp 2>@1} output]} {
            fail "ngspice failed on $state.sp: [string range $output end-400 end]"
        }
        foreach line [split $output \n] {
            if {[regexp -nocase {^\s*error|fatal|timestep too small|no convergence} $line]} {
                fail "ngspice on $state.sp: $line"
            }
        }
        if {![file exists $state.s2p]} {
            fail "$state.sp wrote no $state.s2p"
        }
    }

    # Series element of the unit: on resistance and off capacitance
    lassign [switch_unit [pwd]] on off
    lassign [series_of $on] ron xon
    set yoff [gainboost::scale [lindex $off 1] -1.0]
    puts [format "ron_unit_ohm = %.6g" $ron]
    puts [format "xon_unit_ohm = %.6g" $xon]
    puts [format "coff_unit_ff = %.6g" [expr {[gainboost::im $yoff] / $::omega * 1e15}]]
    exit 0
}

# Y of the unit at 190 GHz, on and off, from a switch run folder
proc switch_unit {folder} {
    lmap state {on off} {
        gainboost::interpolate [gainboost::read_touchstone [file join $folder $state.s2p]] 190e9
    }
}

# Series impedance between drain and source of a two-port Y
proc series_of {y} {
    gainboost::divide [gainboost::complex 1.0] [gainboost::scale [lindex $y 1] -1.0]
}

if {[lindex $argv 0] eq "switch"} {
    switch_bench
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

set slots    [take_jobs argv]
set units    {}
set segments 1
set reuse    0
set work     build/trim
set sweep    {2 4 6 8 10 12 16 24}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    switch -- $option {
        -units    { set units    [lindex $argv [incr index]] }
        -segments { set segments [lindex $argv [incr index]] }
        -work     { set work     [lindex $argv [incr index]] }
        -reuse    { set reuse    1 }
        default   { fail "unknown option '$option'" }
    }
}
if {$segments ni {1 2}} {
    fail "-segments is 1 or 2, not '$segments'"
}
if {$units ne "" && !([string is integer -strict $units] && $units > 0)} {
    fail "-units is a positive count, not '$units'"
}

# ------------------------------------------------------------------------------
# Corners and configuration
# ------------------------------------------------------------------------------
# The crossings pair the fast cold device with each MIM corner that the locked
# corners leave out. A corner without cap takes the kit's typical library.

set crossings {
[[corner]]
name    = "ff_cold_cap_typ"
process = "ff"
vdd     = 1.26
temp    = -20
res     = "bcs"
hbt     = "bcs"

[[corner]]
name    = "ff_cold_cap_wcs"
process = "ff"
vdd     = 1.26
temp    = -20
res     = "bcs"
cap     = "wcs"
hbt     = "bcs"

[[corner]]
name    = "ff_cold_passives_wcs"
process = "ff"
vdd     = 1.26
temp    = -20
res     = "wcs"
cap     = "wcs"
hbt     = "bcs"
}

set switch_bench {
[[bench]]
name    = "switch"
command = "tclsh tools/trim.tcl switch"
cell    = ["driver_stage"]
}

# Corner name to MIM corner, in the order of the files
proc corner_caps {text} {
    set caps {}
    foreach block [regexp -all -inline -indices {\[\[corner\]\]} $text] {
        set start [lindex $block 1]
        set rest [string range $text $start+1 end]
        regexp {^(.*?)(?:\n\[|$)} $rest -> body
        if {![regexp -line {^\s*name\s*=\s*"([^"]+)"} $body -> name]} {
            fail "a corner without a name"
        }
        set cap typ
        regexp -line {^\s*cap\s*=\s*"([^"]+)"} $body -> cap
        dict set caps $name $cap
    }
    return $caps
}

set limits [read_text signoff/booster.limits.toml]
set corners [dict merge [corner_caps $limits] [corner_caps $crossings]]
set locked [dict keys [corner_caps $limits]]

file mkdir $work
set config [file join $work trim.toml]
write_text $config [string cat \
    "# Sign-off configuration with the MIM crossings and the switch bench\n" \
    [read_text signoff/booster.toml] $crossings $switch_bench]

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Every bench at every corner, at most slots at a time, unless -reuse finds a
# run's files. signoff sim exits 1 when a printed figure misses its row, so a
# run is judged by the files that it leaves.

set needed {
    switch {on.s2p off.s2p}
    stage  {series.s2p bare.s2p command.log cells.spice}
    driver {series.s2p bare.s2p command.log cells.spice}
}

proc run_folder {bench corner} {
    file join $::work runs $bench.$corner spec $bench $corner
}

proc present {bench corner} {
    foreach name [dict get $::needed $bench] {
        if {![file exists [file join [run_folder $bench $corner] $name]]} {
            return 0
        }
    }
    return 1
}

set jobs {}
foreach corner [dict keys $corners] {
    foreach bench [dict keys $needed] {
        if {$reuse && [present $bench $corner]} {
            continue
        }
        set out [file join $work runs $bench.$corner]
        file delete -force $out
        file mkdir [file dirname $out]
        lappend jobs [list $bench.$corner $bench $corner $out]
    }
}
foreach {key output} [sim_runs $jobs $slots trim $config] {
    write_text [file join $work runs $key.log] $output
}

proc bench_run {bench corner} {
    if {![present $bench $corner]} {
        fail "$bench at $corner left no [join [dict get $::needed $bench] {, }], see [file join $::work runs $bench.$corner.log]"
    }
    return [run_folder $bench $corner]
}

# Figures printed as "name = value" in a run's log
proc printed {folder} {
    set figures [dict create]
    foreach line [split [read_text [file join $folder command.log]] \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Design values of the cross branch
# ------------------------------------------------------------------------------
# As in the stage bench: the cap_cmim from in_p to cross_n in the netlist that
# was simulated, the rest of the bench's c_cross as wiring beside it, the
# bench's c_cross_ground at cross_n, and the lead to the output from
# booster.spice with its Q.

set density {typ 1.5e-15 wcs 1.65e-15 bcs 1.35e-15}
set least_side 1.15

proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(a|f|p|n|u|m)?$} $text -> value suffix]} {
        fail "'$text' is not a SPICE number"
    }
    expr {$value * [dict get {"" 1.0 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} \
        [string tolower $suffix]]}
}

# Capacitance of a square cap_cmim of this side (um) at a MIM corner
proc mim {side cap} {
    expr {[dict get $::density $cap] * $side * $side + 40e-18 * 4.0 * $side}
}

# Side (um) of the cross-coupled cap_cmim, as a square of the same area
proc cross_side {netlist cell} {
    set pattern "(?iw)^\\.subckt\\s+$cell\\s.*?^\\.ends"
    if {![regexp $pattern [read_text $netlist] body]} {
        fail "no .subckt $cell in $netlist"
    }
    set area 0.0
    foreach line [split $body \n] {
        lassign [string tolower [regexp -all -inline {\S+} $line]] name first second model
        if {[string match x* $name] && $model eq "cap_cmim" && $first eq "in_p"
                && $second eq "cross_n"} {
            if {![regexp {\sw=(\S+)} $line -> width] || ![regexp {\sl=(\S+)} $line -> length]} {
                fail "no w and l on '$line'"
            }
            set multiplier [expr {[regexp {\sm=(\S+)} $line -> m] ? [spice_number $m] : 1.0}]
            set area [expr {$area + $multiplier * [spice_number $width] * [spice_number $length] * 1e12}]
        }
    }
    if {$area == 0.0} {
        fail "no cross-coupled cap_cmim from in_p to cross_n in $cell"
    }
    expr {sqrt($area)}
}

proc lead {name} {
    set booster [read_text spice/booster.spice]
    if {![regexp -line -nocase "^$name\\s+\\S+\\s+\\S+\\s+lumped_lead\\s+l=(\\S+)p(.*)$" $booster -> picohenry rest]} {
        fail "no lead $name in booster.spice"
    }
    if {![regexp -nocase {\sq=(\S+)} $rest -> quality]
            && ![regexp -line -nocase {^\.subckt\s+lumped_lead\s.*\sq=(\S+)} \
                [read_text spice/lumped_line.spice] -> quality]} {
        fail "no q for the lead $name"
    }
    set reactance [expr {$::omega * $picohenry * 1e-12}]
    gainboost::divide [gainboost::complex 1.0] [gainboost::complex [expr {$reactance / $quality}] $reactance]
}

# ------------------------------------------------------------------------------
# Branch and figures
# ------------------------------------------------------------------------------
# A half of the pair runs from in_p through the fixed cap_cmim and the
# segments to cross_n, and through the lead to out_n. Each segment is a
# cap_cmim in series with the switch, drain on the segment. The internal
# nodes are eliminated, and the half's two-port Y adds half of itself to the
# differential Y, its coupling with the sign turned since in_p faces out_n.
# The port shunts of the half are dropped, as with the gain tool's -zcross,
# which is how the stage bench predicts the embedded stage.

proc eliminate {matrix keep} {
    set size [llength $matrix]
    for {set k [expr {$size - 1}]} {$k >= $keep} {incr k -1} {
        set pivot [lindex $matrix $k $k]
        for {set i 0} {$i < $k} {incr i} {
            set factor [gainboost::divide [lindex $matrix $i $k] $pivot]
            for {set j 0} {$j < $k} {incr j} {
                lset matrix $i $j [gainboost::subtract [lindex $matrix $i $j] \
                    [gainboost::multiply $factor [lindex $matrix $k $j]]]
            }
        }
    }
    lmap row [lrange $matrix 0 $keep-1] { lrange $row 0 $keep-1 }
}

proc stamp {matrixName a b y} {
    upvar $matrixName matrix
    foreach {i j sign} [list $a $a 1.0 $b $b 1.0 $a $b -1.0 $b $a -1.0] {
        if {$i < 0 || $j < 0} {
            continue
        }
        lset matrix $i $j [gainboost::add [lindex $matrix $i $j] [gainboost::scale $y $sign]]
    }
}

# Through impedance of a half: nodes in 0, out 1, cross 2, segments 3 on.
# segments: list of {capacitance on} with the switch Y already scaled.
proc half_branch {c_fixed c_ground y_lead segments switch} {
    set size [expr {3 + [llength $segments]}]
    set zero [gainboost::complex 0.0]
    set matrix [lrepeat $size [lrepeat $size $zero]]
    stamp matrix 0 2 [gainboost::complex 0.0 [expr {$::omega * $c_fixed}]]
    stamp matrix 2 -1 [gainboost::complex 0.0 [expr {$::omega * $c_ground}]]
    stamp matrix 2 1 $y_lead
    set node 3
    foreach segment $segments {
        lassign $segment capacitance on
        stamp matrix 0 $node [gainboost::complex 0.0 [expr {$::omega * $capacitance}]]
        lassign [lindex $switch [expr {$on ? 0 : 1}]] y11 y12 y21 y22
        foreach {i j y} [list $node $node $y11 $node 2 $y12 2 $node $y21 2 2 $y22] {
            lset matrix $i $j [gainboost::add [lindex $matrix $i $j] $y]
        }
        incr node
    }
    lassign [eliminate $matrix 2] first second
    set through [gainboost::scale [gainboost::add [lindex $first 1] [lindex $second 0]] -0.5]
    gainboost::divide [gainboost::complex 1.0] $through
}

# K and Gma (dB, empty below K = 1) of the series two-port with a branch
proc embedded {series z_cross} {
    set y [gainboost::apply_cross $series 0.0 0.0 $z_cross]
    set figures [gainboost::figures $y 100.0]
    set gma [dict get $figures gma]
    list [dict get $figures k] [expr {$gma eq "" ? "" : [gainboost::decibel $gma]}]
}

# ------------------------------------------------------------------------------
# Simulation at every corner
# ------------------------------------------------------------------------------

set stages {
    power  stage  power_stage  xlpx_p
    driver driver driver_stage xldx_p
}
set data [dict create]
foreach corner [dict keys $corners] {
    set cap [dict get $corners $corner]
    set folder [bench_run switch $corner]
    dict set data switch $corner [switch_unit $folder]
    foreach {stage bench cell lead} $stages {
        set folder [bench_run $bench $corner]
        set figures [printed $folder]
        foreach name {c_cross_ff c_cross_ground_ff k_190 k_predicted} {
            if {![dict exists $figures $name]} {
                fail "$bench at $corner printed no $name"
            }
        }
        set bare [gainboost::figures [gainboost::interpolate \
            [gainboost::read_touchstone [file join $folder bare.s2p]] 190e9] 50.0]
        set side [cross_side [file join $folder cells.spice] $cell]
        set c_cross [expr {[dict get $figures c_cross_ff] * 1e-15}]
        dict set data $stage $corner [dict create \
            cap       $cap \
            series    [gainboost::interpolate [gainboost::read_touchstone \
                          [file join $folder series.s2p]] 190e9] \
            u_db      [gainboost::decibel [dict get $bare u]] \
            side      $side \
            wiring    [expr {$c_cross - [mim $side $cap]}] \
            ground    [expr {[dict get $figures c_cross_ground_ff] * 1e-15}] \
            lead      [lead $lead] \
            k_sim     [dict get $figures k_190] \
            k_bench   [dict get $figures k_predicted]]
    }
}

# ------------------------------------------------------------------------------
# Embeddings
# ------------------------------------------------------------------------------
# An embedding is the fixed cap_cmim side and a list of segments
# {side state_bcs state_typ state_wcs}, with the switch units (or lossless, the switch at its width without loss).

set k_floor 1.05

proc evaluate {stage corner fixed segments units} {
    global data
    set values [dict get $data $stage $corner]
    set cap [dict get $values cap]
    set column [lsearch {bcs typ wcs} $cap]
    if {$units eq "lossless"} {
        set switch [dict get $data lossless $corner]
    } else {
        set switch [lmap y [dict get $data switch $corner] {
            lmap entry $y { gainboost::scale $entry $units }
        }]
    }
    set branch [lmap segment $segments {
        list [mim [lindex $segment 0] $cap] [lindex $segment [expr {1 + $column}]]
    }]
    set z_cross [half_branch [expr {[mim $fixed $cap] + [dict get $values wiring]}] \
        [dict get $values ground] [dict get $values lead] $branch $switch]
    embedded [dict get $values series] $z_cross
}

proc holds {stage corners fixed segments units} {
    foreach corner $corners {
        lassign [evaluate $stage $corner $fixed $segments $units] k
        if {$k < $::k_floor} {
            return 0
        }
    }
    return 1
}

# Largest value in low..high for which the test holds, the test taken to hold
# up to one value and fail beyond it. Empty if it fails at low.
proc largest {low high test} {
    if {![{*}$test $low]} {
        return ""
    }
    set steps 40
    set last $low
    for {set step 1} {$step <= $steps} {incr step} {
        set value [expr {$low + ($high - $low) * $step / double($steps)}]
        if {![{*}$test $value]} {
            break
        }
        set last $value
    }
    if {$step > $steps} {
        return $high
    }
    set good $last
    set bad $value
    for {set round 0} {$round < 40} {incr round} {
        set middle [expr {0.5 * ($good + $bad)}]
        if {[{*}$test $middle]} {
            set good $middle
        } else {
            set bad $middle
        }
    }
    return $good
}

proc corners_of {caps} {
    dict keys [dict filter $::corners script {name cap} { expr {$cap in $caps} }]
}

proc design_test {stage side} {
    holds $stage [dict keys $::corners] $side {} 1
}

# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------
# The monitor tells the MIM corner alone, so each MIM corner gets one switch
# pattern, which must hold K at every corner of that MIM corner. Of the
# patterns that hold, the one with the most Gma at the first locked corner of
# that MIM corner is kept. The sides are searched one at a time over their
# range, for the most Gma at tt plus ss_hot (the MIM corner's reference
# corners), in a fixed number of rounds.

set references [dict create]
foreach corner $locked {
    set cap [dict get $corners $corner]
    if {![dict exists $references $cap]} {
        dict set references $cap $corner
    }
}
foreach cap {bcs typ wcs} {
    if {![dict exists $references $cap]} {
        fail "no locked corner has $cap MIM"
    }
}

proc patterns {count} {
    set result {{}}
    for {set index 0} {$index < $count} {incr index} {
        set result [concat [lmap pattern $result { linsert $pattern end 0 }] \
            [lmap pattern $result { linsert $pattern end 1 }]]
    }
    return $result
}

# Segments {side bcs typ wcs} from sides and a pattern per MIM corner
proc build {sides states} {
    set index -1
    lmap side $sides {
        incr index
        list $side [lindex [dict get $states bcs] $index] [lindex [dict get $states typ] $index] \
            [lindex [dict get $states wcs] $index]
    }
}

# Patterns per MIM corner and the score, or empty where a MIM corner has none
proc settle {stage units fixed sides} {
    global references
    set states [dict create]
    set score 0.0
    foreach cap {bcs typ wcs} {
        set best ""
        foreach pattern [patterns [llength $sides]] {
            set segments [build $sides [dict create bcs $pattern typ $pattern wcs $pattern]]
            if {![holds $stage [corners_of $cap] $fixed $segments $units]} {
                continue
            }
            set value [gma $stage [dict get $references $cap] $fixed $segments $units]
            if {$best eq "" || $value > $best} {
                set best $value
                dict set states $cap $pattern
            }
        }
        if {$best eq ""} {
            return ""
        }
        if {$cap ne "bcs"} {
            set score [expr {$score + $best}]
        }
    }
    list $score $states
}

proc solve_trim {stage units count} {
    global least_side held
    set variables [concat [dict get $held $stage] [lrepeat $count $least_side]]
    set limits [concat [list [expr {2.0 * [dict get $::design $stage]}]] \
        [lrepeat $count [expr {3.0 * [dict get $::design $stage]}]]]
    set best ""
    for {set round 0} {$round < 4} {incr round} {
        for {set index 0} {$index < [llength $variables]} {incr index} {
            set high [lindex $limits $index]
            set candidates {}
            for {set step 0} {$step <= 30} {incr step} {
                lappend candidates [expr {$least_side + ($high - $least_side) * $step / 30.0}]
            }
            set spacing [expr {($high - $least_side) / 30.0}]
            for {set pass 0} {$pass < 2} {incr pass} {
                foreach value $candidates {
                    set trial [lreplace $variables $index $index $value]
                    set result [settle $stage $units [lindex $trial 0] [lrange $trial 1 end]]
                    if {$result ne "" && ($best eq "" || [lindex $result 0] > [lindex $best 0])} {
                        set best [list [lindex $result 0] [lindex $result 1] $trial]
                        set variables $trial
                    }
                }
                set centre [lindex $variables $index]
                set candidates {}
                for {set step -10} {$step <= 10} {incr step} {
                    set value [expr {$centre + $spacing * $step / 10.0}]
                    if {$value >= $least_side && $value <= $high} {
                        lappend candidates $value
                    }
                }
            }
        }
    }
    if {$best eq ""} {
        return ""
    }
    lassign $best score states variables
    list [lindex $variables 0] [build [lrange $variables 1 end] $states]
}

# Switch Y with its loss taken out: the series element keeps its reactance and
# each shunt its susceptance.
proc lossless {y} {
    lassign $y y11 y12 y21 y22
    set series [gainboost::scale $y12 -1.0]
    set reactance [gainboost::im [gainboost::divide [gainboost::complex 1.0] $series]]
    set series [gainboost::complex 0.0 [expr {-1.0 / $reactance}]]
    set first [gainboost::complex 0.0 [gainboost::im [gainboost::add $y11 $y12]]]
    set second [gainboost::complex 0.0 [gainboost::im [gainboost::add $y22 $y12]]]
    set coupling [gainboost::scale $series -1.0]
    list [gainboost::add $first $series] $coupling $coupling [gainboost::add $second $series]
}

# ------------------------------------------------------------------------------
# Solutions
# ------------------------------------------------------------------------------

set design [dict create]
foreach {stage bench cell lead} $stages {
    dict set design $stage [dict get $data $stage tt side]
}

proc row {stage corner fixed segments units} {
    lassign [evaluate $stage $corner $fixed $segments $units] k gma
    set u [dict get $::data $stage $corner u_db]
    if {$gma eq ""} {
        return [format "%6.3f %6s %6s" $k - -]
    }
    format "%6.3f %6.2f %6.2f" $k $gma [expr {$gma - $u}]
}

proc gma {stage corner fixed segments units} {
    lindex [evaluate $stage $corner $fixed $segments $units] 1
}

# Fixed embedding that holds every corner
set held [dict create]
foreach {stage bench cell lead} $stages {
    set side [largest $least_side [expr {2.0 * [dict get $design $stage]}] \
        [list design_test $stage]]
    if {$side eq ""} {
        fail "$stage: no fixed cap_cmim of the least side or more holds K at every corner"
    }
    dict set held $stage $side
}

# Switch width: the sweep's best two-stage Gma at tt
proc trim_gain {units} {
    global stages segments
    set total 0.0
    set solutions {}
    foreach {stage bench cell lead} $stages {
        set solution [solve_trim $stage $units $segments]
        if {$solution eq ""} {
            return [list "" {}]
        }
        lassign $solution fixed trimmed
        set total [expr {$total + [gma $stage tt $fixed $trimmed $units]}]
        dict set solutions $stage $solution
    }
    list $total $solutions
}

if {$units eq ""} {
    puts "Switch width sweep (two-stage Gma at tt, each stage's trim solved again)"
    puts [format "%-8s %-9s %s" units width_um gma_tt_db]
    set best ""
    foreach count $sweep {
        lassign [trim_gain $count] total solutions
        if {$total eq ""} {
            puts [format "%-8d %-9.0f %s" $count [expr {$count * $unit_width}] "no solution"]
            continue
        }
        puts [format "%-8d %-9.0f %.3f" $count [expr {$count * $unit_width}] $total]
        if {$best eq "" || $total > $best} {
            set best $total
            set units $count
        }
    }
    if {$best eq ""} {
        fail "no switch width in the sweep gives a trim"
    }
    puts ""
}
lassign [trim_gain $units] total solutions
if {$total eq ""} {
    fail "no trim with $units switch units"
}

# The same switch without its loss, at the same width
foreach corner [dict keys $corners] {
    dict set data lossless $corner [lmap y [dict get $data switch $corner] {
        lossless [lmap entry $y { gainboost::scale $entry $units }]
    }]
}
lassign [trim_gain lossless] lossless_total lossless_solutions

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc states {segments cap} {
    set column [expr {1 + [lsearch {bcs typ wcs} $cap]}]
    set text [join [lmap segment $segments { lindex $segment $column }] ""]
    expr {$text eq "" ? "-" : $text}
}

proc describe {fixed segments} {
    set text [format "fixed %.3f um" $fixed]
    foreach segment $segments {
        lassign $segment side bcs typ wcs
        append text [format ", segment %.3f um (bcs %d typ %d wcs %d)" $side $bcs $typ $wcs]
    }
    return $text
}

puts [format "Switch: %d units, %.0f um of sg13_lv_nmos (%s per unit)" \
    $units [expr {$units * $unit_width}] $unit_device]
puts [format "%-22s %9s %9s %9s" corner ron_ohm xon_ohm coff_ff]
foreach corner [dict keys $corners] {
    lassign [dict get $data switch $corner] on off
    lassign [series_of $on] ron xon
    set coff [expr {[gainboost::im [gainboost::scale [lindex $off 1] -1.0]] / $omega * 1e15}]
    puts [format "%-22s %9.1f %9.1f %9.3f" $corner [expr {$ron / $units}] [expr {$xon / $units}] \
        [expr {$coff * $units}]]
}

foreach {stage bench cell lead} $stages {
    lassign [dict get $solutions $stage] fixed segments
    puts ""
    puts "$stage stage at 190 GHz"
    puts [format "  a: design, cap_cmim %.3f um" [dict get $design $stage]]
    puts [format "  b: fixed, cap_cmim %.3f um, K at least %.2f at every corner" \
        [dict get $held $stage] $k_floor]
    puts "  c: trim, [describe $fixed $segments]"
    puts [format "%-22s %-4s %6s | %-20s | %-20s | %-4s %-20s" \
        "" "" "" "a" "b" "" "c"]
    puts [format "%-22s %-4s %6s | %6s %6s %6s | %6s %6s %6s | %-4s %6s %6s %6s" \
        corner mim u_db k gma boost k gma boost set k gma boost]
    foreach corner [dict keys $corners] {
        set cap [dict get $data $stage $corner cap]
        puts [format "%-22s %-4s %6.2f | %s | %s | %-4s %s" $corner $cap \
            [dict get $data $stage $corner u_db] \
            [row $stage $corner [dict get $design $stage] {} 1] \
            [row $stage $corner [dict get $held $stage] {} 1] \
            [states $segments $cap] [row $stage $corner $fixed $segments $units]]
    }
}

# Model check: the design branch against the stage bench
puts ""
puts "Design branch against the stage bench (K at 190 GHz)"
puts [format "%-22s %-7s %9s %9s %9s" corner stage this bench simulated]
foreach corner [dict keys $corners] {
    foreach {stage bench cell lead} $stages {
        lassign [evaluate $stage $corner [dict get $design $stage] {} 1] k
        puts [format "%-22s %-7s %9.4f %9.4f %9.4f" $corner $stage $k \
            [dict get $data $stage $corner k_bench] [dict get $data $stage $corner k_sim]]
    }
}

# Gain over the fixed embedding that holds every corner. Two bounds go with
# it, both a lossless cap_cmim of any size: one side per MIM corner (the most
# that any trim set from the MIM monitor can reach) and one side per corner
# (a trim that also knew the device corner).
proc bound {stage corners} {
    largest $::least_side [expr {2.0 * [dict get $::design $stage]}] [list bound_test $stage $corners]
}

proc bound_test {stage corners side} {
    holds $stage $corners $side {} 1
}

puts ""
puts "Gma at 190 GHz (dB) and its gain over b"
puts [format "%-8s %-7s %7s %7s %7s %7s %7s | %7s %7s %7s %7s" corner stage \
    b c lossless mim die c lossless mim die]
foreach corner {tt ss_hot} {
    set cap [dict get $corners $corner]
    set sums [lrepeat 4 0.0]
    foreach {stage bench cell lead} $stages {
        set base [gma $stage $corner [dict get $held $stage] {} 1]
        lassign [dict get $solutions $stage] fixed segments
        set values [list [gma $stage $corner $fixed $segments $units]]
        lassign [dict get $lossless_solutions $stage] fixed segments
        lappend values [gma $stage $corner $fixed $segments lossless]
        lappend values [gma $stage $corner [bound $stage [corners_of $cap]] {} 1]
        lappend values [gma $stage $corner [bound $stage [list $corner]] {} 1]
        set gains [lmap value $values { expr {$value - $base} }]
        set sums [lmap sum $sums gain $gains { expr {$sum + $gain} }]
        puts [format "%-8s %-7s %7.2f %7.2f %7.2f %7.2f %7.2f | %7.2f %7.2f %7.2f %7.2f" \
            $corner $stage $base {*}$values {*}$gains]
    }
    puts [format "%-8s %-7s %7s %7s %7s %7s %7s | %7.2f %7.2f %7.2f %7.2f" \
        $corner both "" "" "" "" "" {*}$sums]
}
