#!/usr/bin/env tclsh
# ==============================================================================
# stage.tcl   boost and stability of one embedded stage
# ==============================================================================
# Usage: tclsh benches/stage.tcl power|driver
# Run by the sign-off tool, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_DIR and SIGNOFF_CAP.

set root  [file dirname [file dirname [file normalize [info script]]]]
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

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Design values of the parallel element
# ------------------------------------------------------------------------------
# The cross-coupled capacitor comes from the netlist that is simulated and the
# lead from booster.spice, so the prediction follows any resizing.

set netlist [read_text $env(SIGNOFF_NETLIST)]
set pattern "(?iw)^\\.subckt\\s+$cell\\s.*?^\\.ends"
if {![regexp $pattern $netlist body]} {
    fail "no .subckt $cell in $env(SIGNOFF_NETLIST)"
}
# An extracted netlist writes l before w, in um with a u suffix.
if {![regexp -line -nocase {^x\S*\s+in_p\s+cross_n\s+cap_cmim\s.*$} $body line]
        || ![regexp -nocase {\sw=([0-9.eE+-]+)(u?)} $line -> width wunit]
        || ![regexp -nocase {\sl=([0-9.eE+-]+)(u?)} $line -> length lunit]} {
    fail "no cross-coupled cap_cmim from in_p to cross_n in $cell"
}
set width  [expr {$wunit eq "" ? $width * 1e6 : $width}]
set length [expr {$lunit eq "" ? $length * 1e6 : $length}]
set area_density [dict get {typ 1.5e-15 wcs 1.65e-15 bcs 1.35e-15} $env(SIGNOFF_CAP)]
set capacitance [expr {$area_density * $width * $length + 40e-18 * 2.0 * ($width + $length)}]

set booster [read_text [file join $root spice booster.spice]]
if {![regexp -line -nocase "^$lead\\s+\\S+\\s+\\S+\\s+lumped_line\\s+l=(\\S+)p\\s*$" $booster -> picohenry]} {
    fail "no lead $lead in booster.spice"
}
# The two-ports are differential (100 ohm), where every element of the half
# circuit appears at twice its impedance.
set omega [expr {2.0 * acos(-1.0) * 190e9}]
set x_par [expr {2.0 * (1.0 / ($omega * $capacitance) - $omega * $picohenry * 1e-12)}]

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# embedded: the stage as it sits in booster, with its cross-coupling leads
# series:   the same stage with the far ends of its cross capacitors open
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

write_text embedded.sp [string cat $common [format {xlead_p cross_p out_p lumped_line l=%sp
xlead_n cross_n out_n lumped_line l=%sp
.control
set num_threads=1
op
print v(base_p)-v(emit_p) v(coll_p)-v(emit_p)
sp lin 400 1e9 400e9
wrs2p embedded.s2p
.endc
.end} $picohenry $picohenry]]

write_text series.sp [string cat $common {ropen_p cross_p 0 1g
ropen_n cross_n 0 1g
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
set predicted [tool series.s2p -freq 190 -xpar $x_par]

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
    x_par_ohm                 $x_par \
    k_predicted               [dict get $predicted k_embedded] \
    phase_predicted           [dict get $predicted phase_a_embedded_deg] \
    k_predicted_error         [expr {abs($k_error)}] \
    phase_predicted_error_deg [expr {abs($phase_error)}]
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
