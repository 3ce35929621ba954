.. ==============================================================================
.. 3_extracted_stage.rst   attempt 3 on tone_gain, networks on the drawn stage
.. ==============================================================================

tone_gain, attempt 3: networks solved on the extracted power stage
==================================================================

The chosen law was kept, and the embedding and all three networks were solved
by ``tclsh tools/solve.tcl -extracted power_stage`` on the extracted power
stage (Design failures, entry 9). The amplifier was then run with ``signoff
run signoff/booster.toml`` on revision 7f23d25.

The tone bench gave a gain of 2.47 dB at ss_hot, 7.37 dB at ss_cold and 11.54
dB at tt. S21 at tt and its mismatch samples were held first, since their rows
are met, and searches that put the least corner first pulled S21 at tt below
10.1 dB.
