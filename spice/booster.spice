* ==============================================================================
* booster.spice   190 GHz two-stage boosted differential driver
* ==============================================================================
* Each half of the differential path is drawn out separately below, the p side
* first. Lines are lumped_line sections at Q = 20 (190 GHz) with the shunt
* capacitance of their z0, TopMetal2 over the Metal1 ground. 118 ohm is the
* kit's least TopMetal2 width of 2 um, which keeps every resonating line short.
* Leads (lumped_lead) stand for drawn wire of a cell at 0.5 pH per um and carry
* no capacitance, which the extraction holds.
*
* The stage capacitors, the driver's base line, the feeds and the network
* values below are written by tools/solve.tcl (make solve), which solves them
* together over the locked corners and the MIM crossings on the extracted
* stages, so none of them is a match for one stage alone. The leads follow
* the drawn lengths and are not solved.

* ------------------------------------------------------------------------------
* Driver stage with its leads and feeds
* ------------------------------------------------------------------------------
* The cross-coupling leads stay outside the core so that a stage can be
* simulated with and without its parallel element.

.subckt driver_core in_p in_n cross_p cross_n out_p out_n base_p base_n
+ coll_p coll_n emit_p emit_n bias vcc gnd
xstage in_p in_n cin_p cin_n base_p base_n coll_p coll_n cout_p cout_n
+ out_p out_n cross_p cross_n emit_p emit_n tail bias gnd driver_stage

* base line, sets X_in with the series capacitor and the drawn base lead
xdbase_p   cin_p     bline_p   gnd  lumped_line l=3.705p z0=118
xdbase_n   cin_n     bline_n   gnd  lumped_line l=3.705p z0=118

* Drawn wire at 0.5 pH/um, from the lengths that layout/driver_stage.tcl
* prints, with the power core's bookkeeping: the base lead carries the in_p
* wire between the cross and series capacitors, and each lead the 2 um gap
* between facing pins.
* base leads, 3.4 + 1.0 + 2 + 19.8 um
xdblead_p  bline_p   base_p    lumped_lead l=13.1p
xdblead_n  bline_n   base_n    lumped_lead l=13.1p
* collector leads, 3.3 + 1.0 + 2 um
xdcoll_p   coll_p    cout_p    lumped_lead l=3.15p
xdcoll_n   coll_n    cout_n    lumped_lead l=3.15p
* emitter leads, 3.9 + 3.2 um
xdemit_p   emit_p    tail      lumped_lead l=3.55p
xdemit_n   emit_n    tail      lumped_lead l=3.55p
* DC path around the tail resistor, one per side, so that the tail degenerates
* the common mode at RF while each side keeps 5 ohm of DC degeneration of its
* own against the pair's Vbe mismatch. A quarter-wave line is open at 190 GHz
* behind its 5 ohm.
xdbypass_p emit_p    dbyp_p    gnd  lumped_line l=155.3p z0=118
xdbypass_n emit_n    dbyp_n    gnd  lumped_line l=155.3p z0=118
xrdbyp_p   dbyp_p    gnd       gnd  rppd w=40e-6 l=0.5e-6 m=1 b=0
xrdbyp_n   dbyp_n    gnd       gnd  rppd w=40e-6 l=0.5e-6 m=1 b=0
* collector feeds, shorted stubs from the supply, part of the output resonance
xdfeed_p   vcc       coll_p    gnd  lumped_line l=57.73p z0=118
xdfeed_n   vcc       coll_n    gnd  lumped_line l=57.73p z0=118
.ends driver_core

* ------------------------------------------------------------------------------
* Power stage with its leads and feeds
* ------------------------------------------------------------------------------

.subckt power_core in_p in_n cross_p cross_n out_p out_n base_p base_n
+ coll_p coll_n emit_p emit_n bias vcc gnd
xstage in_p in_n cin_p cin_n base_p base_n coll_p coll_n cout_p cout_n
+ out_p out_n cross_p cross_n emit_p emit_n tail bias gnd power_stage

* Drawn wire at 0.5 pH/um, from the lengths that layout/power_stage.tcl
* prints. The base lead also carries the 20.7 um in_p wire between the cross
* and series capacitors, which lies in series with X_in, and each lead the
* 2 um gap between facing pins.
* base leads, 3.4 + 2.4 + 2 + 20.7 um
xpbase_p   cin_p     base_p    lumped_lead l=14.25p
xpbase_n   cin_n     base_n    lumped_lead l=14.25p
* collector leads, 3.3 + 1.0 + 2 um
xpcoll_p   coll_p    cout_p    lumped_lead l=3.15p
xpcoll_n   coll_n    cout_n    lumped_lead l=3.15p
* emitter leads, 3.9 + 3.2 um
xpemit_p   emit_p    tail      lumped_lead l=3.55p
xpemit_n   emit_n    tail      lumped_lead l=3.55p
* DC path around the tail resistor, one per side, quarter-wave as the driver's
xpbypass_p emit_p    pbyp_p    gnd  lumped_line l=155.3p z0=118
xpbypass_n emit_n    pbyp_n    gnd  lumped_line l=155.3p z0=118
xrpbyp_p   pbyp_p    gnd       gnd  rppd w=40e-6 l=0.5e-6 m=1 b=0
xrpbyp_n   pbyp_n    gnd       gnd  rppd w=40e-6 l=0.5e-6 m=1 b=0
* collector feeds, shorted stubs from the supply
xpfeed_p   vcc       coll_p    gnd  lumped_line l=77.75p z0=118
xpfeed_n   vcc       coll_n    gnd  lumped_line l=77.75p z0=118
.ends power_core

* ------------------------------------------------------------------------------
* Input network
* ------------------------------------------------------------------------------
* Shunt loss path: 142 ohm of rppd behind a quarter-wave shorted line that is
* open at 190 GHz, so the port sees a resistor away from the band. The shunt
* lines of both sides meet at a centre node through 56 ohm rppd, bypassed at
* RF by 0.6 pF, and the centre goes to ground through 56 ohm, so the
* differential mode sees loss below the band and the common mode at every
* frequency.

.subckt input_network in_p in_n out_p out_n gnd
xrin_p    in_p      tin_p     gnd  rppd w=2e-6 l=0.828e-6 m=1 b=0
xltin_p   tin_p     gnd       gnd  lumped_line l=149.9p z0=118
xlpin_p   in_p      sin_p     gnd  lumped_line l=114.9p z0=118
xrsin_p   sin_p     centre    gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
xcsin_p   sin_p     centre    cap_cmim w=20e-6 l=20e-6 m=1
xlsin_p   in_p      out_p     gnd  lumped_line l=1p z0=118
xcpin_p   out_p     gnd       cap_cmim w=1.2e-6 l=1.2e-6 m=1

xrin_n    in_n      tin_n     gnd  rppd w=2e-6 l=0.828e-6 m=1 b=0
xltin_n   tin_n     gnd       gnd  lumped_line l=149.9p z0=118
xlpin_n   in_n      sin_n     gnd  lumped_line l=114.9p z0=118
xrsin_n   sin_n     centre    gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
xcsin_n   sin_n     centre    cap_cmim w=20e-6 l=20e-6 m=1
xlsin_n   in_n      out_n     gnd  lumped_line l=1p z0=118
xcpin_n   out_n     gnd       cap_cmim w=1.2e-6 l=1.2e-6 m=1

xrcin     centre    gnd       gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
.ends input_network

* ------------------------------------------------------------------------------
* Interstage network
* ------------------------------------------------------------------------------
* The loss path here also keeps any loop through the two stages lossy.

.subckt interstage_network in_p in_n out_p out_n gnd
xrmid_p   in_p      tmid_p    gnd  rppd w=4e-6 l=0.5084e-6 m=1 b=0
xltmid_p  tmid_p    gnd       gnd  lumped_line l=147.8p z0=118
xlpmid_p  in_p      smid_p    gnd  lumped_line l=106.8p z0=118
xrsmid_p  smid_p    centre    gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
xcsmid_p  smid_p    centre    cap_cmim w=20e-6 l=20e-6 m=1
xlsmid_p  in_p      out_p     gnd  lumped_line l=79.02p z0=118

xrmid_n   in_n      tmid_n    gnd  rppd w=4e-6 l=0.5084e-6 m=1 b=0
xltmid_n  tmid_n    gnd       gnd  lumped_line l=147.8p z0=118
xlpmid_n  in_n      smid_n    gnd  lumped_line l=106.8p z0=118
xrsmid_n  smid_n    centre    gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
xcsmid_n  smid_n    centre    cap_cmim w=20e-6 l=20e-6 m=1
xlsmid_n  in_n      out_n     gnd  lumped_line l=79.02p z0=118

xrcmid    centre    gnd       gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
.ends interstage_network

* ------------------------------------------------------------------------------
* Output network
* ------------------------------------------------------------------------------

.subckt output_network in_p in_n out_p out_n gnd
xlpout_p  in_p      sout_p    gnd  lumped_line l=65.94p z0=118
xrsout_p  sout_p    centre    gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
xcsout_p  sout_p    centre    cap_cmim w=20e-6 l=20e-6 m=1
xlsout_p  in_p      out_p     gnd  lumped_line l=85.76p z0=118
xrout_p   out_p     tout_p    gnd  rppd w=2e-6 l=0.8363e-6 m=1 b=0
xltout_p  tout_p    gnd       gnd  lumped_line l=150p z0=118

xlpout_n  in_n      sout_n    gnd  lumped_line l=65.94p z0=118
xrsout_n  sout_n    centre    gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
xcsout_n  sout_n    centre    cap_cmim w=20e-6 l=20e-6 m=1
xlsout_n  in_n      out_n     gnd  lumped_line l=85.76p z0=118
xrout_n   out_n     tout_n    gnd  rppd w=2e-6 l=0.8363e-6 m=1 b=0
xltout_n  tout_n    gnd       gnd  lumped_line l=150p z0=118

xrcout    centre    gnd       gnd  rppd w=4e-6 l=0.6e-6 m=1 b=0
.ends output_network

* ------------------------------------------------------------------------------
* Top cell
* ------------------------------------------------------------------------------

.subckt booster in_p in_n out_p out_n det_p det_n iref vcc gnd

xinput in_p in_n din_p din_n gnd input_network

xdriver din_p din_n dcross_p dcross_n dout_p dout_n dbase_p dbase_n
+ dcoll_p dcoll_n demit_p demit_n bias_driver vcc gnd driver_core
* cross-coupling leads, 16.8 um each as drawn
xldx_p    dcross_p  dout_p    lumped_lead l=8.4p
xldx_n    dcross_n  dout_n    lumped_lead l=8.4p

xinterstage dout_p dout_n pin_p pin_n gnd interstage_network

xpower pin_p pin_n pcross_p pcross_n pout_p pout_n pbase_p pbase_n
+ pcoll_p pcoll_n pemit_p pemit_n bias_power vcc gnd power_core
* cross-coupling leads, 15.1 um each as drawn
xlpx_p    pcross_p  pout_p    lumped_lead l=7.55p
xlpx_n    pcross_n  pout_n    lumped_lead l=7.55p

xoutput pout_p pout_n out_p out_n gnd output_network

* bias and detector
xbias iref bias_driver bias_power bias_detector vcc gnd bias_mirror
xdetector out_p out_n det_p det_n bias_detector vcc gnd envelope_detector

* 1 pF decoupling damped by 2.7 ohm so that it cannot ring with the feed lines
xcdec     vcc       vdec      cap_cmim w=25.8e-6 l=25.8e-6 m=1
xrdec     vdec      gnd       gnd  rsil w=10e-6 l=2.6e-6 m=1 b=0

.ends booster
