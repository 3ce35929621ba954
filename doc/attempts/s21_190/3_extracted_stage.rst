.. ==============================================================================
.. 3_extracted_stage.rst   attempt 3 on s21_190, networks on the drawn stage
.. ==============================================================================

s21_190, attempt 3: networks solved on the extracted power stage
================================================================

The chosen law was kept, and the embedding and all three networks were solved
by ``tclsh tools/solve.tcl -extracted power_stage`` on the extracted power
stage (Design failures, entry 9). The amplifier was then run with ``signoff
run signoff/booster.toml`` on revision 7f23d25.

The sparam bench gave S21 at 190 GHz of 2.52 dB at ss_hot, 7.44 dB at ss_cold
and 11.61 dB at tt. S21 at tt and its mismatch samples were held first, since
their rows are met, and searches that put the least corner first pulled S21 at
tt below 10.1 dB.
