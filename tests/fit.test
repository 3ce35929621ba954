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
# 4  Cascade of the sections
# ==============================================================================

proc cascade_worst {fitted driver power low high} {
    set worst 0.0
    foreach f [grid] a $driver b $power {
        if {$f < $low || $f > $high} {
            continue
        }
        set model [expr {[fit::resonance $f [dict get $fitted gain1] [dict get $fitted centre1] [dict get $fitted q1]]
            * [fit::resonance $f [dict get $fitted gain2] [dict get $fitted centre2] [dict get $fitted q2]]
            * [fit::resonance $f 1.0 [dict get $fitted centre3] [dict get $fitted q3]]}]
        set worst [expr {max($worst, abs(20.0 * log10($model / ($a * $b))))}]
    }
    return $worst
}

# Each joint fit takes seconds, so the tests share the fits of equal blocks.
proc cascade {driver power} {
    global cascade_fits
    set key [list $driver $power]
    if {![info exists cascade_fits($key)]} {
        set cascade_fits($key) [fit::fit_cascade [grid] $driver $power]
    }
    return $cascade_fits($key)
}

proc power_block {gain} {
    lmap f [grid] { expr {[fit::resonance $f $gain 160e9 3.0] * [fit::resonance $f 1.0 200e9 4.0]}}
}

tcltest::test cascade-4.1 {sections of the model's own form are recovered} -body {
    set fitted [cascade [single 2.0 186e9 5.0] [power_block 1.8]]
    list [dict get $fitted gain1] [expr {[dict get $fitted centre1] / 1e9}] [dict get $fitted q1] \
        [expr {[cascade_worst $fitted [single 2.0 186e9 5.0] [power_block 1.8] 170e9 210e9]}]
} -match tolerance -result {2.0 0.01 186.0 0.2 5.0 0.05 0.0 0.01}

tcltest::test cascade-4.2 {a factor of 2 in the power block moves gain2 alone} -body {
    set base [cascade [single 2.0 186e9 5.0] [power_block 1.8]]
    set doubled [cascade [single 2.0 186e9 5.0] [power_block 3.6]]
    list [expr {[dict get $doubled gain1] / [dict get $base gain1]}] \
        [expr {[dict get $doubled gain2] / [dict get $base gain2]}]
} -match tolerance -result {1.0 0.01 2.0 0.02}

tcltest::test cascade-4.3 {each section meets its own block at the carrier} -body {
    set driver [lmap f [grid] { expr {[fit::resonance $f 2.2 184e9 5.0] * [fit::resonance $f 1.0 240e9 1.5]} }]
    set power [power_block 1.5]
    set fitted [cascade $driver $power]
    set index [lsearch -exact -real [grid] 190e9]
    list [expr {[fit::resonance 190e9 [dict get $fitted gain1] [dict get $fitted centre1] [dict get $fitted q1]]
            / [lindex $driver $index]}] \
        [expr {[fit::resonance 190e9 [dict get $fitted gain2] [dict get $fitted centre2] [dict get $fitted q2]]
            * [fit::resonance 190e9 1.0 [dict get $fitted centre3] [dict get $fitted q3]] / [lindex $power $index]}]
} -match tolerance -result {1.0 1e-9 1.0 1e-9}

# A driver block whose passband is skewed by a second, broad resonance. Each
# section fitted on its own block and set at the carrier misses the cascade by
# 0.56 dB from 175 to 205 GHz, the joint fit by 0.10 dB.
tcltest::test cascade-4.4 {a skewed driver block is followed in cascade over the band} -body {
    set driver [lmap f [grid] { expr {[fit::resonance $f 2.2 184e9 5.0] * [fit::resonance $f 1.0 240e9 1.5]} }]
    set power [power_block 1.5]
    set fitted [cascade $driver $power]
    set first [fit::fit_single [grid] $driver]
    set second [fit::fit_double [grid] $power]
    set apart [dict create gain1 [dict get $first gain] centre1 [dict get $first centre] q1 [dict get $first q] \
        gain2 [dict get $second gain] centre2 [dict get $second centre] q2 [dict get $second q] \
        centre3 [dict get $second centre_out] q3 [dict get $second q_out]]
    list [expr {[cascade_worst $fitted $driver $power 175e9 205e9] < 0.2}] \
        [expr {[cascade_worst $apart $driver $power 175e9 205e9] > 0.4}] \
        [expr {abs([dict get $fitted worst_db] - [cascade_worst $fitted $driver $power 170e9 210e9]) < 1e-9}]
} -result {1 1 1}

tcltest::test cascade-4.5 {the cascade rises nowhere far above the blocks, and no Q passes 20} -body {
    set driver [lmap f [grid] { expr {[fit::resonance $f 1.4 182e9 6.0] * [fit::resonance $f 1.0 120e9 0.8]} }]
    set power [lmap f [grid] { expr {[fit::resonance $f 1.3 184e9 3.0] * [fit::resonance $f 1.0 260e9 1.0]} }]
    set fitted [cascade $driver $power]
    set excess -100.0
    foreach f [grid] a $driver b $power {
        set model [expr {[fit::resonance $f [dict get $fitted gain1] [dict get $fitted centre1] [dict get $fitted q1]]
            * [fit::resonance $f [dict get $fitted gain2] [dict get $fitted centre2] [dict get $fitted q2]]
            * [fit::resonance $f 1.0 [dict get $fitted centre3] [dict get $fitted q3]]}]
        set excess [expr {max($excess, 20.0 * log10($model / ($a * $b)))}]
    }
    list [expr {$excess < 0.6}] [expr {max([dict get $fitted q1], [dict get $fitted q2], [dict get $fitted q3]) <= 20.0}]
} -result {1 1}

tcltest::test cascade-4.6 {a block without transmission in the band fails} -body {
    set power [power_block 1.8]
    lset power [lsearch -exact -real [grid] 200e9] 0.0
    message {cascade [single 2.0 186e9 5.0] $power}
} -match glob -result {*no transmission at 200 GHz*}

tcltest::test cascade-4.7 {a block without a point at the carrier fails} -body {
    set frequencies [lmap f [grid] { expr {$f < 185e9 || $f > 195e9 ? $f : 0.5 * ($f + 300e9)} }]
    message {fit::fit_cascade $frequencies [single 2.0 186e9 5.0] [power_block 1.8]}
} -match glob -result {*no point within 1 % of 190 GHz*}

# ==============================================================================
# 5  Model against transistors over the band
# ==============================================================================

proc curve {values} {
    set curve {}
    foreach f [grid] value $values {
        lappend curve $f $value
    }
    return $curve
}

proc flat {value} {
    lrepeat 201 $value
}

# The transistor curve with offsets added at the given frequencies in GHz
proc offset {base changes} {
    set result {}
    foreach {f value} $base {
        set ghz [expr {round($f / 1e9)}]
        lappend result $f [expr {[dict exists $changes $ghz] ? $value + [dict get $changes $ghz] : $value}]
    }
    return $result
}

tcltest::test band-5.1 {a known offset is measured with its magnitude} -body {
    set transistor [curve [flat 10.0]]
    list [dict get [fit::band_error [offset $transistor {180 0.5}] $transistor 175e9 205e9] error_db] \
        [dict get [fit::band_error [offset $transistor {180 -0.5}] $transistor 175e9 205e9] error_db] \
        [dict get [fit::band_error [offset $transistor {180 0.5}] $transistor 175e9 205e9] frequency]
} -match tolerance -result {0.5 1e-9 0.5 1e-9 180e9 1}

tcltest::test band-5.2 {the worst point is taken in either order} -body {
    set transistor [curve [lmap f [grid] { expr {$f / 20e9} }]]
    set first [fit::band_error [offset $transistor {180 0.3 200 -0.7}] $transistor 175e9 205e9]
    set second [fit::band_error [offset $transistor {180 -0.7 200 0.3}] $transistor 175e9 205e9]
    list [dict get $first error_db] [dict get $first frequency] [dict get $second error_db] [dict get $second frequency]
} -match tolerance -result {0.7 1e-9 200e9 1 0.7 1e-9 180e9 1}

tcltest::test band-5.3 {points outside the band are not counted, its edges are} -body {
    set transistor [curve [flat 10.0]]
    list [dict get [fit::band_error [offset $transistor {174 5.0 206 5.0 175 0.2}] $transistor 175e9 205e9] error_db] \
        [dict get [fit::band_error [offset $transistor {205 0.4}] $transistor 175e9 205e9] error_db]
} -match tolerance -result {0.2 1e-9 0.4 1e-9}

tcltest::test band-5.4 {a transistor curve read from a two-port gives its S21} -body {
    write_block [file join $scratch amplifier.s2p] [single 3.0 188e9 4.0]
    set curve [fit::s21_curve [fit::read_touchstone [file join $scratch amplifier.s2p]]]
    set index [lsearch -exact -real [grid] 190e9]
    list [lindex $curve [expr {2 * $index}]] [lindex $curve [expr {2 * $index + 1}]]
} -match tolerance -result [list 190e9 1 [expr {20.0 * log10([fit::resonance 190e9 3.0 188e9 4.0])}] 1e-6]

tcltest::test band-5.5 {S21 is read from the forward term, not S12} -body {
    set channel [open [file join $scratch reverse.s2p] w]
    puts $channel "# Hz S RI R 100"
    foreach f [grid] {
        puts $channel [format "%.6e 0 0 2.0 0 0.25 0 0 0" $f]
    }
    close $channel
    lindex [fit::s21_curve [fit::read_touchstone [file join $scratch reverse.s2p]]] 1
} -match tolerance -result [list [expr {20.0 * log10(2.0)}] 1e-6]

tcltest::test band-5.6 {a model point missing in the band fails} -body {
    set transistor [curve [flat 10.0]]
    set index [lsearch -exact -real [grid] 190e9]
    set model [lreplace $transistor [expr {2 * $index}] [expr {2 * $index + 1}]]
    message {fit::band_error $model $transistor 175e9 205e9}
} -match glob -result {*model curve has no point from 189 to 191 GHz*}

tcltest::test band-5.7 {a transistor curve short of the band's edge fails} -body {
    set transistor [curve [flat 10.0]]
    set short [lrange $transistor 0 [expr {2 * [lsearch -exact -real [grid] 200e9] + 1}]]
    message {fit::band_error $transistor $short 175e9 205e9}
} -match glob -result {*transistor curve does not reach both edges of 175 to 205 GHz*}

tcltest::test band-5.8 {a garbled model value fails} -body {
    set transistor [curve [flat 10.0]]
    set model $transistor
    lset model [expr {2 * [lsearch -exact -real [grid] 190e9] + 1}] nan
    message {fit::band_error $model $transistor 175e9 205e9}
} -match glob -result {*model curve: 'nan' is not a number*}

tcltest::test band-5.9 {a frequency without its value fails} -body {
    set transistor [curve [flat 10.0]]
    message {fit::band_error [lrange $transistor 0 end-1] $transistor 175e9 205e9}
} -match glob -result {*model curve: a frequency without a value*}

tcltest::test band-5.10 {curves on different points fail} -body {
    set transistor [curve [flat 10.0]]
    set model [lmap {f value} $transistor { list [expr {$f + 0.5e9}] $value }]
    message {fit::band_error [concat {*}$model] $transistor 175e9 205e9}
} -match glob -result {*model curve does not reach both edges*}

# ==============================================================================
# Summary
# ==============================================================================

set failed [expr {$tcltest::numTests(Failed) > 0}]
puts "[expr {$tcltest::numTests(Total) - $tcltest::numTests(Failed) - $tcltest::numTests(Skipped)}] passed,\
    $tcltest::numTests(Failed) failed"
tcltest::cleanupTests
file delete -force $scratch
exit $failed
