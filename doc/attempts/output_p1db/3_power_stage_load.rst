.. ==============================================================================
.. 3_power_stage_load.rst   attempt 3 on output_p1db, power-stage load
.. ==============================================================================

output_p1db, attempt 3: a lower power-stage load
================================================

With the currents of attempt 2, the networks were solved again with the power
stage's collector load held under 60 ohm per side (``tclsh tools/solve.tcl
-extracted power_stage -rounds 8 -load 60``, from about 95 ohm), in a copy of
revision f609f1e whose power stage was redrawn and extracted at the new sizes
(Design failures, entry 18). It was measured with ``signoff sim
signoff/booster.toml compress --corner C`` at each corner.

The output 1 dB point was +3.99 dBm at tt, -0.19 dBm at ss_hot, +2.33 dBm at
ss_cold and +6.01 dBm at ff_cold. The power stage's boost fell to 0.07 dB at
tt and -0.25 dB at ss_hot, and the driver margin to -0.62 dB at ss_hot. The
change was not kept.
