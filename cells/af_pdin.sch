v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {af_pdin, typed out by cells/schgen.py from cells/af_pdin.cell} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PD}
C {opin.sym} -400 120 0 0 {name=p4 lab=PD_BUF}
T {Schmitt inverter} 440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP1 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l1 lab=PA}
C {lab_pin.sym} 480 0 0 1 {name=l2 lab=PD}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=VDD}
T {lvt, as with a standard pfet's threshold near 1 V the falling trip point sat near 30% of VDD, the CMOS low level; L=2 keeps its leakage with PD high near 0.3 nA at ff_hot} 590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 220 0 0 {name=MP2 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 250 0 0 {name=l5 lab=PD_N}
C {lab_pin.sym} 480 220 0 1 {name=l6 lab=PD}
C {lab_pin.sym} 520 190 0 0 {name=l7 lab=PA}
C {lab_pin.sym} 520 220 0 0 {name=l8 lab=VDD}
T {same as MP1} 590 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 440 0 0 {name=MP3 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l9 lab=PA}
C {lab_pin.sym} 480 440 0 1 {name=l10 lab=PD_N}
C {lab_pin.sym} 520 410 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 520 440 0 0 {name=l12 lab=VDD}
T {hysteresis; its length against MP1 puts the falling trip point near 40% of VDD} 590 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 660 0 0 {name=MN1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l13 lab=PD_N}
C {lab_pin.sym} 480 660 0 1 {name=l14 lab=PD}
C {lab_pin.sym} 520 690 0 0 {name=l15 lab=NA}
C {lab_pin.sym} 520 660 0 0 {name=l16 lab=VSS}
T {smallest width; L=1 so it leaks picoamperes with PD low} 590 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 880 0 0 {name=MN2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l17 lab=NA}
C {lab_pin.sym} 480 880 0 1 {name=l18 lab=PD}
C {lab_pin.sym} 520 910 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 520 880 0 0 {name=l20 lab=VSS}
T {same as MN1} 590 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=MN3 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l21 lab=NA}
C {lab_pin.sym} 480 1100 0 1 {name=l22 lab=PD_N}
C {lab_pin.sym} 520 1130 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 520 1100 0 0 {name=l24 lab=VSS}
T {hysteresis; its length against MN2 puts the rising trip point near 60% of VDD} 590 1090 0 0 0.2 0.2 {}
T {output buffer} 940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP4 W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l25 lab=PD_BUF}
C {lab_pin.sym} 980 0 0 1 {name=l26 lab=PD_N}
C {lab_pin.sym} 1020 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=VDD}
T {drives the power-down gates of four leaves, about 1 pF with af_settle's MBR, within a microsecond; L=1, as a pfet at L=0.15 leaks about 25 nA when off at ff_hot} 1090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=MN4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l29 lab=PD_BUF}
C {lab_pin.sym} 980 220 0 1 {name=l30 lab=PD_N}
C {lab_pin.sym} 1020 250 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 220 0 0 {name=l32 lab=VSS}
T {pulls PD_BUF low; at 0.42 it about matches MP4's drive at W=1} 1090 210 0 0 0.2 0.2 {}
T {wire loads} 1440 -120 0 0 0.4 0.4 {}
C {capa.sym} 1500 0 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 1500 -30 0 0 {name=l33 lab=PD_N}
C {lab_pin.sym} 1500 30 0 0 {name=l34 lab=VSS}
T {wire} 1590 -10 0 0 0.2 0.2 {}
C {capa.sym} 1500 220 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} 1500 190 0 0 {name=l35 lab=PD_BUF}
C {lab_pin.sym} 1500 250 0 0 {name=l36 lab=VSS}
T {wire to four leaves} 1590 210 0 0 0.2 0.2 {}
