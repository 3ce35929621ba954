v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver_stage   boosted common-emitter driver pair} -440 -720 0 0 0.4 0.4 {}
T {ports} -440 -660 0 0 0.3 0.3 {}
C {iopin.sym} -420 -620 0 0 {name=p1 lab=in_p}
C {iopin.sym} -420 -600 0 0 {name=p2 lab=in_n}
C {iopin.sym} -420 -580 0 0 {name=p3 lab=cin_p}
C {iopin.sym} -420 -560 0 0 {name=p4 lab=cin_n}
C {iopin.sym} -420 -540 0 0 {name=p5 lab=base_p}
C {iopin.sym} -420 -520 0 0 {name=p6 lab=base_n}
C {iopin.sym} -420 -500 0 0 {name=p7 lab=coll_p}
C {iopin.sym} -420 -480 0 0 {name=p8 lab=coll_n}
C {iopin.sym} -420 -460 0 0 {name=p9 lab=cout_p}
C {iopin.sym} -420 -440 0 0 {name=p10 lab=cout_n}
C {iopin.sym} -420 -420 0 0 {name=p11 lab=out_p}
C {iopin.sym} -420 -400 0 0 {name=p12 lab=out_n}
C {iopin.sym} -420 -380 0 0 {name=p13 lab=cross_p}
C {iopin.sym} -420 -360 0 0 {name=p14 lab=cross_n}
C {iopin.sym} -420 -340 0 0 {name=p15 lab=emit_p}
C {iopin.sym} -420 -320 0 0 {name=p16 lab=emit_n}
C {iopin.sym} -420 -300 0 0 {name=p17 lab=tail}
C {iopin.sym} -420 -280 0 0 {name=p18 lab=bias}
C {iopin.sym} -420 -260 0 0 {name=p19 lab=gnd}
T {pair, Nx=4 at 7.0 mA each at tt, 1.75 mA per unit, raised from 5 mA to lift its 1 dB point over the power stage drive} 0 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -580 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -610 0 1 {name=l1 lab=coll_p}
C {lab_pin.sym} -20 -580 0 0 {name=l2 lab=base_p}
C {lab_pin.sym} 20 -550 0 1 {name=l3 lab=e_p}
C {lab_pin.sym} 20 -580 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -580 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 220 -610 0 1 {name=l5 lab=coll_n}
C {lab_pin.sym} 180 -580 0 0 {name=l6 lab=base_n}
C {lab_pin.sym} 220 -550 0 1 {name=l7 lab=e_n}
C {lab_pin.sym} 220 -580 0 1 {name=l8 lab=gnd}
T {parallel element, 5.4 fF cross-coupled (5.7 fF with the in_p wiring), K 1.65 at tt and 1.09 at ff_cold extracted, solved with the networks over the locked corners and the MIM crossings, where the amplifier's mu holds although this stage's K falls to 0.40. K at ff_cold moves by about 0.05 for each percent of capacitance} 0 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -420 0 0 {name=C1 model=cap_cmim w=1.848e-6 l=1.848e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -450 0 0 {name=l9 lab=in_p}
C {lab_pin.sym} 0 -390 0 0 {name=l10 lab=cross_n}
C {sg13g2_pr/cap_cmim.sym} 200 -420 0 0 {name=C2 model=cap_cmim w=1.848e-6 l=1.848e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -450 0 0 {name=l11 lab=in_n}
C {lab_pin.sym} 200 -390 0 0 {name=l12 lab=cross_p}
T {series input element, about 98 fF, large so that X_in is set mostly by the 13.1 pH drawn base lead and a short base line. Less series inductance at the base lost less in it and raised S21 at tt by 0.14 dB and the amplifier mu at the MIM crossings from 1.05 to 1.22 against the 4.4 um first cut} 0 -340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -280 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -310 0 0 {name=l13 lab=in_p}
C {lab_pin.sym} 0 -250 0 0 {name=l14 lab=cin_p}
C {sg13g2_pr/cap_cmim.sym} 200 -280 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -310 0 0 {name=l15 lab=in_n}
C {lab_pin.sym} 200 -250 0 0 {name=l16 lab=cin_n}
T {series output element, 17 fF, with the collector lead part of the output resonance, also the DC block} 0 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -140 0 0 {name=C5 model=cap_cmim w=3.315e-6 l=3.315e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -170 0 0 {name=l17 lab=cout_p}
C {lab_pin.sym} 0 -110 0 0 {name=l18 lab=out_p}
C {sg13g2_pr/cap_cmim.sym} 200 -140 0 0 {name=C6 model=cap_cmim w=3.315e-6 l=3.315e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -170 0 0 {name=l19 lab=cout_n}
C {lab_pin.sym} 200 -110 0 0 {name=l20 lab=out_n}
T {tail, 19.7 ohm of common-mode degeneration at RF, bypassed at DC by a line outside the cell. Kept compact because the substrate capacitance of a larger one made the common mode unstable near 156 GHz} 400 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 400 -580 0 0 {name=R1 w=6e-6 l=15.6e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -610 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 400 -550 0 0 {name=l22 lab=gnd}
T {base feeds, 1.1 kohm against a 30 ohm base, about 0.12 dB of loss, low to spare the reference its base-current drop} 400 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -420 0 0 {name=R2 w=0.5e-6 l=2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -450 0 0 {name=l23 lab=bias}
C {lab_pin.sym} 400 -390 0 0 {name=l24 lab=base_p}
C {sg13g2_pr/rppd.sym} 500 -420 0 0 {name=R3 w=0.5e-6 l=2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -450 0 0 {name=l25 lab=bias}
C {lab_pin.sym} 500 -390 0 0 {name=l26 lab=base_n}
T {emitter degeneration, 1.04 ohm rsil per emitter, kept small because each ohm costs about 0.2 dB of boost at ss_hot. 24 um wide so that the 9.7 mA mean at +5 dBm at ff_cold uses half the contacts of its heads at 0.3 mA each, and 2.285 um long for the same resistance as the 12 um wide original} 700 -660 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 700 -580 0 0 {name=R4 w=24e-6 l=2.285e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -610 0 0 {name=l43 lab=e_p}
C {lab_pin.sym} 700 -550 0 0 {name=l44 lab=emit_p}
C {sg13g2_pr/rsil.sym} 800 -580 0 0 {name=R5 w=24e-6 l=2.285e-6 model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -610 0 0 {name=l45 lab=e_n}
C {lab_pin.sym} 800 -550 0 0 {name=l46 lab=emit_n}
