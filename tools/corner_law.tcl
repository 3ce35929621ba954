#!/usr/bin/env tclsh
# ==============================================================================
# corner_law.tcl   boost over the corners for candidate bias laws
# ==============================================================================
# Usage: tclsh tools/corner_law.tcl ?-jobs N? ?LAW ...?   (from the project root)
#
# For each law the bare npn13G2 (Nx=4) is simulated at each corner at that
# corner's current and Vce, its Y-parameters at 190 GHz go through the gain
# tool's own procedures, and a fixed embedding (cross-coupled capacitor, series
# input and output capacitors behind 5 pH leads, with the cap_cmim corner
# shift) is searched for the largest least boost with K of at least 1.05 at
# every corner. The embedding is lossless, so the table is an upper bound for
# the real stage with its networks.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools gainboost.tcl]
source [file join $root tools sim_runs.tcl]

set pi    [expr {acos(-1.0)}]
set omega [expr {2.0 * $pi * 190e9}]

# ------------------------------------------------------------------------------
# Corners and corner scale factors
# ------------------------------------------------------------------------------
# Resistor factors are sheet resistance times temperature coefficient against
# tt: rsil 7.98/7.0 or 6.02/7.0 and +3100 ppm/K, rppd 286/260 or 234/260 and
# +170 ppm/K. cap_cmim area capacitance is 1.65 (wcs) and 1.35 (bcs) against
# 1.5 fF/um2.

set corners {
    tt      {process tt res typ cap typ hbt typ temp 27  vdd 1.2  cap_scale 1.0}
    ss_hot  {process ss res wcs cap wcs hbt wcs temp 85  vdd 1.14 cap_scale 1.1}
    ss_cold {process ss res wcs cap wcs hbt wcs temp -20 vdd 1.14 cap_scale 1.1}
    ff_cold {process ff res bcs cap bcs hbt bcs temp -20 vdd 1.26 cap_scale 0.9}
}

proc resistor_scale {type corner} {
    global corners
    set data [dict get $corners $corner]
    set sheet [dict get {
        rsil {typ 1.0 wcs 1.14 bcs 0.86}
        rppd {typ 1.0 wcs 1.10 bcs 0.90}
    } $type [dict get $data res]]
    set tc [dict get {rsil 3100e-6 rppd 170e-6} $type]
    expr {$sheet * (1.0 + $tc * ([dict get $data temp] - 27.0))}
}

# ------------------------------------------------------------------------------
# Laws
# ------------------------------------------------------------------------------
# name: stage current at tt (mA), emitter drop at tt (V), reference and stage
# resistor types, per-emitter degeneration at tt (ohm, rsil). A law with
# types sets the current by the resistor ratio, which holds where the
# degeneration drop dominates the Vbe difference. A closed-loop mirror
# dilutes it (Design review, section 4).

set laws {
    flat        {current 6 drop 0.20 reference rsil stage rsil degeneration 0}
    rising      {current 6 drop 0.20 reference rppd stage rsil degeneration 0}
    falling     {current 6 drop 0.20 reference rsil stage rppd degeneration 0}
    degenerated {current 6 drop 0.20 reference rsil stage rsil degeneration 3}
    headroom    {current 6 drop 0.06 reference rsil stage rppd degeneration 0}
    driver      {current 5 drop 0.06 reference rsil stage rppd degeneration 0}
    chosen      {current 6 drop 0.015 reference rsil stage rsil degeneration 1.0}
    chosen_driver {current 5 drop 0.015 reference rsil stage rsil degeneration 1.0}
}

proc law_current {law corner} {
    set ratio [expr {[resistor_scale [dict get $law reference] $corner]
        / [resistor_scale [dict get $law stage] $corner]}]
    expr {[dict get $law current] * $ratio}
}

proc law_vce {law corner} {
    global corners
    set vdd [dict get $corners $corner vdd]
    set drop [expr {[dict get $law drop] * [law_current $law $corner] / [dict get $law current]
        * [resistor_scale [dict get $law stage] $corner]}]
    expr {$vdd - 0.02 - $drop}
}

# ------------------------------------------------------------------------------
# Device at a corner
# ------------------------------------------------------------------------------
# The base voltage is swept and set where the collector current meets its
# target, so that self-heating is included at the operating point.

proc device {law name corner work} {
    global corners env
    set data [dict get $corners $corner]
    set models $env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set current [law_current $law $corner]
    set vce [law_vce $law $corner]
    set emitter [expr {[dict get $law degeneration] * [resistor_scale rsil $corner] + 1e-6}]
    set deck [file join $work $name.$corner.sp]
    set channel [open $deck w]
    puts $channel "* $name at $corner
.lib $models/cornerHBT.lib hbt_[dict get $data hbt]
.temp [dict get $data temp]
vcoll supply 0 $vce
lcoll supply coll 1
vbase bias 0 0.9
lbase bias base 1
xq coll base emit 0 npn13G2 Nx=4
remit emit 0 $emitter
cin port1 base 1
cout port2 coll 1
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50
.control
set num_threads=1
dc vbase 0.6 1.3 1m
meas dc vbias find v(bias) when i(vcoll)=-[expr {$current * 1e-3}]
alter vbase dc = vbias
sp lin 3 189e9 191e9
wrs2p [file join $work $name.$corner.s2p]
.endc
.end"
    close $channel
    return $deck
}

# ------------------------------------------------------------------------------
# Embedding search
# ------------------------------------------------------------------------------

proc series {capacitance scale} {
    global omega
    set reactance [expr {$omega * 5e-12}]
    if {$capacitance > 0} {
        set reactance [expr {$reactance - 1.0 / ($omega * $capacitance * $scale)}]
    }
    return $reactance
}

proc embedded {y c_in c_out c_cross scale} {
    global omega
    lassign [gainboost::inverse $y "device"] z11 z12 z21 z22
    set z11 [gainboost::add $z11 [gainboost::complex 0.0 [series $c_in $scale]]]
    set z22 [gainboost::add $z22 [gainboost::complex 0.0 [series $c_out $scale]]]
    set y [gainboost::inverse [list $z11 $z12 $z21 $z22] "series"]
    set cross [gainboost::complex 0.0 [expr {$omega * $c_cross * $scale}]]
    lmap entry $y { gainboost::add $entry $cross }
}

proc search {devices} {
    global corners
    set best ""
    foreach c_in {0 20e-15 30e-15 45e-15 60e-15 80e-15 100e-15 150e-15 250e-15} {
        foreach c_out {0 10e-15 15e-15 20e-15 30e-15 45e-15 60e-15 100e-15 200e-15} {
            for {set c_cross 3e-15} {$c_cross <= 16e-15} {set c_cross [expr {$c_cross + 0.25e-15}]} {
                set worst 1e9
                set rows {}
                foreach corner [dict keys $corners] {
                    lassign [dict get $devices $corner] y u
                    set scale [dict get $corners $corner cap_scale]
                    if {[catch {gainboost::figures [embedded $y $c_in $c_out $c_cross $scale] 50} figures]
                            || [dict get $figures k] < 1.05 || [dict get $figures gma] eq ""} {
                        set worst ""
                        break
                    }
                    set boost [gainboost::decibel [expr {[dict get $figures gma] / $u}]]
                    set worst [expr {min($worst, $boost)}]
                    lappend rows $corner [list [gainboost::decibel $u] [dict get $figures k] \
                        [dict get $figures phase] [gainboost::decibel [dict get $figures gma]] $boost]
                }
                if {$worst ne "" && ($best eq "" || $worst > [dict get $best worst])} {
                    set best [dict create worst $worst c_in $c_in c_out $c_out c_cross $c_cross rows $rows]
                }
            }
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

set slots [take_jobs argv]
set selected [expr {[llength $argv] ? $argv : [dict keys $laws]}]
set work [file join $root build corner_law]
file mkdir $work
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $work
set env(PDK) ihp-sg13g2

set decks {}
foreach name $selected {
    if {![dict exists $laws $name]} {
        puts stderr "corner_law: no law '$name' (laws: [dict keys $laws])"
        exit 1
    }
    foreach corner [dict keys $corners] {
        lappend decks [device [dict get $laws $name] $name $corner $work]
    }
}
# at most slots decks at once
set running {}
foreach deck $decks {
    while {[llength $running] >= $slots} {
        after 100
        set running [lmap pid $running { expr {[catch {exec kill -0 $pid}] ? [continue] : $pid} }]
    }
    lappend running [exec sh -c "cd $work && ngspice -b $deck > $deck.log 2>&1" &]
}
foreach pid $running {
    while {![catch {exec kill -0 $pid}]} {
        after 100
    }
}

puts [format "%-12s %-8s %6s %6s %6s %7s %8s %7s %7s" law corner "I mA" "Vce V" "U dB" K "phase" "Gma dB" "boost"]
foreach name $selected {
    set law [dict get $laws $name]
    set devices {}
    foreach corner [dict keys $corners] {
        set path [file join $work $name.$corner.s2p]
        if {[catch {gainboost::interpolate [gainboost::read_touchstone $path] 190e9} y]} {
            puts stderr "corner_law: $name at $corner: $y"
            exit 1
        }
        # boost is taken against the bare device, without its degeneration
        set emitter [expr {[dict get $law degeneration] * [resistor_scale rsil $corner]}]
        set bare [gainboost::degenerate $y [expr {-$emitter}]]
        dict set devices $corner [list $y [gainboost::unilateral_gain $bare]]
    }
    set best [search $devices]
    if {$best eq ""} {
        puts [format "%-12s no embedding holds K >= 1.05 at every corner" $name]
        continue
    }
    foreach {corner row} [dict get $best rows] {
        lassign $row u k phase gma boost
        puts [format "%-12s %-8s %6.2f %6.3f %6.2f %7.3f %8.1f %7.2f %7.2f" $name $corner \
            [law_current $law $corner] [law_vce $law $corner] $u $k $phase $gma $boost]
    }
    puts [format "%-12s least boost %.2f dB with C_in %.0f fF, C_out %.0f fF, C_cross %.2f fF" \
        $name [dict get $best worst] [expr {[dict get $best c_in] * 1e15}] \
        [expr {[dict get $best c_out] * 1e15}] [expr {[dict get $best c_cross] * 1e15}]]
}
