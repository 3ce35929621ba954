v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* booster.sym   symbol of the booster top cell
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist booster"
template="name=X1"
spice_sym_def="tcleval([set root [file dirname [file dirname [file normalize [abs_sym_path [lindex [lsearch -inline -glob -index 1 [xschem symbols] *booster.sym] 1]]]]]; list].include $root/spice/booster.spice
.include $root/spice/lumped_line.spice)"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -100 40 -80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in_p dir=in sim_pinnumber=1}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in_n dir=in sim_pinnumber=2}
B 5 97.5 -42.5 102.5 -37.5 {name=out_p dir=out sim_pinnumber=3}
B 5 97.5 -22.5 102.5 -17.5 {name=out_n dir=out sim_pinnumber=4}
B 5 97.5 17.5 102.5 22.5 {name=det_p dir=out sim_pinnumber=5}
B 5 97.5 37.5 102.5 42.5 {name=det_n dir=out sim_pinnumber=6}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=in sim_pinnumber=7}
B 5 -2.5 -102.5 2.5 -97.5 {name=vcc dir=inout sim_pinnumber=8}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout sim_pinnumber=9}
T {in_p} -75 -46 0 0 0.2 0.2 {}
T {in_n} -75 -26 0 0 0.2 0.2 {}
T {iref} -75 34 0 0 0.2 0.2 {}
T {out_p} 75 -46 0 1 0.2 0.2 {}
T {out_n} 75 -26 0 1 0.2 0.2 {}
T {det_p} 75 14 0 1 0.2 0.2 {}
T {det_n} 75 34 0 1 0.2 0.2 {}
T {vcc} -9 -77 0 0 0.2 0.2 {}
T {gnd} -9 63 0 0 0.2 0.2 {}
T {booster} -25 -6 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
