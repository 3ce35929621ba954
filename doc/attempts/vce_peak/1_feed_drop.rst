.. ==============================================================================
.. 1_feed_drop.rst   attempt 1 on vce_peak, collector-feed drop
.. ==============================================================================

vce_peak, attempt 1: a DC drop in the collector feeds
=====================================================

Both stages' collector feeds were taken from vcc through an rsil drop (about
14 and 17 ohm, 0.23 V at tt) decoupled by a 1.5 pF cap_cmim, in a copy of
revision 7b25aba (Design failures, entry 15). The idle Vce at tt fell from
1.15 to 0.91 V. It was measured with ``signoff sim signoff/booster.toml
compress --corner C`` and ``... sparam --corner C`` at each corner.

Peak Vce was 1.356 V at tt, 1.065 V at ss_hot, 1.283 V at ss_cold and 1.660 V
at ff_cold, against at most 1.5 V. S21 at 190 GHz fell to 0.64 dB at ss_hot
and 6.87 dB at ss_cold, and the output 1 dB point to -6.46 dBm at ss_hot. The
swing at the 1 dB point at ff_cold is 0.75 V, so the drop leaves ff_cold over
its limit while the slow corners lose gain. The drop was not kept.
