v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {af_cmfb, typed out by cells/schgen.py from cells/af_cmfb.cell} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VREF}
C {opin.sym} -400 200 0 0 {name=p6 lab=CMC}
C {iopin.sym} -400 240 0 0 {name=p7 lab=IB_CMFB}
C {opin.sym} -400 280 0 0 {name=p8 lab=OCM}
T {output sense} 440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R1 W=0.35 L=10000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 500 30 0 0 {name=l2 lab=SP}
C {lab_pin.sym} 480 0 0 1 {name=l3 lab=VSS}
T {sense, about 9 MOhm a segment} 590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 220 0 0 {name=R2 W=0.35 L=10000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 190 0 0 {name=l4 lab=SP}
C {lab_pin.sym} 500 250 0 0 {name=l5 lab=OCM}
C {lab_pin.sym} 480 220 0 1 {name=l6 lab=VSS}
T {sense, about 9 MOhm a segment} 590 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 440 0 0 {name=R3 W=0.35 L=10000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 410 0 0 {name=l7 lab=OUTN}
C {lab_pin.sym} 500 470 0 0 {name=l8 lab=SN}
C {lab_pin.sym} 480 440 0 1 {name=l9 lab=VSS}
T {sense, about 9 MOhm a segment} 590 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 660 0 0 {name=R4 W=0.35 L=10000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 630 0 0 {name=l10 lab=SN}
C {lab_pin.sym} 500 690 0 0 {name=l11 lab=OCM}
C {lab_pin.sym} 480 660 0 1 {name=l12 lab=VSS}
T {sense, about 9 MOhm a segment} 590 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 880 0 0 {name=C1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 850 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 500 910 0 0 {name=l14 lab=OCM}
T {sense capacitor, about 1 pF} 590 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1100 0 0 {name=C2 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 500 1130 0 0 {name=l16 lab=OCM}
T {sense capacitor, about 1 pF} 590 1090 0 0 0.2 0.2 {}
C {capa.sym} 500 1320 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 500 1290 0 0 {name=l17 lab=OCM}
C {lab_pin.sym} 500 1350 0 0 {name=l18 lab=VSS}
T {wire} 590 1310 0 0 0.2 0.2 {}
T {error amplifier} 940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M1 W=12 L=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l19 lab=IB_CMFB}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=IB_CMFB}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=VSS}
T {tail bias diode, 144 um2, as the tail's error moves the output common mode} 1090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=M2 W=12 L=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 980 220 0 1 {name=l24 lab=IB_CMFB}
C {lab_pin.sym} 1020 250 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1020 220 0 0 {name=l26 lab=VSS}
T {0.5 uA tail, same as M1} 1090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 440 0 0 {name=M3 W=20 L=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 410 0 0 {name=l27 lab=DA}
C {lab_pin.sym} 980 440 0 1 {name=l28 lab=OCM}
C {lab_pin.sym} 1020 470 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 1020 440 0 0 {name=l30 lab=VSS}
T {low threshold for headroom at 0.8 V; undegenerated, as its gm divides the stage-1 current mismatch into the output CM offset; 80 um2 for its own offset, small beside the 2 pF sense capacitors} 1090 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 660 0 0 {name=M4 W=20 L=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l31 lab=DB}
C {lab_pin.sym} 980 660 0 1 {name=l32 lab=VREF}
C {lab_pin.sym} 1020 690 0 0 {name=l33 lab=TAIL}
C {lab_pin.sym} 1020 660 0 0 {name=l34 lab=VSS}
T {same as M3} 1090 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 880 0 0 {name=M5 W=12 L=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 910 0 0 {name=l35 lab=DA}
C {lab_pin.sym} 980 880 0 1 {name=l36 lab=DA}
C {lab_pin.sym} 1020 850 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1020 880 0 0 {name=l38 lab=VDD}
T {pair load, 144 um2, as M6 and M7 copy their error into the control current} 1090 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1100 0 0 {name=M6 W=12 L=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 0 {name=l39 lab=DB}
C {lab_pin.sym} 980 1100 0 1 {name=l40 lab=DB}
C {lab_pin.sym} 1020 1070 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1020 1100 0 0 {name=l42 lab=VDD}
T {same as M5} 1090 1090 0 0 0.2 0.2 {}
C {capa.sym} 1000 1320 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 1000 1290 0 0 {name=l43 lab=DB}
C {lab_pin.sym} 1000 1350 0 0 {name=l44 lab=VSS}
T {wire} 1090 1310 0 0 0.2 0.2 {}
T {control output} 1440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M7 W=12 L=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l45 lab=CMC}
C {lab_pin.sym} 1480 0 0 1 {name=l46 lab=DB}
C {lab_pin.sym} 1520 -30 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1520 0 0 0 {name=l48 lab=VDD}
T {copies the VREF side current, same as M6} 1590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=M8 W=40 L=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l49 lab=CMC}
C {lab_pin.sym} 1480 220 0 1 {name=l50 lab=CMC}
C {lab_pin.sym} 1520 250 0 0 {name=l51 lab=CD}
C {lab_pin.sym} 1520 220 0 0 {name=l52 lab=VSS}
T {control diode, same fingers as the OTA share} 1590 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=M9 W=40 L=20 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l53 lab=CD}
C {lab_pin.sym} 1480 440 0 1 {name=l54 lab=CMC}
C {lab_pin.sym} 1520 470 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 440 0 0 {name=l56 lab=VSS}
T {lower half of a 40 um long stack} 1590 430 0 0 0.2 0.2 {}
C {capa.sym} 1500 660 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 1500 630 0 0 {name=l57 lab=CMC}
C {lab_pin.sym} 1500 690 0 0 {name=l58 lab=VSS}
T {wire} 1590 650 0 0 0.2 0.2 {}
