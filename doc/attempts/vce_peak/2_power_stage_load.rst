.. ==============================================================================
.. 2_power_stage_load.rst   attempt 2 on vce_peak, power-stage load
.. ==============================================================================

vce_peak, attempt 2: a lower power-stage load
=============================================

The networks were solved again with the power stage's collector load held
under 60 ohm per side (``tclsh tools/solve.tcl -extracted power_stage -rounds
8 -load 60``, from about 95 ohm), with both stages' currents 30 percent
higher, in a copy of revision f609f1e whose power stage was redrawn and
extracted at the new sizes (Design failures, entry 18). It was measured with
``signoff sim signoff/booster.toml compress --corner C`` at each corner.

Peak Vce was 1.627 V at tt, 1.458 V at ss_hot, 1.506 V at ss_cold and 1.783 V
at ff_cold. The power stage's boost fell to 0.07 dB at tt and -0.25 dB at
ss_hot. The change was not kept.
