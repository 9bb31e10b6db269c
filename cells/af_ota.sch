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
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M1 W=20 L=8 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l1 lab=IB_N}
C {lab_pin.sym} 480 0 0 1 {name=l2 lab=IB_N}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=VDD}
T {PMOS bias diode, 0.1 uA per finger; 160 um2, as its Vt offset shifts the output common mode} 590 -10 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3 W=32 L=8 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 980 0 0 1 {name=l14 lab=IB_N}
C {lab_pin.sym} 1020 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=VDD}
T {0.8 uA tail, simple for headroom; 256 um2 to match the diode} 1090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 220 0 0 {name=M4_1 W=100 L=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 250 0 0 {name=l17 lab=O1P}
C {lab_pin.sym} 980 220 0 1 {name=l18 lab=GP}
C {lab_pin.sym} 1020 190 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 1020 220 0 0 {name=l20 lab=TAIL}
T {2000 um2 for flicker, weak inversion; four units for the common centroid} 1090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 440 0 0 {name=M4_2 W=100 L=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l21 lab=O1P}
C {lab_pin.sym} 980 440 0 1 {name=l22 lab=GP}
C {lab_pin.sym} 1020 410 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 1020 440 0 0 {name=l24 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 660 0 0 {name=M4_3 W=100 L=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 690 0 0 {name=l25 lab=O1P}
C {lab_pin.sym} 980 660 0 1 {name=l26 lab=GP}
C {lab_pin.sym} 1020 630 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 1020 660 0 0 {name=l28 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 880 0 0 {name=M4_4 W=100 L=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 910 0 0 {name=l29 lab=O1P}
C {lab_pin.sym} 980 880 0 1 {name=l30 lab=GP}
C {lab_pin.sym} 1020 850 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 1020 880 0 0 {name=l32 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1100 0 0 {name=M5_1 W=100 L=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 0 {name=l33 lab=O1N}
C {lab_pin.sym} 980 1100 0 1 {name=l34 lab=GN}
C {lab_pin.sym} 1020 1070 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 1020 1100 0 0 {name=l36 lab=TAIL}
T {2000 um2 for flicker, weak inversion; four units for the common centroid} 1090 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1320 0 0 {name=M5_2 W=100 L=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1350 0 0 {name=l37 lab=O1N}
C {lab_pin.sym} 980 1320 0 1 {name=l38 lab=GN}
C {lab_pin.sym} 1020 1290 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 1020 1320 0 0 {name=l40 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1540 0 0 {name=M5_3 W=100 L=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l41 lab=O1N}
C {lab_pin.sym} 980 1540 0 1 {name=l42 lab=GN}
C {lab_pin.sym} 1020 1510 0 0 {name=l43 lab=TAIL}
C {lab_pin.sym} 1020 1540 0 0 {name=l44 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1760 0 0 {name=M5_4 W=100 L=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1790 0 0 {name=l45 lab=O1N}
C {lab_pin.sym} 980 1760 0 1 {name=l46 lab=GN}
C {lab_pin.sym} 1020 1730 0 0 {name=l47 lab=TAIL}
C {lab_pin.sym} 1020 1760 0 0 {name=l48 lab=TAIL}
T {stage 1 loads} 1440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6_1 W=24 L=20 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l49 lab=O1P}
C {lab_pin.sym} 1480 0 0 1 {name=l50 lab=IB_P}
C {lab_pin.sym} 1520 30 0 0 {name=l51 lab=LP}
C {lab_pin.sym} 1520 0 0 0 {name=l52 lab=VSS}
T {fixed load share, 2560 um2 per side with M8/M9 and the stack; two units to interdigitate} 1590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=M6_2 W=24 L=20 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l53 lab=O1P}
C {lab_pin.sym} 1480 220 0 1 {name=l54 lab=IB_P}
C {lab_pin.sym} 1520 250 0 0 {name=l55 lab=LP}
C {lab_pin.sym} 1520 220 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=M23_1 W=24 L=20 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l57 lab=LP}
C {lab_pin.sym} 1480 440 0 1 {name=l58 lab=IB_P}
C {lab_pin.sym} 1520 470 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 440 0 0 {name=l60 lab=VSS}
T {lower half of a 40 um long stack} 1590 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 660 0 0 {name=M23_2 W=24 L=20 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l61 lab=LP}
C {lab_pin.sym} 1480 660 0 1 {name=l62 lab=IB_P}
C {lab_pin.sym} 1520 690 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 660 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 880 0 0 {name=M7_1 W=24 L=20 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l65 lab=O1N}
C {lab_pin.sym} 1480 880 0 1 {name=l66 lab=IB_P}
C {lab_pin.sym} 1520 910 0 0 {name=l67 lab=LN}
C {lab_pin.sym} 1520 880 0 0 {name=l68 lab=VSS}
T {fixed load share, 2560 um2 per side with M8/M9 and the stack; two units to interdigitate} 1590 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=M7_2 W=24 L=20 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l69 lab=O1N}
C {lab_pin.sym} 1480 1100 0 1 {name=l70 lab=IB_P}
C {lab_pin.sym} 1520 1130 0 0 {name=l71 lab=LN}
C {lab_pin.sym} 1520 1100 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1320 0 0 {name=M24_1 W=24 L=20 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 0 {name=l73 lab=LN}
C {lab_pin.sym} 1480 1320 0 1 {name=l74 lab=IB_P}
C {lab_pin.sym} 1520 1350 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1520 1320 0 0 {name=l76 lab=VSS}
T {lower half of a 40 um long stack} 1590 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1540 0 0 {name=M24_2 W=24 L=20 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1510 0 0 {name=l77 lab=LN}
C {lab_pin.sym} 1480 1540 0 1 {name=l78 lab=IB_P}
C {lab_pin.sym} 1520 1570 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 1540 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1760 0 0 {name=M8_1 W=8 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 0 {name=l81 lab=O1P}
C {lab_pin.sym} 1480 1760 0 1 {name=l82 lab=CMC}
C {lab_pin.sym} 1520 1790 0 0 {name=l83 lab=CP}
C {lab_pin.sym} 1520 1760 0 0 {name=l84 lab=VSS}
T {CMFB share, 0.4x the control diode; two units to interdigitate} 1590 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1980 0 0 {name=M8_2 W=8 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1950 0 0 {name=l85 lab=O1P}
C {lab_pin.sym} 1480 1980 0 1 {name=l86 lab=CMC}
C {lab_pin.sym} 1520 2010 0 0 {name=l87 lab=CP}
C {lab_pin.sym} 1520 1980 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2200 0 0 {name=M25_1 W=8 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 0 {name=l89 lab=CP}
C {lab_pin.sym} 1480 2200 0 1 {name=l90 lab=CMC}
C {lab_pin.sym} 1520 2230 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1520 2200 0 0 {name=l92 lab=VSS}
T {lower half of a 40 um long stack} 1590 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2420 0 0 {name=M25_2 W=8 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2390 0 0 {name=l93 lab=CP}
C {lab_pin.sym} 1480 2420 0 1 {name=l94 lab=CMC}
C {lab_pin.sym} 1520 2450 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 2420 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2640 0 0 {name=M9_1 W=8 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2610 0 0 {name=l97 lab=O1N}
C {lab_pin.sym} 1480 2640 0 1 {name=l98 lab=CMC}
C {lab_pin.sym} 1520 2670 0 0 {name=l99 lab=CN}
C {lab_pin.sym} 1520 2640 0 0 {name=l100 lab=VSS}
T {CMFB share, 0.4x the control diode; two units to interdigitate} 1590 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2860 0 0 {name=M9_2 W=8 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2830 0 0 {name=l101 lab=O1N}
C {lab_pin.sym} 1480 2860 0 1 {name=l102 lab=CMC}
C {lab_pin.sym} 1520 2890 0 0 {name=l103 lab=CN}
C {lab_pin.sym} 1520 2860 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3080 0 0 {name=M26_1 W=8 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3050 0 0 {name=l105 lab=CN}
C {lab_pin.sym} 1480 3080 0 1 {name=l106 lab=CMC}
C {lab_pin.sym} 1520 3110 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1520 3080 0 0 {name=l108 lab=VSS}
T {lower half of a 40 um long stack} 1590 3070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3300 0 0 {name=M26_2 W=8 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3270 0 0 {name=l109 lab=CN}
C {lab_pin.sym} 1480 3300 0 1 {name=l110 lab=CMC}
C {lab_pin.sym} 1520 3330 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 3300 0 0 {name=l112 lab=VSS}
T {stage 2} 1940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M10 W=4 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l113 lab=O2P}
C {lab_pin.sym} 1980 0 0 1 {name=l114 lab=O1P}
C {lab_pin.sym} 2020 30 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l116 lab=VSS}
T {stage 2 driver} 2090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 220 0 0 {name=M11 W=4 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 190 0 0 {name=l117 lab=O2N}
C {lab_pin.sym} 1980 220 0 1 {name=l118 lab=O1N}
C {lab_pin.sym} 2020 250 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 220 0 0 {name=l120 lab=VSS}
T {stage 2 driver} 2090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 440 0 0 {name=M12 W=32 L=8 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l121 lab=O2P}
C {lab_pin.sym} 1980 440 0 1 {name=l122 lab=IB_N}
C {lab_pin.sym} 2020 410 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 2020 440 0 0 {name=l124 lab=VDD}
T {0.8 uA stage 2 load, the tail's unit} 2090 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 660 0 0 {name=M13 W=32 L=8 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l125 lab=O2N}
C {lab_pin.sym} 1980 660 0 1 {name=l126 lab=IB_N}
C {lab_pin.sym} 2020 630 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2020 660 0 0 {name=l128 lab=VDD}
T {0.8 uA stage 2 load, the tail's unit} 2090 650 0 0 0.2 0.2 {}
T {inner Miller} 2440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=C1_1 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l129 lab=O1P}
C {lab_pin.sym} 2500 30 0 0 {name=l130 lab=Z2P}
T {inner Miller, about 2 pF; four units, as the generator draws at most 30 um a side} 2590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 220 0 0 {name=C1_2 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 190 0 0 {name=l131 lab=O1P}
C {lab_pin.sym} 2500 250 0 0 {name=l132 lab=Z2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 440 0 0 {name=C1_3 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 410 0 0 {name=l133 lab=O1P}
C {lab_pin.sym} 2500 470 0 0 {name=l134 lab=Z2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 660 0 0 {name=C1_4 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 630 0 0 {name=l135 lab=O1P}
C {lab_pin.sym} 2500 690 0 0 {name=l136 lab=Z2P}
C {sky130_fd_pr/res_high_po.sym} 2500 880 0 0 {name=R1_1 W=0.35 L=107.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 850 0 0 {name=l137 lab=Z2P}
C {lab_pin.sym} 2500 910 0 0 {name=l138 lab=R1_n1}
C {lab_pin.sym} 2480 880 0 1 {name=l139 lab=VSS}
T {inner nulling resistor, about 200 kOhm, zero near 400 kHz; two units for a matched pair} 2590 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 1100 0 0 {name=R1_2 W=0.35 L=107.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1070 0 0 {name=l140 lab=R1_n1}
C {lab_pin.sym} 2500 1130 0 0 {name=l141 lab=O2P}
C {lab_pin.sym} 2480 1100 0 1 {name=l142 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1320 0 0 {name=C2_1 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 1290 0 0 {name=l143 lab=O1N}
C {lab_pin.sym} 2500 1350 0 0 {name=l144 lab=Z2N}
T {inner Miller, about 2 pF; four units, as the generator draws at most 30 um a side} 2590 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1540 0 0 {name=C2_2 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 1510 0 0 {name=l145 lab=O1N}
C {lab_pin.sym} 2500 1570 0 0 {name=l146 lab=Z2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1760 0 0 {name=C2_3 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 1730 0 0 {name=l147 lab=O1N}
C {lab_pin.sym} 2500 1790 0 0 {name=l148 lab=Z2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1980 0 0 {name=C2_4 W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 1950 0 0 {name=l149 lab=O1N}
C {lab_pin.sym} 2500 2010 0 0 {name=l150 lab=Z2N}
C {sky130_fd_pr/res_high_po.sym} 2500 2200 0 0 {name=R2_1 W=0.35 L=107.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 2170 0 0 {name=l151 lab=Z2N}
C {lab_pin.sym} 2500 2230 0 0 {name=l152 lab=R2_n1}
C {lab_pin.sym} 2480 2200 0 1 {name=l153 lab=VSS}
T {inner nulling resistor, about 200 kOhm, zero near 400 kHz; two units for a matched pair} 2590 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 2420 0 0 {name=R2_2 W=0.35 L=107.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 2390 0 0 {name=l154 lab=R2_n1}
C {lab_pin.sym} 2500 2450 0 0 {name=l155 lab=O2N}
C {lab_pin.sym} 2480 2420 0 1 {name=l156 lab=VSS}
T {stage 3 pull-up} 2940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M14 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l157 lab=UP_P}
C {lab_pin.sym} 2980 0 0 1 {name=l158 lab=O2P}
C {lab_pin.sym} 3020 30 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 3020 0 0 0 {name=l160 lab=VSS}
T {stage 3 driver, 0.5 uA} 3090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 220 0 0 {name=M15 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 190 0 0 {name=l161 lab=UP_N}
C {lab_pin.sym} 2980 220 0 1 {name=l162 lab=O2N}
C {lab_pin.sym} 3020 250 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 3020 220 0 0 {name=l164 lab=VSS}
T {stage 3 driver, 0.5 uA} 3090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 440 0 0 {name=M16 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=l165 lab=UP_P}
C {lab_pin.sym} 2980 440 0 1 {name=l166 lab=UP_P}
C {lab_pin.sym} 3020 410 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 3020 440 0 0 {name=l168 lab=VDD}
T {pull-up mirror input} 3090 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 660 0 0 {name=M17 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 690 0 0 {name=l169 lab=UP_N}
C {lab_pin.sym} 2980 660 0 1 {name=l170 lab=UP_N}
C {lab_pin.sym} 3020 630 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 3020 660 0 0 {name=l172 lab=VDD}
T {pull-up mirror input} 3090 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 880 0 0 {name=M18 W=8 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 910 0 0 {name=l173 lab=OUTP}
C {lab_pin.sym} 2980 880 0 1 {name=l174 lab=UP_P}
C {lab_pin.sym} 3020 850 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 3020 880 0 0 {name=l176 lab=VDD}
T {pull-up, 4x the mirror input} 3090 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1100 0 0 {name=M19 W=8 L=1 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1130 0 0 {name=l177 lab=OUTN}
C {lab_pin.sym} 2980 1100 0 1 {name=l178 lab=UP_N}
C {lab_pin.sym} 3020 1070 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 3020 1100 0 0 {name=l180 lab=VDD}
T {pull-up, 4x the mirror input} 3090 1090 0 0 0.2 0.2 {}
T {feedforward pull-down} 3440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=M20 W=10 L=1 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l181 lab=OUTP}
C {lab_pin.sym} 3480 0 0 1 {name=l182 lab=O1P}
C {lab_pin.sym} 3520 30 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 3520 0 0 0 {name=l184 lab=VSS}
T {feedforward pull-down, 2.5x stage 2} 3590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 220 0 0 {name=M21 W=10 L=1 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 190 0 0 {name=l185 lab=OUTN}
C {lab_pin.sym} 3480 220 0 1 {name=l186 lab=O1N}
C {lab_pin.sym} 3520 250 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 3520 220 0 0 {name=l188 lab=VSS}
T {feedforward pull-down, 2.5x stage 2} 3590 210 0 0 0.2 0.2 {}
T {outer Miller} 3940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 0 0 0 {name=C3_1 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l189 lab=Z1P}
C {lab_pin.sym} 4000 30 0 0 {name=l190 lab=OUTP}
T {outer Miller, 23 pF sets the GBW; bottom plate on the output, away from the 200 kOhm node; sixteen units, as the generator draws at most 30 um a side} 4090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 220 0 0 {name=C3_2 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 190 0 0 {name=l191 lab=Z1P}
C {lab_pin.sym} 4000 250 0 0 {name=l192 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 440 0 0 {name=C3_3 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 410 0 0 {name=l193 lab=Z1P}
C {lab_pin.sym} 4000 470 0 0 {name=l194 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 660 0 0 {name=C3_4 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 630 0 0 {name=l195 lab=Z1P}
C {lab_pin.sym} 4000 690 0 0 {name=l196 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 880 0 0 {name=C3_5 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 850 0 0 {name=l197 lab=Z1P}
C {lab_pin.sym} 4000 910 0 0 {name=l198 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1100 0 0 {name=C3_6 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 1070 0 0 {name=l199 lab=Z1P}
C {lab_pin.sym} 4000 1130 0 0 {name=l200 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1320 0 0 {name=C3_7 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 1290 0 0 {name=l201 lab=Z1P}
C {lab_pin.sym} 4000 1350 0 0 {name=l202 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1540 0 0 {name=C3_8 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 1510 0 0 {name=l203 lab=Z1P}
C {lab_pin.sym} 4000 1570 0 0 {name=l204 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1760 0 0 {name=C3_9 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 1730 0 0 {name=l205 lab=Z1P}
C {lab_pin.sym} 4000 1790 0 0 {name=l206 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1980 0 0 {name=C3_10 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 1950 0 0 {name=l207 lab=Z1P}
C {lab_pin.sym} 4000 2010 0 0 {name=l208 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 2200 0 0 {name=C3_11 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 2170 0 0 {name=l209 lab=Z1P}
C {lab_pin.sym} 4000 2230 0 0 {name=l210 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 2420 0 0 {name=C3_12 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 2390 0 0 {name=l211 lab=Z1P}
C {lab_pin.sym} 4000 2450 0 0 {name=l212 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 2640 0 0 {name=C3_13 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 2610 0 0 {name=l213 lab=Z1P}
C {lab_pin.sym} 4000 2670 0 0 {name=l214 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 2860 0 0 {name=C3_14 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 2830 0 0 {name=l215 lab=Z1P}
C {lab_pin.sym} 4000 2890 0 0 {name=l216 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 3080 0 0 {name=C3_15 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 3050 0 0 {name=l217 lab=Z1P}
C {lab_pin.sym} 4000 3110 0 0 {name=l218 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 3300 0 0 {name=C3_16 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 3270 0 0 {name=l219 lab=Z1P}
C {lab_pin.sym} 4000 3330 0 0 {name=l220 lab=OUTP}
C {sky130_fd_pr/res_high_po.sym} 4000 3520 0 0 {name=R3_1 W=0.35 L=107.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 3490 0 0 {name=l221 lab=Z1P}
C {lab_pin.sym} 4000 3550 0 0 {name=l222 lab=R3_n1}
C {lab_pin.sym} 3980 3520 0 1 {name=l223 lab=VSS}
T {outer nulling resistor, about 200 kOhm, zero near 35 kHz, two units for a matched pair; best Miller-loop margin of 50k to 200k} 4090 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 3740 0 0 {name=R3_2 W=0.35 L=107.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 3710 0 0 {name=l224 lab=R3_n1}
C {lab_pin.sym} 4000 3770 0 0 {name=l225 lab=MP}
C {lab_pin.sym} 3980 3740 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 3960 0 0 {name=C4_1 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 3930 0 0 {name=l227 lab=Z1N}
C {lab_pin.sym} 4000 3990 0 0 {name=l228 lab=OUTN}
T {outer Miller, 23 pF sets the GBW; bottom plate on the output, away from the 200 kOhm node; sixteen units, as the generator draws at most 30 um a side} 4090 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 4180 0 0 {name=C4_2 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 4150 0 0 {name=l229 lab=Z1N}
C {lab_pin.sym} 4000 4210 0 0 {name=l230 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 4400 0 0 {name=C4_3 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 4370 0 0 {name=l231 lab=Z1N}
C {lab_pin.sym} 4000 4430 0 0 {name=l232 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 4620 0 0 {name=C4_4 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 4590 0 0 {name=l233 lab=Z1N}
C {lab_pin.sym} 4000 4650 0 0 {name=l234 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 4840 0 0 {name=C4_5 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 4810 0 0 {name=l235 lab=Z1N}
C {lab_pin.sym} 4000 4870 0 0 {name=l236 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 5060 0 0 {name=C4_6 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 5030 0 0 {name=l237 lab=Z1N}
C {lab_pin.sym} 4000 5090 0 0 {name=l238 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 5280 0 0 {name=C4_7 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 5250 0 0 {name=l239 lab=Z1N}
C {lab_pin.sym} 4000 5310 0 0 {name=l240 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 5500 0 0 {name=C4_8 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 5470 0 0 {name=l241 lab=Z1N}
C {lab_pin.sym} 4000 5530 0 0 {name=l242 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 5720 0 0 {name=C4_9 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 5690 0 0 {name=l243 lab=Z1N}
C {lab_pin.sym} 4000 5750 0 0 {name=l244 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 5940 0 0 {name=C4_10 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 5910 0 0 {name=l245 lab=Z1N}
C {lab_pin.sym} 4000 5970 0 0 {name=l246 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 6160 0 0 {name=C4_11 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 6130 0 0 {name=l247 lab=Z1N}
C {lab_pin.sym} 4000 6190 0 0 {name=l248 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 6380 0 0 {name=C4_12 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 6350 0 0 {name=l249 lab=Z1N}
C {lab_pin.sym} 4000 6410 0 0 {name=l250 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 6600 0 0 {name=C4_13 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 6570 0 0 {name=l251 lab=Z1N}
C {lab_pin.sym} 4000 6630 0 0 {name=l252 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 6820 0 0 {name=C4_14 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 6790 0 0 {name=l253 lab=Z1N}
C {lab_pin.sym} 4000 6850 0 0 {name=l254 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 7040 0 0 {name=C4_15 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 7010 0 0 {name=l255 lab=Z1N}
C {lab_pin.sym} 4000 7070 0 0 {name=l256 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 7260 0 0 {name=C4_16 W=26.75 L=26.75 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 7230 0 0 {name=l257 lab=Z1N}
C {lab_pin.sym} 4000 7290 0 0 {name=l258 lab=OUTN}
C {sky130_fd_pr/res_high_po.sym} 4000 7480 0 0 {name=R4_1 W=0.35 L=107.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 7450 0 0 {name=l259 lab=Z1N}
C {lab_pin.sym} 4000 7510 0 0 {name=l260 lab=R4_n1}
C {lab_pin.sym} 3980 7480 0 1 {name=l261 lab=VSS}
T {outer nulling resistor, about 200 kOhm, two units for a matched pair} 4090 7470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 7700 0 0 {name=R4_2 W=0.35 L=107.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 7670 0 0 {name=l262 lab=R4_n1}
C {lab_pin.sym} 4000 7730 0 0 {name=l263 lab=MN}
C {lab_pin.sym} 3980 7700 0 1 {name=l264 lab=VSS}
