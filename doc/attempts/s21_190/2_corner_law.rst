.. ==============================================================================
.. 2_corner_law.rst   attempt 2 on s21_190, the corner law
.. ==============================================================================

s21_190, attempt 2: the corner law
==================================

Flat, rising and falling bias laws, with and without emitter degeneration,
were searched for the fixed lossless embedding with the largest least boost
and K of at least 1.05 at every corner (Design failures, entry 5). The search
was made with ``tclsh tools/corner_law.tcl`` and its table is in the Design
review, section 3.

At ss_hot the two stages reach at best about 5.0 and 4.8 dB of Gma under the
chosen law, so S21 there stays near 6 dB once the 3 to 4 dB of network loss is
paid. The bias law moves the least boost by at most 0.3 dB.
