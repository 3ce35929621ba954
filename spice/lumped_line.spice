* ==============================================================================
* lumped_line.spice   transmission-line section as L with series R
* ==============================================================================
* The series R is fixed at the value that gives quality factor q at f0, so the
* line's Q rises with frequency as a real line's does. Its DC drop is therefore
* pessimistic for a feed line.

.subckt lumped_line a b l=10p q=20 f0=190e9
l1 a mid {l}
r1 mid b {6.283185*f0*l/q}
.ends lumped_line
