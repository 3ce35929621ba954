* powerup_balun: ringing of booster after power-up and kicks, baluns
* ==============================================================================
* powerup_balun.sp   time-domain stability, centre-tapped baluns on both ports
* ==============================================================================

* The balun secondaries carry 100 ohm of their own, so source_r and load_r
* are cut off.
.param balun    = 1
.param source_r = 100
.param load_r   = 100

.control
set termination = balun
.endc

.include powerup_kicks.spice
.end
