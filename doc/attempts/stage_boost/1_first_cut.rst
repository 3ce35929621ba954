.. ==============================================================================
.. 1_first_cut.rst   attempt 1 on stage_boost, the first cut
.. ==============================================================================

stage_boost, attempt 1: the first cut
=====================================

The embedding and all three networks were solved together over the four
corners, with the stage K and boost as constraints and the cap_cmim corner
shift (Design failures, entry 2). The whole amplifier was simulated on the
schematic with ``signoff run signoff/booster.toml`` on revision a5aa8c6.

The stage bench gave a boost of 0.62 dB at ss_hot, 1.72 dB at ss_cold and 2.12
dB at tt, against at least 2 dB. K of the embedded power stage was 2.15 at
ss_hot and 1.015 at ff_cold, so an embedding that keeps K above 1.05 with the
fast device leaves the slow hot device with little boost.
