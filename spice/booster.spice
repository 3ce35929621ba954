* ==============================================================================
* booster.spice   190 GHz two-stage boosted differential driver
* ==============================================================================
* Each half of the differential path is drawn out separately below, the p side
* first. Lines are lumped_line sections at Q = 20 (190 GHz). Lines marked lead
* stand for drawn wire of the power stage, 0.5 pH per um of RF wire.
*
* The stage capacitors, the driver's base line, the feeds and the network
* values below are written by tools/solve.tcl (make solve), which solves them
* together over the four corners on the extracted power stage, so none of them
* is a match for one stage alone. The leads follow the drawn lengths and are
* not solved.

* ------------------------------------------------------------------------------
* Driver stage with its leads and feeds
* ------------------------------------------------------------------------------
* The cross-coupling leads stay outside the core so that a stage can be
* simulated with and without its parallel element.

.subckt driver_core in_p in_n cross_p cross_n out_p out_n base_p base_n
+ coll_p coll_n emit_p emit_n bias vcc gnd
xstage in_p in_n cin_p cin_n base_p base_n coll_p coll_n cout_p cout_n
+ out_p out_n cross_p cross_n emit_p emit_n tail bias gnd driver_stage

* 37 pH base line sets X_in with the 26.5 fF series capacitor
xdbase_p   cin_p     base_p    lumped_line l=37.4p
xdbase_n   cin_n     base_n    lumped_line l=37.4p
* collector leads
xdcoll_p   coll_p    cout_p    lumped_line l=3.25p
xdcoll_n   coll_n    cout_n    lumped_line l=3.25p
* emitter leads
xdemit_p   emit_p    tail      lumped_line l=2p
xdemit_n   emit_n    tail      lumped_line l=2p
* DC path around the tail resistor, one per side, so that the tail degenerates
* the common mode at RF while each side keeps 5 ohm of DC degeneration of its
* own against the pair's Vbe mismatch
xdbypass_p emit_p    dbyp_p    lumped_line l=300p
xdbypass_n emit_n    dbyp_n    lumped_line l=300p
xrdbyp_p   dbyp_p    gnd       gnd  rppd w=40e-6 l=0.5e-6 m=1 b=0
xrdbyp_n   dbyp_n    gnd       gnd  rppd w=40e-6 l=0.5e-6 m=1 b=0
* collector feeds, part of the output resonance
xdfeed_p   vcc       coll_p    lumped_line l=64.26p
xdfeed_n   vcc       coll_n    lumped_line l=64.26p
.ends driver_core

* ------------------------------------------------------------------------------
* Power stage with its leads and feeds
* ------------------------------------------------------------------------------

.subckt power_core in_p in_n cross_p cross_n out_p out_n base_p base_n
+ coll_p coll_n emit_p emit_n bias vcc gnd
xstage in_p in_n cin_p cin_n base_p base_n coll_p coll_n cout_p cout_n
+ out_p out_n cross_p cross_n emit_p emit_n tail bias gnd power_stage

* Drawn wire at 0.5 pH/um, from the lengths that layout/power_stage.tcl
* prints. The base lead also carries the 19.2 um in_p wire between the cross
* and series capacitors, which lies in series with X_in, and each lead the
* 2 um gap between facing pins.
* base leads, 3.4 + 2.4 + 2 + 20.7 um
xpbase_p   cin_p     base_p    lumped_line l=14.25p
xpbase_n   cin_n     base_n    lumped_line l=14.25p
* collector leads, 3.3 + 1.0 + 2 um
xpcoll_p   coll_p    cout_p    lumped_line l=3.15p
xpcoll_n   coll_n    cout_n    lumped_line l=3.15p
* emitter leads, 3.9 + 3.2 um
xpemit_p   emit_p    tail      lumped_line l=3.55p
xpemit_n   emit_n    tail      lumped_line l=3.55p
* DC path around the tail resistor, one per side
xpbypass_p emit_p    pbyp_p    lumped_line l=300p
xpbypass_n emit_n    pbyp_n    lumped_line l=300p
xrpbyp_p   pbyp_p    gnd       gnd  rppd w=40e-6 l=0.5e-6 m=1 b=0
xrpbyp_n   pbyp_n    gnd       gnd  rppd w=40e-6 l=0.5e-6 m=1 b=0
* collector feeds
xpfeed_p   vcc       coll_p    lumped_line l=164.2p
xpfeed_n   vcc       coll_n    lumped_line l=164.2p
.ends power_core

.subckt booster in_p in_n out_p out_n det_p det_n iref vcc gnd

* ------------------------------------------------------------------------------
* Input network
* ------------------------------------------------------------------------------
* Shunt loss path: 142 ohm of rppd behind a tank that is open at
* 190 GHz, so the port sees a resistor away from the band. The shunt lines of
* both sides meet at a centre node through 56 ohm rppd, bypassed at RF by
* 0.6 pF, and the centre goes to ground through 56 ohm, so the differential
* mode sees loss below the band and the common mode at every frequency.
xrin_p    in_p      tin_p     gnd  rppd w=2e-6 l=0.828e-6 m=1 b=0
xltin_p   tin_p     gnd       lumped_line l=227p
xctin_p   tin_p     gnd       cap_cmim w=1.38e-6 l=1.38e-6 m=1
xlpin_p   in_p      sin_p     lumped_line l=900.5p
xrsin_p   sin_p     cin       gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
xcsin_p   sin_p     cin       cap_cmim w=20e-6 l=20e-6 m=1
xlsin_p   in_p      din_p     lumped_line l=1.365p
xcpin_p   din_p     gnd       cap_cmim w=1.864e-6 l=1.864e-6 m=1

xrin_n    in_n      tin_n     gnd  rppd w=2e-6 l=0.828e-6 m=1 b=0
xltin_n   tin_n     gnd       lumped_line l=227p
xctin_n   tin_n     gnd       cap_cmim w=1.38e-6 l=1.38e-6 m=1
xlpin_n   in_n      sin_n     lumped_line l=900.5p
xrsin_n   sin_n     cin       gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
xcsin_n   sin_n     cin       cap_cmim w=20e-6 l=20e-6 m=1
xlsin_n   in_n      din_n     lumped_line l=1.365p
xcpin_n   din_n     gnd       cap_cmim w=1.864e-6 l=1.864e-6 m=1

xrcin     cin       gnd       gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0

* ------------------------------------------------------------------------------
* Driver stage
* ------------------------------------------------------------------------------
xdriver din_p din_n dcross_p dcross_n dout_p dout_n dbase_p dbase_n
+ dcoll_p dcoll_n demit_p demit_n bias_driver vcc gnd driver_core

* cross-coupling leads
xldx_p    dcross_p  dout_p    lumped_line l=5p
xldx_n    dcross_n  dout_n    lumped_line l=5p

* ------------------------------------------------------------------------------
* Interstage network
* ------------------------------------------------------------------------------
* The loss path here also keeps any loop through the two stages lossy.
xrmid_p   dout_p    tmid_p    gnd  rppd w=4e-6 l=0.5e-6 m=1 b=0
xltmid_p  tmid_p    gnd       lumped_line l=262p
xctmid_p  tmid_p    gnd       cap_cmim w=1.28e-6 l=1.28e-6 m=1
xlpmid_p  dout_p    smid_p    lumped_line l=289.8p
xrsmid_p  smid_p    cmid      gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
xcsmid_p  smid_p    cmid      cap_cmim w=20e-6 l=20e-6 m=1
* compress.sp reads the interstage current in this line's inductor.
xlsmid_p  dout_p    pin_p     lumped_line l=85.05p

xrmid_n   dout_n    tmid_n    gnd  rppd w=4e-6 l=0.5e-6 m=1 b=0
xltmid_n  tmid_n    gnd       lumped_line l=262p
xctmid_n  tmid_n    gnd       cap_cmim w=1.28e-6 l=1.28e-6 m=1
xlpmid_n  dout_n    smid_n    lumped_line l=289.8p
xrsmid_n  smid_n    cmid      gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
xcsmid_n  smid_n    cmid      cap_cmim w=20e-6 l=20e-6 m=1
xlsmid_n  dout_n    pin_n     lumped_line l=85.05p

xrcmid    cmid      gnd       gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0

* ------------------------------------------------------------------------------
* Power stage
* ------------------------------------------------------------------------------
xpower pin_p pin_n pcross_p pcross_n pout_p pout_n pbase_p pbase_n
+ pcoll_p pcoll_n pemit_p pemit_n bias_power vcc gnd power_core

* cross-coupling leads, 15.4 um each as drawn
xlpx_p    pcross_p  pout_p    lumped_line l=7.7p
xlpx_n    pcross_n  pout_n    lumped_line l=7.7p

* ------------------------------------------------------------------------------
* Output network
* ------------------------------------------------------------------------------
xlpout_p  pout_p    sout_p    lumped_line l=77.22p
xrsout_p  sout_p    cout      gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
xcsout_p  sout_p    cout      cap_cmim w=20e-6 l=20e-6 m=1
xlsout_p  pout_p    out_p     lumped_line l=82.34p
xrout_p   out_p     tout_p    gnd  rppd w=2e-6 l=0.8363e-6 m=1 b=0
xltout_p  tout_p    gnd       lumped_line l=291p
xctout_p  tout_p    gnd       cap_cmim w=1.21e-6 l=1.21e-6 m=1

xlpout_n  pout_n    sout_n    lumped_line l=77.22p
xrsout_n  sout_n    cout      gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
xcsout_n  sout_n    cout      cap_cmim w=20e-6 l=20e-6 m=1
xlsout_n  pout_n    out_n     lumped_line l=82.34p
xrout_n   out_n     tout_n    gnd  rppd w=2e-6 l=0.8363e-6 m=1 b=0
xltout_n  tout_n    gnd       lumped_line l=291p
xctout_n  tout_n    gnd       cap_cmim w=1.21e-6 l=1.21e-6 m=1

xrcout    cout      gnd       gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0

* ------------------------------------------------------------------------------
* Bias, detector and supply
* ------------------------------------------------------------------------------
xbias iref bias_driver bias_power bias_detector vcc gnd bias_mirror
xdetector out_p out_n det_p det_n bias_detector vcc gnd envelope_detector

* 1 pF decoupling damped by 2.7 ohm so that it cannot ring with the feed lines
xcdec     vcc       vdec      cap_cmim w=25.8e-6 l=25.8e-6 m=1
xrdec     vdec      gnd       gnd  rsil w=10e-6 l=2.6e-6 m=1 b=0

.ends booster
