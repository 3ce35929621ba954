# ==============================================================================
# gainboost.test   testbench for the gain and embedding tool
# ==============================================================================

package require Tcl 8.6
package require tcltest 2
package require math::complexnumbers

set testDirectory [file dirname [file normalize [info script]]]
set caseDirectory [file join $testDirectory cases]
set toolPath [file join [file dirname $testDirectory] tools gainboost.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    gainboost-test-[pid]]
file mkdir $scratch
tcltest::configure -testdir $testDirectory -tmpdir $scratch {*}$argv

# Both scripts guard their main on argv0, so sourcing only defines procs.
source $toolPath
source [file join $caseDirectory make_cases.tcl]

# ==============================================================================
# Helpers
# ==============================================================================

# Runs the tool as a command and returns its exit status, stdout and stderr
proc run_tool {file args} {
    set errorFile [file join $::scratch stderr.txt]
    set path [expr {$file eq "" ? "" : [file join $::caseDirectory $file]}]
    set status 0
    set command [list [info nameofexecutable] $::toolPath $path {*}$args 2> $errorFile]
    if {[catch {exec {*}$command} output options]} {
        lassign [dict get $options -errorcode] class - code
        if {$class ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status $code
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errorFile r]
    set errors [string trim [read $channel]]
    close $channel
    file delete $errorFile
    dict create status $status stdout $output stderr $errors
}

# Figures of a successful run as a dict; any malformed line is an error
proc figures {file args} {
    set result [run_tool $file {*}$args]
    if {[dict get $result status] != 0} {
        error "exit [dict get $result status]: [dict get $result stderr]"
    }
    set values [dict create]
    foreach line [split [dict get $result stdout] \n] {
        if {![regexp {^([a-z_]+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            error "malformed output line '$line'"
        }
        dict set values $name $value
    }
    return $values
}

proc figure {file name args} {
    dict get [figures $file {*}$args] $name
}

# Names of the figures whose values differ beyond a relative 2e-5
proc differences {first second {skip {}}} {
    set names [dict keys $first]
    if {$names ne [dict keys $second]} {
        return [list names $names [dict keys $second]]
    }
    set different {}
    foreach name $names {
        if {$name in $skip} {
            continue
        }
        set a [dict get $first $name]
        set b [dict get $second $name]
        if {abs($a - $b) > 2e-5 * max(abs($a), abs($b)) + 1e-9} {
            lappend different $name $a $b
        }
    }
    return $different
}

# Expected values as {value tolerance ...} against a list of actual values
proc within_tolerance {expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected result $actual {
        if {![string is double -strict $result] || abs($result - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch tolerance within_tolerance

# ==============================================================================
# Reference embedding on tcllib complex numbers
# ==============================================================================

namespace eval reference {
    namespace path ::math::complexnumbers
}

proc reference::inverse {m} {
    lassign $m m11 m12 m21 m22
    set det [- [* $m11 $m22] [* $m12 $m21]]
    set minus [complex -1.0 0.0]
    list [/ $m22 $det] [/ [* $minus $m12] $det] [/ [* $minus $m21] $det] [/ $m11 $det]
}

# Common emitter lead, series X_in and X_out, then X_par across the outer nodes
proc reference::embed {y resistance x_in x_out x_par} {
    set z [lmap entry [inverse $y] { + $entry [complex $resistance 0.0] }]
    lassign $z z11 z12 z21 z22
    set z11 [+ $z11 [complex 0.0 $x_in]]
    set z22 [+ $z22 [complex 0.0 $x_out]]
    lassign [inverse [list $z11 $z12 $z21 $z22]] s11 s12 s21 s22
    set parallel [/ [complex 1.0 0.0] [complex 0.0 $x_par]]
    list [+ $s11 $parallel] [- $s12 $parallel] [- $s21 $parallel] [+ $s22 $parallel]
}

# Series X_out, then a cross-coupled pair of halves R + jX: 1/(2Z) on every entry
proc reference::cross {y x_out resistance reactance} {
    lassign [inverse $y] z11 z12 z21 z22
    set z22 [+ $z22 [complex 0.0 $x_out]]
    set half [/ [complex 0.5 0.0] [complex $resistance $reactance]]
    lmap entry [inverse [list $z11 $z12 $z21 $z22]] { + $entry $half }
}

proc reference::phase {y} {
    lassign $y y11 y12 y21 y22
    expr {[arg [/ $y21 $y12]] * 180.0 / acos(-1.0)}
}

proc reference::gma_db {y} {
    lassign $y y11 y12 y21 y22
    set k [::cases::kfactor $y]
    expr {10.0 * log10([mod [/ $y21 $y12]] * ($k - sqrt(max(0.0, $k * $k - 1.0))))}
}

proc reference::u_db {y} {
    lassign $y y11 y12 y21 y22
    set numerator [expr {[mod [- $y21 $y12]] ** 2}]
    expr {10.0 * log10($numerator
        / (4.0 * ([real $y11] * [real $y22] - [real $y12] * [real $y21])))}
}

# K, |phase of A| and Gma of the device after the reported embedding
proc reference::check {y reported {resistance 0.0}} {
    set embedded [embed $y $resistance [dict get $reported x_in_ohm] \
        [dict get $reported x_out_ohm] [dict get $reported x_par_ohm]]
    list [::cases::kfactor $embedded] [expr {abs([phase $embedded])}] [gma_db $embedded]
}

proc hand_device {} {
    lindex [cases::hand_points] 1 1
}

# ==============================================================================
# 1  Command line
# ==============================================================================

tcltest::test cli-1.1 {figures come in the set order, gma_db left out where K < 1} -body {
    set result [run_tool hand.s2p -freq 190]
    set names [lmap line [split [dict get $result stdout] \n] { lindex $line 0 }]
    list [dict get $result status] $names [string match "*note*K = 0.70*" [dict get $result stderr]]
} -result {0 {u_db k mu mu_reference_ohm phase_a_deg a_mag gmax_db x_in_ohm x_par_ohm x_out_ohm c_par_ff k_embedded phase_a_embedded_deg gma_embedded_db} 1}

tcltest::test cli-1.2 {every figure line is name = number, band figures last} -body {
    dict keys [figures device_s_ri.s2p -freq 190 -band 180 200 -gma]
} -result {u_db gma_db k mu mu_reference_ohm phase_a_deg a_mag gmax_db x_in_ohm x_par_ohm x_out_ohm c_par_ff k_embedded phase_a_embedded_deg gma_embedded_db k_min k_min_ghz mu_min mu_min_ghz}

tcltest::test cli-1.3 {options in any order give the same figures} -body {
    differences [figures device_y_ri.s2p -band 180 200 -k 1.1 -xin 12 -freq 190] \
        [figures device_y_ri.s2p -freq 190 -xin 12 -k 1.1 -band 180 200]
} -result {}

tcltest::test cli-1.4 {sourced procs give what the command prints} -body {
    lassign [gainboost::run [list [file join $caseDirectory hand.s2p] -freq 190]] result notes
    set printed [figures hand.s2p -freq 190]
    set sourced [dict create]
    dict for {name value} $result {
        dict set sourced $name [format %.6g $value]
    }
    list [differences $printed $sourced] [llength $notes]
} -result {{} 1}

tcltest::test cli-1.5 {-k below 1 leaves gma_embedded_db out with a note} -body {
    set result [run_tool device_y_ri.s2p -freq 190 -k 0.9]
    list [dict get $result status] [string match "*gma_embedded_db = *" [dict get $result stdout]] \
        [string match "*note*gma_embedded_db*" [dict get $result stderr]]
} -result {0 0 1}

# ==============================================================================
# 2  Hand-worked device
# ==============================================================================

# Y in mS at 190 GHz: Y11 = 2+5j, Y12 = -0.1-0.5j, Y21 = 80-40j, Y22 = 1+3j
#   Y12 Y21 = -8 + 4j - 40j - 20 = -28 - 36j, so |Y12 Y21| = sqrt(2080) = 45.607
#   K = (2 * 2 * 1 + 28) / 45.607 = 0.70165
#   A = Y21 / Y12 = (12 + 44j) / 0.26, so |A| = 175.41 and its phase is 74.745 deg
#   U = |80.1 - 39.5j|^2 / (4 (2 * 1 + 0.1 * 80)) = 7976.26 / 40 = 199.41 (22.997 dB)
#   Gmax = 2U - 1 + 2 sqrt(U (U - 1)) = 795.62 (29.007 dB)
# A factor of 2 or a sign error in K moves it by at least 0.35, and the
# reciprocal or conjugate of A turns the phase to -74.745 deg.

tcltest::test hand-2.1 {Rollett K} -body {
    figure hand.s2p k -freq 190
} -match tolerance -result {0.70165 2e-4}

tcltest::test hand-2.2 {phase and magnitude of A} -body {
    set values [figures hand.s2p -freq 190]
    list [dict get $values phase_a_deg] [dict get $values a_mag]
} -match tolerance -result {74.745 0.005 175.41 0.02}

tcltest::test hand-2.3 {U and Gmax} -body {
    set values [figures hand.s2p -freq 190]
    list [dict get $values u_db] [dict get $values gmax_db]
} -match tolerance -result {22.997 0.002 29.007 0.002}

tcltest::test hand-2.4 {embedding meets K = 1.05 and 180 deg, checked outside the tool} -body {
    set reported [figures hand.s2p -freq 190]
    lrange [reference::check [hand_device] $reported] 0 1
} -match tolerance -result {1.05 1e-3 180.0 0.1}

tcltest::test hand-2.5 {reported self-check and embedded Gma agree with the reference} -body {
    set reported [figures hand.s2p -freq 190]
    set gma [lindex [reference::check [hand_device] $reported] 2]
    list [dict get $reported k_embedded] [dict get $reported phase_a_embedded_deg] \
        [expr {[dict get $reported gma_embedded_db] - $gma}]
} -match tolerance -result {1.05 1e-4 180.0 1e-4 0.0 0.005}

# ==============================================================================
# 3  Gain references
# ==============================================================================

# Y in mS: Y11 = 4+6j, Y12 = -1e-6j, Y21 = 60-20j, Y22 = 2+4j, so U = 4000 / 32 = 125
tcltest::test gain-3.1 {near-unilateral device has Gma = U} -body {
    set values [figures unilateral.s2p -freq 190]
    list [dict get $values u_db] [expr {[dict get $values gma_db] - [dict get $values u_db]}]
} -match tolerance -result {20.9691 0.001 0.0 0.01}

# Y in mS: Y11 = 10+20j, Y12 = -1j, Y21 = 40-1j, Y22 = 10+15j, so U = 40^2 / 400 = 4
tcltest::test gain-3.2 {U = 4 embedded to K = 1 gives 11.44 dB} -body {
    set values [figures gain_u4.s2p -freq 190 -k 1.0]
    lmap name {u_db gma_embedded_db gmax_db k_embedded} { dict get $values $name }
} -match tolerance -result {6.0206 0.001 11.44 0.02 11.44 0.02 1.0 1e-3}

# As above with Y21 = 30-1j mS, so U = 30^2 / 400 = 9/4
tcltest::test gain-3.3 {U = 9/4 embedded to K = 1 gives 8.36 dB} -body {
    set values [figures gain_u9_4.s2p -freq 190 -k 1.0]
    lmap name {u_db gma_embedded_db gmax_db k_embedded} { dict get $values $name }
} -match tolerance -result {3.5218 0.001 8.36 0.02 8.36 0.02 1.0 1e-3}

tcltest::test gain-3.4 {Gma with -gma where K >= 1 matches the reference} -body {
    set y [cases::device_y 190]
    list [expr {[figure device_y_50.s2p gma_db -freq 190 -gma] - [reference::gma_db $y]}]
} -match tolerance -result {0.0 1e-4}

# Y in mS at 190 GHz as the hand-worked device but with Y12 = 0.1-0.5j
#   Re Y11 Re Y22 - Re Y12 Re Y21 = 2 - 8 = -6 mS2, so U < 0
#   Y12 Y21 = 8 - 20 - 44j = -12 - 44j, so K = (4 + 12) / 45.607 = 0.35082
#   A = Y21 / Y12 = (28 + 36j) / 0.26, so |A| = 175.41 and its phase is 52.125 deg
tcltest::test gain-3.5 {active device with U < 0 prints the figures that exist and why} -body {
    set result [run_tool active.s2p -freq 190 -xpar 200]
    list [dict get $result status] [dict keys [figures active.s2p -freq 190 -xpar 200]] \
        [string match "*note: U is not positive*-6e-06 S2 is negative*" [dict get $result stderr]]
} -result {0 {k mu mu_reference_ohm phase_a_deg a_mag x_in_ohm x_par_ohm x_out_ohm c_par_ff k_embedded phase_a_embedded_deg} 1}

tcltest::test gain-3.6 {active device figures match the hand values and the reference} -body {
    set y [cases::active_y]
    set values [figures active.s2p -freq 190 -xpar 200]
    set embedded [reference::embed $y 0.0 0.0 0.0 200.0]
    list [dict get $values k] [dict get $values phase_a_deg] [dict get $values a_mag] \
        [expr {[dict get $values mu] - [cases::mu $y 50.0]}] \
        [expr {[dict get $values k_embedded] - [cases::kfactor $embedded]}]
} -match tolerance -result {0.35082 2e-5 52.125 0.001 175.41 0.02 0.0 1e-5 0.0 1e-5}

tcltest::test gain-3.7 {active device refuses an embedding solve and names K and mu} -body {
    set result [run_tool active.s2p -freq 190]
    list [dict get $result status] [dict get $result stdout] \
        [string match "*error: U is not positive*K = 0.350823 and mu = 0.58*" \
            [dict get $result stderr]]
} -result {1 {} 1}

tcltest::test gain-3.8 {reciprocal thru with |Y12| above |Y21| to rounding is not swapped} -body {
    set data [gainboost::read_touchstone [file join $caseDirectory thru.s2p]]
    lassign [lindex [dict get $data matrices] 1] y11 y12 y21 y22
    set result [run_tool thru.s2p -freq 190 -xpar 100]
    set values [figures thru.s2p -freq 190 -xpar 100]
    list [expr {[gainboost::magnitude $y12] > [gainboost::magnitude $y21]}] \
        [dict get $result status] [string match "*swapped*" [dict get $result stderr]] \
        [expr {abs([dict get $values a_mag] - 1.0) < 1e-4}] [expr {[dict get $values k] > 1.0}]
} -result {1 0 0 1 1}

tcltest::test gain-3.9 {|Y12| counts as swapped only beyond 1 % above |Y21|} -body {
    set y21 [gainboost::complex 0.05 -0.02]
    lmap factor {1.005 1.02} {
        set y [list [gainboost::complex 0.002 0.005] [gainboost::scale $y21 $factor] $y21 \
            [gainboost::complex 0.001 0.003]]
        catch {gainboost::check_order $y 190}
    }
} -result {0 1}

# ==============================================================================
# 4  Embedding options
# ==============================================================================

tcltest::test embed-4.1 {-xin and -k are honoured} -body {
    set reported [figures device_y_50.s2p -freq 190 -xin 25 -k 1.2]
    lassign [reference::check [cases::device_y 190] $reported] k phase gma
    list [dict get $reported x_in_ohm] $k $phase [expr {[dict get $reported gma_embedded_db] - $gma}]
} -match tolerance -result {25.0 0.0 1.2 1e-3 180.0 0.1 0.0 0.005}

tcltest::test embed-4.2 {-degeneration enters the common lead before the embedding} -body {
    set y [cases::device_y 190]
    set reported [figures device_y_50.s2p -freq 190 -degeneration 3]
    set degenerated [reference::embed $y 3.0 0.0 0.0 1e300]
    concat [lrange [reference::check $y $reported 3.0] 0 1] \
        [expr {[dict get $reported u_db] - [reference::u_db $degenerated]}] \
        [expr {abs([dict get $reported u_db] - [reference::u_db $y]) > 0.1}]
} -match tolerance -result {1.05 1e-3 180.0 0.1 0.0 1e-4 1 0}

tcltest::test embed-4.3 {c_par_ff is the cross-coupled C for X_par at -freq} -body {
    set values [figures device_y_50.s2p -freq 190]
    expr {[dict get $values c_par_ff] * 2.0 * acos(-1.0) * 190e9
        * [dict get $values x_par_ohm] * 1e-15}
} -match tolerance -result {1.0 1e-5}

tcltest::test embed-4.4 {-xpar and -xout evaluate the solved embedding} -body {
    set solved [figures device_y_50.s2p -freq 190 -xin 10 -k 1.3]
    set given [figures device_y_50.s2p -freq 190 -xin 10 \
        -xpar [dict get $solved x_par_ohm] -xout [dict get $solved x_out_ohm]]
    list [dict get $given k_embedded] [expr {abs([dict get $given phase_a_embedded_deg])}] \
        [expr {[dict get $given gma_embedded_db] - [dict get $solved gma_embedded_db]}]
} -match tolerance -result {1.3 1e-4 180.0 0.01 0.0 1e-4}

tcltest::test embed-4.5 {a doubled parallel reactance moves K and the phase} -body {
    set solved [figures device_y_50.s2p -freq 190 -k 1.3]
    set given [figures device_y_50.s2p -freq 190 \
        -xpar [expr {2.0 * [dict get $solved x_par_ohm]}] -xout [dict get $solved x_out_ohm]]
    list [expr {abs([dict get $given k_embedded] - 1.3) > 0.05}] \
        [expr {abs(abs([dict get $given phase_a_embedded_deg]) - 180.0) > 5.0}]
} -result {1 1}

# A lossless cross-coupled pair adds only reactive port shunts beside its
# parallel element, which move neither K nor the phase of A.
tcltest::test embed-4.6 {lossless -zcross predicts as -xpar of twice its reactance} -body {
    set pair [figures device_y_50.s2p -freq 190 -xout 12 -zcross 0 -130]
    set parallel [figures device_y_50.s2p -freq 190 -xout 12 -xpar 260]
    list [expr {[dict get $pair k_embedded] - [dict get $parallel k_embedded]}] \
        [expr {[dict get $pair phase_a_embedded_deg] - [dict get $parallel phase_a_embedded_deg]}] \
        [dict get $pair x_par_ohm]
} -match tolerance -result {0.0 1e-5 0.0 1e-4 260.0 1e-9}

tcltest::test embed-4.7 {a lossy -zcross adds 1/(2Z) to every entry of Y} -body {
    set expected [reference::cross [cases::device_y 190] 12.0 1.5 -65.0]
    set pair [figures device_y_50.s2p -freq 190 -xout 12 -zcross 1.5 -65]
    set lossless [figures device_y_50.s2p -freq 190 -xout 12 -zcross 0 -65]
    list [expr {[dict get $pair k_embedded] - [::cases::kfactor $expected]}] \
        [expr {[dict get $pair phase_a_embedded_deg] - [reference::phase $expected]}] \
        [expr {abs([dict get $pair k_embedded] - [dict get $lossless k_embedded]) > 1e-3}]
} -match tolerance -result {0.0 1e-5 0.0 1e-3 1 0}

# ==============================================================================
# 5  Touchstone parameters, formats and units
# ==============================================================================

foreach {name file} {
    5.1 device_s_ri.s2p
    5.2 device_s_ma.s2p
    5.3 device_s_db.s2p
    5.4 device_z_ri.s2p
} {
    tcltest::test format-$name "$file at 75 ohm matches Y/RI" -body {
        list [differences [figures device_y_ri.s2p -freq 190 -band 180 200] \
                [figures $file -freq 190 -band 180 200]] \
            [differences [figures device_y_ri.s2p -freq 185] [figures $file -freq 185]]
    } -result {{} {}}
}

tcltest::test format-5.5 {no option line reads as GHz S MA at 50 ohm} -body {
    differences [figures device_y_50.s2p -freq 190 -band 180 200] \
        [figures device_default.s2p -freq 190 -band 180 200]
} -result {}

tcltest::test format-5.6 {the reference resistance moves mu and nothing else} -body {
    set at75 [figures device_y_ri.s2p -freq 190 -band 180 200]
    set at50 [figures device_y_50.s2p -freq 190 -band 180 200]
    list [differences $at75 $at50 {mu mu_reference_ohm mu_min}] \
        [expr {abs([dict get $at75 mu] - [dict get $at50 mu]) > 1e-3}]
} -result {{} 1}

tcltest::test format-5.7 {Y is interpolated linearly between file points} -body {
    differences [figures device_y_ri.s2p -freq 182.5] [figures device_between.s2p -freq 182.5]
} -result {}

tcltest::test format-5.8 {reader returns Y in siemens and frequencies in Hz} -body {
    set data [gainboost::read_touchstone [file join $caseDirectory device_s_ma.s2p]]
    set y [lindex [dict get $data matrices] 1]
    set expected [cases::device_y 190]
    set error 0.0
    foreach entry $y reference $expected {
        set error [expr {max($error, [gainboost::magnitude [gainboost::subtract $entry $reference]])}]
    }
    list [lmap frequency [dict get $data frequencies] { format %g $frequency }] \
        [dict get $data reference] [expr {$error < 1e-12}]
} -result {{1.8e+11 1.9e+11 2e+11} 75.0 1}

tcltest::test format-5.9 {a note marks interpolation between points over 10 % apart} -body {
    set between [run_tool coarse.s2p -freq 170]
    set on [run_tool coarse.s2p -freq 190]
    set fine [run_tool device_y_ri.s2p -freq 185]
    list [dict get $between status] \
        [string match "*note: 170 GHz falls between file points 150 and 190 GHz*coarse*" \
            [dict get $between stderr]] \
        [string match "*coarse*" [dict get $on stderr]] \
        [string match "*coarse*" [dict get $fine stderr]]
} -result {0 1 0 0}

tcltest::test format-5.10 {mu_reference_ohm is the reference of the option line} -body {
    lmap file {device_y_ri.s2p device_s_ma.s2p device_y_50.s2p device_default.s2p} {
        figure $file mu_reference_ohm -freq 190
    }
} -result {75 75 50 50}

# ==============================================================================
# 6  Worst stability over a band
# ==============================================================================

# Expected minima from the independent calculator in make_cases.tcl. Over the
# whole file both minima fall on 100 GHz, where K is below 1 (mu = 0.99858).
tcltest::test band-6.1 {K worst at the low end, mu worst higher up} -body {
    set values [figures band_low.s2p -freq 190 -band 140 260]
    lmap name {k_min k_min_ghz mu_min mu_min_ghz} { dict get $values $name }
} -match tolerance -result {1.093892 1e-5 140.0 0.0 1.019915 1e-5 220.0 0.0}

tcltest::test band-6.2 {K worst at the high end, mu worst lower down} -body {
    set values [figures band_high.s2p -freq 190 -band 140 260]
    lmap name {k_min k_min_ghz mu_min mu_min_ghz} { dict get $values $name }
} -match tolerance -result {1.111325 1e-5 260.0 0.0 1.030312 1e-5 160.0 0.0}

tcltest::test band-6.3 {points outside the band are ignored} -body {
    set values [figures band_low.s2p -freq 190 -band 100 300]
    list [dict get $values k_min_ghz] [dict get $values mu_min_ghz] \
        [expr {[dict get $values k_min] < 1.09}] [expr {[dict get $values mu_min] < 1.01}]
} -result {100 100 1 1}

tcltest::test band-6.4 {band minima agree with single-frequency figures} -body {
    set worst [figures band_high.s2p -freq 190 -band 140 260]
    list [expr {[dict get $worst k_min] - [figure band_high.s2p k -freq 260]}] \
        [expr {[dict get $worst mu_min] - [figure band_high.s2p mu -freq 160]}]
} -match tolerance -result {0.0 1e-5 0.0 1e-5}

# ==============================================================================
# 7  Bad input
# ==============================================================================

foreach {name arguments pattern} {
    7.1  {missing.s2p -freq 190}            {*missing.s2p: no such file*}
    7.2  {bad_garbled.s2p -freq 190}        {*'O.021' is not a number*}
    7.3  {bad_length.s2p -freq 190}         {*record of 7 numbers*}
    7.4  {bad_keyword.s2p -freq 190}        {*unknown option keyword 'RA'*}
    7.5  {bad_order.s2p -freq 190}          {*does not increase*}
    7.6  {oneport.s1p -freq 190}            {*1-port*}
    7.7  {oneport_data.txt -freq 190}       {*1-port*}
    7.8  {fourport.s4p -freq 190}           {*4-port*}
    7.9  {fourport_data.txt -freq 190}      {*4-port*}
    7.10 {swapped.s2p -freq 190}            {*look swapped*}
    7.11 {hand.s2p -freq 190 -gma}          {*K = 0.70* Gma is undefined*}
    7.12 {hand.s2p -freq 200.5}             {*outside the file's range*}
    7.13 {hand.s2p -freq 179}               {*outside the file's range*}
    7.14 {passive.s2p -freq 190}            {*embedding has no solution*}
    7.15 {hand.s2p -k 1.1}                  {*-freq is required*}
    7.16 {hand.s2p -freq 190 -gain}         {*unknown option '-gain'*}
    7.17 {hand.s2p -freq 19O}               {*'19O' is not a number*}
    7.18 {hand.s2p -freq 190 -band 181 189} {*no file point lies in the band*}
    7.19 {hand.s2p -freq 190 -xout 20}      {*-xout goes with -xpar*}
    7.20 {hand.s2p -freq 190 -xpar 0}       {*-xpar must not be zero*}
    7.21 {hand.s2p -freq 190 -xpar 200 -zcross 0 -100} {*-xpar and -zcross exclude each other*}
    7.22 {hand.s2p -freq 190 -zcross 2 0}   {*-zcross needs a reactance X other than zero*}
    7.23 {hand.s2p -freq 190 -zcross 2}     {*-zcross needs a resistance and a reactance*}
    7.24 {bad_second_option.s2p -freq 190}  {*line 4: second option line, the first is on line 3}
    7.25 {bad_late_option.s2p -freq 190}    {*line 4: option line after the data*}
} {
    tcltest::test bad-$name "fails with a message: $arguments" -body {
        set result [run_tool {*}$arguments]
        list [dict get $result status] [dict get $result stdout] \
            [string match $pattern [dict get $result stderr]] \
            [llength [split [dict get $result stderr] \n]]
    } -match glob -result {1 {} 1 [12]}
}

# ==============================================================================
# 8  Case files
# ==============================================================================

tcltest::test cases-8.1 {committed case files match the generator and say so} -body {
    set fresh [file join $scratch cases]
    file mkdir $fresh
    exec [info nameofexecutable] [file join $caseDirectory make_cases.tcl] $fresh
    set problems {}
    foreach path [lsort [glob -directory $fresh *]] {
        set name [file tail $path]
        set committed [file join $caseDirectory $name]
        if {![file exists $committed]} {
            lappend problems "$name missing"
            continue
        }
        set channel [open $committed r]
        set text [read $channel]
        close $channel
        set channel [open $path r]
        if {$text ne [read $channel]} {
            lappend problems "$name stale"
        }
        close $channel
        if {![string match "*! Generated by tests/cases/make_cases.tcl*" $text]} {
            lappend problems "$name unmarked"
        }
    }
    return $problems
} -cleanup {
    file delete -force $fresh
} -result {}

# ==============================================================================
# Summary
# ==============================================================================

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
