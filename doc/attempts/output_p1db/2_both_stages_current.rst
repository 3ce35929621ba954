.. ==============================================================================
.. 2_both_stages_current.rst   attempt 2 on output_p1db, current in both stages
.. ==============================================================================

output_p1db, attempt 2: more current in both stages
===================================================

Both stages' currents were raised by about 30 percent at tt (driver 8.8 mA,
power stage 7.7 mA per side) through the reference's emitter and balance
resistors, in a copy of revision f609f1e with the networks unchanged (Design
failures, entry 17). It was measured with ``signoff sim signoff/booster.toml
compress --corner ss_hot``.

The output 1 dB point at ss_hot was -1.94 dBm, from -2.03 dBm. At the 1 dB
point both stages swing down to a Vce of 0.72 to 0.73 V with and without the
extra current, and at 85 C the gain at 190 GHz collapses below that knee, so
the swing and not the current sets the 1 dB point. The change was not kept.
