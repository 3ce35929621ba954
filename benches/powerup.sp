* powerup: ringing of booster after power-up and kicks, floating ports
* ==============================================================================
* powerup.sp   time-domain stability, floating 100 ohm ports
* ==============================================================================

.param balun    = 0
.param source_r = 100
.param load_r   = 100

.control
set termination = floating
.endc

.include powerup_kicks.spice
.end
