.. ==============================================================================
.. 4_driver_load.rst   attempt 4 on output_p1db, driver load
.. ==============================================================================

output_p1db, attempt 4: a lower driver load as well
===================================================

The networks of attempt 3 were solved again with the driver's collector load
also held under 50 ohm per side (``tclsh tools/solve.tcl -extracted
power_stage -rounds 8 -load 60 -dload 50``, from about 85 ohm), in the same
copy of revision f609f1e (Design failures, entry 19). It was measured with
``signoff sim signoff/booster.toml compress --corner C`` and the solver's
sparam runs.

The output 1 dB point was +3.90 dBm at tt, +0.12 dBm at ss_hot and +5.80 dBm
at ff_cold, above the 0 dBm limit at ss_hot. S21 at 190 GHz fell to 9.98 dB at
tt, under the 10 dB of tone_gain_typical, which the design meets, and peak Vce
at ff_cold was 1.738 V. The change was not kept.
