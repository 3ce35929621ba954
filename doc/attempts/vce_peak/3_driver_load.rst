.. ==============================================================================
.. 3_driver_load.rst   attempt 3 on vce_peak, driver load
.. ==============================================================================

vce_peak, attempt 3: a lower driver load as well
================================================

The networks of attempt 2 were solved again with the driver's collector load
also held under 50 ohm per side (``tclsh tools/solve.tcl -extracted
power_stage -rounds 8 -load 60 -dload 50``, from about 85 ohm), in the same
copy of revision f609f1e (Design failures, entry 19). It was measured with
``signoff sim signoff/booster.toml compress --corner C`` and the solver's
sparam runs.

Peak Vce was 1.605 V at tt, 1.406 V at ss_hot and 1.738 V at ff_cold. S21 at
190 GHz fell to 9.98 dB at tt, under the 10 dB of tone_gain_typical, which the
design meets. Peak Vce at ff_cold stayed 0.24 V over its limit, since the
output 1 dB point there is still +5.80 dBm. The change was not kept.
