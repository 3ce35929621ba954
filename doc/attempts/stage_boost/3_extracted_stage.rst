.. ==============================================================================
.. 3_extracted_stage.rst   attempt 3 on stage_boost, networks on the drawn stage
.. ==============================================================================

stage_boost, attempt 3: embedding solved on the extracted power stage
=====================================================================

The chosen law was kept, and the embedding and all three networks were solved
by ``tclsh tools/solve.tcl -extracted power_stage`` on the extracted power
stage (Design failures, entry 9). The amplifier was then run with ``signoff
run signoff/booster.toml`` on revision 7f23d25.

The stage bench gave a boost of 0.12 dB at ss_hot, 0.87 dB at ss_cold and 1.22
dB at tt, under the lossless bound of attempt 2.
