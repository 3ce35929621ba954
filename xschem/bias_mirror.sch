v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror   PMOS-fed HBT reference mirrors with level-shift followers} 0 -720 0 0 0.4 0.4 {}
T {ports} -460 -640 0 0 0.3 0.3 {}
C {iopin.sym} -440 -600 0 0 {name=p1 lab=iref}
C {iopin.sym} -440 -580 0 0 {name=p2 lab=bias_driver}
C {iopin.sym} -440 -560 0 0 {name=p3 lab=bias_power}
C {iopin.sym} -440 -540 0 0 {name=p4 lab=bias_detector}
C {iopin.sym} -440 -520 0 0 {name=p5 lab=vcc}
C {iopin.sym} -440 -500 0 0 {name=p6 lab=gnd}
T {PMOS mirror, 66 um units of two 33 um fingers at L 0.5 um, about 2.5 uA per um. 6 units take iref and 6 feed each reference collector, in one common centroid. The followers hold the outputs at about 0.6 V of Vsd, so the density can be high and v(iref) stays 0.38 V above gnd at ss_cold. 33 um fingers stay within the 20 um latch-up distance of the two tap rails} 0 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=M1 l=0.5u w=396u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 -560 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 -530 0 1 {name=l3 lab=iref}
C {lab_pin.sym} 20 -560 0 1 {name=l4 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=M2 l=0.5u w=396u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 180 -560 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 220 -530 0 1 {name=l7 lab=coll_driver}
C {lab_pin.sym} 220 -560 0 1 {name=l8 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=M3 l=0.5u w=396u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -590 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 380 -560 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 420 -530 0 1 {name=l11 lab=coll_power}
C {lab_pin.sym} 420 -560 0 1 {name=l12 lab=vcc}
T {follower feeds, one unit each, 0.125 mA at ss_cold to 0.16 mA, about twice the base current of a stage pair and its reference at ss_hot. They leave saturation at ss_cold and ss_hot (0.11 to 0.15 V of Vsd), where the stage currents still hold} 600 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -560 0 0 {name=M4 l=0.5u w=66u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -590 0 1 {name=l41 lab=vcc}
C {lab_pin.sym} 580 -560 0 0 {name=l42 lab=iref}
C {lab_pin.sym} 620 -530 0 1 {name=l43 lab=ref_driver}
C {lab_pin.sym} 620 -560 0 1 {name=l44 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=M5 l=0.5u w=66u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=l45 lab=vcc}
C {lab_pin.sym} 780 -560 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 820 -530 0 1 {name=l47 lab=ref_power}
C {lab_pin.sym} 820 -560 0 1 {name=l48 lab=vcc}
T {level-shift followers, 99 um in 9.9 um fingers. Each sets its reference's base one Vsg above the collector and carries the stage base current, so the reference takes the whole mirror current. In the kit model 9.9 um fingers need less Vsg than 33 um fingers, which leaves the reference 0.4 V of Vce. Broken at the follower gate in the whole amplifier with the extracted mirror, the driver's loop has 48 degrees of phase margin at tt and 45 at ff_cold and at the MIM crossings, the power stage's 50 to 63} 1000 -640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -560 0 0 {name=M6 l=0.5u w=99u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -590 0 1 {name=l49 lab=ref_driver}
C {lab_pin.sym} 980 -560 0 0 {name=l50 lab=coll_driver}
C {lab_pin.sym} 1020 -530 0 1 {name=l51 lab=gnd}
C {lab_pin.sym} 1020 -560 0 1 {name=l52 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -560 0 0 {name=M7 l=0.5u w=99u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -590 0 1 {name=l53 lab=ref_power}
C {lab_pin.sym} 1180 -560 0 0 {name=l54 lab=coll_power}
C {lab_pin.sym} 1220 -530 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 1220 -560 0 1 {name=l56 lab=vcc}
T {references, Nx=1 at 1 mA each, a ratio of 7.0 and 6.0 per stage device at tt} 0 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -380 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -410 0 1 {name=l13 lab=coll_driver}
C {lab_pin.sym} -20 -380 0 0 {name=l14 lab=base_driver}
C {lab_pin.sym} 20 -350 0 1 {name=l15 lab=emit_driver}
C {lab_pin.sym} 20 -380 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -380 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -410 0 1 {name=l17 lab=coll_power}
C {lab_pin.sym} 180 -380 0 0 {name=l18 lab=base_power}
C {lab_pin.sym} 220 -350 0 1 {name=l19 lab=emit_power}
C {lab_pin.sym} 220 -380 0 1 {name=l20 lab=gnd}
T {reference emitters, 63 and 44 ohm rppd, set for 6.9 and 5.9 mA per side at tt, which the stages run at 7.0 and 6.0 mA with the lower DC resistance of their quarter-wave emitter paths. The low tempco of rppd against the rsil of the stage emitters holds the stage currents within 3 percent of tt at ss_hot and ss_cold, where rsil emitters left the driver 5 percent high and 7 percent low} 500 -460 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 -380 0 0 {name=R1 w=10e-6 l=2.15e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -410 0 0 {name=l21 lab=emit_driver}
C {lab_pin.sym} 500 -350 0 0 {name=l22 lab=gnd}
C {sg13g2_pr/rppd.sym} 600 -380 0 0 {name=R2 w=10e-6 l=1.42e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -410 0 0 {name=l23 lab=emit_power}
C {lab_pin.sym} 600 -350 0 0 {name=l24 lab=gnd}
T {base-current balance, 14.2 and 12.7 kohm, about twice the ratio times the 1.2 kohm of output and stage feed. The extra drop at low beta holds ss_hot level with tt, and the matched 8.3 and 7.1 kohm left ss_hot 7 percent low} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R3 w=1e-6 l=55e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l25 lab=ref_driver}
C {lab_pin.sym} 0 -210 0 0 {name=l26 lab=base_driver}
C {sg13g2_pr/rppd.sym} 100 -240 0 0 {name=R4 w=1e-6 l=48.7e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -270 0 0 {name=l27 lab=ref_power}
C {lab_pin.sym} 100 -210 0 0 {name=l28 lab=base_power}
T {output feeds, 100 ohm and 0.5 pF keep stage RF off the references} 500 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 -240 0 0 {name=R5 w=2e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -270 0 0 {name=l29 lab=ref_driver}
C {lab_pin.sym} 500 -210 0 0 {name=l30 lab=bias_driver}
C {sg13g2_pr/cap_cmim.sym} 600 -240 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -270 0 0 {name=l31 lab=bias_driver}
C {lab_pin.sym} 600 -210 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/rppd.sym} 700 -240 0 0 {name=R6 w=2e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -270 0 0 {name=l33 lab=ref_power}
C {lab_pin.sym} 700 -210 0 0 {name=l34 lab=bias_power}
C {sg13g2_pr/cap_cmim.sym} 800 -240 0 0 {name=C2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -270 0 0 {name=l35 lab=bias_power}
C {lab_pin.sym} 800 -210 0 0 {name=l36 lab=gnd}
T {detector feed, 2.2 kohm from the power reference, the detector draws under 1 uA of base current} 0 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R7 w=0.5e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l37 lab=ref_power}
C {lab_pin.sym} 0 -70 0 0 {name=l38 lab=bias_detector}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l39 lab=bias_detector}
C {lab_pin.sym} 100 -70 0 0 {name=l40 lab=gnd}
