#!/usr/bin/env tclsh
# ==============================================================================
# fit.tcl   model parameters from the block simulations
# ==============================================================================

package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] tools gainboost.tcl]

# Complex numbers as {re im} come from the gain tool.
namespace eval fit {
    namespace path ::gainboost
    variable pi [expr {acos(-1.0)}]

    # Each section's shape is first fitted on its own block over the wide
    # band. The three shapes are then fitted together so that their cascade
    # follows the blocks' cascade over the cascade band, while each section's
    # gain is held to its block at the carrier for the limiters behind it.
    variable band_low      160e9
    variable band_high     220e9
    variable cascade_low   170e9
    variable cascade_high  210e9
    variable carrier       190e9

    # A single resonance cannot follow the driver block's skewed passband, so
    # the sections are let go of their own blocks by a few tenths of a dB
    # where that buys the cascade its shape.
    variable section_weight 0.03

    # Left free outside the band, the fit parked a resonator of Q 55 at
    # 153 GHz (ss_hot) and gave the model 14 dB of gain that the transistors
    # lack. The cascade is therefore held to at most excess_margin above the
    # blocks' at every file point, and no section is sharper than the lines'
    # own Q of 20 at 190 GHz.
    variable excess_margin  0.5
    variable q_low          0.3
    variable q_high         20.0
}

proc fit::fail {message} {
    throw {FIT} $message
}

# A finite decimal number, since Tcl also reads nan and inf as doubles
proc fit::is_number {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

# ------------------------------------------------------------------------------
# Two-ports
# ------------------------------------------------------------------------------
# Files are read by the gain tool's reader, which gives Y matrices
# {Y11 Y12 Y21 Y22} in siemens at each frequency in Hz.

interp alias {} fit::read_touchstone {} gainboost::read_touchstone

# Y at the file point nearest to a frequency
proc fit::point {data frequency} {
    set best 0
    set index 0
    foreach point [dict get $data frequencies] {
        if {abs($point - $frequency) < abs([lindex [dict get $data frequencies] $best] - $frequency)} {
            set best $index
        }
        incr index
    }
    set nearest [lindex [dict get $data frequencies] $best]
    if {abs($nearest - $frequency) > 0.01 * $frequency} {
        fail [format "%s: no point within 1 %% of %g GHz" [dict get $data path] [expr {$frequency / 1e9}]]
    }
    lindex [dict get $data matrices] $best
}

# ABCD of a Y matrix
proc fit::abcd {y} {
    lassign $y y11 y12 y21 y22
    set minus [scale [divide {1.0 0.0} $y21] -1.0]
    set determinant [subtract [multiply $y11 $y22] [multiply $y12 $y21]]
    list [multiply $y22 $minus] $minus [multiply $determinant $minus] [multiply $y11 $minus]
}

# Input impedance with the output in z0
proc fit::input_impedance {data frequency} {
    lassign [abcd [point $data $frequency]] a b c d
    set load [list [dict get $data reference] 0.0]
    divide [add [multiply $a $load] $b] [add [multiply $c $load] $d]
}

# S21 in dB between ports in z0
proc fit::s21_db {data frequency} {
    lassign [abcd [point $data $frequency]] a b c d
    set z0 [dict get $data reference]
    set sum [add [add $a [scale $b [expr {1.0 / $z0}]]] [add [scale $c $z0] $d]]
    expr {20.0 * log10(2.0 / [magnitude $sum])}
}

# S21 in dB at every file point, as {frequency dB ...}
proc fit::s21_curve {data} {
    set z0 [dict get $data reference]
    set curve {}
    foreach frequency [dict get $data frequencies] y [dict get $data matrices] {
        lassign [abcd $y] a b c d
        set sum [add [add $a [scale $b [expr {1.0 / $z0}]]] [add [scale $c $z0] $d]]
        lappend curve $frequency [expr {20.0 * log10(2.0 / [magnitude $sum])}]
    }
    return $curve
}

# ------------------------------------------------------------------------------
# Model against transistors over a band
# ------------------------------------------------------------------------------
# Both curves are {frequency dB ...}. They must hold the same points in the
# band, the band's edges among them and no step wider than max_step, so a
# point lost from either curve fails rather than shrinking the band.

proc fit::band_points {what curve low high} {
    if {[llength $curve] % 2} {
        fail "$what: a frequency without a value"
    }
    set points {}
    foreach {frequency value} $curve {
        foreach number [list $frequency $value] {
            if {![is_number $number]} {
                fail "$what: '$number' is not a number"
            }
        }
        if {$frequency >= $low * (1.0 - 1e-9) && $frequency <= $high * (1.0 + 1e-9)} {
            lappend points [list $frequency $value]
        }
    }
    lsort -real -index 0 $points
}

proc fit::band_error {model transistor low high {max_step 1e9}} {
    set model_points [band_points "model curve" $model $low $high]
    set transistor_points [band_points "transistor curve" $transistor $low $high]
    set band [format "%g to %g GHz" [expr {$low / 1e9}] [expr {$high / 1e9}]]
    foreach what {model transistor} {
        set points [set ${what}_points]
        if {[llength $points] < 2
                || abs([lindex $points 0 0] - $low) > 1e-6 * $low
                || abs([lindex $points end 0] - $high) > 1e-6 * $high} {
            fail "the $what curve does not reach both edges of $band"
        }
        set previous ""
        foreach point $points {
            set frequency [lindex $point 0]
            if {$previous ne "" && $frequency - $previous > $max_step * (1.0 + 1e-6)} {
                fail [format "the %s curve has no point from %g to %g GHz" $what \
                    [expr {$previous / 1e9}] [expr {$frequency / 1e9}]]
            }
            set previous $frequency
        }
    }
    if {[llength $model_points] != [llength $transistor_points]} {
        fail "the curves hold [llength $model_points] and [llength $transistor_points] points in $band"
    }
    set worst ""
    foreach model_point $model_points transistor_point $transistor_points {
        lassign $model_point frequency model_db
        lassign $transistor_point other transistor_db
        if {abs($frequency - $other) > 1e-6 * $frequency} {
            fail [format "the curves' points differ at %g and %g GHz" [expr {$frequency / 1e9}] [expr {$other / 1e9}]]
        }
        set error [expr {abs($model_db - $transistor_db)}]
        if {$worst eq "" || $error > [lindex $worst 0]} {
            set worst [list $error $frequency]
        }
    }
    dict create error_db [lindex $worst 0] frequency [lindex $worst 1]
}

# ------------------------------------------------------------------------------
# Cascade of the two blocks
# ------------------------------------------------------------------------------
# With a matched source and load, the driver section carries the transfer from
# the incident wave to the cut (the input mismatch included) and the power
# section that from the cut to the output.

proc fit::sections {front back} {
    set z0 [dict get $front reference]
    if {[dict get $back reference] != $z0} {
        fail "the blocks' reference impedances differ"
    }
    if {[dict get $front frequencies] ne [dict get $back frequencies]} {
        fail "the blocks' frequency points differ"
    }
    set load [list $z0 0.0]
    set driver {}
    set power {}
    foreach frequency [dict get $front frequencies] yf [dict get $front matrices] \
            yb [dict get $back matrices] {
        lassign [abcd $yb] ab bb cb db
        set back_gain [divide {1.0 0.0} [add $ab [divide $bb $load]]]
        set back_input [divide [add [multiply $ab $load] $bb] [add [multiply $cb $load] $db]]
        lassign [abcd $yf] af bf cf df
        set front_gain [divide {1.0 0.0} [add $af [divide $bf $back_input]]]
        set input [divide [add [multiply $af $back_input] $bf] [add [multiply $cf $back_input] $df]]
        set incident [divide [scale $input 2.0] [add $load $input]]
        lappend driver [magnitude [multiply $incident $front_gain]]
        lappend power [magnitude $back_gain]
    }
    dict create frequencies [dict get $front frequencies] driver $driver power $power
}

# ------------------------------------------------------------------------------
# Resonances
# ------------------------------------------------------------------------------

proc fit::resonance {frequency gain centre q} {
    set detuning [expr {$q * ($frequency / $centre - $centre / $frequency)}]
    expr {$gain / sqrt(1.0 + $detuning * $detuning)}
}

# Nelder-Mead on a cost of a parameter list, a fixed number of rounds
proc fit::minimise {cost start steps {rounds 600}} {
    set count [llength $start]
    set simplex [list $start]
    for {set i 0} {$i < $count} {incr i} {
        set vertex $start
        lset vertex $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend simplex $vertex
    }
    set values [lmap vertex $simplex { {*}$cost $vertex }]
    for {set round 0} {$round < $rounds} {incr round} {
        set order [lsort -real -indices $values]
        set simplex [lmap i $order { lindex $simplex $i }]
        set values [lmap i $order { lindex $values $i }]
        set centroid [lrepeat $count 0.0]
        foreach vertex [lrange $simplex 0 end-1] {
            set centroid [lmap c $centroid v $vertex { expr {$c + $v / $count} }]
        }
        set worst [lindex $simplex end]
        set reflected [lmap c $centroid w $worst { expr {2.0 * $c - $w} }]
        set reflected_value [{*}$cost $reflected]
        if {$reflected_value < [lindex $values 0]} {
            set expanded [lmap c $centroid w $worst { expr {3.0 * $c - 2.0 * $w} }]
            set expanded_value [{*}$cost $expanded]
            if {$expanded_value < $reflected_value} {
                lset simplex end $expanded
                lset values end $expanded_value
            } else {
                lset simplex end $reflected
                lset values end $reflected_value
            }
        } elseif {$reflected_value < [lindex $values end-1]} {
            lset simplex end $reflected
            lset values end $reflected_value
        } else {
            set contracted [lmap c $centroid w $worst { expr {0.5 * ($c + $w)} }]
            set contracted_value [{*}$cost $contracted]
            if {$contracted_value < [lindex $values end]} {
                lset simplex end $contracted
                lset values end $contracted_value
            } else {
                set best [lindex $simplex 0]
                for {set i 1} {$i <= $count} {incr i} {
                    set vertex [lmap b $best v [lindex $simplex $i] { expr {0.5 * ($b + $v)} }]
                    lset simplex $i $vertex
                    lset values $i [{*}$cost $vertex]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $values] 0]
    list [lindex $simplex $best] [lindex $values $best]
}

# Points of a magnitude response inside the fitted band
proc fit::in_band {frequencies magnitudes} {
    variable band_low
    variable band_high
    set points {}
    foreach frequency $frequencies magnitude $magnitudes {
        if {$frequency >= $band_low && $frequency <= $band_high} {
            if {$magnitude <= 0.0} {
                fail [format "no transmission at %g GHz" [expr {$frequency / 1e9}]]
            }
            lappend points $frequency $magnitude
        }
    }
    if {[llength $points] < 10} {
        fail "fewer than 5 points in the fitted band"
    }
    return $points
}

# Squared error in dB of one resonance, or of a resonance times a unity one;
# the parameters are log gain, centre in GHz and log Q.
proc fit::single_cost {points parameters} {
    lassign $parameters log_gain centre log_q
    set error 0.0
    foreach {frequency magnitude} $points {
        set model [resonance $frequency [expr {exp($log_gain)}] [expr {$centre * 1e9}] [expr {exp($log_q)}]]
        set error [expr {$error + (20.0 * log10($model / $magnitude)) ** 2}]
    }
    return $error
}

proc fit::double_cost {points parameters} {
    lassign $parameters log_gain centre log_q centre_out log_q_out
    set error 0.0
    foreach {frequency magnitude} $points {
        set model [expr {[resonance $frequency [expr {exp($log_gain)}] [expr {$centre * 1e9}] [expr {exp($log_q)}]]
            * [resonance $frequency 1.0 [expr {$centre_out * 1e9}] [expr {exp($log_q_out)}]]}]
        set error [expr {$error + (20.0 * log10($model / $magnitude)) ** 2}]
    }
    return $error
}

# Start values: the peak and the Q of its 3 dB width, or 3 without one
proc fit::start_values {points} {
    set peak 0.0
    set centre 0.0
    foreach {frequency magnitude} $points {
        if {$magnitude > $peak} {
            set peak $magnitude
            set centre $frequency
        }
    }
    set low ""
    set high ""
    foreach {frequency magnitude} $points {
        if {$magnitude >= $peak / sqrt(2.0)} {
            if {$low eq ""} { set low $frequency }
            set high $frequency
        }
    }
    set q [expr {$high > $low ? $centre / ($high - $low) : 3.0}]
    list $peak $centre [expr {min(max($q, 0.5), 20.0)}]
}

# Magnitude at the carrier, from the nearest file point
proc fit::at_carrier {frequencies magnitudes} {
    variable carrier
    set best ""
    foreach frequency $frequencies magnitude $magnitudes {
        if {$best eq "" || abs($frequency - $carrier) < abs([lindex $best 0] - $carrier)} {
            set best [list $frequency $magnitude]
        }
    }
    if {abs([lindex $best 0] - $carrier) > 0.01 * $carrier} {
        fail [format "no point within 1 %% of %g GHz" [expr {$carrier / 1e9}]]
    }
    lindex $best 1
}

proc fit::fit_single {frequencies magnitudes} {
    variable carrier
    set points [in_band $frequencies $magnitudes]
    lassign [start_values $points] peak centre q
    lassign [minimise [list fit::single_cost $points] \
        [list [expr {log($peak)}] [expr {$centre / 1e9}] [expr {log($q)}]] {0.2 10.0 0.3}] best error
    lassign $best log_gain centre log_q
    set centre [expr {$centre * 1e9}]
    set q [expr {exp($log_q)}]
    set gain [expr {[at_carrier $frequencies $magnitudes] / [resonance $carrier 1.0 $centre $q]}]
    dict create gain $gain centre $centre q $q rms_db [expr {sqrt($error * 2.0 / [llength $points])}]
}

proc fit::fit_double {frequencies magnitudes} {
    variable carrier
    set points [in_band $frequencies $magnitudes]
    lassign [start_values $points] peak centre q
    lassign [minimise [list fit::double_cost $points] \
        [list [expr {log($peak)}] [expr {$centre / 1e9}] [expr {log($q)}] \
            [expr {$centre / 1e9}] [expr {log($q)}]] {0.2 10.0 0.3 10.0 0.3} 1200] best error
    lassign $best log_gain centre log_q centre_out log_q_out
    set centre [expr {$centre * 1e9}]
    set q [expr {exp($log_q)}]
    set centre_out [expr {$centre_out * 1e9}]
    set q_out [expr {exp($log_q_out)}]
    set shape [expr {[resonance $carrier 1.0 $centre $q] * [resonance $carrier 1.0 $centre_out $q_out]}]
    dict create gain [expr {[at_carrier $frequencies $magnitudes] / $shape}] centre $centre q $q \
        centre_out $centre_out q_out $q_out rms_db [expr {sqrt($error * 2.0 / [llength $points])}]
}

# ------------------------------------------------------------------------------
# Cascade of the three shapes
# ------------------------------------------------------------------------------
# Shapes are {centre1 q1 centre2 q2 centre3 q3} in Hz. The gains follow from
# the blocks' magnitudes at the carrier, so the cascade is exact there.

proc fit::section_gains {shapes driver_carrier power_carrier} {
    variable carrier
    lassign $shapes centre1 q1 centre2 q2 centre3 q3
    list [expr {$driver_carrier / [resonance $carrier 1.0 $centre1 $q1]}] \
        [expr {$power_carrier / ([resonance $carrier 1.0 $centre2 $q2]
            * [resonance $carrier 1.0 $centre3 $q3])}]
}

# Errors in dB of the driver and power sections at one frequency
proc fit::section_errors {frequency shapes gains driver power} {
    lassign $shapes centre1 q1 centre2 q2 centre3 q3
    lassign $gains gain1 gain2
    set model1 [resonance $frequency $gain1 $centre1 $q1]
    set model2 [expr {[resonance $frequency $gain2 $centre2 $q2] * [resonance $frequency 1.0 $centre3 $q3]}]
    list [expr {20.0 * log10($model1 / $driver)}] [expr {20.0 * log10($model2 / $power)}]
}

# Points are {frequency driver power inside}, inside being 1 in the cascade
# band; the parameters are centres in GHz and log Q. Outside the band the
# cascade is only kept from rising above the blocks'.
proc fit::cascade_cost {points driver_carrier power_carrier parameters} {
    variable section_weight
    variable q_low
    variable q_high
    variable excess_margin
    lassign $parameters centre1 log_q1 centre2 log_q2 centre3 log_q3
    foreach centre [list $centre1 $centre2 $centre3] log_q [list $log_q1 $log_q2 $log_q3] {
        if {$centre < 50.0 || $centre > 500.0 || $log_q < log($q_low) || $log_q > log($q_high)} {
            return 1e12
        }
    }
    set shapes [list [expr {$centre1 * 1e9}] [expr {exp($log_q1)}] [expr {$centre2 * 1e9}] \
        [expr {exp($log_q2)}] [expr {$centre3 * 1e9}] [expr {exp($log_q3)}]]
    set gains [section_gains $shapes $driver_carrier $power_carrier]
    set error 0.0
    foreach {frequency driver power inside} $points {
        lassign [section_errors $frequency $shapes $gains $driver $power] error1 error2
        if {$inside} {
            set error [expr {$error + ($error1 + $error2) ** 2 + $section_weight * ($error1 ** 2 + $error2 ** 2)}]
        } elseif {$error1 + $error2 > $excess_margin} {
            set error [expr {$error + ($error1 + $error2 - $excess_margin) ** 2}]
        }
    }
    return $error
}

# Two Nelder-Mead runs, the second restarted from the first's best with
# smaller steps, from the sections fitted on their own blocks
proc fit::fit_cascade {frequencies driver power} {
    variable cascade_low
    variable cascade_high
    variable q_low
    variable q_high
    set points {}
    set count 0
    foreach frequency $frequencies driver_gain $driver power_gain $power {
        if {$driver_gain <= 0.0 || $power_gain <= 0.0} {
            fail [format "no transmission at %g GHz" [expr {$frequency / 1e9}]]
        }
        set inside [expr {$frequency >= $cascade_low && $frequency <= $cascade_high}]
        incr count $inside
        lappend points $frequency $driver_gain $power_gain $inside
    }
    if {$count < 5} {
        fail "fewer than 5 points in the cascade band"
    }
    set driver_carrier [at_carrier $frequencies $driver]
    set power_carrier [at_carrier $frequencies $power]

    set first [fit_single $frequencies $driver]
    set second [fit_double $frequencies $power]
    set start {}
    foreach {fitted centre q} [list $first centre q $second centre q $second centre_out q_out] {
        set log_q [expr {min(max(log([dict get $fitted $q]), log($q_low) + 0.01), log($q_high) - 0.01)}]
        lappend start [expr {min(max([dict get $fitted $centre] / 1e9, 60.0), 490.0)}] $log_q
    }
    set cost [list fit::cascade_cost $points $driver_carrier $power_carrier]
    lassign [minimise $cost $start {5.0 0.2 5.0 0.2 5.0 0.2} 2000] best
    lassign [minimise $cost $best {2.0 0.1 2.0 0.1 2.0 0.1} 2000] best

    # The power section's two resonators are interchangeable in the cascade,
    # so the lower centre goes to the first to keep corners comparable.
    lassign $best centre1 log_q1 centre2 log_q2 centre3 log_q3
    if {$centre2 > $centre3} {
        lassign [list $centre3 $log_q3 $centre2 $log_q2] centre2 log_q2 centre3 log_q3
    }
    set shapes [list [expr {$centre1 * 1e9}] [expr {exp($log_q1)}] [expr {$centre2 * 1e9}] \
        [expr {exp($log_q2)}] [expr {$centre3 * 1e9}] [expr {exp($log_q3)}]]
    set gains [section_gains $shapes $driver_carrier $power_carrier]
    set worst 0.0
    foreach {frequency driver_gain power_gain inside} $points {
        if {$inside} {
            lassign [section_errors $frequency $shapes $gains $driver_gain $power_gain] error1 error2
            set worst [expr {max($worst, abs($error1 + $error2))}]
        }
    }
    lassign $shapes centre1 q1 centre2 q2 centre3 q3
    dict create gain1 [lindex $gains 0] centre1 $centre1 q1 $q1 \
        gain2 [lindex $gains 1] centre2 $centre2 q2 $q2 centre3 $centre3 q3 $q3 worst_db $worst
}

# ------------------------------------------------------------------------------
# Limiters
# ------------------------------------------------------------------------------
# limit(x) = x / (1 + |x/clip|^(2 knee))^(1/(2 knee)), as in the model. Its
# fundamental for a sine of amplitude a is found on 64 points of a half period.

proc fit::limit {x clip knee} {
    expr {$x / pow(1.0 + pow(abs($x) / $clip, 2.0 * $knee), 0.5 / $knee)}
}

proc fit::fundamental {amplitude clip knee} {
    variable pi
    set sum 0.0
    for {set i 0} {$i < 64} {incr i} {
        set angle [expr {$pi * ($i + 0.5) / 64}]
        set sum [expr {$sum + [limit [expr {$amplitude * sin($angle)}] $clip $knee] * sin($angle)}]
    }
    expr {2.0 * $sum / 64}
}

# Compression in dB against drive amplitude, from the rows of a sweep
proc fit::compression {amplitudes outputs} {
    set small [expr {[lindex $outputs 0] / [lindex $amplitudes 0]}]
    lmap a $amplitudes o $outputs { expr {20.0 * log10($o / $a / $small)} }
}

proc fit::limiter_cost {amplitudes compression parameters} {
    lassign $parameters log_clip knee
    if {$knee < 0.5 || $knee > 20.0} {
        return 1e9
    }
    set clip [expr {exp($log_clip)}]
    set error 0.0
    foreach a $amplitudes c $compression {
        set model [expr {20.0 * log10([fundamental $a $clip $knee] / $a)}]
        set error [expr {$error + ($model - $c) ** 2}]
    }
    return $error
}

# The sweep must reach 1 dB of compression, or the limiter is not seen.
proc fit::fit_limiter {what amplitudes outputs} {
    foreach value [concat $amplitudes $outputs] {
        if {![is_number $value] || $value <= 0.0} {
            fail "$what: '$value' is not a positive amplitude"
        }
    }
    set compression [compression $amplitudes $outputs]
    if {[tcl::mathfunc::min {*}$compression] > -1.0} {
        fail "$what: the sweep does not reach 1 dB of compression"
    }
    set index 0
    foreach c $compression {
        if {$c <= -1.0} { break }
        incr index
    }
    set start_clip [lindex $amplitudes $index]
    lassign [minimise [list fit::limiter_cost $amplitudes $compression] \
        [list [expr {log($start_clip)}] 2.0] {0.3 0.5}] best error
    lassign $best log_clip knee
    dict create clip [expr {exp($log_clip)}] knee $knee \
        rms_db [expr {sqrt($error / [llength $amplitudes])}]
}

# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------
# det_p - det_n = slope ln(1 + mean square / knee^2) + offset, with the mean
# square of a sine of amplitude a being a^2 / 2. The filter's time constant
# comes from how far each step had settled at its early window.

proc fit::detector_cost {squares detector parameters} {
    lassign $parameters log_slope log_knee offset
    set slope [expr {exp($log_slope)}]
    set knee [expr {exp($log_knee)}]
    set error 0.0
    foreach square $squares value $detector {
        set model [expr {$slope * log(1.0 + $square / ($knee * $knee)) + $offset}]
        set error [expr {$error + (1e3 * ($model - $value)) ** 2}]
    }
    return $error
}

proc fit::fit_detector {rows early step_time} {
    set amplitudes {}
    set detector {}
    set common {}
    set settled {}
    foreach row $rows {
        if {[llength $row] != 7} {
            fail "detector sweep row '$row' has [llength $row] fields, not 7"
        }
        foreach value $row {
            if {![is_number $value]} {
                fail "detector sweep row '$row': '$value' is not a number"
            }
        }
        lassign $row step level amplitude value value_early level_p -
        lappend amplitudes $amplitude
        lappend detector $value
        lappend common [expr {$level_p - 0.5 * $value}]
        lappend settled $value_early
    }
    set squares [lmap a $amplitudes { expr {0.5 * $a * $a} }]
    set rise [expr {[lindex $detector end] - [lindex $detector 0]}]
    if {$rise <= 0.0} {
        fail "the detector output does not rise with the drive"
    }
    set knee [lindex $amplitudes [expr {[llength $amplitudes] / 2}]]
    lassign [minimise [list fit::detector_cost $squares $detector] \
        [list [expr {log($rise / 5.0)}] [expr {log($knee)}] [lindex $detector 0]] \
        {0.3 0.3 0.001} 1200] best error
    lassign $best log_slope log_knee offset

    # time constant from the steps that rose by more than 1 mV
    set taus {}
    for {set i 1} {$i < [llength $detector]} {incr i} {
        set step_change [expr {[lindex $detector $i] - [lindex $detector $i-1]}]
        set left [expr {[lindex $detector $i] - [lindex $settled $i]}]
        if {$step_change > 1e-3 && $left > 0.0 && $left < $step_change} {
            lappend taus [expr {-$early / log($left / $step_change)}]
        }
    }
    if {[llength $taus] == 0} {
        fail "no detector step shows its settling"
    }
    set tau [lindex [lsort -real $taus] [expr {[llength $taus] / 2}]]
    dict create slope [expr {exp($log_slope)}] knee [expr {exp($log_knee)}] offset $offset \
        common [lindex $common 0] tau $tau rms_mv [expr {sqrt($error / [llength $squares])}]
}

# ------------------------------------------------------------------------------
# The whole model
# ------------------------------------------------------------------------------
# front_rows and back_rows are {step level input output}, detector_rows
# {step level amplitude detector detector_early det_p det_p_early}. The driver section's
# limiter is fitted against the incident amplitude, sqrt(0.2 * 10^(level/10)),
# which is the model's own input voltage behind its matched input.

proc fit::rows_columns {what rows count} {
    set columns [lrepeat $count {}]
    foreach row $rows {
        if {[llength $row] != $count} {
            fail "$what row '$row' has [llength $row] fields, not $count"
        }
        for {set i 0} {$i < $count} {incr i} {
            lset columns $i [concat [lindex $columns $i] [list [lindex $row $i]]]
        }
    }
    return $columns
}

proc fit::model {front back front_rows back_rows detector_rows {early 0.3e-9} {step_time 1.2e-9}} {
    set blocks [sections $front $back]
    set shapes [fit_cascade [dict get $blocks frequencies] [dict get $blocks driver] [dict get $blocks power]]

    lassign [rows_columns "driver sweep" $front_rows 4] - levels - outputs
    set incident [lmap level $levels { expr {sqrt(0.2 * pow(10.0, $level / 10.0))} }]
    set driver_limit [fit_limiter "driver sweep" $incident $outputs]
    lassign [rows_columns "power sweep" $back_rows 4] - - inputs outputs
    set power_limit [fit_limiter "power sweep" $inputs $outputs]

    set detector [fit_detector $detector_rows $early $step_time]

    dict create \
        gain1      [dict get $shapes gain1] \
        centre1    [dict get $shapes centre1] \
        q1         [dict get $shapes q1] \
        clip1      [dict get $driver_limit clip] \
        knee1      [dict get $driver_limit knee] \
        gain2      [dict get $shapes gain2] \
        centre2    [dict get $shapes centre2] \
        q2         [dict get $shapes q2] \
        clip2      [dict get $power_limit clip] \
        knee2      [dict get $power_limit knee] \
        centre3    [dict get $shapes centre3] \
        q3         [dict get $shapes q3] \
        det_slope  [dict get $detector slope] \
        det_knee   [dict get $detector knee] \
        det_offset [dict get $detector offset] \
        det_common [dict get $detector common] \
        det_tau    [dict get $detector tau]
}

# ------------------------------------------------------------------------------
# Large-signal figures of a model sweep
# ------------------------------------------------------------------------------
# Rows {step level input output detector}: output 1 dB point, the largest
# output and the least detector slope between steps from -10 to 0 dBm of
# output power, as the detector bench takes it.

proc fit::large_signal {rows} {
    lassign [rows_columns "model sweep" $rows 5] - levels - outputs detector
    set powers [lmap a $outputs { expr {10.0 * log10($a * $a / 200.0 / 1e-3)} }]
    set gains [lmap p $powers l $levels { expr {$p - $l} }]
    set op1db ""
    for {set i 1} {$i < [llength $gains]} {incr i} {
        if {[lindex $gains $i] <= [lindex $gains 0] - 1.0} {
            set before [lindex $gains $i-1]
            set fraction [expr {($before - [lindex $gains 0] + 1.0) / ($before - [lindex $gains $i])}]
            set op1db [expr {[lindex $powers $i-1] + $fraction * ([lindex $powers $i] - [lindex $powers $i-1])}]
            break
        }
    }
    if {$op1db eq ""} {
        fail "the model does not reach its 1 dB point within the sweep"
    }
    # least slope of the segments that overlap -10 to 0 dBm of output
    set slope ""
    for {set i 1} {$i < [llength $powers]} {incr i} {
        set p0 [lindex $powers $i-1]
        set p1 [lindex $powers $i]
        if {$p1 <= -10.0 || $p0 >= 0.0} {
            continue
        }
        if {$p1 <= $p0} {
            fail "the model's output power falls between steps below 0 dBm"
        }
        set segment [expr {1e3 * ([lindex $detector $i] - [lindex $detector $i-1]) / ($p1 - $p0)}]
        set slope [expr {$slope eq "" ? $segment : min($slope, $segment)}]
    }
    if {$slope eq "" || [lindex $powers 0] > -10.0 || [tcl::mathfunc::max {*}$powers] < 0.0} {
        fail "the model's output does not span -10 to 0 dBm"
    }
    dict create op1db_dbm $op1db psat_dbm [tcl::mathfunc::max {*}$powers] \
        detector_slope_mv_db $slope
}
