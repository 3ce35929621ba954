.. ==============================================================================
.. 1_first_cut.rst   attempt 1 on s21_190, the first cut
.. ==============================================================================

s21_190, attempt 1: the first cut
=================================

The embedding and all three networks were solved together over the four
corners, with the stage K and boost as constraints and the cap_cmim corner
shift (Design failures, entry 2). The whole amplifier was simulated on the
schematic with ``signoff run signoff/booster.toml`` on revision a5aa8c6.

The sparam bench gave S21 at 190 GHz of 3.12 dB at ss_hot, 8.96 dB at ss_cold
and 12.09 dB at tt, against at least 10 dB. U of the npn13G2 spreads by about
7 dB from ss_hot to ff_cold, and a fixed embedding cannot follow it.
