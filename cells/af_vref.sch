v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {af_vref, typed out by cells/schgen.py from cells/af_vref.cell} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 80 0 0 {name=p3 lab=VREF}
C {opin.sym} -400 120 0 0 {name=p4 lab=LOOP_D}
C {ipin.sym} -400 160 0 0 {name=p5 lab=LOOP_L}
C {ipin.sym} -400 200 0 0 {name=p6 lab=PD}
T {core currents} 440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP1_1 W=32 L=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l1 lab=A}
C {lab_pin.sym} 480 0 0 1 {name=l2 lab=LOOP_L}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=MP1_n1}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=VDD}
T {1.4 uA per branch, W/L for a vdsat near 0.15 V at ss_cold; 768 um2, as a branch's current error reaches VREF multiplied by 5 to 12, and L=24 keeps its channel delay out of the loop} 590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 220 0 0 {name=MP1_2 W=32 L=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 250 0 0 {name=l5 lab=MP1_n1}
C {lab_pin.sym} 480 220 0 1 {name=l6 lab=LOOP_L}
C {lab_pin.sym} 520 190 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 520 220 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 440 0 0 {name=MP2_1 W=32 L=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l9 lab=B}
C {lab_pin.sym} 480 440 0 1 {name=l10 lab=LOOP_L}
C {lab_pin.sym} 520 410 0 0 {name=l11 lab=MP2_n1}
C {lab_pin.sym} 520 440 0 0 {name=l12 lab=VDD}
T {same as MP1} 590 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 660 0 0 {name=MP2_2 W=32 L=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l13 lab=MP2_n1}
C {lab_pin.sym} 480 660 0 1 {name=l14 lab=LOOP_L}
C {lab_pin.sym} 520 630 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 520 660 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 880 0 0 {name=MP3_1 W=32 L=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 910 0 0 {name=l17 lab=C}
C {lab_pin.sym} 480 880 0 1 {name=l18 lab=LOOP_L}
C {lab_pin.sym} 520 850 0 0 {name=l19 lab=MP3_n1}
C {lab_pin.sym} 520 880 0 0 {name=l20 lab=VDD}
T {same as MP1, output branch} 590 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1100 0 0 {name=MP3_2 W=32 L=12 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1130 0 0 {name=l21 lab=MP3_n1}
C {lab_pin.sym} 480 1100 0 1 {name=l22 lab=LOOP_L}
C {lab_pin.sym} 520 1070 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 520 1100 0 0 {name=l24 lab=VDD}
T {PNPs, 4 to 32} 940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 1000 0 0 0 {name=Q1_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1020 -30 0 0 {name=l27 lab=A}
T {four units, 0.35 uA each at 1.4 uA} 1090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1000 220 0 0 {name=Q1_2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 250 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 980 220 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1020 190 0 0 {name=l30 lab=A}
C {sky130_fd_pr/pnp_05v5.sym} 1000 440 0 0 {name=Q1_3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 980 440 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1020 410 0 0 {name=l33 lab=A}
C {sky130_fd_pr/pnp_05v5.sym} 1000 660 0 0 {name=Q1_4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 690 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 980 660 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 630 0 0 {name=l36 lab=A}
C {sky130_fd_pr/pnp_05v5.sym} 1000 880 0 0 {name=Q2_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 910 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 980 880 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1020 850 0 0 {name=l39 lab=E}
T {32 units around Q1, so the PTAT voltage is kT/q ln 8} 1090 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1000 1100 0 0 {name=Q2_2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 980 1100 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1020 1070 0 0 {name=l42 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 1320 0 0 {name=Q2_3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1350 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 980 1320 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1020 1290 0 0 {name=l45 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 1540 0 0 {name=Q2_4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 980 1540 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 1510 0 0 {name=l48 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 1760 0 0 {name=Q2_5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1790 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 980 1760 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1020 1730 0 0 {name=l51 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 1980 0 0 {name=Q2_6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2010 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 980 1980 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1020 1950 0 0 {name=l54 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 2200 0 0 {name=Q2_7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 980 2200 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1020 2170 0 0 {name=l57 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 2420 0 0 {name=Q2_8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2450 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 980 2420 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 2390 0 0 {name=l60 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 2640 0 0 {name=Q2_9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 980 2640 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1020 2610 0 0 {name=l63 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 2860 0 0 {name=Q2_10 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 2890 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 980 2860 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1020 2830 0 0 {name=l66 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 3080 0 0 {name=Q2_11 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 3110 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 980 3080 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1020 3050 0 0 {name=l69 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 3300 0 0 {name=Q2_12 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 3330 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 980 3300 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 3270 0 0 {name=l72 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 3520 0 0 {name=Q2_13 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 3550 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 980 3520 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1020 3490 0 0 {name=l75 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 3740 0 0 {name=Q2_14 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 3770 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 980 3740 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1020 3710 0 0 {name=l78 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 3960 0 0 {name=Q2_15 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 3990 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 980 3960 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1020 3930 0 0 {name=l81 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 4180 0 0 {name=Q2_16 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 4210 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 980 4180 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1020 4150 0 0 {name=l84 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 4400 0 0 {name=Q2_17 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 4430 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 980 4400 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1020 4370 0 0 {name=l87 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 4620 0 0 {name=Q2_18 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 4650 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 980 4620 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1020 4590 0 0 {name=l90 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 4840 0 0 {name=Q2_19 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 4870 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 980 4840 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1020 4810 0 0 {name=l93 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 5060 0 0 {name=Q2_20 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 5090 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 980 5060 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 5030 0 0 {name=l96 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 5280 0 0 {name=Q2_21 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 5310 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 980 5280 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1020 5250 0 0 {name=l99 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 5500 0 0 {name=Q2_22 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 5530 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 980 5500 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1020 5470 0 0 {name=l102 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 5720 0 0 {name=Q2_23 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 5750 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 980 5720 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1020 5690 0 0 {name=l105 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 5940 0 0 {name=Q2_24 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 5970 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 980 5940 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1020 5910 0 0 {name=l108 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 6160 0 0 {name=Q2_25 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 6190 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 980 6160 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1020 6130 0 0 {name=l111 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 6380 0 0 {name=Q2_26 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 6410 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 980 6380 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1020 6350 0 0 {name=l114 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 6600 0 0 {name=Q2_27 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 6630 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 980 6600 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 1020 6570 0 0 {name=l117 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 6820 0 0 {name=Q2_28 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 6850 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 980 6820 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1020 6790 0 0 {name=l120 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 7040 0 0 {name=Q2_29 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 7070 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 980 7040 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1020 7010 0 0 {name=l123 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 7260 0 0 {name=Q2_30 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 7290 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 980 7260 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1020 7230 0 0 {name=l126 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 7480 0 0 {name=Q2_31 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 7510 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 980 7480 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1020 7450 0 0 {name=l129 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 7700 0 0 {name=Q2_32 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 7730 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 980 7700 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1020 7670 0 0 {name=l132 lab=E}
T {resistors} 1440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R0_1 W=0.35 L=176 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l133 lab=B}
C {lab_pin.sym} 1500 30 0 0 {name=l134 lab=E}
C {lab_pin.sym} 1480 0 0 1 {name=l135 lab=VSS}
T {82 kOhm sets the PTAT current} 1590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 220 0 0 {name=R0_2 W=0.35 L=176 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 190 0 0 {name=l136 lab=B}
C {lab_pin.sym} 1500 250 0 0 {name=l137 lab=E}
C {lab_pin.sym} 1480 220 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 440 0 0 {name=R1A_1_1 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 410 0 0 {name=l139 lab=A}
C {lab_pin.sym} 1500 470 0 0 {name=l140 lab=R1A_1_n1}
C {lab_pin.sym} 1480 440 0 1 {name=l141 lab=VSS}
T {0.83 MOhm sets the CTAT current} 1590 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 660 0 0 {name=R1A_1_2 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 630 0 0 {name=l142 lab=R1A_1_n1}
C {lab_pin.sym} 1500 690 0 0 {name=l143 lab=R1A_1_n2}
C {lab_pin.sym} 1480 660 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 880 0 0 {name=R1A_1_3 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 850 0 0 {name=l145 lab=R1A_1_n2}
C {lab_pin.sym} 1500 910 0 0 {name=l146 lab=R1A_1_n3}
C {lab_pin.sym} 1480 880 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1100 0 0 {name=R1A_1_4 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1070 0 0 {name=l148 lab=R1A_1_n3}
C {lab_pin.sym} 1500 1130 0 0 {name=l149 lab=R1A_1_n4}
C {lab_pin.sym} 1480 1100 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1320 0 0 {name=R1A_1_5 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1290 0 0 {name=l151 lab=R1A_1_n4}
C {lab_pin.sym} 1500 1350 0 0 {name=l152 lab=R1A_1_n5}
C {lab_pin.sym} 1480 1320 0 1 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1540 0 0 {name=R1A_1_6 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1510 0 0 {name=l154 lab=R1A_1_n5}
C {lab_pin.sym} 1500 1570 0 0 {name=l155 lab=R1A_1_n6}
C {lab_pin.sym} 1480 1540 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1760 0 0 {name=R1A_1_7 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1730 0 0 {name=l157 lab=R1A_1_n6}
C {lab_pin.sym} 1500 1790 0 0 {name=l158 lab=R1A_1_n7}
C {lab_pin.sym} 1480 1760 0 1 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1980 0 0 {name=R1A_1_8 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1950 0 0 {name=l160 lab=R1A_1_n7}
C {lab_pin.sym} 1500 2010 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 1480 1980 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2200 0 0 {name=R1A_2_1 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2170 0 0 {name=l163 lab=A}
C {lab_pin.sym} 1500 2230 0 0 {name=l164 lab=R1A_2_n1}
C {lab_pin.sym} 1480 2200 0 1 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2420 0 0 {name=R1A_2_2 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2390 0 0 {name=l166 lab=R1A_2_n1}
C {lab_pin.sym} 1500 2450 0 0 {name=l167 lab=R1A_2_n2}
C {lab_pin.sym} 1480 2420 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2640 0 0 {name=R1A_2_3 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2610 0 0 {name=l169 lab=R1A_2_n2}
C {lab_pin.sym} 1500 2670 0 0 {name=l170 lab=R1A_2_n3}
C {lab_pin.sym} 1480 2640 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2860 0 0 {name=R1A_2_4 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2830 0 0 {name=l172 lab=R1A_2_n3}
C {lab_pin.sym} 1500 2890 0 0 {name=l173 lab=R1A_2_n4}
C {lab_pin.sym} 1480 2860 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3080 0 0 {name=R1A_2_5 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3050 0 0 {name=l175 lab=R1A_2_n4}
C {lab_pin.sym} 1500 3110 0 0 {name=l176 lab=R1A_2_n5}
C {lab_pin.sym} 1480 3080 0 1 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3300 0 0 {name=R1A_2_6 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3270 0 0 {name=l178 lab=R1A_2_n5}
C {lab_pin.sym} 1500 3330 0 0 {name=l179 lab=R1A_2_n6}
C {lab_pin.sym} 1480 3300 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3520 0 0 {name=R1A_2_7 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3490 0 0 {name=l181 lab=R1A_2_n6}
C {lab_pin.sym} 1500 3550 0 0 {name=l182 lab=R1A_2_n7}
C {lab_pin.sym} 1480 3520 0 1 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3740 0 0 {name=R1A_2_8 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3710 0 0 {name=l184 lab=R1A_2_n7}
C {lab_pin.sym} 1500 3770 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1480 3740 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3960 0 0 {name=R1B_1_1 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3930 0 0 {name=l187 lab=B}
C {lab_pin.sym} 1500 3990 0 0 {name=l188 lab=R1B_1_n1}
C {lab_pin.sym} 1480 3960 0 1 {name=l189 lab=VSS}
T {equal to R1A} 1590 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 4180 0 0 {name=R1B_1_2 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 4150 0 0 {name=l190 lab=R1B_1_n1}
C {lab_pin.sym} 1500 4210 0 0 {name=l191 lab=R1B_1_n2}
C {lab_pin.sym} 1480 4180 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 4400 0 0 {name=R1B_1_3 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 4370 0 0 {name=l193 lab=R1B_1_n2}
C {lab_pin.sym} 1500 4430 0 0 {name=l194 lab=R1B_1_n3}
C {lab_pin.sym} 1480 4400 0 1 {name=l195 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 4620 0 0 {name=R1B_1_4 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 4590 0 0 {name=l196 lab=R1B_1_n3}
C {lab_pin.sym} 1500 4650 0 0 {name=l197 lab=R1B_1_n4}
C {lab_pin.sym} 1480 4620 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 4840 0 0 {name=R1B_1_5 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 4810 0 0 {name=l199 lab=R1B_1_n4}
C {lab_pin.sym} 1500 4870 0 0 {name=l200 lab=R1B_1_n5}
C {lab_pin.sym} 1480 4840 0 1 {name=l201 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 5060 0 0 {name=R1B_1_6 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 5030 0 0 {name=l202 lab=R1B_1_n5}
C {lab_pin.sym} 1500 5090 0 0 {name=l203 lab=R1B_1_n6}
C {lab_pin.sym} 1480 5060 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 5280 0 0 {name=R1B_1_7 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 5250 0 0 {name=l205 lab=R1B_1_n6}
C {lab_pin.sym} 1500 5310 0 0 {name=l206 lab=R1B_1_n7}
C {lab_pin.sym} 1480 5280 0 1 {name=l207 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 5500 0 0 {name=R1B_1_8 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 5470 0 0 {name=l208 lab=R1B_1_n7}
C {lab_pin.sym} 1500 5530 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 1480 5500 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 5720 0 0 {name=R1B_2_1 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 5690 0 0 {name=l211 lab=B}
C {lab_pin.sym} 1500 5750 0 0 {name=l212 lab=R1B_2_n1}
C {lab_pin.sym} 1480 5720 0 1 {name=l213 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 5940 0 0 {name=R1B_2_2 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 5910 0 0 {name=l214 lab=R1B_2_n1}
C {lab_pin.sym} 1500 5970 0 0 {name=l215 lab=R1B_2_n2}
C {lab_pin.sym} 1480 5940 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 6160 0 0 {name=R1B_2_3 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 6130 0 0 {name=l217 lab=R1B_2_n2}
C {lab_pin.sym} 1500 6190 0 0 {name=l218 lab=R1B_2_n3}
C {lab_pin.sym} 1480 6160 0 1 {name=l219 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 6380 0 0 {name=R1B_2_4 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 6350 0 0 {name=l220 lab=R1B_2_n3}
C {lab_pin.sym} 1500 6410 0 0 {name=l221 lab=R1B_2_n4}
C {lab_pin.sym} 1480 6380 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 6600 0 0 {name=R1B_2_5 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 6570 0 0 {name=l223 lab=R1B_2_n4}
C {lab_pin.sym} 1500 6630 0 0 {name=l224 lab=R1B_2_n5}
C {lab_pin.sym} 1480 6600 0 1 {name=l225 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 6820 0 0 {name=R1B_2_6 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 6790 0 0 {name=l226 lab=R1B_2_n5}
C {lab_pin.sym} 1500 6850 0 0 {name=l227 lab=R1B_2_n6}
C {lab_pin.sym} 1480 6820 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 7040 0 0 {name=R1B_2_7 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 7010 0 0 {name=l229 lab=R1B_2_n6}
C {lab_pin.sym} 1500 7070 0 0 {name=l230 lab=R1B_2_n7}
C {lab_pin.sym} 1480 7040 0 1 {name=l231 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 7260 0 0 {name=R1B_2_8 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 7230 0 0 {name=l232 lab=R1B_2_n7}
C {lab_pin.sym} 1500 7290 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 1480 7260 0 1 {name=l234 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 7480 0 0 {name=R3_1_1 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 7450 0 0 {name=l235 lab=C}
C {lab_pin.sym} 1500 7510 0 0 {name=l236 lab=R3_1_n1}
C {lab_pin.sym} 1480 7480 0 1 {name=l237 lab=VSS}
T {0.58 MOhm scales the sum to 0.8 V, units of R1A's width and 1% shorter, which centres VREF at tt} 1590 7470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 7700 0 0 {name=R3_1_2 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 7670 0 0 {name=l238 lab=R3_1_n1}
C {lab_pin.sym} 1500 7730 0 0 {name=l239 lab=R3_1_n2}
C {lab_pin.sym} 1480 7700 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 7920 0 0 {name=R3_1_3 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 7890 0 0 {name=l241 lab=R3_1_n2}
C {lab_pin.sym} 1500 7950 0 0 {name=l242 lab=R3_1_n3}
C {lab_pin.sym} 1480 7920 0 1 {name=l243 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 8140 0 0 {name=R3_1_4 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 8110 0 0 {name=l244 lab=R3_1_n3}
C {lab_pin.sym} 1500 8170 0 0 {name=l245 lab=R3_1_n4}
C {lab_pin.sym} 1480 8140 0 1 {name=l246 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 8360 0 0 {name=R3_1_5 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 8330 0 0 {name=l247 lab=R3_1_n4}
C {lab_pin.sym} 1500 8390 0 0 {name=l248 lab=R3_1_n5}
C {lab_pin.sym} 1480 8360 0 1 {name=l249 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 8580 0 0 {name=R3_1_6 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 8550 0 0 {name=l250 lab=R3_1_n5}
C {lab_pin.sym} 1500 8610 0 0 {name=l251 lab=R3_1_n6}
C {lab_pin.sym} 1480 8580 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 8800 0 0 {name=R3_1_7 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 8770 0 0 {name=l253 lab=R3_1_n6}
C {lab_pin.sym} 1500 8830 0 0 {name=l254 lab=R3_1_n7}
C {lab_pin.sym} 1480 8800 0 1 {name=l255 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 9020 0 0 {name=R3_1_8 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 8990 0 0 {name=l256 lab=R3_1_n7}
C {lab_pin.sym} 1500 9050 0 0 {name=l257 lab=R3_1_n8}
C {lab_pin.sym} 1480 9020 0 1 {name=l258 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 9240 0 0 {name=R3_1_9 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 9210 0 0 {name=l259 lab=R3_1_n8}
C {lab_pin.sym} 1500 9270 0 0 {name=l260 lab=R3_1_n9}
C {lab_pin.sym} 1480 9240 0 1 {name=l261 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 9460 0 0 {name=R3_1_10 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 9430 0 0 {name=l262 lab=R3_1_n9}
C {lab_pin.sym} 1500 9490 0 0 {name=l263 lab=R3_1_n10}
C {lab_pin.sym} 1480 9460 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 9680 0 0 {name=R3_1_11 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 9650 0 0 {name=l265 lab=R3_1_n10}
C {lab_pin.sym} 1500 9710 0 0 {name=l266 lab=VSS}
C {lab_pin.sym} 1480 9680 0 1 {name=l267 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 9900 0 0 {name=R3_2_1 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 9870 0 0 {name=l268 lab=C}
C {lab_pin.sym} 1500 9930 0 0 {name=l269 lab=R3_2_n1}
C {lab_pin.sym} 1480 9900 0 1 {name=l270 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 10120 0 0 {name=R3_2_2 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 10090 0 0 {name=l271 lab=R3_2_n1}
C {lab_pin.sym} 1500 10150 0 0 {name=l272 lab=R3_2_n2}
C {lab_pin.sym} 1480 10120 0 1 {name=l273 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 10340 0 0 {name=R3_2_3 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 10310 0 0 {name=l274 lab=R3_2_n2}
C {lab_pin.sym} 1500 10370 0 0 {name=l275 lab=R3_2_n3}
C {lab_pin.sym} 1480 10340 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 10560 0 0 {name=R3_2_4 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 10530 0 0 {name=l277 lab=R3_2_n3}
C {lab_pin.sym} 1500 10590 0 0 {name=l278 lab=R3_2_n4}
C {lab_pin.sym} 1480 10560 0 1 {name=l279 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 10780 0 0 {name=R3_2_5 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 10750 0 0 {name=l280 lab=R3_2_n4}
C {lab_pin.sym} 1500 10810 0 0 {name=l281 lab=R3_2_n5}
C {lab_pin.sym} 1480 10780 0 1 {name=l282 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 11000 0 0 {name=R3_2_6 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 10970 0 0 {name=l283 lab=R3_2_n5}
C {lab_pin.sym} 1500 11030 0 0 {name=l284 lab=R3_2_n6}
C {lab_pin.sym} 1480 11000 0 1 {name=l285 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 11220 0 0 {name=R3_2_7 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 11190 0 0 {name=l286 lab=R3_2_n6}
C {lab_pin.sym} 1500 11250 0 0 {name=l287 lab=R3_2_n7}
C {lab_pin.sym} 1480 11220 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 11440 0 0 {name=R3_2_8 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 11410 0 0 {name=l289 lab=R3_2_n7}
C {lab_pin.sym} 1500 11470 0 0 {name=l290 lab=R3_2_n8}
C {lab_pin.sym} 1480 11440 0 1 {name=l291 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 11660 0 0 {name=R3_2_9 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 11630 0 0 {name=l292 lab=R3_2_n8}
C {lab_pin.sym} 1500 11690 0 0 {name=l293 lab=R3_2_n9}
C {lab_pin.sym} 1480 11660 0 1 {name=l294 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 11880 0 0 {name=R3_2_10 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 11850 0 0 {name=l295 lab=R3_2_n9}
C {lab_pin.sym} 1500 11910 0 0 {name=l296 lab=R3_2_n10}
C {lab_pin.sym} 1480 11880 0 1 {name=l297 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 12100 0 0 {name=R3_2_11 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 12070 0 0 {name=l298 lab=R3_2_n10}
C {lab_pin.sym} 1500 12130 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 1480 12100 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 12320 0 0 {name=R3_3_1 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 12290 0 0 {name=l301 lab=C}
C {lab_pin.sym} 1500 12350 0 0 {name=l302 lab=R3_3_n1}
C {lab_pin.sym} 1480 12320 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 12540 0 0 {name=R3_3_2 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 12510 0 0 {name=l304 lab=R3_3_n1}
C {lab_pin.sym} 1500 12570 0 0 {name=l305 lab=R3_3_n2}
C {lab_pin.sym} 1480 12540 0 1 {name=l306 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 12760 0 0 {name=R3_3_3 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 12730 0 0 {name=l307 lab=R3_3_n2}
C {lab_pin.sym} 1500 12790 0 0 {name=l308 lab=R3_3_n3}
C {lab_pin.sym} 1480 12760 0 1 {name=l309 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 12980 0 0 {name=R3_3_4 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 12950 0 0 {name=l310 lab=R3_3_n3}
C {lab_pin.sym} 1500 13010 0 0 {name=l311 lab=R3_3_n4}
C {lab_pin.sym} 1480 12980 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 13200 0 0 {name=R3_3_5 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 13170 0 0 {name=l313 lab=R3_3_n4}
C {lab_pin.sym} 1500 13230 0 0 {name=l314 lab=R3_3_n5}
C {lab_pin.sym} 1480 13200 0 1 {name=l315 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 13420 0 0 {name=R3_3_6 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 13390 0 0 {name=l316 lab=R3_3_n5}
C {lab_pin.sym} 1500 13450 0 0 {name=l317 lab=R3_3_n6}
C {lab_pin.sym} 1480 13420 0 1 {name=l318 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 13640 0 0 {name=R3_3_7 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 13610 0 0 {name=l319 lab=R3_3_n6}
C {lab_pin.sym} 1500 13670 0 0 {name=l320 lab=R3_3_n7}
C {lab_pin.sym} 1480 13640 0 1 {name=l321 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 13860 0 0 {name=R3_3_8 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 13830 0 0 {name=l322 lab=R3_3_n7}
C {lab_pin.sym} 1500 13890 0 0 {name=l323 lab=R3_3_n8}
C {lab_pin.sym} 1480 13860 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 14080 0 0 {name=R3_3_9 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 14050 0 0 {name=l325 lab=R3_3_n8}
C {lab_pin.sym} 1500 14110 0 0 {name=l326 lab=R3_3_n9}
C {lab_pin.sym} 1480 14080 0 1 {name=l327 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 14300 0 0 {name=R3_3_10 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 14270 0 0 {name=l328 lab=R3_3_n9}
C {lab_pin.sym} 1500 14330 0 0 {name=l329 lab=R3_3_n10}
C {lab_pin.sym} 1480 14300 0 1 {name=l330 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 14520 0 0 {name=R3_3_11 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 14490 0 0 {name=l331 lab=R3_3_n10}
C {lab_pin.sym} 1500 14550 0 0 {name=l332 lab=VSS}
C {lab_pin.sym} 1480 14520 0 1 {name=l333 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 14740 0 0 {name=R3_4_1 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 14710 0 0 {name=l334 lab=C}
C {lab_pin.sym} 1500 14770 0 0 {name=l335 lab=R3_4_n1}
C {lab_pin.sym} 1480 14740 0 1 {name=l336 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 14960 0 0 {name=R3_4_2 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 14930 0 0 {name=l337 lab=R3_4_n1}
C {lab_pin.sym} 1500 14990 0 0 {name=l338 lab=R3_4_n2}
C {lab_pin.sym} 1480 14960 0 1 {name=l339 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 15180 0 0 {name=R3_4_3 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 15150 0 0 {name=l340 lab=R3_4_n2}
C {lab_pin.sym} 1500 15210 0 0 {name=l341 lab=R3_4_n3}
C {lab_pin.sym} 1480 15180 0 1 {name=l342 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 15400 0 0 {name=R3_4_4 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 15370 0 0 {name=l343 lab=R3_4_n3}
C {lab_pin.sym} 1500 15430 0 0 {name=l344 lab=R3_4_n4}
C {lab_pin.sym} 1480 15400 0 1 {name=l345 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 15620 0 0 {name=R3_4_5 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 15590 0 0 {name=l346 lab=R3_4_n4}
C {lab_pin.sym} 1500 15650 0 0 {name=l347 lab=R3_4_n5}
C {lab_pin.sym} 1480 15620 0 1 {name=l348 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 15840 0 0 {name=R3_4_6 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 15810 0 0 {name=l349 lab=R3_4_n5}
C {lab_pin.sym} 1500 15870 0 0 {name=l350 lab=R3_4_n6}
C {lab_pin.sym} 1480 15840 0 1 {name=l351 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 16060 0 0 {name=R3_4_7 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 16030 0 0 {name=l352 lab=R3_4_n6}
C {lab_pin.sym} 1500 16090 0 0 {name=l353 lab=R3_4_n7}
C {lab_pin.sym} 1480 16060 0 1 {name=l354 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 16280 0 0 {name=R3_4_8 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 16250 0 0 {name=l355 lab=R3_4_n7}
C {lab_pin.sym} 1500 16310 0 0 {name=l356 lab=R3_4_n8}
C {lab_pin.sym} 1480 16280 0 1 {name=l357 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 16500 0 0 {name=R3_4_9 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 16470 0 0 {name=l358 lab=R3_4_n8}
C {lab_pin.sym} 1500 16530 0 0 {name=l359 lab=R3_4_n9}
C {lab_pin.sym} 1480 16500 0 1 {name=l360 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 16720 0 0 {name=R3_4_10 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 16690 0 0 {name=l361 lab=R3_4_n9}
C {lab_pin.sym} 1500 16750 0 0 {name=l362 lab=R3_4_n10}
C {lab_pin.sym} 1480 16720 0 1 {name=l363 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 16940 0 0 {name=R3_4_11 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 16910 0 0 {name=l364 lab=R3_4_n10}
C {lab_pin.sym} 1500 16970 0 0 {name=l365 lab=VSS}
C {lab_pin.sym} 1480 16940 0 1 {name=l366 lab=VSS}
T {error amplifier} 1940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP4_1 W=8 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l367 lab=NB}
C {lab_pin.sym} 1980 0 0 1 {name=l368 lab=LOOP_L}
C {lab_pin.sym} 2020 -30 0 0 {name=l369 lab=MP4_n1}
C {lab_pin.sym} 2020 0 0 0 {name=l370 lab=VDD}
T {0.35 uA into the tail diode, a quarter of MP1} 2090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 220 0 0 {name=MP4_2 W=8 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 250 0 0 {name=l371 lab=MP4_n1}
C {lab_pin.sym} 1980 220 0 1 {name=l372 lab=LOOP_L}
C {lab_pin.sym} 2020 190 0 0 {name=l373 lab=VDD}
C {lab_pin.sym} 2020 220 0 0 {name=l374 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 440 0 0 {name=MT0 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 410 0 0 {name=l375 lab=NB}
C {lab_pin.sym} 1980 440 0 1 {name=l376 lab=NB}
C {lab_pin.sym} 2020 470 0 0 {name=l377 lab=VSS}
C {lab_pin.sym} 2020 440 0 0 {name=l378 lab=VSS}
T {tail diode, wide for a low vdsat} 2090 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 660 0 0 {name=MT W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l379 lab=T1}
C {lab_pin.sym} 1980 660 0 1 {name=l380 lab=NB}
C {lab_pin.sym} 2020 690 0 0 {name=l381 lab=VSS}
C {lab_pin.sym} 2020 660 0 0 {name=l382 lab=VSS}
T {tail 0.35 uA, same as MT0} 2090 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 880 0 0 {name=MA1 W=40 L=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 850 0 0 {name=l383 lab=N1}
C {lab_pin.sym} 1980 880 0 1 {name=l384 lab=B}
C {lab_pin.sym} 2020 910 0 0 {name=l385 lab=T1}
C {lab_pin.sym} 2020 880 0 0 {name=l386 lab=VSS}
T {lvt pair, so the tail keeps its margin where the inputs are lowest, at ff_hot; 800 um2, as R3/R0 multiplies its offset by 8 into VREF} 2090 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1100 0 0 {name=MA2 W=40 L=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l387 lab=LOOP_D}
C {lab_pin.sym} 1980 1100 0 1 {name=l388 lab=A}
C {lab_pin.sym} 2020 1130 0 0 {name=l389 lab=T1}
C {lab_pin.sym} 2020 1100 0 0 {name=l390 lab=VSS}
T {same as MA1} 2090 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1320 0 0 {name=MA3_1 W=6 L=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1350 0 0 {name=l391 lab=N1}
C {lab_pin.sym} 1980 1320 0 1 {name=l392 lab=N1}
C {lab_pin.sym} 2020 1290 0 0 {name=l393 lab=MA3_n1}
C {lab_pin.sym} 2020 1320 0 0 {name=l394 lab=VDD}
T {load at MP1's current density, so N1 sits where the mirror gates must and moves with VDD as they do; 216 um2, as its offset reaches VREF through the pair's gain} 2090 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1540 0 0 {name=MA3_2 W=6 L=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l395 lab=MA3_n1}
C {lab_pin.sym} 1980 1540 0 1 {name=l396 lab=N1}
C {lab_pin.sym} 2020 1510 0 0 {name=l397 lab=VDD}
C {lab_pin.sym} 2020 1540 0 0 {name=l398 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1760 0 0 {name=MA4_1 W=6 L=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 0 {name=l399 lab=LOOP_D}
C {lab_pin.sym} 1980 1760 0 1 {name=l400 lab=N1}
C {lab_pin.sym} 2020 1730 0 0 {name=l401 lab=MA4_n1}
C {lab_pin.sym} 2020 1760 0 0 {name=l402 lab=VDD}
T {same as MA3} 2090 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1980 0 0 {name=MA4_2 W=6 L=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2010 0 0 {name=l403 lab=MA4_n1}
C {lab_pin.sym} 1980 1980 0 1 {name=l404 lab=N1}
C {lab_pin.sym} 2020 1950 0 0 {name=l405 lab=VDD}
C {lab_pin.sym} 2020 1980 0 0 {name=l406 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2200 0 0 {name=CC_1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 2170 0 0 {name=l407 lab=LOOP_L}
C {lab_pin.sym} 2000 2230 0 0 {name=l408 lab=VDD}
T {3.7 pF beside the mirror gates, dominant pole; two units, as the generator draws at most 30 um a side} 2090 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2420 0 0 {name=CC_2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 2390 0 0 {name=l409 lab=LOOP_L}
C {lab_pin.sym} 2000 2450 0 0 {name=l410 lab=VDD}
T {start-up} 2440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l411 lab=S}
C {lab_pin.sym} 2480 0 0 1 {name=l412 lab=C}
C {lab_pin.sym} 2520 -30 0 0 {name=l413 lab=SV}
C {lab_pin.sym} 2520 0 0 0 {name=l414 lab=VDD}
T {weak and long, so MS2 overpowers it once C is up, though it still passes tens of nA at ff_hot; fed through MSE} 2590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 220 0 0 {name=MS2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 190 0 0 {name=l415 lab=S}
C {lab_pin.sym} 2480 220 0 1 {name=l416 lab=C}
C {lab_pin.sym} 2520 250 0 0 {name=l417 lab=VSS}
C {lab_pin.sym} 2520 220 0 0 {name=l418 lab=VSS}
T {overpowers MS1 once C is up} 2590 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 440 0 0 {name=MS3 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 410 0 0 {name=l419 lab=LOOP_D}
C {lab_pin.sym} 2480 440 0 1 {name=l420 lab=S}
C {lab_pin.sym} 2520 470 0 0 {name=l421 lab=VSS}
C {lab_pin.sym} 2520 440 0 0 {name=l422 lab=VSS}
T {pulls the mirror gates down while C is low} 2590 430 0 0 0.2 0.2 {}
T {power-down} 2940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPI W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l423 lab=PDB}
C {lab_pin.sym} 2980 0 0 1 {name=l424 lab=PD}
C {lab_pin.sym} 3020 -30 0 0 {name=l425 lab=VDD}
C {lab_pin.sym} 3020 0 0 0 {name=l426 lab=VDD}
T {PD inverter; L=1, as a pfet at L=0.15 leaks about 25 nA when off at ff_hot} 3090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 220 0 0 {name=MNI W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 190 0 0 {name=l427 lab=PDB}
C {lab_pin.sym} 2980 220 0 1 {name=l428 lab=PD}
C {lab_pin.sym} 3020 250 0 0 {name=l429 lab=VSS}
C {lab_pin.sym} 3020 220 0 0 {name=l430 lab=VSS}
T {same as MPI} 3090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 440 0 0 {name=MPS W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=l431 lab=LOOP_L}
C {lab_pin.sym} 2980 440 0 1 {name=l432 lab=PDB}
C {lab_pin.sym} 3020 410 0 0 {name=l433 lab=VDD}
C {lab_pin.sym} 3020 440 0 0 {name=l434 lab=VDD}
T {mirror gates to VDD, so the core and both tails are off} 3090 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 660 0 0 {name=MSE W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 690 0 0 {name=l435 lab=SV}
C {lab_pin.sym} 2980 660 0 1 {name=l436 lab=PD}
C {lab_pin.sym} 3020 630 0 0 {name=l437 lab=VDD}
C {lab_pin.sym} 3020 660 0 0 {name=l438 lab=VDD}
T {feeds MS1, open in power-down, where C sits at VSS and MS1 would be on} 3090 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 880 0 0 {name=MSH W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 850 0 0 {name=l439 lab=S}
C {lab_pin.sym} 2980 880 0 1 {name=l440 lab=PD}
C {lab_pin.sym} 3020 910 0 0 {name=l441 lab=VSS}
C {lab_pin.sym} 3020 880 0 0 {name=l442 lab=VSS}
T {holds S at VSS, so MS3 cannot pull the mirror gates down against MPS} 3090 870 0 0 0.2 0.2 {}
T {output buffer} 3440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MP5_1 W=24 L=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 30 0 0 {name=l443 lab=T2}
C {lab_pin.sym} 3480 0 0 1 {name=l444 lab=LOOP_L}
C {lab_pin.sym} 3520 -30 0 0 {name=l445 lab=MP5_n1}
C {lab_pin.sym} 3520 0 0 0 {name=l446 lab=VDD}
T {tail 1.05 uA, three quarters of MP1} 3590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 220 0 0 {name=MP5_2 W=24 L=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 250 0 0 {name=l447 lab=MP5_n1}
C {lab_pin.sym} 3480 220 0 1 {name=l448 lab=LOOP_L}
C {lab_pin.sym} 3520 190 0 0 {name=l449 lab=VDD}
C {lab_pin.sym} 3520 220 0 0 {name=l450 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 440 0 0 {name=MB1 W=48 L=6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 470 0 0 {name=l451 lab=N2}
C {lab_pin.sym} 3480 440 0 1 {name=l452 lab=C}
C {lab_pin.sym} 3520 410 0 0 {name=l453 lab=T2}
C {lab_pin.sym} 3520 440 0 0 {name=l454 lab=VDD}
T {wide lvt pair for tail headroom, 288 um2 as its offset reaches VREF whole} 3590 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 660 0 0 {name=MB2 W=48 L=6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 690 0 0 {name=l455 lab=VREF}
C {lab_pin.sym} 3480 660 0 1 {name=l456 lab=VREF}
C {lab_pin.sym} 3520 630 0 0 {name=l457 lab=T2}
C {lab_pin.sym} 3520 660 0 0 {name=l458 lab=VDD}
T {same as MB1} 3590 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 880 0 0 {name=MB3_1 W=6 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 850 0 0 {name=l459 lab=N2}
C {lab_pin.sym} 3480 880 0 1 {name=l460 lab=N2}
C {lab_pin.sym} 3520 910 0 0 {name=l461 lab=MB3_n1}
C {lab_pin.sym} 3520 880 0 0 {name=l462 lab=VSS}
T {mirror load, long L for gain, 144 um2 for matching} 3590 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1100 0 0 {name=MB3_2 W=6 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1070 0 0 {name=l463 lab=MB3_n1}
C {lab_pin.sym} 3480 1100 0 1 {name=l464 lab=N2}
C {lab_pin.sym} 3520 1130 0 0 {name=l465 lab=VSS}
C {lab_pin.sym} 3520 1100 0 0 {name=l466 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1320 0 0 {name=MB4_1 W=6 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1290 0 0 {name=l467 lab=VREF}
C {lab_pin.sym} 3480 1320 0 1 {name=l468 lab=N2}
C {lab_pin.sym} 3520 1350 0 0 {name=l469 lab=MB4_n1}
C {lab_pin.sym} 3520 1320 0 0 {name=l470 lab=VSS}
T {same as MB3} 3590 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1540 0 0 {name=MB4_2 W=6 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1510 0 0 {name=l471 lab=MB4_n1}
C {lab_pin.sym} 3480 1540 0 1 {name=l472 lab=N2}
C {lab_pin.sym} 3520 1570 0 0 {name=l473 lab=VSS}
C {lab_pin.sym} 3520 1540 0 0 {name=l474 lab=VSS}
T {wire loads} 3940 -120 0 0 0.4 0.4 {}
C {capa.sym} 4000 0 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 4000 -30 0 0 {name=l475 lab=A}
C {lab_pin.sym} 4000 30 0 0 {name=l476 lab=VSS}
T {wire} 4090 -10 0 0 0.2 0.2 {}
C {capa.sym} 4000 220 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 4000 190 0 0 {name=l477 lab=B}
C {lab_pin.sym} 4000 250 0 0 {name=l478 lab=VSS}
T {wire} 4090 210 0 0 0.2 0.2 {}
C {capa.sym} 4000 440 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 4000 410 0 0 {name=l479 lab=C}
C {lab_pin.sym} 4000 470 0 0 {name=l480 lab=VSS}
T {wire} 4090 430 0 0 0.2 0.2 {}
C {capa.sym} 4000 660 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 4000 630 0 0 {name=l481 lab=LOOP_D}
C {lab_pin.sym} 4000 690 0 0 {name=l482 lab=VSS}
T {wire} 4090 650 0 0 0.2 0.2 {}
C {capa.sym} 4000 880 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 4000 850 0 0 {name=l483 lab=LOOP_L}
C {lab_pin.sym} 4000 910 0 0 {name=l484 lab=VSS}
T {wire} 4090 870 0 0 0.2 0.2 {}
C {capa.sym} 4000 1100 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 4000 1070 0 0 {name=l485 lab=N1}
C {lab_pin.sym} 4000 1130 0 0 {name=l486 lab=VSS}
T {wire} 4090 1090 0 0 0.2 0.2 {}
C {capa.sym} 4000 1320 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 4000 1290 0 0 {name=l487 lab=T1}
C {lab_pin.sym} 4000 1350 0 0 {name=l488 lab=VSS}
T {wire} 4090 1310 0 0 0.2 0.2 {}
C {capa.sym} 4000 1540 0 0 {name=CW11 m=1 value=5f}
C {lab_pin.sym} 4000 1510 0 0 {name=l489 lab=NB}
C {lab_pin.sym} 4000 1570 0 0 {name=l490 lab=VSS}
T {wire} 4090 1530 0 0 0.2 0.2 {}
C {capa.sym} 4000 1760 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 4000 1730 0 0 {name=l491 lab=N2}
C {lab_pin.sym} 4000 1790 0 0 {name=l492 lab=VSS}
T {wire} 4090 1750 0 0 0.2 0.2 {}
C {capa.sym} 4000 1980 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 4000 1950 0 0 {name=l493 lab=T2}
C {lab_pin.sym} 4000 2010 0 0 {name=l494 lab=VSS}
T {wire} 4090 1970 0 0 0.2 0.2 {}
C {capa.sym} 4000 2200 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 4000 2170 0 0 {name=l495 lab=S}
C {lab_pin.sym} 4000 2230 0 0 {name=l496 lab=VSS}
T {wire} 4090 2190 0 0 0.2 0.2 {}
