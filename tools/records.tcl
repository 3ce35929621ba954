#!/usr/bin/env tclsh
# ==============================================================================
# records.tcl   long records through the fitted Verilog-A model
# ==============================================================================
# Usage: tclsh tools/records.tcl ?-jobs N? ?-reuse? ?CORNER ...?
#
# Each corner's model is fitted by the model bench (signoff sim ... model),
# then driven alone: compression and AM-PM from -30 dBm to saturation, a
# two-tone test at 189.5 and 190.5 GHz, and the detector from -30 to +5 dBm of
# output. Every figure written here comes from the model, not the transistors.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools text.tcl]
source [file join $root tools sim_runs.tcl]
cd $root
set slots [take_jobs argv]
set reuse [expr {[lindex $argv 0] eq "-reuse"}]
set corners [lrange $argv $reuse end]
if {$corners eq {}} {
    set corners {tt ss_hot ss_cold ff_cold}
}
set work [file join $root build records]

proc fail {message} {
    puts stderr "records: $message"
    exit 1
}

proc ngspice {folder deck} {
    if {[catch {exec sh -c "cd $folder && ngspice -b $deck" 2>@1} output]} {
        fail "ngspice failed on $folder/$deck: [string range $output end-400 end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|fatal|timestep too small|no convergence} $line]} {
            fail "ngspice on $folder/$deck: $line"
        }
    }
    write_text [file join $folder [file rootname $deck].log] $output
    return $output
}

proc rows {output tag count} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp "^$tag\\s+(.*)$" $line -> values]} {
            if {[llength $values] != $count} {
                fail "'$line' has [llength $values] fields, not $count"
            }
            lappend result $values
        }
    }
    if {$result eq {}} {
        fail "no $tag rows"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Fits, one model bench run per corner
# ------------------------------------------------------------------------------

file mkdir $work
set jobs {}
# -reuse keeps a fit that finished cleanly, for re-running the records alone.
foreach corner $corners {
    set out [file join $work fit.$corner]
    set log [file join $work fit.$corner.log]
    if {$reuse && [file exists $log] && [regexp -line "^model $corner: s21_error_db=" [read_text $log]]} {
        continue
    }
    file delete -force $out
    lappend jobs [list $corner model $corner $out]
}
foreach {corner output} [sim_runs $jobs $slots records] {
    write_text [file join $work fit.$corner.log] $output
}

# ------------------------------------------------------------------------------
# Model decks
# ------------------------------------------------------------------------------
# The source is a differential 100 ohm port whose available power rises in
# steps. Every window spans whole periods of the tones it measures.

set fourier {
define cosine(x, t, f) 2*mean((x[1,length(x)-1]*cos(2*pi*f*t[1,length(t)-1]) + x[0,length(x)-2]*cos(2*pi*f*t[0,length(t)-2]))*(t[1,length(t)-1] - t[0,length(t)-2]))*(length(x) - 1)/(2*(t[length(t)-1] - t[0]))
define sine(x, t, f) 2*mean((x[1,length(x)-1]*sin(2*pi*f*t[1,length(t)-1]) + x[0,length(x)-2]*sin(2*pi*f*t[0,length(t)-2]))*(t[1,length(t)-1] - t[0,length(t)-2]))*(length(x) - 1)/(2*(t[length(t)-1] - t[0]))
define average(x, t) mean((x[1,length(x)-1] + x[0,length(x)-2])*(t[1,length(t)-1] - t[0,length(t)-2]))*(length(x) - 1)/(2*(t[length(t)-1] - t[0]))
}

set circuit {
vsupply vcc 0 {vdd}
iref iref 0 1m
nmodel port_p port_n out_p out_n det_p det_n iref vcc 0 booster_model
rsourcep sourcep port_p 50
rsourcen sourcen port_n 50
rload out_p out_n 100
rdetp det_p 0 100k
rdetn det_n 0 100k
}

# window: rows of the window ending at stop, spanning span seconds
set window {
  let last    = nint(mean(time le stop)*length(time)) - 1
  let start   = time[last] - span
  let first   = nint(mean(time lt start)*length(time))
  let t_w     = time[first - 1,last]
  let blend   = (start - t_w[0])/(t_w[1] - t_w[0])
  let t_w[0]  = start
  let out_w   = vout[first - 1,last]
  let src_w   = vsrc[first - 1,last]
  let det_w   = vdet[first - 1,last]
  let out_w[0] = out_w[0] + blend*(out_w[1] - out_w[0])
  let src_w[0] = src_w[0] + blend*(src_w[1] - src_w[0])
  let det_w[0] = det_w[0] + blend*(det_w[1] - det_w[0])
}

# Each deck steps the drive from first_dbm by step_db every step_time and
# reads every step over a window of span seconds at its end.
proc record_deck {params title first step_db step_time steps span tones readings} {
    global fourier circuit window
    set stop [expr {$steps * $step_time}]
    format {* %s record of the model
.param vdd = %s
%s
%s
.param first_dbm = %s
.param step_db = %s
.param step_time = %s
bsourcep sourcep 0 v = sqrt(0.2*pow(10, ({first_dbm} + {step_db}*max(0, floor(time/{step_time}) - 1
+ + min(1, (time - floor(time/{step_time})*{step_time})/20p)))/10))*(%s)
bsourcen sourcen 0 v = -v(sourcep)
.control
set num_threads=1
%s
tran 0.13157894737p %s 0 0.13157894737p
let vout = v(out_p) - v(out_n)
let vsrc = v(sourcep) - v(sourcen)
let vdet = v(det_p) - v(det_n)
let span = %s
let step = 0
while step lt %d
  let stop = (step + 1)*%s
%s
  let level = %s + %s*step
%s
  let step = step + 1
end
.endc
.end} $title [dict get $params vdd] [dict get $params card] $circuit $first $step_db $step_time \
        [join [lmap tone $tones { format "sin(2*pi*%s*time)" $tone }] " + "] $fourier $stop $span \
        $steps $step_time $window $first $step_db $readings
}

# single tone, 1 dB steps of 0.3 ns from -30 to +12 dBm
proc single_deck {params} {
    record_deck $params single-tone -30 1 0.3e-9 43 10/190e9 {190e9} {  let pout = 10*log10((cosine(out_w, t_w, 190e9)^2 + sine(out_w, t_w, 190e9)^2)/200/1e-3)
  let phase = 180/pi*(cph(cosine(out_w, t_w, 190e9) - j(sine(out_w, t_w, 190e9))) - cph(cosine(src_w, t_w, 190e9) - j(sine(src_w, t_w, 190e9))))
  let det = 1e3*average(det_w, t_w)
  echo single $&level $&pout $&phase $&det}
}

# two tones at 189.5 and 190.5 GHz, each -36 to -6 dBm in 2 dB steps of 2 ns
proc two_tone_deck {params} {
    record_deck $params two-tone -36 2 2e-9 16 1e-9 {189.5e9 190.5e9} {  let low  = 10*log10((cosine(out_w, t_w, 189.5e9)^2 + sine(out_w, t_w, 189.5e9)^2)/200/1e-3)
  let high = 10*log10((cosine(out_w, t_w, 190.5e9)^2 + sine(out_w, t_w, 190.5e9)^2)/200/1e-3)
  let im_low  = 10*log10((cosine(out_w, t_w, 188.5e9)^2 + sine(out_w, t_w, 188.5e9)^2)/200/1e-3 + 1e-30)
  let im_high = 10*log10((cosine(out_w, t_w, 191.5e9)^2 + sine(out_w, t_w, 191.5e9)^2)/200/1e-3 + 1e-30)
  echo tones $&level $&low $&high $&im_low $&im_high}
}

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

set report "Records through the Verilog-A model fitted at each corner (make records).\n"
append report "None of these figures comes from the transistors.\n"
foreach corner $corners {
    # signoff sim exits non-zero on a missed row too, so the fit counts as
    # made when the bench printed its figures.
    if {![regexp -line "^model $corner: s21_error_db=" [read_text [file join $work fit.$corner.log]]]} {
        fail "the model fit at $corner failed, see $work/fit.$corner.log"
    }
    set fit [file join $work fit.$corner]
    set parameters [file join $fit spec model $corner model.params]
    if {![file exists $parameters]} {
        fail "no $parameters"
    }
    if {![regexp -line {^\.param vdd=(\S+)} [read_text [file join $fit spec model $corner header.spice]] -> vdd]} {
        fail "no supply in the header of the fit at $corner"
    }
    set params [dict create card [string trim [read_text $parameters]] vdd $vdd]
    set folder [file join $work $corner]
    file mkdir $folder
    file copy -force [file join $fit spice .spiceinit] $folder
    write_text [file join $folder single.sp] [single_deck $params]
    write_text [file join $folder two_tone.sp] [two_tone_deck $params]
    set single [rows [ngspice $folder single.sp] single 4]
    set tones [rows [ngspice $folder two_tone.sp] tones 5]

    append report "\n$corner: level_dbm pout_dbm gain_db am_pm_deg detector_mv\n"
    lassign [lindex $single 0] level0 pout0 phase0
    set gain0 [expr {$pout0 - $level0}]
    set op1db ""
    set am_pm 0.0
    set previous ""
    foreach row $single {
        lassign $row level pout phase det
        set shift [expr {$phase - $phase0}]
        set shift [expr {$shift - 360.0 * round($shift / 360.0)}]
        append report [format "%s %6.1f %8.3f %7.3f %8.3f %9.3f\n" $corner $level $pout \
            [expr {$pout - $level}] $shift $det]
        set gain [expr {$pout - $level}]
        if {$op1db eq "" && $gain <= $gain0 - 1.0} {
            lassign $previous before_pout before_gain
            set fraction [expr {($before_gain - $gain0 + 1.0) / ($before_gain - $gain)}]
            set op1db [expr {$before_pout + $fraction * ($pout - $before_pout)}]
        }
        if {$op1db eq ""} {
            set am_pm [expr {max($am_pm, abs($shift))}]
        }
        set previous [list $pout $gain]
    }
    if {$op1db eq ""} {
        fail "the model at $corner does not reach its 1 dB point"
    }
    append report "\n$corner: tone_dbm pout_189.5 pout_190.5 im3_188.5 im3_191.5 (dBm)\n"
    foreach row $tones {
        append report [format "%s %6.1f %8.3f %8.3f %9.3f %9.3f\n" $corner {*}$row]
    }

    # Below its knee the Rapp limiter has no third-order term, so IM3 rises
    # faster than 3 dB per dB and no intercept is quoted.
    set im3 {}
    foreach row $tones {
        lassign $row level low high im_low im_high
        if {$level == -20.0 || $level == -12.0} {
            lappend im3 [format "%.1f dBc at %g dBm per tone" \
                [expr {max($im_low, $im_high) - min($low, $high)}] $level]
        }
    }
    append report [format "\n%s: output 1 dB point %.2f dBm, AM-PM up to it %.2f deg, IM3 %s\n" \
        $corner $op1db $am_pm [join $im3 " and "]]
}
write_text [file join $work records.txt] $report
puts $report
