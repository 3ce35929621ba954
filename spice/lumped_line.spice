* ==============================================================================
* lumped_line.spice   line section with skin-effect loss
* ==============================================================================
* The series loss follows the square root of frequency from about 20 to
* 300 GHz, from a DC resistance of r0/20 and two R-L sections with corners at
* 0.1 and 1.2 times f0. The values are scaled so that the impedance at f0 is
* exactly j*2*pi*f0*l + r0 (r0 = 2*pi*f0*l/q), as the network design assumes.
* The shunted inductors add internal inductance below f0, 0.25 l at DC.
*
* Frequency (GHz)    0       20      100     190     300
* R / r0             0.050   0.307   0.695   1.000   1.267
* L / l              1.254   1.129   1.018   1.000   0.988
* Q at q = 20        -       7.7     15.4    20.0    24.6

.subckt lumped_line a b l=10p q=20 f0=190e9

* ------------------------------------------------------------------------------
* Loss at f0 and its split
* ------------------------------------------------------------------------------
.param w0     = {6.283185*f0}
.param r0     = {w0*l/q}
.param rdcval = {r0/20}
.param scale  = {0.95/(0.4/(1 + 0.1*0.1) + 1/(1 + 1.2*1.2))}
.param r1val  = {0.4*scale*r0}
.param r2val  = {scale*r0}
.param l1val  = {r1val/(0.1*w0)}
.param l2val  = {r2val/(1.2*w0)}
.param lval   = {l - l1val*0.1*0.1/(1 + 0.1*0.1) - l2val*1.2*1.2/(1 + 1.2*1.2)}

* ------------------------------------------------------------------------------
* Series chain
* ------------------------------------------------------------------------------
* lseries carries the whole line current, so its branch can be probed.
lseries   a       inner1  {lval}
rdc       inner1  inner2  {rdcval}
lskin1    inner2  inner3  {l1val}
rskin1    inner2  inner3  {r1val}
lskin2    inner3  b       {l2val}
rskin2    inner3  b       {r2val}

.ends lumped_line
