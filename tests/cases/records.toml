# ==============================================================================
# records.toml   corners and benches of the recorded runs
# ==============================================================================
# Runs too long or too special for CI: each block's shortest bench at the
# crossed corners that the specification's ranges allow (make crossed), and
# the load sweep at the typical corner (make loadsweep). It is kept out of
# signoff/ so that CI does not run it.

kind = "models"
kit  = "ihp-sg13g2"

[models]
no_liberty = "a 190 GHz amplifier has no timing arcs; the benches below are run by hand"

[library]
cells     = ["driver_stage", "power_stage", "bias_mirror", "envelope_detector"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name   = "driver_stage"
layout = "build/layout/driver_stage.gds"

[[cell]]
name   = "power_stage"
layout = "build/layout/power_stage.gds"

[[cell]]
name   = "bias_mirror"
layout = "build/layout/bias_mirror.gds"

[[cell]]
name   = "envelope_detector"
layout = "build/layout/envelope_detector.gds"

[spice]
options = "reltol=1e-4"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

# fast devices hot at the low supply, slow devices cold at the high supply,
# and the passives at the opposite corner to the transistors

[[corner]]
name    = "ff_hot_low"
process = "ff"
vdd     = 1.14
temp    = 85
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"

[[corner]]
name    = "ss_cold_high"
process = "ss"
vdd     = 1.26
temp    = -20
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "fast_passives"
process = "ss"
vdd     = 1.2
temp    = 27
res     = "bcs"
cap     = "bcs"
hbt     = "wcs"

[[corner]]
name    = "slow_passives"
process = "ff"
vdd     = 1.2
temp    = 27
res     = "wcs"
cap     = "wcs"
hbt     = "bcs"

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

[[bench]]
name = "sparam"
deck = "benches/sparam.sp"

[[bench]]
name    = "stage"
command = "tclsh benches/stage.tcl power"
cell    = ["power_stage", "bias_mirror"]

[[bench]]
name    = "driver"
command = "tclsh benches/stage.tcl driver"
cell    = ["driver_stage", "bias_mirror"]

[[bench]]
name = "idle"
deck = "benches/idle.sp"

[[bench]]
name = "detector"
deck = "benches/detector.sp"

# Gain and output power against the load, for the record of the power stage
# load choice
[[bench]]
name = "loadsweep"
deck = "benches/loadsweep.sp"

[[bench]]
name       = "powerup"
deck       = "benches/powerup.sp"
as_printed = ["ringing_dm_mv", "ringing_cm_mv"]

[[bench]]
name       = "powerup_balun"
deck       = "benches/powerup_balun.sp"
as_printed = ["ringing_dm_mv", "ringing_cm_mv"]
