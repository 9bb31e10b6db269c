v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {af_settle, typed out by cells/schgen.py from cells/af_settle.cell} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IB_SET}
C {ipin.sym} -400 120 0 0 {name=p4 lab=OCM}
C {opin.sym} -400 160 0 0 {name=p5 lab=FS}
C {opin.sym} -400 200 0 0 {name=p6 lab=FSB}
T {current sinks} 440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MB0 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l1 lab=IB_SET}
C {lab_pin.sym} 480 0 0 1 {name=l2 lab=IB_SET}
C {lab_pin.sym} 520 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=VSS}
T {diode for the 50 nA from the bias block} 590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MT_1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l5 lab=CT}
C {lab_pin.sym} 480 220 0 1 {name=l6 lab=IB_SET}
C {lab_pin.sym} 520 250 0 0 {name=l7 lab=MT_n1}
C {lab_pin.sym} 520 220 0 0 {name=l8 lab=VSS}
T {five units of MB0 in series sink about 10 nA} 590 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 440 0 0 {name=MT_2 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l9 lab=MT_n1}
C {lab_pin.sym} 480 440 0 1 {name=l10 lab=IB_SET}
C {lab_pin.sym} 520 470 0 0 {name=l11 lab=MT_n2}
C {lab_pin.sym} 520 440 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 660 0 0 {name=MT_3 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l13 lab=MT_n2}
C {lab_pin.sym} 480 660 0 1 {name=l14 lab=IB_SET}
C {lab_pin.sym} 520 690 0 0 {name=l15 lab=MT_n3}
C {lab_pin.sym} 520 660 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 880 0 0 {name=MT_4 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l17 lab=MT_n3}
C {lab_pin.sym} 480 880 0 1 {name=l18 lab=IB_SET}
C {lab_pin.sym} 520 910 0 0 {name=l19 lab=MT_n4}
C {lab_pin.sym} 520 880 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=MT_5 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l21 lab=MT_n4}
C {lab_pin.sym} 480 1100 0 1 {name=l22 lab=IB_SET}
C {lab_pin.sym} 520 1130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 1100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1320 0 0 {name=MD_1 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1290 0 0 {name=l25 lab=X}
C {lab_pin.sym} 480 1320 0 1 {name=l26 lab=IB_SET}
C {lab_pin.sym} 520 1350 0 0 {name=l27 lab=MD_n1}
C {lab_pin.sym} 520 1320 0 0 {name=l28 lab=VSS}
T {detector load, about 10 nA, same stack as MT} 590 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1540 0 0 {name=MD_2 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1510 0 0 {name=l29 lab=MD_n1}
C {lab_pin.sym} 480 1540 0 1 {name=l30 lab=IB_SET}
C {lab_pin.sym} 520 1570 0 0 {name=l31 lab=MD_n2}
C {lab_pin.sym} 520 1540 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1760 0 0 {name=MD_3 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1730 0 0 {name=l33 lab=MD_n2}
C {lab_pin.sym} 480 1760 0 1 {name=l34 lab=IB_SET}
C {lab_pin.sym} 520 1790 0 0 {name=l35 lab=MD_n3}
C {lab_pin.sym} 520 1760 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1980 0 0 {name=MD_4 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1950 0 0 {name=l37 lab=MD_n3}
C {lab_pin.sym} 480 1980 0 1 {name=l38 lab=IB_SET}
C {lab_pin.sym} 520 2010 0 0 {name=l39 lab=MD_n4}
C {lab_pin.sym} 520 1980 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2200 0 0 {name=MD_5 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2170 0 0 {name=l41 lab=MD_n4}
C {lab_pin.sym} 480 2200 0 1 {name=l42 lab=IB_SET}
C {lab_pin.sym} 520 2230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 520 2200 0 0 {name=l44 lab=VSS}
T {timing capacitor} 940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CT W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1000 30 0 0 {name=l46 lab=CT}
T {3.2 pF from VDD, so CT starts high with the supply and 10 nA takes about 0.4 ms to the low threshold} 1090 -10 0 0 0.2 0.2 {}
T {latch-up detector} 1440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MDET W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l47 lab=X}
C {lab_pin.sym} 1480 0 0 1 {name=l48 lab=OCM}
C {lab_pin.sym} 1520 -30 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l50 lab=VDD}
T {lvt, so it is on hard at 0.8 V and off only within about 0.5 V of VDD} 1590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 220 0 0 {name=MRST W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 250 0 0 {name=l51 lab=CT}
C {lab_pin.sym} 1480 220 0 1 {name=l52 lab=X}
C {lab_pin.sym} 1520 190 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1520 220 0 0 {name=l54 lab=VDD}
T {X low recharges CT and so retriggers FS} 1590 210 0 0 0.2 0.2 {}
T {Schmitt inverter} 1940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l55 lab=PA}
C {lab_pin.sym} 1980 0 0 1 {name=l56 lab=CT}
C {lab_pin.sym} 2020 -30 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l58 lab=VDD}
T {slow input, so small devices keep the crossing current low} 2090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 220 0 0 {name=MP2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 250 0 0 {name=l59 lab=SO}
C {lab_pin.sym} 1980 220 0 1 {name=l60 lab=CT}
C {lab_pin.sym} 2020 190 0 0 {name=l61 lab=PA}
C {lab_pin.sym} 2020 220 0 0 {name=l62 lab=VDD}
T {same as MP1} 2090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 440 0 0 {name=MP3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l63 lab=PA}
C {lab_pin.sym} 1980 440 0 1 {name=l64 lab=SO}
C {lab_pin.sym} 2020 410 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 2020 440 0 0 {name=l66 lab=VDD}
T {hysteresis} 2090 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 660 0 0 {name=MN1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l67 lab=SO}
C {lab_pin.sym} 1980 660 0 1 {name=l68 lab=CT}
C {lab_pin.sym} 2020 690 0 0 {name=l69 lab=NA}
C {lab_pin.sym} 2020 660 0 0 {name=l70 lab=VSS}
T {smallest width, same as MP1} 2090 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 880 0 0 {name=MN2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 850 0 0 {name=l71 lab=NA}
C {lab_pin.sym} 1980 880 0 1 {name=l72 lab=CT}
C {lab_pin.sym} 2020 910 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 2020 880 0 0 {name=l74 lab=VSS}
T {same as MN1} 2090 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MN3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l75 lab=NA}
C {lab_pin.sym} 1980 1100 0 1 {name=l76 lab=SO}
C {lab_pin.sym} 2020 1130 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2020 1100 0 0 {name=l78 lab=VSS}
T {hysteresis} 2090 1090 0 0 0.2 0.2 {}
T {output drivers} 2440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l79 lab=FS}
C {lab_pin.sym} 2480 0 0 1 {name=l80 lab=SO}
C {lab_pin.sym} 2520 -30 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 2520 0 0 0 {name=l82 lab=VDD}
T {FS high while CT is high} 2590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 220 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 190 0 0 {name=l83 lab=FS}
C {lab_pin.sym} 2480 220 0 1 {name=l84 lab=SO}
C {lab_pin.sym} 2520 250 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 2520 220 0 0 {name=l86 lab=VSS}
T {logic inverter, minimum size} 2590 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 440 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 470 0 0 {name=l87 lab=FSB}
C {lab_pin.sym} 2480 440 0 1 {name=l88 lab=FS}
C {lab_pin.sym} 2520 410 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2520 440 0 0 {name=l90 lab=VDD}
T {FSB follows FS inverted, same inverter as MP4 and MN4} 2590 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 660 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 630 0 0 {name=l91 lab=FSB}
C {lab_pin.sym} 2480 660 0 1 {name=l92 lab=FS}
C {lab_pin.sym} 2520 690 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 2520 660 0 0 {name=l94 lab=VSS}
T {minimum size} 2590 650 0 0 0.2 0.2 {}
T {wire loads} 2940 -120 0 0 0.4 0.4 {}
C {capa.sym} 3000 0 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 3000 -30 0 0 {name=l95 lab=CT}
C {lab_pin.sym} 3000 30 0 0 {name=l96 lab=VSS}
T {wire} 3090 -10 0 0 0.2 0.2 {}
C {capa.sym} 3000 220 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 3000 190 0 0 {name=l97 lab=X}
C {lab_pin.sym} 3000 250 0 0 {name=l98 lab=VSS}
T {wire} 3090 210 0 0 0.2 0.2 {}
C {capa.sym} 3000 440 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 3000 410 0 0 {name=l99 lab=SO}
C {lab_pin.sym} 3000 470 0 0 {name=l100 lab=VSS}
T {wire} 3090 430 0 0 0.2 0.2 {}
