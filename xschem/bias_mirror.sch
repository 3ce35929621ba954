v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror   resistor-ratio mirror for driver, power and detector bias} 0 -560 0 0 0.4 0.4 {}
T {ports} -460 -480 0 0 0.3 0.3 {}
C {iopin.sym} -440 -440 0 0 {name=p1 lab=iref}
C {iopin.sym} -440 -420 0 0 {name=p2 lab=bias_driver}
C {iopin.sym} -440 -400 0 0 {name=p3 lab=bias_power}
C {iopin.sym} -440 -380 0 0 {name=p4 lab=bias_detector}
C {iopin.sym} -440 -360 0 0 {name=p5 lab=vcc}
C {iopin.sym} -440 -340 0 0 {name=p6 lab=gnd}
T {reference, Nx=1 at 1 mA, close to the 1.25 and 1.5 mA per Nx unit of the stages} 0 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=ref_base}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=ref_emit}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=gnd}
T {emitter resistor, 223 ohm, 25 ohm above the tail ratio for the denser stage devices} 500 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 500 -400 0 0 {name=R1 w=1e-6 l=30.6e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -430 0 0 {name=l5 lab=ref_emit}
C {lab_pin.sym} 500 -370 0 0 {name=l6 lab=gnd}
T {base-current balance, 33 kohm, its Ib drop tracks the 2.2 kohm feeds of the stages} 0 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R2 w=0.5e-6 l=63.1e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -270 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 0 -210 0 0 {name=l8 lab=ref_base}
T {power feed, 100 ohm and 0.5 pF keep stage RF off the reference} 500 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 -240 0 0 {name=R3 w=2e-6 l=0.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -270 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 500 -210 0 0 {name=l10 lab=bias_power}
C {sg13g2_pr/cap_cmim.sym} 600 -240 0 0 {name=C1 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -270 0 0 {name=l11 lab=bias_power}
C {lab_pin.sym} 600 -210 0 0 {name=l12 lab=gnd}
T {driver feed, 580 ohm also sheds the base-current balance the driver does not need} 0 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R4 w=2e-6 l=4.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 0 -70 0 0 {name=l14 lab=bias_driver}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=C2 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -130 0 0 {name=l15 lab=bias_driver}
C {lab_pin.sym} 100 -70 0 0 {name=l16 lab=gnd}
T {driver trim, 15 uA through the driver feed for its lower current density} 500 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=R5 w=0.5e-6 l=143.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -130 0 0 {name=l17 lab=bias_driver}
C {lab_pin.sym} 500 -70 0 0 {name=l18 lab=gnd}
T {detector feed, 2.2 kohm, the detector draws under 1 uA of base current} 0 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R6 w=0.5e-6 l=4e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 10 0 0 {name=l19 lab=iref}
C {lab_pin.sym} 0 70 0 0 {name=l20 lab=bias_detector}
C {sg13g2_pr/cap_cmim.sym} 100 40 0 0 {name=C3 model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 10 0 0 {name=l21 lab=bias_detector}
C {lab_pin.sym} 100 70 0 0 {name=l22 lab=gnd}
