* ==============================================================================
* fourier.spice   190 GHz Fourier coefficients of sampled waveforms
* ==============================================================================
* Included ahead of a deck's own control block, which then calls these on a
* window of raw time points. Each is the trapezoidal rule over the window.

.control
define in_phase(x, t) 2*mean((x[1,length(x)-1]*cos(2*pi*190e9*t[1,length(t)-1]) + x[0,length(x)-2]*cos(2*pi*190e9*t[0,length(t)-2]))*(t[1,length(t)-1] - t[0,length(t)-2]))*(length(x) - 1)/(2*(t[length(t)-1] - t[0]))
define quadrature(x, t) 2*mean((x[1,length(x)-1]*sin(2*pi*190e9*t[1,length(t)-1]) + x[0,length(x)-2]*sin(2*pi*190e9*t[0,length(t)-2]))*(t[1,length(t)-1] - t[0,length(t)-2]))*(length(x) - 1)/(2*(t[length(t)-1] - t[0]))
define average(x, t) mean((x[1,length(x)-1] + x[0,length(x)-2])*(t[1,length(t)-1] - t[0,length(t)-2]))*(length(x) - 1)/(2*(t[length(t)-1] - t[0]))
.endc
