# ==============================================================================
# line.test   testbench for the line model and the strip
# ==============================================================================

package require Tcl 8.6
package require tcltest 2

set testDirectory [file dirname [file normalize [info script]]]
set root [file dirname $testDirectory]
source [file join $root tools microstrip.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] line-test-[pid]]
file mkdir $scratch
tcltest::configure -testdir $testDirectory {*}$argv

# ==============================================================================
# Helpers
# ==============================================================================

set omega [expr {2.0 * acos(-1.0) * 190e9}]

# Inductance of a line of this electrical length (degrees) at 190 GHz
proc line_l {degrees z0} {
    expr {$z0 * $degrees / 180.0 * acos(-1.0) / $::omega}
}

# One AC point at 190 GHz: a 1 A source into node a of the element, and the
# real and imaginary parts of v(a) and v(b)
proc simulate {name element load} {
    set deck [file join $::scratch $name.sp]
    set channel [open $deck w]
    puts $channel "* $name"
    puts $channel ".include [file join $::root spice lumped_line.spice]"
    puts $channel "isource 0 a dc 0 ac 1"
    puts $channel $element
    puts $channel $load
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "ac lin 1 190e9 190e9"
    puts $channel "print real(v(a)) imag(v(a)) real(v(b)) imag(v(b))"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice failed on $name: $output"
    }
    set values {}
    foreach key {real(v(a)) imag(v(a)) real(v(b)) imag(v(b))} {
        if {![regexp -line "^[string map {( \\( ) \\)} $key] = (\\S+)" $output -> value]} {
            error "no $key from $name"
        }
        lappend values $value
    }
    return $values
}

proc magnitude {re im} {
    expr {hypot($re, $im)}
}

proc phase {re im} {
    expr {atan2($im, $re) * 180.0 / acos(-1.0)}
}

proc near {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# ==============================================================================
# lumped_line
# ==============================================================================

tcltest::test line-1 {a shorted quarter-wave line is open at 190 GHz} -body {
    lassign [simulate quarter "xline a b 0 lumped_line l=[line_l 90 70]" "rshort b 0 1m"] re im
    expr {[magnitude $re $im] > 10 * 70}
} -result 1

tcltest::test line-2 {a 90 degree line into z0 shows z0 and 90 degrees} -body {
    lassign [simulate matched "xline a b 0 lumped_line l=[line_l 90 70] z0=70" "rload b 0 70"] \
        are aim bre bim
    list [near 70.0 [magnitude $are $aim] 1.4] \
        [near -90.0 [expr {[phase $bre $bim] - [phase $are $aim]}] 2.0]
} -result {1 1}

tcltest::test line-3 {z0 sets the capacitance: a 50 ohm line into 50 ohm} -body {
    lassign [simulate fifty "xline a b 0 lumped_line l=[line_l 90 50] z0=50" "rload b 0 50"] \
        are aim bre bim
    list [near 50.0 [magnitude $are $aim] 1.0] \
        [near -90.0 [expr {[phase $bre $bim] - [phase $are $aim]}] 2.0]
} -result {1 1}

tcltest::test line-4 {a 90 ohm line into 50 ohm is not matched} -body {
    lassign [simulate mismatched "xline a b 0 lumped_line l=[line_l 90 90] z0=90" "rload b 0 50"] \
        are aim
    near [expr {90.0 * 90.0 / 50.0}] [magnitude $are $aim] 10.0
} -result 1

tcltest::test line-5 {an open 30 degree line is its capacitive reactance} -body {
    lassign [simulate open "xline a b 0 lumped_line l=[line_l 30 70] z0=70" "ropen b 0 1e12"] re im
    near [expr {-70.0 / tan(acos(-1.0) / 6.0)}] $im 2.5
} -result 1

tcltest::test line-6 {the line's shunt capacitance goes to its ground pin} -body {
    lassign [simulate floating "xline a b g lumped_line l=[line_l 30 70] z0=70
rground g 0 1e12" "ropen b 0 1e12"] re im
    expr {[magnitude $re $im] > 1e6}
} -result 1

tcltest::test line-7 {a 30 degree line has the phase of its inductance over z0} -body {
    lassign [simulate short "xline a b 0 lumped_line l=[line_l 30 70] z0=70" "rload b 0 70"] \
        are aim bre bim
    near -30.0 [expr {[phase $bre $bim] - [phase $are $aim]}] 1.0
} -result 1

# ==============================================================================
# lumped_lead
# ==============================================================================

tcltest::test lead-1 {a shorted lead is its inductance with Q 20} -body {
    lassign [simulate lead "xlead a b lumped_lead l=50p" "rshort b 0 1u"] re im
    list [near [expr {$::omega * 50e-12}] $im 0.5] [near [expr {$im / 20.0}] $re 0.05]
} -result {1 1}

tcltest::test lead-2 {a lead carries no capacitance} -body {
    lassign [simulate open_lead "xlead a b lumped_lead l=50p" "ropen b 0 1e12"] re im
    expr {[magnitude $re $im] > 1e9}
} -result 1

# ==============================================================================
# microstrip
# ==============================================================================
# Known answer: 50 ohm on er 2.2 at w/h 3.081 with an effective permittivity of
# 1.87 (Pozar, Microwave Engineering, example 3.7), thin strip.

tcltest::test strip-1 {a textbook 50 ohm strip} -setup {
    set saved [list $microstrip::height $microstrip::thickness $microstrip::epsilon]
    set microstrip::height 1.27e-3
    set microstrip::thickness 1e-9
    set microstrip::epsilon 2.2
} -body {
    lassign [microstrip::line 3.913e-3] z0 effective
    list [near 50.0 $z0 1.0] [near 1.87 $effective 0.04]
} -cleanup {
    lassign $saved microstrip::height microstrip::thickness microstrip::epsilon
} -result {1 1}

tcltest::test strip-2 {wider strips have lower z0 in this stack} -body {
    expr {[lindex [microstrip::line 4e-6] 0] > [lindex [microstrip::line 20e-6] 0]}
} -result 1

tcltest::test strip-3 {width and z0 round trip} -body {
    set width [microstrip::width 70.0]
    near 70.0 [lindex [microstrip::line $width] 0] 0.01
} -result 1

tcltest::test strip-4 {a z0 that no width gives fails} -body {
    microstrip::width 500.0
} -returnCodes error -match glob -result {no strip width gives*}

tcltest::test strip-5 {a quarter wave is 90 degrees} -body {
    near 90.0 [microstrip::degrees [line_l 90 70] 70 190e9] 1e-6
} -result 1

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
