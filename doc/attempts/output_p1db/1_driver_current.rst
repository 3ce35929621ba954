.. ==============================================================================
.. 1_driver_current.rst   attempt 1 on output_p1db, driver current
.. ==============================================================================

output_p1db, attempt 1: more driver current
===========================================

The driver was raised from 5 mA to 6.9 mA per side at tt (6.3 mA at ss_hot,
5.7 mA at ss_cold, 7.1 mA at ff_cold) through the reference's emitter and
balance resistors, in a copy of the change that became revision bfbf807
(Design failures, entry 14). It was measured with ``signoff sim
signoff/booster.toml compress --corner C`` at each corner.

The output 1 dB point was -2.03 dBm at ss_hot and -0.03 dBm at ss_cold,
against at least 0 dBm, from -2.09 dBm at ss_hot before. The driver's own 1 dB
point rose by only 0.26 dB at ss_hot for 32 percent more current. The higher
current was kept for its gain.
