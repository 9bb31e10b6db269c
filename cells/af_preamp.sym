v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path af_preamp.spice])"
}
V {}
S {}
E {}
L 4 -80 -120 -80 120 {}
L 4 -80 -120 80 -40 {}
L 4 -80 120 80 40 {}
L 4 80 -40 80 40 {}
L 4 0 -140 0 -80 {}
L 4 0 80 0 140 {}
L 4 -140 -40 -80 -40 {}
L 4 -140 40 -80 40 {}
L 4 80 -20 140 -20 {}
L 4 80 20 140 20 {}
L 4 -40 100 -40 140 {}
L 4 40 60 40 140 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INP dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=INN dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=OUTN dir=out}
B 5 -42.5 137.5 -37.5 142.5 {name=IBIAS dir=in}
B 5 37.5 137.5 42.5 142.5 {name=PD dir=in}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 10 -110 0 0 0.2 0.2 {}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 62 0 0 0.2 0.2 {hcenter=true}
T {INP} -75 -46 0 0 0.2 0.2 {}
T {INN} -75 34 0 0 0.2 0.2 {}
T {OUTP} 75 -26 0 1 0.2 0.2 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
T {IBIAS} -40 78 0 0 0.2 0.2 {hcenter=true}
T {PD} 40 38 0 0 0.2 0.2 {hcenter=true}
