#!/usr/bin/env tclsh
# ==============================================================================
# stage.tcl   boost and stability of one embedded stage
# ==============================================================================
# Usage: tclsh benches/stage.tcl power|driver
# Run by the sign-off tool, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR and SIGNOFF_CAP.

set root  [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools text.tcl]
set tool  [file join $root tools gainboost.tcl]
set stage [lindex $argv 0]

proc fail {message} {
    puts stderr "stage: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CAP} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
switch -- $stage {
    power {
        set core power_core
        set cell power_stage
        set lead xlpx_p
        set bias bias_power
    }
    driver {
        set core driver_core
        set cell driver_stage
        set lead xldx_p
        set bias bias_driver
    }
    default {
        fail "the stage is power or driver, not '$stage'"
    }
}
cd $env(SIGNOFF_DIR)

# ------------------------------------------------------------------------------
# Design values of the cross-coupled branch
# ------------------------------------------------------------------------------
# Each half of the pair (in_p to out_n) is taken from the netlist that is
# simulated and from booster.spice, so the prediction follows any resizing:
# the capacitance from in_p to cross_n (the cap_cmim and, in an extracted cell,
# the wiring beside it, less the wiring from in_n), the capacitance from
# cross_n to everything else (the wiring to cross_p twice, since the two cross
# nodes swing in antiphase) and the lead from cross_n to the output with its
# loss at 190 GHz. The gain tool adds the branch with its loss and its port
# shunts (-zcross).

set netlist [read_text $env(SIGNOFF_NETLIST)]
set pattern "(?iw)^\\.subckt\\s+$cell\\s.*?^\\.ends"
if {![regexp $pattern $netlist body]} {
    fail "no .subckt $cell in $env(SIGNOFF_NETLIST)"
}

proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(a|f|p|n|u|m)?$} $text -> value suffix]} {
        fail "'$text' is not a SPICE number"
    }
    expr {$value * [dict get {"" 1.0 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} \
        [string tolower $suffix]]}
}

# An extracted netlist writes l before w, in um with a u suffix; xschem writes
# metres and a multiplier.
set area_density [dict get {typ 1.5e-15 wcs 1.65e-15 bcs 1.35e-15} $env(SIGNOFF_CAP)]
set c_cross  0.0
set c_ground 0.0
set plates   0
foreach line [split $body \n] {
    set fields [string tolower [regexp -all -inline {\S+} $line]]
    lassign $fields name first second model
    if {[string match x* $name] && $model eq "cap_cmim"} {
        if {$first ne "in_p" || $second ne "cross_n"} {
            continue
        }
        if {![regexp {\sw=(\S+)} $line -> width] || ![regexp {\sl=(\S+)} $line -> length]} {
            fail "no w and l on the cross-coupled cap_cmim '$line'"
        }
        set width  [expr {[spice_number $width] * 1e6}]
        set length [expr {[spice_number $length] * 1e6}]
        set multiplier [expr {[regexp {\sm=(\S+)} $line -> m] ? [spice_number $m] : 1.0}]
        set c_cross [expr {$c_cross + $multiplier
            * ($area_density * $width * $length + 40e-18 * 2.0 * ($width + $length))}]
        incr plates
    } elseif {[string match c* $name] && "cross_n" in [list $first $second]} {
        set other [expr {$first eq "cross_n" ? $second : $first}]
        set value [spice_number $model]
        switch -- $other {
            in_p    { set c_cross  [expr {$c_cross + $value}] }
            in_n    { set c_cross  [expr {$c_cross - $value}] }
            cross_p { set c_ground [expr {$c_ground + 2.0 * $value}] }
            default { set c_ground [expr {$c_ground + $value}] }
        }
    }
}
if {$plates == 0} {
    fail "no cross-coupled cap_cmim from in_p to cross_n in $cell"
}

set booster [read_text [file join $root spice booster.spice]]
if {![regexp -line -nocase "^$lead\\s+\\S+\\s+\\S+\\s+lumped_lead\\s+l=(\\S+)p(.*)$" $booster -> picohenry rest]} {
    fail "no lead $lead in booster.spice"
}
if {![regexp -nocase {\sq=(\S+)} $rest -> quality]
        && ![regexp -line -nocase {^\.subckt\s+lumped_lead\s.*\sq=(\S+)} \
            [read_text [file join $root spice lumped_line.spice]] -> quality]} {
    fail "no q for the lead $lead"
}

source $tool
namespace eval gainboost {
    set omega     [expr {2.0 * acos(-1.0) * 190e9}]
    set reactance [expr {$omega * $::picohenry * 1e-12}]
    set y_cross   [complex 0.0 [expr {$omega * $::c_cross}]]
    set y_ground  [complex 0.0 [expr {$omega * $::c_ground}]]
    set y_lead    [divide [complex 1.0] [complex [expr {$reactance / $::quality}] $reactance]]
    set through   [divide [multiply $y_cross $y_lead] [add [add $y_cross $y_ground] $y_lead]]
    lassign [divide [complex 1.0] $through] ::r_cross ::x_cross
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# embedded: the stage as it sits in booster, with its cross-coupling leads
# series:   the same stage with the far ends of its cross capacitors grounded
#
# A far end left open couples in_p to the output side through the cell's
# wiring capacitance at the cross node (about 0.015 fF on the drawn power
# stage), which the prediction would then add a second time. Grounded, the
# cross capacitors are only shunts at the input, which leave K and the phase
# of A as they are.
# bare:     one npn13G2 of the pair at the embedded stage's operating point

set common [format {* %s stage
.include %s
.include %s
.include %s
.include %s
vsupply supply 0 {vdd}
rsupply supply vcc 0.2
iref iref 0 1m
rref iref 0 100k
xbias iref bias_driver bias_power bias_detector vcc 0 bias_mirror
xcore in_p in_n cross_p cross_n out_p out_n base_p base_n coll_p coll_n emit_p emit_n %s vcc 0 %s
vport1 in_p in_n dc 0 ac 1 portnum 1 z0 100
vport2 out_p out_n dc 0 ac 0 portnum 2 z0 100
.csparam Rbase=100
rfloat1 in_p 0 1g
rfloat2 out_p 0 1g
} $stage $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
    [file join $root spice lumped_line.spice] [file join $root spice booster.spice] $bias $core]

write_text embedded.sp [string cat $common [format {xlead_p cross_p out_p lumped_lead l=%sp
xlead_n cross_n out_n lumped_lead l=%sp
.control
set num_threads=1
op
print v(base_p)-v(emit_p) v(coll_p)-v(emit_p)
sp lin 400 1e9 400e9
wrs2p embedded.s2p
.endc
.end} $picohenry $picohenry]]

write_text series.sp [string cat $common {rground_p cross_p 0 1m
rground_n cross_n 0 1m
.control
set num_threads=1
sp lin 400 1e9 400e9
wrs2p series.s2p
.endc
.end}]

# A singular matrix met on the way to the operating point is only a warning,
# since gmin stepping follows. A failed analysis shows as an error line or as a
# short Touchstone file.
proc ngspice {deck} {
    set touchstone [file rootname $deck].s2p
    file delete -force $touchstone
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        fail "ngspice failed on $deck: [string range $output end-400 end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|fatal|timestep too small|iteration limit|no convergence} $line]} {
            fail "ngspice on $deck: $line"
        }
    }
    if {![file exists $touchstone]} {
        fail "$deck wrote no $touchstone"
    }
    set points 0
    foreach line [split [read_text $touchstone] \n] {
        incr points [regexp {^\s*[0-9]} $line]
    }
    if {$points != 400} {
        fail "$touchstone holds $points frequency points, not 400"
    }
    return $output
}

set output [ngspice embedded.sp]
if {![regexp -line {^v\(base_p\)-v\(emit_p\) = (\S+)} $output -> vbe]
        || ![regexp -line {^v\(coll_p\)-v\(emit_p\) = (\S+)} $output -> vce]} {
    fail "the embedded deck printed no operating point"
}
ngspice series.sp

write_text bare.sp [format {* bare %s device
.include %s
vbase bias 0 %s
vcoll supply 0 %s
lbase bias base 1
lcoll supply coll 1
xq coll base 0 0 npn13G2 Nx=4
cin port1 base 1
cout port2 coll 1
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50
.control
set num_threads=1
sp lin 400 1e9 400e9
wrs2p bare.s2p
.endc
.end} $stage $env(SIGNOFF_HEADER) $vbe $vce]
ngspice bare.sp

# ------------------------------------------------------------------------------
# Figures through the gain tool
# ------------------------------------------------------------------------------

proc tool {args} {
    global tool
    if {[catch {exec tclsh $tool {*}$args 2>@1} output]} {
        fail "gainboost $args: $output"
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        } elseif {![string match "gainboost: note:*" $line]} {
            fail "gainboost printed '$line'"
        }
    }
    return $values
}

set bare      [tool bare.s2p -freq 190]
set embedded  [tool embedded.s2p -freq 190 -band 1 400]
set predicted [tool series.s2p -freq 190 -zcross $r_cross $x_cross]

set k_error [expr {[dict get $predicted k_embedded] - [dict get $embedded k]}]

# Near 180 degrees the phase of A can wrap, so the difference is wrapped to
# -180..180 before its magnitude is taken.
set phase_error [expr {[dict get $predicted phase_a_embedded_deg] - [dict get $embedded phase_a_deg]}]
set phase_error [expr {$phase_error - 360.0 * floor(($phase_error + 180.0) / 360.0)}]

# Where K is below 1 the stage has no Gma, so boost_db is left out and its
# row fails on the missing figure while k_190 still shows why.
set figures {}
if {[dict exists $embedded gma_db]} {
    lappend figures boost_db [expr {[dict get $embedded gma_db] - [dict get $bare u_db]}] \
        gma_db [dict get $embedded gma_db]
} else {
    puts stderr "stage: K of the embedded stage is below 1 at 190 GHz, so it has no Gma"
}
lappend figures \
    k_190                     [dict get $embedded k] \
    u_db                      [dict get $bare u_db] \
    phase_a_deg               [dict get $embedded phase_a_deg] \
    k_min_1_400               [dict get $embedded k_min] \
    k_min_ghz                 [dict get $embedded k_min_ghz] \
    c_cross_ff                [expr {$c_cross * 1e15}] \
    c_cross_ground_ff         [expr {$c_ground * 1e15}] \
    x_par_ohm                 [dict get $predicted x_par_ohm] \
    k_predicted               [dict get $predicted k_embedded] \
    phase_predicted           [dict get $predicted phase_a_embedded_deg] \
    k_predicted_error         [expr {abs($k_error)}] \
    phase_predicted_error_deg [expr {abs($phase_error)}]
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
