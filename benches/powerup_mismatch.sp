* powerup_mismatch: ringing of booster after power-up and kicks, 200 ohm source, 25 ohm load
* ==============================================================================
* powerup_mismatch.sp   time-domain stability, mismatched resistive ports
* ==============================================================================

.param balun    = 0
.param source_r = 200
.param load_r   = 25

.control
set termination = mismatched
.endc

.include powerup_kicks.spice
.end
