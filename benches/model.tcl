#!/usr/bin/env tclsh
# ==============================================================================
# model.tcl   Verilog-A model fitted and compared with the transistors
# ==============================================================================
# Run by the sign-off tool, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR, and loads the compiled model through its own .spiceinit.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools text.tcl]
source [file join $root model fit.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
cd $env(SIGNOFF_DIR)

# A singular matrix met on the way to the operating point is only a warning,
# since gmin stepping follows.
proc ngspice {deck} {
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        fail "ngspice failed on $deck: [string range $output end-400 end]"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|fatal|timestep too small|iteration limit|no convergence} $line]} {
            fail "ngspice on $deck: $line"
        }
    }
    write_text [file rootname $deck].log $output
    return $output
}

# ------------------------------------------------------------------------------
# Blocks from the top cell's instances
# ------------------------------------------------------------------------------
# The driver block runs from the input port to the power stage's input (pin),
# the power block from there to the output port with the detector on it. The
# top cell's instances are sorted by the cell they place: the input network,
# driver and interstage network go to the front, the power stage, output
# network and detector to the back, and a lead to the block whose nets it
# joins. Each block carries its own bias mirror and decoupling.

set booster [read_text [file join $root spice booster.spice]]
if {![regexp {(?w)^\.subckt booster\s[^\n]*\n(.*?)^\.ends booster} $booster -> body]} {
    fail "no .subckt booster in booster.spice"
}
set instances {}
foreach line [split $body \n] {
    if {[regexp {^\s*(\*|$)} $line]} {
        continue
    }
    if {[string index $line 0] eq "+"} {
        lset instances end "[lindex $instances end] [string range $line 1 end]"
    } else {
        lappend instances $line
    }
}

set places {
    input_network       front
    driver_core         front
    interstage_network  front
    power_core          back
    output_network      back
    envelope_detector   back
    bias_mirror         shared
}
set front {}
set back {}
set shared {}
set leads {}
set nets [dict create front {} back {}]
foreach instance $instances {
    set words [regexp -all -inline {\S+} $instance]
    set cell ""
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            set cell $word
        } else {
            break
        }
    }
    if {[dict exists $places $cell]} {
        set place [dict get $places $cell]
        lappend $place $instance
        if {$place ne "shared"} {
            dict lappend nets $place {*}[lrange $words 1 end-1]
        }
    } elseif {$cell eq "lumped_lead"} {
        lappend leads $instance
    } elseif {[regexp -nocase {^x\S+\s+vcc\s} $instance] || [regexp -nocase {^x\S+\s+vdec\s} $instance]} {
        lappend shared $instance
    } else {
        fail "booster.spice places $cell, which the model bench cannot sort into a block"
    }
}
foreach lead $leads {
    set net [lindex [regexp -all -inline {\S+} $lead] 1]
    if {$net in [dict get $nets front]} {
        lappend front $lead
    } elseif {$net in [dict get $nets back]} {
        lappend back $lead
    } else {
        fail "the lead '$lead' joins neither block"
    }
}
foreach place {front back} {
    if {[llength [set $place]] < 3} {
        fail "the $place block of booster.spice has too few instances"
    }
}
set front [concat $front $shared]
set back [concat $back $shared]
write_text blocks.spice [format {* driver and power blocks of booster
.subckt model_front in_p in_n pin_p pin_n iref vcc gnd
%s
.ends model_front

.subckt model_back pin_p pin_n out_p out_n det_p det_n iref vcc gnd
%s
.ends model_back} [join $front \n] [join $back \n]]

set includes [format {.include %s
.include %s
.include %s
.include %s
.include %s
} $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root spice lumped_line.spice] \
    [file join $root spice booster.spice] [file join $env(SIGNOFF_DIR) blocks.spice]]

# With every cell extracted, gmin stepping from the start (noopiter) passed a
# base feed resistor through a current that set off the kit's jmax warning in
# the amplifier's deck at tt, while the direct iteration converges at every
# corner without one, so the operating point takes ngspice's default path.
set supply {vsupply supply 0 {vdd}
rsupply supply vcc 0.2
iref iref 0 1m
rref iref 0 100k
}

# ------------------------------------------------------------------------------
# Small signal
# ------------------------------------------------------------------------------
# Two-ports in 100 ohm differential, 100 to 300 GHz in 1 GHz steps, for the
# two blocks and, for the comparison only, the whole amplifier, whose S21 is
# held against the model's at 190 GHz and from 175 to 205 GHz.

proc two_port {name instance} {
    global includes supply
    write_text $name.sp [format {* %s two-port
%s%s%s
vport1 port1p port1n dc 0 ac 1 portnum 1 z0 100
vport2 port2p port2n dc 0 ac 0 portnum 2 z0 100
rfloat1 port1p 0 1g
rfloat2 port2p 0 1g
.csparam Rbase=100
.control
set num_threads=1
op
print i(vsupply) v(iref)
sp lin 201 100e9 300e9
wrs2p %s.s2p
.endc
.end} $name $includes $supply $instance $name]
    set output [ngspice $name.sp]
    if {![regexp -line {^i\(vsupply\) = (\S+)} $output -> current]
            || ![regexp -line {^v\(iref\) = (\S+)} $output -> pin]} {
        fail "$name printed no operating point"
    }
    list [expr {-$current}] $pin
}

lassign [two_port front {xblock port1p port1n port2p port2n iref vcc 0 model_front
}] front_current iref_voltage
lassign [two_port back {xblock port1p port1n port2p port2n det_p det_n iref vcc 0 model_back
rdetp det_p 0 100k
rdetn det_n 0 100k
}] back_current

foreach name {front back} {
    if {[catch {fit::read_touchstone $name.s2p} ${name}_data]} {
        fail "the $name block's two-port: [set ${name}_data]"
    }
}

# The power block's input at 190 GHz loads the driver block's drive sweep.
if {[catch {fit::input_impedance $back_data 190e9} impedance]} {
    fail "the power block's input: $impedance"
}
lassign $impedance load_r load_x
set omega [expr {2.0 * acos(-1.0) * 190e9}]
if {$load_x < 0.0} {
    set load_element [format "cload loadmid port2n %.6g" [expr {-1.0 / ($omega * $load_x)}]]
} else {
    set load_element [format "lload loadmid port2n %.6g" [expr {$load_x / $omega}]]
}

# ------------------------------------------------------------------------------
# Drive sweeps
# ------------------------------------------------------------------------------
# One transient rises in steps of step_db and step_time from first_dbm
# available at the differential 100 ohm source. Each step prints the 190 GHz
# amplitude of every listed differential voltage over its last 10 periods and
# the mean of every listed level.

proc sweep_deck {name circuit first step_db steps step_time amplitudes levels {early ""}} {
    global includes supply root
    set saves {}
    set columns {}
    set final ""
    set opening ""
    foreach {label plus minus} [concat $amplitudes $levels] {
        lappend saves $plus
        set wave "v($plus)\[first - 1,last\]"
        if {$minus ne ""} {
            lappend saves $minus
            append wave " - v($minus)\[first - 1,last\]"
        }
        set reading [expr {$label in $amplitudes
            ? "sqrt(in_phase(wave, span)^2 + quadrature(wave, span)^2)" : "average(wave, span)"}]
        append final [format "  let wave = %s\n  let wave\[0\] = wave\[0\] + blend*(wave\[1\] - wave\[0\])\n  let %s = %s\n" \
            $wave $label $reading]
        lappend columns $label
        if {$early ne "" && $label ni $amplitudes} {
            append opening [format "  let wave = %s\n  let wave\[0\] = wave\[0\] + blend*(wave\[1\] - wave\[0\])\n  let %s_early = %s\n" \
                $wave $label $reading]
            lappend columns ${label}_early
        }
    }
    set echo "echo row \$&step \$&level"
    foreach label $columns {
        append echo " \$&$label"
    }

    # Each window spans exactly 10 periods, opened by a point interpolated
    # onto its start.
    set window {  let first   = nint(mean(time lt start)*length(time))
  let span    = time[first - 1,last]
  let blend   = (start - span[0])/(span[1] - span[0])
  let span[0] = start
}
    set measures "  let last    = nint(mean(time le (step + 1)*sweep_step_time)*length(time)) - 1\n"
    append measures "  let start   = time\[last\] - 10/190e9\n" $window $final
    if {$opening ne ""} {
        append measures "  let last    = nint(mean(time le step*sweep_step_time + $early)*length(time)) - 1\n"
        append measures "  let start   = time\[last\] - 10/190e9\n" $window $opening
    }

    write_text $name.sp [format {* %s drive sweep
.include %s
%s%s%s
.param first_dbm = %s
.param step_db   = %s
.param step_time = %s
.param ramp_time = 20p
.csparam sweep_first_dbm = {first_dbm}
.csparam sweep_step_db   = {step_db}
.csparam sweep_steps     = %d
.csparam sweep_step_time = {step_time}

rsourcep sourcep port1p 50
rsourcen sourcen port1n 50
bsourcep sourcep 0 v = sqrt(0.2*pow(10, ({first_dbm} + {step_db}*max(0, floor(time/{step_time}) - 1
+ + min(1, (time - floor(time/{step_time})*{step_time})/{ramp_time})))/10))*sin(2*pi*190e9*time)
bsourcen sourcen 0 v = -v(sourcep)

.control
set num_threads=1
save %s
let sweep_stop = sweep_steps*sweep_step_time
tran 0.13157894737p $&sweep_stop 0 0.13157894737p
if time[length(time) - 1] lt sweep_stop*(1 - 1e-9)
  echo Error: the transient is shorter than the sweep
  quit 1
end
echo columns step level %s
let step = 0
while step lt sweep_steps
  let level   = sweep_first_dbm + sweep_step_db*step
%s  %s
  let step = step + 1
end
.endc
.end} $name [file join $root benches fourier.spice] $includes $supply $circuit $first $step_db $step_time \
        $steps [lsort -unique $saves] $columns $measures $echo]
    set output [ngspice $name.sp]
    set rows {}
    foreach line [split $output \n] {
        if {[regexp {^row\s+(.*)$} $line -> values]} {
            lappend rows $values
        }
    }
    if {[llength $rows] != $steps} {
        fail "$name printed [llength $rows] steps, not $steps"
    }
    return $rows
}

set front_rows [sweep_deck front_sweep [format {xblock port1p port1n port2p port2n iref vcc 0 model_front
rload port2p loadmid %.6g
%s
} $load_r $load_element] -30 2 19 0.2n \
    {input port1p port1n output port2p port2n} {}]

set back_rows [sweep_deck back_sweep {xblock port1p port1n out_p out_n det_p det_n iref vcc 0 model_back
rload out_p out_n 100
rdetp det_p 0 100k
rdetn det_n 0 100k
} -26 2 19 0.2n {input port1p port1n output out_p out_n} {}]

# The detector on the output port alone, with the 100 ohm load, held longer
# at each level for its output filter.
set detector_rows [sweep_deck detector_sweep {xbias iref bias_driver bias_power bias_detector vcc 0 bias_mirror
xdetector port1p port1n det_p det_n bias_detector vcc 0 envelope_detector
rload port1p port1n 100
rdetp det_p 0 100k
rdetn det_n 0 100k
} -30 3 12 0.6n {input port1p port1n} {detector det_p det_n common det_p {}} 0.15e-9]

# The mirror is in every block. The driver and power blocks less the detector
# block (mirror and detector) count the mirror once and both stages, and
# leave out the detector's own idle current.
write_text detector_op.sp [format {* detector block operating point
%s%s
xbias iref bias_driver bias_power bias_detector vcc 0 bias_mirror
xdetector out_p out_n det_p det_n bias_detector vcc 0 envelope_detector
rload out_p out_n 100
rout out_p 0 1g
rdetp det_p 0 100k
rdetn det_n 0 100k
.control
set num_threads=1
op
print i(vsupply)
.endc
.end} $includes $supply]
if {![regexp -line {^i\(vsupply\) = (\S+)} [ngspice detector_op.sp] -> detector_current]} {
    fail "the detector block printed no operating point"
}
set detector_current [expr {-$detector_current}]
set supply_current [expr {$front_current + $back_current - $detector_current}]

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

if {[catch {fit::model $front_data $back_data $front_rows $back_rows $detector_rows 0.15e-9 0.6e-9} parameters]} {
    fail "fit: $parameters"
}
# The model's pin sits where the driver block's mirror holds it with 1 mA
# drawn, behind 100 ohm, and its supply current follows the reference.
if {![regexp -line {^\.param vdd=(\S+)} [read_text $env(SIGNOFF_HEADER)] -> vdd]} {
    fail "no supply in $env(SIGNOFF_HEADER)"
}
dict set parameters iref_drop [expr {$vdd - $iref_voltage - 1e-3 * 100.0}]
dict set parameters iref_r 100.0
dict set parameters supply_per_iref [expr {$supply_current / 1e-3}]
set model_line "nmodel in_p in_n out_p out_n det_p det_n iref vcc 0 booster_model"
set card ".model booster_model booster"
dict for {name value} $parameters {
    append card [format " %s=%.8g" $name $value]
}
write_text model.params $card

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

set model_supply {vsupply vcc 0 {vdd}
iref iref 0 1m
}
write_text model_sp.sp [format {* model two-port
.include %s
%s
%s%s
rdetp det_p 0 100k
rdetn det_n 0 100k
vport1 in_p in_n dc 0 ac 1 portnum 1 z0 100
vport2 out_p out_n dc 0 ac 0 portnum 2 z0 100
.control
set num_threads=1
sp lin 201 100e9 300e9
let s21_db = db(s_2_1)
set wr_singlescale
wrdata model_s21.txt s21_db
.endc
.end} $env(SIGNOFF_HEADER) $card $model_supply $model_line]
ngspice model_sp.sp

# The 3 dB band is the contiguous passband around 190 GHz, 3 dB below its own
# peak, as the sparam bench takes it.
set frequencies {}
set gains {}
if {[file exists model_s21.txt]} {
    foreach line [split [read_text model_s21.txt] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 2 && [fit::is_number [lindex $fields 0]]
                && [fit::is_number [lindex $fields 1]]} {
            lappend frequencies [lindex $fields 0]
            lappend gains [lindex $fields 1]
        } elseif {[llength $fields] > 0} {
            fail "model_s21.txt: unparsed line '$line'"
        }
    }
}
if {[llength $gains] != 201} {
    fail "the model's two-port wrote [llength $gains] points, not 201"
}
set carrier [lsearch -exact -real $frequencies 190e9]
if {$carrier < 0} {
    fail "the model's two-port has no point at 190 GHz"
}
set model_s21 [lindex $gains $carrier]
set low $carrier
set high $carrier
set peak $model_s21
set grown 1
while {$grown} {
    set grown 0
    if {$low > 0 && [lindex $gains $low-1] >= $peak - 3.0} {
        incr low -1
        set peak [expr {max($peak, [lindex $gains $low])}]
        set grown 1
    }
    if {$high < 200 && [lindex $gains $high+1] >= $peak - 3.0} {
        incr high
        set peak [expr {max($peak, [lindex $gains $high])}]
        set grown 1
    }
}
while {[lindex $gains $low] < $peak - 3.0} { incr low }
while {[lindex $gains $high] < $peak - 3.0} { incr high -1 }
set low_ghz  [expr {[lindex $frequencies $low] / 1e9}]
set high_ghz [expr {[lindex $frequencies $high] / 1e9}]

set model_rows [sweep_deck model_sweep [format {%s
nmodel port1p port1n out_p out_n det_p det_n iref vcc 0 booster_model
rload out_p out_n 100
rdetp det_p 0 100k
rdetn det_n 0 100k
} $card] -30 1 40 0.2n {input port1p port1n output out_p out_n} {detector det_p det_n}]

two_port amplifier {xdut port1p port1n port2p port2n det_p det_n iref vcc 0 booster
rdetp det_p 0 100k
rdetn det_n 0 100k
}
if {[catch {
    set amplifier_data [fit::read_touchstone amplifier.s2p]
    set amplifier_s21 [fit::s21_db $amplifier_data 190e9]
} message]} {
    fail "the amplifier's two-port: $message"
}

# Band error from both curves, 175 to 205 GHz
set model_curve {}
foreach frequency $frequencies gain $gains {
    lappend model_curve $frequency $gain
}
if {[catch {fit::band_error $model_curve [fit::s21_curve $amplifier_data] 175e9 205e9} band]} {
    fail "model against transistors over the band: $band"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

if {[catch {fit::large_signal $model_rows} large]} {
    fail "the model's sweep: $large"
}
set figures [list \
    s21_error_db         [expr {abs($model_s21 - $amplifier_s21)}] \
    s21_band_error_db    [dict get $band error_db] \
    s21_band_worst_ghz   [expr {[dict get $band frequency] / 1e9}] \
    gain_190_db          $model_s21 \
    transistor_s21_db    $amplifier_s21 \
    bandwidth_3db_ghz    [expr {$high_ghz - $low_ghz}] \
    op1db_dbm            [dict get $large op1db_dbm] \
    psat_dbm             [dict get $large psat_dbm] \
    detector_slope_mv_db [dict get $large detector_slope_mv_db]]
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
