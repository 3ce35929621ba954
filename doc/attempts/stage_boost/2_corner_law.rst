.. ==============================================================================
.. 2_corner_law.rst   attempt 2 on stage_boost, the corner law
.. ==============================================================================

stage_boost, attempt 2: the corner law
======================================

Flat, rising and falling bias laws, with and without emitter degeneration,
were searched for the fixed lossless embedding with the largest least boost
and K of at least 1.05 at every corner (Design failures, entry 5). The search
was made with ``tclsh tools/corner_law.tcl`` and its table is in the Design
review, section 3.

The best least boost was 1.49 dB for the power stage, under the chosen flat
law with the emitter drop cut to about 15 mV. The rising law gave 1.32 dB. U
spreads by 6.2 to 6.9 dB from ss_hot to ff_cold under every law, and the
embedding follows only the cap_cmim shift.
