# ==============================================================================
# microstrip.tcl   TopMetal2 line over Metal1 ground
# ==============================================================================
# Hammerstad and Jensen's microstrip formulas with the strip thickness
# correction, on the kit's typical stack: 14.11 um of oxide (er 4.1) from the
# top of Metal1 to the bottom of TopMetal2, which is 3 um thick. The oxide and
# nitride cover above the strip is not counted, so z0 comes out a few percent
# high and the effective permittivity a little low.

namespace eval microstrip {
    variable height    14.11e-6
    variable thickness 3.0e-6
    variable epsilon   4.1
    variable light     2.99792458e8
}

proc microstrip::free_space_z0 {u} {
    set pi [expr {acos(-1.0)}]
    set f [expr {6.0 + (2.0 * $pi - 6.0) * exp(-pow(30.666 / $u, 0.7528))}]
    expr {60.0 * log($f / $u + sqrt(1.0 + 4.0 / ($u * $u)))}
}

# z0 in ohm and effective permittivity of a strip of the given width (m)
proc microstrip::line {width} {
    variable height
    variable thickness
    variable epsilon
    set pi [expr {acos(-1.0)}]
    set t [expr {$thickness / $height}]
    set u [expr {$width / $height}]
    set coth [expr {1.0 / tanh(sqrt(6.517 * $u))}]
    set du1 [expr {$t / $pi * log(1.0 + 4.0 * exp(1.0) / ($t * $coth * $coth))}]
    set dur [expr {0.5 * (1.0 + 1.0 / cosh(sqrt($epsilon - 1.0))) * $du1}]
    set ur [expr {$u + $dur}]
    set a [expr {1.0 + log((pow($ur, 4) + pow($ur / 52.0, 2)) / (pow($ur, 4) + 0.432)) / 49.0
        + log(1.0 + pow($ur / 18.1, 3)) / 18.7}]
    set b [expr {0.564 * pow(($epsilon - 0.9) / ($epsilon + 3.0), 0.053)}]
    set effective [expr {($epsilon + 1.0) / 2.0 + ($epsilon - 1.0) / 2.0 * pow(1.0 + 10.0 / $ur, -$a * $b)}]
    list [expr {[free_space_z0 $ur] / sqrt($effective)}] $effective
}

# Width (m) for a z0, by bisection on the log of the width from 0.1 to 500 um
proc microstrip::width {z0} {
    set low  [expr {log(0.1e-6)}]
    set high [expr {log(500e-6)}]
    if {$z0 > [lindex [line [expr {exp($low)}]] 0] || $z0 < [lindex [line [expr {exp($high)}]] 0]} {
        error "no strip width gives $z0 ohm"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [line [expr {exp($middle)}]] 0] > $z0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {exp(($low + $high) / 2.0)}
}

# Physical length (m) of a line of inductance l (H) and impedance z0
proc microstrip::length {inductance z0} {
    variable light
    lassign [line [width $z0]] impedance effective
    expr {$inductance * $light / ($z0 * sqrt($effective))}
}

# Electrical length in degrees at a frequency
proc microstrip::degrees {inductance z0 frequency} {
    expr {2.0 * acos(-1.0) * $frequency * $inductance / $z0 * 180.0 / acos(-1.0)}
}
