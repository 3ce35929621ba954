#!/usr/bin/env tclsh
# ==============================================================================
# gainboost.tcl   two-port gain and embedding from Touchstone
# ==============================================================================

package require Tcl 8.6

namespace eval gainboost {
    variable pi [expr {acos(-1.0)}]
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable usage "usage: tclsh gainboost.tcl FILE -freq GHZ ?-k TARGET? ?-xin OHM?\
        ?-xpar OHM | -zcross R X? ?-xout OHM? ?-degeneration OHM? ?-gma? ?-band FLO FHI?"
    variable unit_scale {hz 1.0 khz 1e3 mhz 1e6 ghz 1e9}
    variable output_order {
        u_db gma_db k mu mu_reference_ohm phase_a_deg a_mag gmax_db x_in_ohm x_par_ohm
        x_out_ohm c_par_ff k_embedded phase_a_embedded_deg gma_embedded_db
        k_min k_min_ghz mu_min mu_min_ghz
    }

    # |Y12| may exceed |Y21| by this fraction before the ports count as swapped.
    # A measured reciprocal thru has |Y12| = |Y21| only to rounding.
    variable swap_margin 0.01

    # Between file points that lie more than this fraction of the asked
    # frequency apart, the linear interpolation in Y is noted as coarse.
    variable coarse_fraction 0.1
}

proc gainboost::fail {message} {
    throw {GAINBOOST} $message
}

proc gainboost::to_number {text what} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        fail "$what: '$text' is not a number"
    }
    scan $text %g value
    return $value
}

# ==============================================================================
# Complex numbers as {re im}
# ==============================================================================

proc gainboost::complex {re {im 0.0}} {
    list [expr {double($re)}] [expr {double($im)}]
}

proc gainboost::polar {magnitude degrees} {
    variable pi
    set radians [expr {$degrees * $pi / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

proc gainboost::re {a} { lindex $a 0 }
proc gainboost::im {a} { lindex $a 1 }

proc gainboost::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc gainboost::subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc gainboost::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc gainboost::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $denominator}] \
         [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc gainboost::scale {a factor} {
    lassign $a ar ai
    list [expr {$ar * $factor}] [expr {$ai * $factor}]
}

proc gainboost::conjugate {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}

proc gainboost::magnitude {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

# Phase in degrees, wrapped to (-180, 180]
proc gainboost::phase {a} {
    variable pi
    lassign $a ar ai
    set degrees [expr {atan2($ai, $ar) * 180.0 / $pi}]
    if {$degrees <= -180.0 + 1e-9} {
        set degrees [expr {$degrees + 360.0}]
    }
    return $degrees
}

# ==============================================================================
# Two-by-two matrices as {m11 m12 m21 m22}
# ==============================================================================

proc gainboost::identity {} {
    list {1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}
}

proc gainboost::matrix_add {a b} {
    lmap x $a y $b { add $x $y }
}

proc gainboost::matrix_subtract {a b} {
    lmap x $a y $b { subtract $x $y }
}

proc gainboost::matrix_scale {a factor} {
    lmap x $a { scale $x $factor }
}

proc gainboost::matrix_multiply {a b} {
    lassign $a a11 a12 a21 a22
    lassign $b b11 b12 b21 b22
    list [add [multiply $a11 $b11] [multiply $a12 $b21]] \
         [add [multiply $a11 $b12] [multiply $a12 $b22]] \
         [add [multiply $a21 $b11] [multiply $a22 $b21]] \
         [add [multiply $a21 $b12] [multiply $a22 $b22]]
}

proc gainboost::determinant {m} {
    lassign $m m11 m12 m21 m22
    subtract [multiply $m11 $m22] [multiply $m12 $m21]
}

proc gainboost::inverse {m what} {
    lassign $m m11 m12 m21 m22
    set det [determinant $m]
    set size [expr {[magnitude $m11] * [magnitude $m22] + [magnitude $m12] * [magnitude $m21]}]
    if {$size == 0.0 || [magnitude $det] <= 1e-12 * $size} {
        fail "$what is singular"
    }
    list [divide $m22 $det] [divide [scale $m12 -1.0] $det] \
         [divide [scale $m21 -1.0] $det] [divide $m11 $det]
}

# ==============================================================================
# Touchstone v1 reader
# ==============================================================================

proc gainboost::parse_option_line {line where} {
    variable unit_scale
    set options [dict create scale 1e9 parameter S format MA reference 50.0]
    set tokens [regexp -all -inline {\S+} [string range $line 1 end]]
    for {set index 0} {$index < [llength $tokens]} {incr index} {
        set token [lindex $tokens $index]
        set key [string tolower $token]
        if {[dict exists $unit_scale $key]} {
            dict set options scale [dict get $unit_scale $key]
        } elseif {$key in {s y z}} {
            dict set options parameter [string toupper $key]
        } elseif {$key in {g h}} {
            fail "$where: parameter [string toupper $key] is not supported (only S, Y, Z)"
        } elseif {$key in {ri ma db}} {
            dict set options format [string toupper $key]
        } elseif {$key eq "r"} {
            incr index
            if {$index >= [llength $tokens]} {
                fail "$where: option R has no reference resistance"
            }
            set reference [to_number [lindex $tokens $index] "$where, reference resistance"]
            if {$reference <= 0.0} {
                fail "$where: reference resistance must be positive"
            }
            dict set options reference $reference
        } else {
            fail "$where: unknown option keyword '$token'"
        }
    }
    return $options
}

proc gainboost::pair_to_complex {first second format} {
    switch -- $format {
        RI { return [complex $first $second] }
        MA { return [polar $first $second] }
        DB { return [polar [expr {pow(10.0, $first / 20.0)}] $second] }
    }
}

proc gainboost::to_admittance {matrix parameter reference where} {
    switch -- $parameter {
        S {
            set unit [identity]
            set normalised [matrix_multiply [matrix_subtract $unit $matrix] \
                [inverse [matrix_add $unit $matrix] "$where: I + S"]]
            return [matrix_scale $normalised [expr {1.0 / $reference}]]
        }
        Y {
            return [matrix_scale $matrix [expr {1.0 / $reference}]]
        }
        Z {
            return [inverse [matrix_scale $matrix $reference] "$where: Z"]
        }
    }
}

proc gainboost::read_touchstone {path} {
    variable number_pattern

    # File and extension
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[regexp -nocase {\.s([0-9]+)p$} $path -> ports] && $ports != 2} {
        fail "$path: a [scan $ports %d]-port file by its extension, a two-port (.s2p) is needed"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: cannot be read ($channel)"
    }
    set text [read $channel]
    close $channel

    # Lines into records
    set options {}
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [lindex [split $line !] 0]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[llength $records] > 0} {
                fail "$path line $number: option line after the data, which begins on line\
                    [lindex $records 0 0]"
            }
            if {$options ne ""} {
                fail "$path line $number: second option line, the first is on line $option_line"
            }
            set options [parse_option_line $line "$path line $number"]
            set option_line $number
            continue
        }
        if {[string index $line 0] eq "\["} {
            fail "$path line $number: Touchstone v2 keyword '$line', only v1 files are read"
        }
        set tokens [regexp -all -inline {\S+} $line]
        foreach token $tokens {
            if {![regexp $number_pattern $token]} {
                fail "$path line $number: '$token' is not a number"
            }
        }

        # A record opens with an odd count (frequency plus pairs) and wraps in pairs.
        if {[llength $tokens] % 2 == 1} {
            lappend records [list $number $tokens]
        } elseif {[llength $records] == 0} {
            fail "$path line $number: data begins without a frequency"
        } else {
            lset records end 1 [concat [lindex $records end 1] $tokens]
        }
    }
    if {$options eq ""} {
        set options [parse_option_line "#" $path]
    }
    if {[llength $records] == 0} {
        fail "$path: no data records"
    }

    # Records into admittance
    set frequencies {}
    set matrices {}
    foreach record $records {
        lassign $record number tokens
        set where "$path line $number"
        set count [llength $tokens]
        set values [lmap token $tokens { scan $token %g }]
        set frequency [expr {[lindex $values 0] * [dict get $options scale]}]

        # The noise block of a two-port file opens with a frequency that does not rise.
        if {$count == 5 && [llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
            break
        }
        if {$count != 9} {
            set ports [expr {sqrt(($count - 1) / 2.0)}]
            if {[llength $frequencies] == 0 && $ports >= 1.0 && $ports == round($ports)} {
                fail "$where: record of $count numbers marks a [expr {round($ports)}]-port\
                    file, but a two-port is needed"
            }
            fail "$where: record of $count numbers, a two-port record has 9"
        }
        if {$frequency < 0.0} {
            fail "$where: negative frequency"
        }
        if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
            fail "$where: frequency [lindex $tokens 0] does not increase"
        }

        # Touchstone v1 two-port order is N11 N21 N12 N22
        set entries {}
        foreach {first second} [lrange $values 1 end] {
            lappend entries [pair_to_complex $first $second [dict get $options format]]
        }
        lassign $entries n11 n21 n12 n22
        set matrix [list $n11 $n12 $n21 $n22]
        lappend frequencies $frequency
        lappend matrices [to_admittance $matrix [dict get $options parameter] \
            [dict get $options reference] $where]
    }
    dict create path $path reference [dict get $options reference] \
        frequencies $frequencies matrices $matrices
}

# Index of the file point at a frequency, or indices of the two around it
proc gainboost::bracket {data frequency} {
    set frequencies [dict get $data frequencies]
    set low [lindex $frequencies 0]
    set high [lindex $frequencies end]
    set tolerance [expr {1e-9 * max(abs($high), 1.0)}]
    if {$frequency < $low - $tolerance || $frequency > $high + $tolerance} {
        fail [format "%s: %g GHz is outside the file's range %g to %g GHz" \
            [dict get $data path] [expr {$frequency / 1e9}] [expr {$low / 1e9}] \
            [expr {$high / 1e9}]]
    }
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set point [lindex $frequencies $index]
        if {abs($frequency - $point) <= $tolerance} {
            return [list $index]
        }
        if {$point > $frequency} {
            return [list [expr {$index - 1}] $index]
        }
    }
    fail "interpolation found no interval"
}

# Linear interpolation in Y between file points
proc gainboost::interpolate {data frequency} {
    set frequencies [dict get $data frequencies]
    set matrices [dict get $data matrices]
    set points [bracket $data $frequency]
    if {[llength $points] == 1} {
        return [lindex $matrices $points]
    }
    lassign $points previous next
    set weight [expr {($frequency - [lindex $frequencies $previous])
        / ([lindex $frequencies $next] - [lindex $frequencies $previous])}]
    matrix_add [matrix_scale [lindex $matrices $previous] [expr {1.0 - $weight}]] \
        [matrix_scale [lindex $matrices $next] $weight]
}

# Note for an asked frequency between file points on a coarse grid, or empty
proc gainboost::coarse_note {data frequency} {
    variable coarse_fraction
    set points [bracket $data $frequency]
    if {[llength $points] == 1} {
        return ""
    }
    lassign [lmap index $points { lindex [dict get $data frequencies] $index }] low high
    if {$high - $low <= $coarse_fraction * $frequency} {
        return ""
    }
    format "%g GHz falls between file points %g and %g GHz, more than %g %% of it apart,\
        so Y is interpolated linearly over a coarse step and the figures can be off" \
        [expr {$frequency / 1e9}] [expr {$low / 1e9}] [expr {$high / 1e9}] \
        [expr {100.0 * $coarse_fraction}]
}

# ==============================================================================
# Gain and stability figures
# ==============================================================================

proc gainboost::degenerate {y resistance} {
    if {$resistance == 0.0} {
        return $y
    }
    set z [inverse $y "Y matrix (before degeneration)"]
    set z [lmap entry $z { add $entry [complex $resistance] }]
    inverse $z "Z matrix with degeneration"
}

# U, left empty where it is not positive
proc gainboost::unilateral_gain {y} {
    lassign $y y11 y12 y21 y22
    set numerator [expr {[magnitude [subtract $y21 $y12]] ** 2}]
    set denominator [expr {4.0 * ([re $y11] * [re $y22] - [re $y12] * [re $y21])}]
    if {$denominator <= 0.0 || $numerator == 0.0} {
        return ""
    }
    expr {$numerator / $denominator}
}

# A passive two-port has Re Y11 Re Y22 >= Re Y12 Re Y21, so a negative
# difference marks an active one.
proc gainboost::unilateral_reason {y} {
    lassign $y y11 y12 y21 y22
    set difference [expr {[re $y11] * [re $y22] - [re $y12] * [re $y21]}]
    if {$difference < 0.0} {
        return [format "Re Y11 Re Y22 - Re Y12 Re Y21 = %.4g S2 is negative, which only an\
            active two-port gives" $difference]
    }
    if {$difference == 0.0} {
        return "Re Y11 Re Y22 - Re Y12 Re Y21 is zero"
    }
    return "Y21 equals Y12, as in a reciprocal two-port"
}

proc gainboost::rollett {y} {
    lassign $y y11 y12 y21 y22
    set product [multiply $y12 $y21]
    if {[magnitude $product] == 0.0} {
        fail "Y12 Y21 is zero, so K and the phase of A are undefined"
    }
    expr {(2.0 * [re $y11] * [re $y22] - [re $product]) / [magnitude $product]}
}

# Gma is left empty where K < 1. A K a hair below 1 is taken as 1 so that an
# embedding to exactly K = 1 still reports its gain.
proc gainboost::maximum_available_gain {y k} {
    lassign $y y11 y12 y21 y22
    if {$k < 1.0 - 1e-9} {
        return ""
    }
    set ratio [expr {[magnitude $y21] / [magnitude $y12]}]
    expr {$ratio / ($k + sqrt(max(0.0, $k * $k - 1.0)))}
}

proc gainboost::edwards_sinsky {y reference} {
    set unit [identity]
    set normalised [matrix_scale $y $reference]
    set s [matrix_multiply [matrix_subtract $unit $normalised] \
        [inverse [matrix_add $unit $normalised] "I + Y R"]]
    lassign $s s11 s12 s21 s22
    set delta [determinant $s]
    set denominator [expr {[magnitude [subtract $s22 [multiply [conjugate $s11] $delta]]] \
        + [magnitude [multiply $s12 $s21]]}]
    expr {(1.0 - [magnitude $s11] ** 2) / $denominator}
}

proc gainboost::figures {y reference} {
    lassign $y y11 y12 y21 y22
    set k [rollett $y]
    set ratio [divide $y21 $y12]
    dict create \
        u     [unilateral_gain $y] \
        k     $k \
        gma   [maximum_available_gain $y $k] \
        mu    [edwards_sinsky $y $reference] \
        phase [phase $ratio] \
        a     [magnitude $ratio]
}

proc gainboost::decibel {ratio} {
    expr {10.0 * log10($ratio)}
}

# ==============================================================================
# Lossless embedding
# ==============================================================================

# Y after series X_in and X_out
proc gainboost::apply_series {y x_in x_out} {
    set z [inverse $y "Y matrix"]
    lassign $z z11 z12 z21 z22
    set z11 [add $z11 [complex 0.0 $x_in]]
    set z22 [add $z22 [complex 0.0 $x_out]]
    inverse [list $z11 $z12 $z21 $z22] "embedded Z matrix"
}

# Series X_in and X_out sit inside the loop of the parallel element X_par.
proc gainboost::apply_embedding {y x_in x_out x_par} {
    lassign [apply_series $y $x_in $x_out] s11 s12 s21 s22
    set parallel [complex 0.0 [expr {-1.0 / $x_par}]]
    list [add $s11 $parallel] [subtract $s12 $parallel] \
         [subtract $s21 $parallel] [add $s22 $parallel]
}

# A cross-coupled pair whose halves (in_p to out_n, in_n to out_p) are each an
# impedance Z adds 1/(2Z) to every entry of the differential Y matrix: the
# parallel element -1/(2Z) and a shunt 1/Z at each port. Its loss reaches K
# through the real parts of all three, which a lossless X_par leaves out.
proc gainboost::apply_cross {y x_in x_out z_cross} {
    set series [apply_series $y $x_in $x_out]
    set half [divide [complex 1.0] [scale $z_cross 2.0]]
    lmap entry $series { add $entry $half }
}

proc gainboost::embed {y u target x_in} {
    # |A| for the target K
    set b [expr {2.0 - 2.0 * $u * ($target + 1.0)}]
    if {$b >= -2.0} {
        fail [format "the embedding has no solution: U (K + 1) = %.6g must exceed 2\
            for a ratio |A| above 1 (U = %.6g, target K = %.6g)" \
            [expr {$u * ($target + 1.0)}] $u $target]
    }
    set a [expr {(-$b + sqrt($b * $b - 4.0)) / 2.0}]

    # Output reactance
    # Re(Ys21 + a Ys12) = -Re(N conj(det)) / |det|^2 with N = Z21 + a Z12 and
    # det = det0 + j X_out Z11. The numerator is linear in X_out, so the root is
    # solved directly. A sign-change scan would also stop on the pole where det
    # vanishes, which is not a root.
    set z [inverse $y "Y matrix"]
    lassign $z z11 z12 z21 z22
    set z11 [add $z11 [complex 0.0 $x_in]]
    set numerator [add $z21 [scale $z12 $a]]
    set det0 [subtract [multiply $z11 $z22] [multiply $z12 $z21]]
    set constant [re [multiply $numerator [conjugate $det0]]]
    set slope [im [multiply $numerator [conjugate $z11]]]
    if {abs($slope) <= 1e-12 * [magnitude $numerator] * [magnitude $z11]} {
        if {abs($constant) > 1e-12 * [magnitude $numerator] * [magnitude $det0]} {
            fail "the embedding has no solution: no output reactance brings the phase of A\
                to 180 deg with X_in = $x_in ohm"
        }
        set x_out 0.0
    } else {
        set x_out [expr {-$constant / $slope}]
    }

    # Parallel reactance
    set zs [list $z11 $z12 $z21 [add $z22 [complex 0.0 $x_out]]]
    lassign [inverse $zs "embedded Z matrix"] s11 s12 s21 s22
    set parallel [scale [add $s21 [scale $s12 $a]] [expr {1.0 / ($a + 1.0)}]]
    if {abs([im $parallel]) <= 1e-12 * [magnitude $s21]} {
        fail "the embedding has no solution: the parallel element would be an open circuit"
    }
    set x_par [expr {-1.0 / [im $parallel]}]

    dict create a $a x_out $x_out x_par $x_par
}

# ==============================================================================
# Command line
# ==============================================================================

proc gainboost::check_order {y ghz} {
    variable swap_margin
    lassign $y y11 y12 y21 y22
    if {[magnitude $y12] > (1.0 + $swap_margin) * [magnitude $y21]} {
        fail [format "|Y12| = %.4g S is above |Y21| = %.4g S by more than %g %% at %s GHz,\
            so Y12 and Y21 look swapped (two-port order is f N11 N21 N12 N22)" \
            [magnitude $y12] [magnitude $y21] [expr {100.0 * $swap_margin}] $ghz]
    }
}

proc gainboost::parse_arguments {arguments} {
    variable usage
    if {[llength $arguments] == 0 || [string index [lindex $arguments 0] 0] eq "-"} {
        fail "no input file\n$usage"
    }
    set options [dict create file [lindex $arguments 0] k 1.05 xin 0.0 degeneration 0.0 \
        gma 0 band {}]
    set rest [lrange $arguments 1 end]
    while {[llength $rest] > 0} {
        set rest [lassign $rest option]
        switch -- $option {
            -zcross {
                if {[llength $rest] < 2} {
                    fail "option -zcross needs a resistance and a reactance\n$usage"
                }
                set rest [lassign $rest resistance reactance]
                dict set options zcross [complex [to_number $resistance "option -zcross"] \
                    [to_number $reactance "option -zcross"]]
            }
            -freq - -k - -xin - -xpar - -xout - -degeneration {
                if {[llength $rest] == 0} {
                    fail "option $option needs a value\n$usage"
                }
                set rest [lassign $rest value]
                dict set options [string range $option 1 end] [to_number $value "option $option"]
            }
            -gma {
                dict set options gma 1
            }
            -band {
                if {[llength $rest] < 2} {
                    fail "option -band needs two frequencies\n$usage"
                }
                set rest [lassign $rest low high]
                set low [to_number $low "option -band"]
                set high [to_number $high "option -band"]
                if {$low > $high} {
                    fail [format "option -band: FLO %g GHz is above FHI %g GHz" $low $high]
                }
                dict set options band [list $low $high]
            }
            default {
                fail "unknown option '$option'\n$usage"
            }
        }
    }
    if {![dict exists $options freq]} {
        fail "option -freq is required\n$usage"
    }
    if {[dict get $options freq] <= 0.0} {
        fail "option -freq must be positive"
    }
    if {[dict get $options degeneration] < 0.0} {
        fail "option -degeneration must not be negative"
    }
    if {[dict exists $options xpar] && [dict exists $options zcross]} {
        fail "options -xpar and -zcross exclude each other\n$usage"
    }
    if {[dict exists $options xout] && ![dict exists $options xpar]
            && ![dict exists $options zcross]} {
        fail "option -xout goes with -xpar or -zcross\n$usage"
    }
    if {[dict exists $options zcross] && [im [dict get $options zcross]] == 0.0} {
        fail "option -zcross needs a reactance X other than zero"
    }
    if {[dict exists $options xpar] && [dict get $options xpar] == 0.0} {
        fail "option -xpar must not be zero (a short across the two-port)"
    }
    return $options
}

proc gainboost::band_minima {data low high resistance} {
    set tolerance [expr {1e-9 * max(abs($high), 1.0)}]
    set worst {}
    foreach frequency [dict get $data frequencies] y [dict get $data matrices] {
        if {$frequency < $low - $tolerance || $frequency > $high + $tolerance} {
            continue
        }
        set y [degenerate $y $resistance]
        set k [rollett $y]
        set mu [edwards_sinsky $y [dict get $data reference]]
        if {$worst eq "" || $k < [dict get $worst k]} {
            dict set worst k $k
            dict set worst k_frequency $frequency
        }
        if {![dict exists $worst mu] || $mu < [dict get $worst mu]} {
            dict set worst mu $mu
            dict set worst mu_frequency $frequency
        }
    }
    if {$worst eq ""} {
        fail [format "%s: no file point lies in the band %g to %g GHz" \
            [dict get $data path] [expr {$low / 1e9}] [expr {$high / 1e9}]]
    }
    return $worst
}

# Figures as an ordered name-value list, plus notes for stderr
proc gainboost::run {arguments} {
    variable pi
    set options [parse_arguments $arguments]
    set data [read_touchstone [dict get $options file]]
    set frequency [expr {[dict get $options freq] * 1e9}]
    set ghz [format %g [dict get $options freq]]
    set notes {}

    # Device at the asked frequency
    set y [interpolate $data $frequency]
    set note [coarse_note $data $frequency]
    if {$note ne ""} {
        lappend notes $note
    }
    check_order $y $ghz
    set resistance [dict get $options degeneration]
    set y [degenerate $y $resistance]
    set device [figures $y [dict get $data reference]]
    set u [dict get $device u]
    set k [dict get $device k]

    # U only where it is positive
    set result {}
    if {$u ne ""} {
        lappend result u_db [decibel $u]
    } else {
        lappend notes [format "U is not positive at %s GHz because %s, so u_db and gmax_db\
            are left out" $ghz [unilateral_reason $y]]
    }

    # Gma only where K >= 1
    if {[dict get $device gma] ne ""} {
        lappend result gma_db [decibel [dict get $device gma]]
    } elseif {[dict get $options gma]} {
        fail [format "K = %.6g is below 1 at %s GHz, so Gma is undefined" $k $ghz]
    } else {
        lappend notes [format "K = %.6g is below 1 at %s GHz, so gma_db is left out" $k $ghz]
    }
    lappend result k $k mu [dict get $device mu] mu_reference_ohm [dict get $data reference] \
        phase_a_deg [dict get $device phase] a_mag [dict get $device a]
    if {$u ne "" && $u > 1.0} {
        lappend result gmax_db [decibel [expr {2.0 * $u - 1.0 + 2.0 * sqrt($u * ($u - 1.0))}]]
    } elseif {$u ne ""} {
        lappend notes [format "U = %.6g is not above 1 at %s GHz, so gmax_db is left out" $u $ghz]
    }

    # Embedding and its self-check
    # With -xpar the given elements are evaluated, which is the prediction that
    # a simulated stage is compared with, and nothing is solved.
    set target [dict get $options k]
    set x_in [dict get $options xin]
    if {[dict exists $options xpar]} {
        set x_par [dict get $options xpar]
        set x_out [expr {[dict exists $options xout] ? [dict get $options xout] : 0.0}]
        set solved 0
    } elseif {[dict exists $options zcross]} {
        # The reported X_par is the reactance of the pair's parallel element.
        set z_cross [dict get $options zcross]
        set x_par [im [scale $z_cross -2.0]]
        set x_out [expr {[dict exists $options xout] ? [dict get $options xout] : 0.0}]
        set solved 0
    } else {
        if {$u eq ""} {
            fail [format "U is not positive at %s GHz because %s, so no embedding can be\
                solved. K = %.6g and mu = %.6g, and -xpar or -zcross evaluates a given\
                embedding." $ghz [unilateral_reason $y] $k [dict get $device mu]]
        }
        set embedding [embed $y $u $target $x_in]
        set x_out [dict get $embedding x_out]
        set x_par [dict get $embedding x_par]
        set solved 1
    }
    if {[dict exists $options zcross]} {
        set embedded [apply_cross $y $x_in $x_out $z_cross]
    } else {
        set embedded [apply_embedding $y $x_in $x_out $x_par]
    }
    set check [figures $embedded [dict get $data reference]]
    set phase_error [expr {180.0 - abs([dict get $check phase])}]
    if {$solved && (abs([dict get $check k] - $target) > 1e-3 || $phase_error > 0.1)} {
        fail [format "embedding self-check failed: K = %.6g against %.6g, phase of A =\
            %.6g deg against 180 deg" [dict get $check k] $target [dict get $check phase]]
    }
    lappend result x_in_ohm $x_in x_par_ohm $x_par x_out_ohm $x_out \
        c_par_ff [expr {1e15 / (2.0 * $pi * $frequency * $x_par)}] \
        k_embedded [dict get $check k] phase_a_embedded_deg [dict get $check phase]
    if {[dict get $check gma] ne ""} {
        lappend result gma_embedded_db [decibel [dict get $check gma]]
    } elseif {$solved} {
        lappend notes [format "target K = %.6g is below 1, so gma_embedded_db is left out" \
            $target]
    } else {
        lappend notes [format "the given embedding has K = %.6g, below 1, so\
            gma_embedded_db is left out" [dict get $check k]]
    }

    # Worst stability over the band
    if {[dict get $options band] ne ""} {
        lassign [dict get $options band] low high
        set worst [band_minima $data [expr {$low * 1e9}] [expr {$high * 1e9}] $resistance]
        lappend result k_min [dict get $worst k] \
            k_min_ghz [expr {[dict get $worst k_frequency] / 1e9}] \
            mu_min [dict get $worst mu] \
            mu_min_ghz [expr {[dict get $worst mu_frequency] / 1e9}]
    }

    foreach {name value} $result {
        if {!(abs($value) <= 1.7976931348623157e308)} {
            fail "$name is not a finite number ($value)"
        }
    }
    list $result $notes
}

# Exit status 0 on success, 1 on bad input, 2 on an internal error
proc gainboost::main {arguments} {
    try {
        lassign [run $arguments] result notes
    } trap {GAINBOOST} {message} {
        puts stderr "gainboost: error: $message"
        return 1
    } on error {message} {
        puts stderr "gainboost: internal error: $message"
        return 2
    }
    foreach note $notes {
        puts stderr "gainboost: note: $note"
    }
    foreach {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [gainboost::main $argv]
}
