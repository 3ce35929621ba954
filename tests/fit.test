# ==============================================================================
# fit.test   testbench for the model fit
# ==============================================================================

package require Tcl 8.6
package require tcltest 2

set testDirectory [file dirname [file normalize [info script]]]
set caseDirectory [file join $testDirectory cases]
source [file join [file dirname $testDirectory] model fit.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fit-test-[pid]]
file mkdir $scratch
tcltest::configure -testdir $testDirectory {*}$argv

# ==============================================================================
# Helpers
# ==============================================================================

proc within {expected actual} {
    foreach {value tolerance} $expected result $actual {
        if {abs($result - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch tolerance within

# 100 to 300 GHz in 1 GHz steps
proc grid {} {
    set frequencies {}
    for {set i 0} {$i <= 200} {incr i} {
        lappend frequencies [expr {100e9 + $i * 1e9}]
    }
    return $frequencies
}

proc single {gain centre q} {
    lmap f [grid] { fit::resonance $f $gain $centre $q }
}

# A two-port of a matched unilateral block with this S21 magnitude
proc write_block {path magnitudes} {
    set channel [open $path w]
    puts $channel "# Hz S RI R 100"
    foreach f [grid] m $magnitudes {
        puts $channel [format "%.6e 0 0 %.9g 0 0 0 0 0" $f $m]
    }
    close $channel
}

# Sweep rows {step level input output} of a limiter with gain 2
proc limiter_rows {clip knee} {
    set rows {}
    for {set step 0} {$step < 19} {incr step} {
        set level [expr {-30.0 + 2.0 * $step}]
        set amplitude [expr {sqrt(0.2 * pow(10.0, $level / 10.0))}]
        lappend rows [list $step $level $amplitude [expr {2.0 * [fit::fundamental $amplitude $clip $knee]}]]
    }
    return $rows
}

# Detector rows {step level amplitude detector detector_early det_p det_p_early}
proc detector_rows {slope knee offset tau} {
    set rows {}
    set previous ""
    for {set step 0} {$step < 12} {incr step} {
        set level [expr {-30.0 + 3.0 * $step}]
        set amplitude [expr {sqrt(0.2 * pow(10.0, $level / 10.0))}]
        set value [expr {$slope * log(1.0 + 0.5 * $amplitude * $amplitude / ($knee * $knee)) + $offset}]
        set early [expr {$previous eq "" ? $value
            : $value - ($value - $previous) * exp(-0.3e-9 / $tau)}]
        lappend rows [list $step $level $amplitude $value $early [expr {0.6 + 0.5 * $value}] 0.6]
        set previous $value
    }
    return $rows
}

proc message {script} {
    if {![catch {uplevel 1 $script} result]} {
        return "no error"
    }
    return $result
}

# ==============================================================================
# 1  Resonances
# ==============================================================================

tcltest::test resonance-1.1 {a resonance of known gain, centre and Q is recovered} -body {
    set fitted [fit::fit_single [grid] [single 3.0 188e9 4.0]]
    list [dict get $fitted gain] [expr {[dict get $fitted centre] / 1e9}] [dict get $fitted q]
} -match tolerance -result {3.0 0.01 188.0 0.1 4.0 0.02}

tcltest::test resonance-1.2 {a factor of 2 in Q is caught} -body {
    set fitted [fit::fit_single [grid] [single 3.0 188e9 8.0]]
    expr {abs([dict get $fitted q] - 4.0) > 2.0}
} -result 1

tcltest::test resonance-1.3 {a band edge swapped about the carrier moves the centre} -body {
    set low [fit::fit_single [grid] [single 3.0 184e9 4.0]]
    set high [fit::fit_single [grid] [single 3.0 196e9 4.0]]
    list [expr {[dict get $low centre] / 1e9}] [expr {[dict get $high centre] / 1e9}]
} -match tolerance -result {184.0 0.1 196.0 0.1}

tcltest::test resonance-1.4 {a section times a unity band shape is recovered at the carrier} -body {
    set magnitudes [lmap f [grid] {
        expr {[fit::resonance $f 2.5 186e9 3.0] * [fit::resonance $f 1.0 150e9 1.3]}
    }]
    set fitted [fit::fit_double [grid] $magnitudes]
    set shape [expr {[fit::resonance 190e9 [dict get $fitted gain] [dict get $fitted centre] [dict get $fitted q]]
        * [fit::resonance 190e9 1.0 [dict get $fitted centre_out] [dict get $fitted q_out]]}]
    list [expr {$shape / ([fit::resonance 190e9 2.5 186e9 3.0] * [fit::resonance 190e9 1.0 150e9 1.3])}] \
        [dict get $fitted rms_db]
} -match tolerance -result {1.0 1e-6 0.0 0.05}

tcltest::test resonance-1.5 {the cascade of two matched blocks is the product of their gains} -body {
    write_block [file join $scratch front.s2p] [single 2.0 185e9 5.0]
    write_block [file join $scratch back.s2p] [single 1.5 195e9 3.0]
    set sections [fit::sections [fit::read_touchstone [file join $scratch front.s2p]] \
        [fit::read_touchstone [file join $scratch back.s2p]]]
    set index [lsearch -exact -real [dict get $sections frequencies] 190e9]
    list [lindex [dict get $sections driver] $index] [lindex [dict get $sections power] $index]
} -match tolerance -result [list [fit::resonance 190e9 2.0 185e9 5.0] 1e-6 [fit::resonance 190e9 1.5 195e9 3.0] 1e-6]

# ==============================================================================
# 2  Limiters and detector
# ==============================================================================

tcltest::test limiter-2.1 {a limiter of known clip and knee is recovered} -body {
    set rows [limiter_rows 0.2 2.0]
    set amplitudes [lmap row $rows { lindex $row 2 }]
    set outputs [lmap row $rows { lindex $row 3 }]
    set fitted [fit::fit_limiter test $amplitudes $outputs]
    list [dict get $fitted clip] [dict get $fitted knee]
} -match tolerance -result {0.2 0.004 2.0 0.1}

tcltest::test limiter-2.2 {a sweep short of 1 dB of compression fails} -body {
    set rows [lrange [limiter_rows 5.0 2.0] 0 5]
    message {fit::fit_limiter test [lmap row $rows { lindex $row 2 }] [lmap row $rows { lindex $row 3 }]}
} -match glob -result {*does not reach 1 dB of compression*}

tcltest::test detector-2.3 {a detector law and its time constant are recovered} -body {
    set fitted [fit::fit_detector [detector_rows 0.1 0.3 0.001 0.1e-9] 0.3e-9 1.2e-9]
    lmap name {slope knee offset tau} { dict get $fitted $name }
} -match tolerance -result {0.1 0.002 0.3 0.005 0.001 0.0002 0.1e-9 0.002e-9}

# ==============================================================================
# 3  Missing or garbled block results
# ==============================================================================

tcltest::test bad-3.1 {a missing block two-port fails} -body {
    message {fit::read_touchstone [file join $scratch missing.s2p]}
} -match glob -result {*no such file*}

tcltest::test bad-3.2 {a garbled block two-port fails} -body {
    message {fit::read_touchstone [file join $caseDirectory fit_garbled.s2p]}
} -match glob -result {*'O.3' is not a number*}

tcltest::test bad-3.3 {a detector row with a field missing fails} -body {
    set rows [detector_rows 0.1 0.3 0.001 0.1e-9]
    lset rows 4 [lrange [lindex $rows 4] 0 end-1]
    message {fit::fit_detector $rows 0.3e-9 1.2e-9}
} -match glob -result {*has 6 fields, not 7*}

tcltest::test bad-3.4 {a sweep row that is not a number fails} -body {
    set rows [limiter_rows 0.2 2.0]
    lset rows 3 3 nan
    message {fit::fit_limiter test [lmap row $rows { lindex $row 2 }] [lmap row $rows { lindex $row 3 }]}
} -match glob -result {*'nan' is not a positive amplitude*}

tcltest::test bad-3.5 {blocks on different frequency points fail} -body {
    write_block [file join $scratch front.s2p] [single 2.0 185e9 5.0]
    set channel [open [file join $scratch short.s2p] w]
    puts $channel "# Hz S RI R 100"
    foreach f [lrange [grid] 0 end-1] {
        puts $channel [format "%.6e 0 0 1 0 0 0 0 0" $f]
    }
    close $channel
    message {fit::sections [fit::read_touchstone [file join $scratch front.s2p]] \
        [fit::read_touchstone [file join $scratch short.s2p]]}
} -match glob -result {*frequency points differ*}

# ==============================================================================
# Summary
# ==============================================================================

set failed [expr {$tcltest::numTests(Failed) > 0}]
puts "[expr {$tcltest::numTests(Total) - $tcltest::numTests(Failed) - $tcltest::numTests(Skipped)}] passed,\
    $tcltest::numTests(Failed) failed"
tcltest::cleanupTests
file delete -force $scratch
exit $failed
