* ==============================================================================
* lumped_line.spice   line and lead sections with skin-effect loss
* ==============================================================================
* lumped_lead is a series inductance with skin-effect loss. Its series loss
* follows the square root of frequency from about 20 to 300 GHz, from a DC
* resistance of r0/20 and two R-L sections with corners at 0.1 and 1.2 times
* f0. The values are scaled so that the impedance at f0 is exactly
* j*2*pi*f0*l + r0 (r0 = 2*pi*f0*l/q). The shunted inductors add internal
* inductance below f0, 0.25 l at DC.
*
* Frequency (GHz)    0       20      100     190     300
* R / r0             0.050   0.307   0.695   1.000   1.267
* L / l              1.254   1.129   1.018   1.000   0.988
* Q at q = 20        -       7.7     15.4    20.0    24.6
*
* lumped_line is a TopMetal2 line over the Metal1 ground: eight lead sections
* of l/8 with the line's capacitance l/z0^2 split half to each end of every
* section. Its electrical length at f0 is 2*pi*f0*l/z0, and it must stay at
* or below 120 degrees, so that no section exceeds 15 degrees and a quarter
* wave shows its z0 within 1 percent (tools/solve.tcl refuses a longer line).
* Drawn wire of an extracted cell is a lumped_lead, since the extraction
* already holds its capacitance.

* ------------------------------------------------------------------------------
* Lead: series inductance with skin-effect loss
* ------------------------------------------------------------------------------

.subckt lumped_lead a b l=10p q=20 f0=190e9
.param w0     = {6.283185*f0}
.param r0     = {w0*l/q}
.param rdcval = {r0/20}
.param scale  = {0.95/(0.4/(1 + 0.1*0.1) + 1/(1 + 1.2*1.2))}
.param r1val  = {0.4*scale*r0}
.param r2val  = {scale*r0}
.param l1val  = {r1val/(0.1*w0)}
.param l2val  = {r2val/(1.2*w0)}
.param lval   = {l - l1val*0.1*0.1/(1 + 0.1*0.1) - l2val*1.2*1.2/(1 + 1.2*1.2)}

* lseries carries the whole lead current, so its branch can be probed.
lseries   a       inner1  {lval}
rdc       inner1  inner2  {rdcval}
lskin1    inner2  inner3  {l1val}
rskin1    inner2  inner3  {r1val}
lskin2    inner3  b       {l2val}
rskin2    inner3  b       {r2val}
.ends lumped_lead

* ------------------------------------------------------------------------------
* Line: eight sections with shunt capacitance
* ------------------------------------------------------------------------------

.subckt lumped_line a b ref l=10p z0=70 q=20 f0=190e9
.param eighth = {l/8}
.param cshunt = {l/(z0*z0)/16}

* The sections at the ends are xa and xb, with the capacitors ca and cb, so
* that a bench can probe the current at either end.
xa        a       j1      lumped_lead l={eighth} q={q} f0={f0}
x2        j1      j2      lumped_lead l={eighth} q={q} f0={f0}
x3        j2      j3      lumped_lead l={eighth} q={q} f0={f0}
x4        j3      j4      lumped_lead l={eighth} q={q} f0={f0}
x5        j4      j5      lumped_lead l={eighth} q={q} f0={f0}
x6        j5      j6      lumped_lead l={eighth} q={q} f0={f0}
x7        j6      j7      lumped_lead l={eighth} q={q} f0={f0}
xb        j7      b       lumped_lead l={eighth} q={q} f0={f0}

ca        a       ref     {cshunt}
c1        j1      ref     {2*cshunt}
c2        j2      ref     {2*cshunt}
c3        j3      ref     {2*cshunt}
c4        j4      ref     {2*cshunt}
c5        j5      ref     {2*cshunt}
c6        j6      ref     {2*cshunt}
c7        j7      ref     {2*cshunt}
cb        b       ref     {cshunt}
.ends lumped_line
