v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {af_ota, typed out by cells/schgen.py from cells/af_ota.cell} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=GP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=GN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {opin.sym} -400 240 0 0 {name=p7 lab=O1P}
C {opin.sym} -400 280 0 0 {name=p8 lab=O1N}
C {iopin.sym} -400 320 0 0 {name=p9 lab=MP}
C {iopin.sym} -400 360 0 0 {name=p10 lab=MN}
C {ipin.sym} -400 400 0 0 {name=p11 lab=CMC}
C {iopin.sym} -400 440 0 0 {name=p12 lab=IB_N}
C {iopin.sym} -400 480 0 0 {name=p13 lab=IB_P}
T {bias} 440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M1 W=10 L=4 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l1 lab=IB_N}
C {lab_pin.sym} 480 0 0 1 {name=l2 lab=IB_N}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=VDD}
T {PMOS bias diode, 0.1 uA per finger} 590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=M2 W=80 L=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l5 lab=IB_P}
C {lab_pin.sym} 480 220 0 1 {name=l6 lab=IB_P}
C {lab_pin.sym} 520 250 0 0 {name=l7 lab=NB}
C {lab_pin.sym} 520 220 0 0 {name=l8 lab=VSS}
T {NMOS bias diode, same fingers as the loads} 590 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 440 0 0 {name=M22 W=80 L=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 480 440 0 1 {name=l10 lab=IB_P}
C {lab_pin.sym} 520 470 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 520 440 0 0 {name=l12 lab=VSS}
T {lower half of a 40 um long stack} 590 430 0 0 0.2 0.2 {}
T {input pair and tail} 940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3 W=16 L=4 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 980 0 0 1 {name=l14 lab=IB_N}
C {lab_pin.sym} 1020 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=VDD}
T {0.8 uA tail, simple for headroom} 1090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 220 0 0 {name=M4 W=400 L=5 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 250 0 0 {name=l17 lab=O1P}
C {lab_pin.sym} 980 220 0 1 {name=l18 lab=GP}
C {lab_pin.sym} 1020 190 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 1020 220 0 0 {name=l20 lab=TAIL}
T {2000 um2 for flicker, weak inversion} 1090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 440 0 0 {name=M5 W=400 L=5 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l21 lab=O1N}
C {lab_pin.sym} 980 440 0 1 {name=l22 lab=GN}
C {lab_pin.sym} 1020 410 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 1020 440 0 0 {name=l24 lab=TAIL}
T {2000 um2 for flicker, weak inversion} 1090 430 0 0 0.2 0.2 {}
C {capa.sym} 1000 660 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 1000 630 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 1000 690 0 0 {name=l26 lab=VSS}
T {wire} 1090 650 0 0 0.2 0.2 {}
T {stage 1 loads} 1440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 W=48 L=20 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l27 lab=O1P}
C {lab_pin.sym} 1480 0 0 1 {name=l28 lab=IB_P}
C {lab_pin.sym} 1520 30 0 0 {name=l29 lab=LP}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=VSS}
T {fixed load share, 2560 um2 per side with M8/M9 and the stack} 1590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=M23 W=48 L=20 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l31 lab=LP}
C {lab_pin.sym} 1480 220 0 1 {name=l32 lab=IB_P}
C {lab_pin.sym} 1520 250 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1520 220 0 0 {name=l34 lab=VSS}
T {lower half of a 40 um long stack} 1590 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=M7 W=48 L=20 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l35 lab=O1N}
C {lab_pin.sym} 1480 440 0 1 {name=l36 lab=IB_P}
C {lab_pin.sym} 1520 470 0 0 {name=l37 lab=LN}
C {lab_pin.sym} 1520 440 0 0 {name=l38 lab=VSS}
T {fixed load share, 2560 um2 per side with M8/M9 and the stack} 1590 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 660 0 0 {name=M24 W=48 L=20 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l39 lab=LN}
C {lab_pin.sym} 1480 660 0 1 {name=l40 lab=IB_P}
C {lab_pin.sym} 1520 690 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1520 660 0 0 {name=l42 lab=VSS}
T {lower half of a 40 um long stack} 1590 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 880 0 0 {name=M8 W=16 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l43 lab=O1P}
C {lab_pin.sym} 1480 880 0 1 {name=l44 lab=CMC}
C {lab_pin.sym} 1520 910 0 0 {name=l45 lab=CP}
C {lab_pin.sym} 1520 880 0 0 {name=l46 lab=VSS}
T {CMFB share, 0.4x the control diode} 1590 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=M25 W=16 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l47 lab=CP}
C {lab_pin.sym} 1480 1100 0 1 {name=l48 lab=CMC}
C {lab_pin.sym} 1520 1130 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1520 1100 0 0 {name=l50 lab=VSS}
T {lower half of a 40 um long stack} 1590 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1320 0 0 {name=M9 W=16 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 0 {name=l51 lab=O1N}
C {lab_pin.sym} 1480 1320 0 1 {name=l52 lab=CMC}
C {lab_pin.sym} 1520 1350 0 0 {name=l53 lab=CN}
C {lab_pin.sym} 1520 1320 0 0 {name=l54 lab=VSS}
T {CMFB share, 0.4x the control diode} 1590 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1540 0 0 {name=M26 W=16 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1510 0 0 {name=l55 lab=CN}
C {lab_pin.sym} 1480 1540 0 1 {name=l56 lab=CMC}
C {lab_pin.sym} 1520 1570 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1520 1540 0 0 {name=l58 lab=VSS}
T {lower half of a 40 um long stack} 1590 1530 0 0 0.2 0.2 {}
C {capa.sym} 1500 1760 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 1500 1730 0 0 {name=l59 lab=O1P}
C {lab_pin.sym} 1500 1790 0 0 {name=l60 lab=VSS}
T {wire} 1590 1750 0 0 0.2 0.2 {}
C {capa.sym} 1500 1980 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 1500 1950 0 0 {name=l61 lab=O1N}
C {lab_pin.sym} 1500 2010 0 0 {name=l62 lab=VSS}
T {wire} 1590 1970 0 0 0.2 0.2 {}
T {stage 2} 1940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M10 W=4 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l63 lab=O2P}
C {lab_pin.sym} 1980 0 0 1 {name=l64 lab=O1P}
C {lab_pin.sym} 2020 30 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l66 lab=VSS}
T {stage 2 driver} 2090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=M11 W=4 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 190 0 0 {name=l67 lab=O2N}
C {lab_pin.sym} 1980 220 0 1 {name=l68 lab=O1N}
C {lab_pin.sym} 2020 250 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 2020 220 0 0 {name=l70 lab=VSS}
T {stage 2 driver} 2090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 440 0 0 {name=M12 W=16 L=4 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l71 lab=O2P}
C {lab_pin.sym} 1980 440 0 1 {name=l72 lab=IB_N}
C {lab_pin.sym} 2020 410 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2020 440 0 0 {name=l74 lab=VDD}
T {0.8 uA stage 2 load} 2090 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 660 0 0 {name=M13 W=16 L=4 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l75 lab=O2N}
C {lab_pin.sym} 1980 660 0 1 {name=l76 lab=IB_N}
C {lab_pin.sym} 2020 630 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 2020 660 0 0 {name=l78 lab=VDD}
T {0.8 uA stage 2 load} 2090 650 0 0 0.2 0.2 {}
C {capa.sym} 2000 880 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 2000 850 0 0 {name=l79 lab=O2P}
C {lab_pin.sym} 2000 910 0 0 {name=l80 lab=VSS}
T {wire} 2090 870 0 0 0.2 0.2 {}
C {capa.sym} 2000 1100 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 2000 1070 0 0 {name=l81 lab=O2N}
C {lab_pin.sym} 2000 1130 0 0 {name=l82 lab=VSS}
T {wire} 2090 1090 0 0 0.2 0.2 {}
T {inner Miller} 2440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=C1 W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l83 lab=O1P}
C {lab_pin.sym} 2500 30 0 0 {name=l84 lab=Z2P}
T {inner Miller, about 2 pF} 2590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 220 0 0 {name=R1 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 190 0 0 {name=l85 lab=Z2P}
C {lab_pin.sym} 2500 250 0 0 {name=l86 lab=O2P}
C {lab_pin.sym} 2480 220 0 1 {name=l87 lab=VSS}
T {inner nulling resistor, about 200 kOhm, zero near 400 kHz} 2590 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 440 0 0 {name=C2 W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 410 0 0 {name=l88 lab=O1N}
C {lab_pin.sym} 2500 470 0 0 {name=l89 lab=Z2N}
T {inner Miller, about 2 pF} 2590 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 660 0 0 {name=R2 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 630 0 0 {name=l90 lab=Z2N}
C {lab_pin.sym} 2500 690 0 0 {name=l91 lab=O2N}
C {lab_pin.sym} 2480 660 0 1 {name=l92 lab=VSS}
T {inner nulling resistor, about 200 kOhm, zero near 400 kHz} 2590 650 0 0 0.2 0.2 {}
T {stage 3 pull-up} 2940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M14 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l93 lab=UP_P}
C {lab_pin.sym} 2980 0 0 1 {name=l94 lab=O2P}
C {lab_pin.sym} 3020 30 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 3020 0 0 0 {name=l96 lab=VSS}
T {stage 3 driver, 0.5 uA} 3090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 220 0 0 {name=M15 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 190 0 0 {name=l97 lab=UP_N}
C {lab_pin.sym} 2980 220 0 1 {name=l98 lab=O2N}
C {lab_pin.sym} 3020 250 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 3020 220 0 0 {name=l100 lab=VSS}
T {stage 3 driver, 0.5 uA} 3090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 440 0 0 {name=M16 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=l101 lab=UP_P}
C {lab_pin.sym} 2980 440 0 1 {name=l102 lab=UP_P}
C {lab_pin.sym} 3020 410 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 3020 440 0 0 {name=l104 lab=VDD}
T {pull-up mirror input} 3090 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 660 0 0 {name=M17 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 690 0 0 {name=l105 lab=UP_N}
C {lab_pin.sym} 2980 660 0 1 {name=l106 lab=UP_N}
C {lab_pin.sym} 3020 630 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 3020 660 0 0 {name=l108 lab=VDD}
T {pull-up mirror input} 3090 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 880 0 0 {name=M18 W=8 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 910 0 0 {name=l109 lab=OUTP}
C {lab_pin.sym} 2980 880 0 1 {name=l110 lab=UP_P}
C {lab_pin.sym} 3020 850 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 3020 880 0 0 {name=l112 lab=VDD}
T {pull-up, 4x the mirror input} 3090 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1100 0 0 {name=M19 W=8 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1130 0 0 {name=l113 lab=OUTN}
C {lab_pin.sym} 2980 1100 0 1 {name=l114 lab=UP_N}
C {lab_pin.sym} 3020 1070 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 3020 1100 0 0 {name=l116 lab=VDD}
T {pull-up, 4x the mirror input} 3090 1090 0 0 0.2 0.2 {}
C {capa.sym} 3000 1320 0 0 {name=CW6 m=1 value=3f}
C {lab_pin.sym} 3000 1290 0 0 {name=l117 lab=UP_P}
C {lab_pin.sym} 3000 1350 0 0 {name=l118 lab=VSS}
T {wire} 3090 1310 0 0 0.2 0.2 {}
C {capa.sym} 3000 1540 0 0 {name=CW7 m=1 value=3f}
C {lab_pin.sym} 3000 1510 0 0 {name=l119 lab=UP_N}
C {lab_pin.sym} 3000 1570 0 0 {name=l120 lab=VSS}
T {wire} 3090 1530 0 0 0.2 0.2 {}
T {feedforward pull-down} 3440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=M20 W=10 L=1 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l121 lab=OUTP}
C {lab_pin.sym} 3480 0 0 1 {name=l122 lab=O1P}
C {lab_pin.sym} 3520 30 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 3520 0 0 0 {name=l124 lab=VSS}
T {feedforward pull-down, 2.5x stage 2} 3590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 220 0 0 {name=M21 W=10 L=1 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 190 0 0 {name=l125 lab=OUTN}
C {lab_pin.sym} 3480 220 0 1 {name=l126 lab=O1N}
C {lab_pin.sym} 3520 250 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 3520 220 0 0 {name=l128 lab=VSS}
T {feedforward pull-down, 2.5x stage 2} 3590 210 0 0 0.2 0.2 {}
C {capa.sym} 3500 440 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 3500 410 0 0 {name=l129 lab=OUTP}
C {lab_pin.sym} 3500 470 0 0 {name=l130 lab=VSS}
T {wire} 3590 430 0 0 0.2 0.2 {}
C {capa.sym} 3500 660 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 3500 630 0 0 {name=l131 lab=OUTN}
C {lab_pin.sym} 3500 690 0 0 {name=l132 lab=VSS}
T {wire} 3590 650 0 0 0.2 0.2 {}
T {outer Miller} 3940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 0 0 0 {name=C3 W=107 L=107 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l133 lab=OUTP}
C {lab_pin.sym} 4000 30 0 0 {name=l134 lab=Z1P}
T {outer Miller, 23 pF sets the GBW} 4090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 220 0 0 {name=R3 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 190 0 0 {name=l135 lab=Z1P}
C {lab_pin.sym} 4000 250 0 0 {name=l136 lab=MP}
C {lab_pin.sym} 3980 220 0 1 {name=l137 lab=VSS}
T {outer nulling resistor, about 200 kOhm, zero near 35 kHz; best Miller-loop margin of 50k to 200k} 4090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 440 0 0 {name=C4 W=107 L=107 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 410 0 0 {name=l138 lab=OUTN}
C {lab_pin.sym} 4000 470 0 0 {name=l139 lab=Z1N}
T {outer Miller, 23 pF sets the GBW} 4090 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 660 0 0 {name=R4 W=0.35 L=215 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 630 0 0 {name=l140 lab=Z1N}
C {lab_pin.sym} 4000 690 0 0 {name=l141 lab=MN}
C {lab_pin.sym} 3980 660 0 1 {name=l142 lab=VSS}
T {outer nulling resistor, about 200 kOhm} 4090 650 0 0 0.2 0.2 {}
