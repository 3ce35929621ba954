v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {envelope_detector   emitter-follower envelope detector with a matched reference branch} 0 -560 0 0 0.4 0.4 {}
T {ports} -460 -480 0 0 0.3 0.3 {}
C {iopin.sym} -440 -440 0 0 {name=p1 lab=sense_p}
C {iopin.sym} -440 -420 0 0 {name=p2 lab=sense_n}
C {iopin.sym} -440 -400 0 0 {name=p3 lab=det_p}
C {iopin.sym} -440 -380 0 0 {name=p4 lab=det_n}
C {iopin.sym} -440 -360 0 0 {name=p5 lab=bias}
C {iopin.sym} -440 -340 0 0 {name=p6 lab=vcc}
C {iopin.sym} -440 -320 0 0 {name=p7 lab=gnd}
T {sense pair, Nx=1 at about 17 uA each, the low current keeps the base capacitance small} 0 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=base_p}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=det_p}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -430 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 180 -400 0 0 {name=l6 lab=base_n}
C {lab_pin.sym} 220 -370 0 1 {name=l7 lab=det_p}
C {lab_pin.sym} 220 -400 0 1 {name=l8 lab=gnd}
T {reference pair, a copy of the sense pair without RF} 600 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 600 -400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=ref_p}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=det_n}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 -400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -430 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 780 -400 0 0 {name=l14 lab=ref_n}
C {lab_pin.sym} 820 -370 0 1 {name=l15 lab=det_n}
C {lab_pin.sym} 820 -400 0 1 {name=l16 lab=gnd}
T {coupling, 11.4 fF against about 5 fF of base and 1.6 fF of drawn base lead, 4.2 fF as seen from the output. 2.4 um (9 fF) gave 1.90 mV/dB at ss_hot once the lead was extracted} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -240 0 0 {name=C1 model=cap_cmim w=2.7e-6 l=2.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -270 0 0 {name=l17 lab=sense_p}
C {lab_pin.sym} 0 -210 0 0 {name=l18 lab=base_p}
C {sg13g2_pr/cap_cmim.sym} 200 -240 0 0 {name=C2 model=cap_cmim w=2.7e-6 l=2.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -270 0 0 {name=l19 lab=sense_n}
C {lab_pin.sym} 200 -210 0 0 {name=l20 lab=base_n}
T {dummies, the same capacitance on the reference bases} 600 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -240 0 0 {name=C3 model=cap_cmim w=2.7e-6 l=2.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -270 0 0 {name=l21 lab=gnd}
C {lab_pin.sym} 600 -210 0 0 {name=l22 lab=ref_p}
C {sg13g2_pr/cap_cmim.sym} 800 -240 0 0 {name=C4 model=cap_cmim w=2.7e-6 l=2.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -270 0 0 {name=l23 lab=gnd}
C {lab_pin.sym} 800 -210 0 0 {name=l24 lab=ref_n}
T {base feeds, 10 kohm, far above the 60 ohm base node impedance at 190 GHz} 0 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l25 lab=bias}
C {lab_pin.sym} 0 -70 0 0 {name=l26 lab=base_p}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R2 w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -130 0 0 {name=l27 lab=bias}
C {lab_pin.sym} 200 -70 0 0 {name=l28 lab=base_n}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=R3 w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 0 {name=l29 lab=bias}
C {lab_pin.sym} 600 -70 0 0 {name=l30 lab=ref_p}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=R4 w=0.5e-6 l=19e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 0 {name=l31 lab=bias}
C {lab_pin.sym} 800 -70 0 0 {name=l32 lab=ref_n}
T {emitter loads, 12.6 kohm, about 35 uA per branch from the mirror bias} 0 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R5 w=0.5e-6 l=24e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 10 0 0 {name=l33 lab=det_p}
C {lab_pin.sym} 0 70 0 0 {name=l34 lab=gnd}
C {sg13g2_pr/rppd.sym} 600 40 0 0 {name=R6 w=0.5e-6 l=24e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 10 0 0 {name=l35 lab=det_n}
C {lab_pin.sym} 600 70 0 0 {name=l36 lab=gnd}
T {filters, 97 fF, 1.2 ns with the load} 0 120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=C5 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 150 0 0 {name=l37 lab=det_p}
C {lab_pin.sym} 0 210 0 0 {name=l38 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 600 180 0 0 {name=C6 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 150 0 0 {name=l39 lab=det_n}
C {lab_pin.sym} 600 210 0 0 {name=l40 lab=gnd}
