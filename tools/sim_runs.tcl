# ==============================================================================
# sim_runs.tcl   signoff sim runs in parallel for the project's scripts
# ==============================================================================

# ------------------------------------------------------------------------------
# Job count
# ------------------------------------------------------------------------------
# Takes "-jobs N" out of the named argument list and returns N, or the number
# of cores when the option is absent.

proc take_jobs {arguments_name} {
    upvar 1 $arguments_name arguments
    set at [lsearch -exact $arguments -jobs]
    if {$at < 0} {
        if {[catch {exec nproc} count]} {
            error "nproc failed, give -jobs N: $count"
        }
        return [string trim $count]
    }
    set count [lindex $arguments [expr {$at + 1}]]
    if {!([string is integer -strict $count] && $count > 0)} {
        error "-jobs takes a positive count, not '$count'"
    }
    set arguments [lreplace $arguments $at [expr {$at + 1}]]
    return $count
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# jobs is a list of {key bench corner folder}. Each runs as
# `signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1 --out FOLDER`,
# at most slots at a time, and the result maps each key to the
# run's output. signoff sim exits 1 when a row misses, so the caller judges a
# run by what it printed and wrote.
proc sim_runs {jobs slots {tag sim} {config signoff/booster.toml}} {
    global sim_output sim_running
    array unset sim_output
    set pending $jobs
    set sim_running 0
    while {[llength $pending] > 0 || $sim_running > 0} {
        while {$sim_running < $slots && [llength $pending] > 0} {
            set pending [lassign $pending job]
            lassign $job key bench corner folder
            set sim_output($key) ""
            set channel [open |[list signoff sim $config $bench --corner $corner \
                --samples 0 -j 1 --out $folder 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list sim_collect $channel $key]
            incr sim_running
            puts "$tag: $bench at $corner"
        }
        vwait sim_running
    }
    array get sim_output
}

proc sim_collect {channel key} {
    global sim_output sim_running
    append sim_output($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    incr sim_running -1
}
