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
T {core currents} 440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP1_1 W=8 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l1 lab=A}
C {lab_pin.sym} 480 0 0 1 {name=l2 lab=LOOP_L}
C {lab_pin.sym} 520 -30 0 0 {name=l3 lab=MP1_n1}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=VDD}
T {0.35 uA per branch, 192 um2 so the branches match within 0.3%, W/L for a vdsat near 0.15 V at ss_cold} 590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 220 0 0 {name=MP1_2 W=8 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 250 0 0 {name=l5 lab=MP1_n1}
C {lab_pin.sym} 480 220 0 1 {name=l6 lab=LOOP_L}
C {lab_pin.sym} 520 190 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 520 220 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 440 0 0 {name=MP2_1 W=8 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l9 lab=B}
C {lab_pin.sym} 480 440 0 1 {name=l10 lab=LOOP_L}
C {lab_pin.sym} 520 410 0 0 {name=l11 lab=MP2_n1}
C {lab_pin.sym} 520 440 0 0 {name=l12 lab=VDD}
T {same as MP1} 590 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 660 0 0 {name=MP2_2 W=8 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l13 lab=MP2_n1}
C {lab_pin.sym} 480 660 0 1 {name=l14 lab=LOOP_L}
C {lab_pin.sym} 520 630 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 520 660 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 880 0 0 {name=MP3_1 W=8 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 910 0 0 {name=l17 lab=C}
C {lab_pin.sym} 480 880 0 1 {name=l18 lab=LOOP_L}
C {lab_pin.sym} 520 850 0 0 {name=l19 lab=MP3_n1}
C {lab_pin.sym} 520 880 0 0 {name=l20 lab=VDD}
T {same as MP1, output branch} 590 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1100 0 0 {name=MP3_2 W=8 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1130 0 0 {name=l21 lab=MP3_n1}
C {lab_pin.sym} 480 1100 0 1 {name=l22 lab=LOOP_L}
C {lab_pin.sym} 520 1070 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 520 1100 0 0 {name=l24 lab=VDD}
T {PNPs, 1 to 8} 940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 1000 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1020 -30 0 0 {name=l27 lab=A}
T {unit emitter} 1090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1000 220 0 0 {name=Q2_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 250 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 980 220 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1020 190 0 0 {name=l30 lab=E}
T {8 units around Q1, so the PTAT voltage is kT/q ln 8} 1090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1000 440 0 0 {name=Q2_2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 980 440 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1020 410 0 0 {name=l33 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 660 0 0 {name=Q2_3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 690 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 980 660 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 630 0 0 {name=l36 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 880 0 0 {name=Q2_4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 910 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 980 880 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1020 850 0 0 {name=l39 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 1100 0 0 {name=Q2_5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1130 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 980 1100 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1020 1070 0 0 {name=l42 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 1320 0 0 {name=Q2_6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1350 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 980 1320 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1020 1290 0 0 {name=l45 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 1540 0 0 {name=Q2_7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 980 1540 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 1510 0 0 {name=l48 lab=E}
C {sky130_fd_pr/pnp_05v5.sym} 1000 1760 0 0 {name=Q2_8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1790 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 980 1760 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1020 1730 0 0 {name=l51 lab=E}
T {resistors} 1440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R0_1 W=0.35 L=176 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l52 lab=B}
C {lab_pin.sym} 1500 30 0 0 {name=l53 lab=R0_n1}
C {lab_pin.sym} 1480 0 0 1 {name=l54 lab=VSS}
T {0.33 MOhm sets the PTAT current} 1590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 220 0 0 {name=R0_2 W=0.35 L=176 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 190 0 0 {name=l55 lab=R0_n1}
C {lab_pin.sym} 1500 250 0 0 {name=l56 lab=E}
C {lab_pin.sym} 1480 220 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 440 0 0 {name=R1A_1 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 410 0 0 {name=l58 lab=A}
C {lab_pin.sym} 1500 470 0 0 {name=l59 lab=R1A_n1}
C {lab_pin.sym} 1480 440 0 1 {name=l60 lab=VSS}
T {3.3 MOhm sets the CTAT current} 1590 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 660 0 0 {name=R1A_2 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 630 0 0 {name=l61 lab=R1A_n1}
C {lab_pin.sym} 1500 690 0 0 {name=l62 lab=R1A_n2}
C {lab_pin.sym} 1480 660 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 880 0 0 {name=R1A_3 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 850 0 0 {name=l64 lab=R1A_n2}
C {lab_pin.sym} 1500 910 0 0 {name=l65 lab=R1A_n3}
C {lab_pin.sym} 1480 880 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1100 0 0 {name=R1A_4 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1070 0 0 {name=l67 lab=R1A_n3}
C {lab_pin.sym} 1500 1130 0 0 {name=l68 lab=R1A_n4}
C {lab_pin.sym} 1480 1100 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1320 0 0 {name=R1A_5 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1290 0 0 {name=l70 lab=R1A_n4}
C {lab_pin.sym} 1500 1350 0 0 {name=l71 lab=R1A_n5}
C {lab_pin.sym} 1480 1320 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1540 0 0 {name=R1A_6 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1510 0 0 {name=l73 lab=R1A_n5}
C {lab_pin.sym} 1500 1570 0 0 {name=l74 lab=R1A_n6}
C {lab_pin.sym} 1480 1540 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1760 0 0 {name=R1A_7 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1730 0 0 {name=l76 lab=R1A_n6}
C {lab_pin.sym} 1500 1790 0 0 {name=l77 lab=R1A_n7}
C {lab_pin.sym} 1480 1760 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 1980 0 0 {name=R1A_8 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1950 0 0 {name=l79 lab=R1A_n7}
C {lab_pin.sym} 1500 2010 0 0 {name=l80 lab=R1A_n8}
C {lab_pin.sym} 1480 1980 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2200 0 0 {name=R1A_9 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2170 0 0 {name=l82 lab=R1A_n8}
C {lab_pin.sym} 1500 2230 0 0 {name=l83 lab=R1A_n9}
C {lab_pin.sym} 1480 2200 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2420 0 0 {name=R1A_10 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2390 0 0 {name=l85 lab=R1A_n9}
C {lab_pin.sym} 1500 2450 0 0 {name=l86 lab=R1A_n10}
C {lab_pin.sym} 1480 2420 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2640 0 0 {name=R1A_11 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2610 0 0 {name=l88 lab=R1A_n10}
C {lab_pin.sym} 1500 2670 0 0 {name=l89 lab=R1A_n11}
C {lab_pin.sym} 1480 2640 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 2860 0 0 {name=R1A_12 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2830 0 0 {name=l91 lab=R1A_n11}
C {lab_pin.sym} 1500 2890 0 0 {name=l92 lab=R1A_n12}
C {lab_pin.sym} 1480 2860 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3080 0 0 {name=R1A_13 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3050 0 0 {name=l94 lab=R1A_n12}
C {lab_pin.sym} 1500 3110 0 0 {name=l95 lab=R1A_n13}
C {lab_pin.sym} 1480 3080 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3300 0 0 {name=R1A_14 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3270 0 0 {name=l97 lab=R1A_n13}
C {lab_pin.sym} 1500 3330 0 0 {name=l98 lab=R1A_n14}
C {lab_pin.sym} 1480 3300 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3520 0 0 {name=R1A_15 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3490 0 0 {name=l100 lab=R1A_n14}
C {lab_pin.sym} 1500 3550 0 0 {name=l101 lab=R1A_n15}
C {lab_pin.sym} 1480 3520 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3740 0 0 {name=R1A_16 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3710 0 0 {name=l103 lab=R1A_n15}
C {lab_pin.sym} 1500 3770 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1480 3740 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3960 0 0 {name=R1B_1 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3930 0 0 {name=l106 lab=B}
C {lab_pin.sym} 1500 3990 0 0 {name=l107 lab=R1B_n1}
C {lab_pin.sym} 1480 3960 0 1 {name=l108 lab=VSS}
T {equal to R1A} 1590 3950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 4180 0 0 {name=R1B_2 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 4150 0 0 {name=l109 lab=R1B_n1}
C {lab_pin.sym} 1500 4210 0 0 {name=l110 lab=R1B_n2}
C {lab_pin.sym} 1480 4180 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 4400 0 0 {name=R1B_3 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 4370 0 0 {name=l112 lab=R1B_n2}
C {lab_pin.sym} 1500 4430 0 0 {name=l113 lab=R1B_n3}
C {lab_pin.sym} 1480 4400 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 4620 0 0 {name=R1B_4 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 4590 0 0 {name=l115 lab=R1B_n3}
C {lab_pin.sym} 1500 4650 0 0 {name=l116 lab=R1B_n4}
C {lab_pin.sym} 1480 4620 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 4840 0 0 {name=R1B_5 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 4810 0 0 {name=l118 lab=R1B_n4}
C {lab_pin.sym} 1500 4870 0 0 {name=l119 lab=R1B_n5}
C {lab_pin.sym} 1480 4840 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 5060 0 0 {name=R1B_6 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 5030 0 0 {name=l121 lab=R1B_n5}
C {lab_pin.sym} 1500 5090 0 0 {name=l122 lab=R1B_n6}
C {lab_pin.sym} 1480 5060 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 5280 0 0 {name=R1B_7 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 5250 0 0 {name=l124 lab=R1B_n6}
C {lab_pin.sym} 1500 5310 0 0 {name=l125 lab=R1B_n7}
C {lab_pin.sym} 1480 5280 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 5500 0 0 {name=R1B_8 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 5470 0 0 {name=l127 lab=R1B_n7}
C {lab_pin.sym} 1500 5530 0 0 {name=l128 lab=R1B_n8}
C {lab_pin.sym} 1480 5500 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 5720 0 0 {name=R1B_9 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 5690 0 0 {name=l130 lab=R1B_n8}
C {lab_pin.sym} 1500 5750 0 0 {name=l131 lab=R1B_n9}
C {lab_pin.sym} 1480 5720 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 5940 0 0 {name=R1B_10 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 5910 0 0 {name=l133 lab=R1B_n9}
C {lab_pin.sym} 1500 5970 0 0 {name=l134 lab=R1B_n10}
C {lab_pin.sym} 1480 5940 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 6160 0 0 {name=R1B_11 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 6130 0 0 {name=l136 lab=R1B_n10}
C {lab_pin.sym} 1500 6190 0 0 {name=l137 lab=R1B_n11}
C {lab_pin.sym} 1480 6160 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 6380 0 0 {name=R1B_12 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 6350 0 0 {name=l139 lab=R1B_n11}
C {lab_pin.sym} 1500 6410 0 0 {name=l140 lab=R1B_n12}
C {lab_pin.sym} 1480 6380 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 6600 0 0 {name=R1B_13 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 6570 0 0 {name=l142 lab=R1B_n12}
C {lab_pin.sym} 1500 6630 0 0 {name=l143 lab=R1B_n13}
C {lab_pin.sym} 1480 6600 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 6820 0 0 {name=R1B_14 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 6790 0 0 {name=l145 lab=R1B_n13}
C {lab_pin.sym} 1500 6850 0 0 {name=l146 lab=R1B_n14}
C {lab_pin.sym} 1480 6820 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 7040 0 0 {name=R1B_15 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 7010 0 0 {name=l148 lab=R1B_n14}
C {lab_pin.sym} 1500 7070 0 0 {name=l149 lab=R1B_n15}
C {lab_pin.sym} 1480 7040 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 7260 0 0 {name=R1B_16 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 7230 0 0 {name=l151 lab=R1B_n15}
C {lab_pin.sym} 1500 7290 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 1480 7260 0 1 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 7480 0 0 {name=R3_1 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 7450 0 0 {name=l154 lab=C}
C {lab_pin.sym} 1500 7510 0 0 {name=l155 lab=R3_n1}
C {lab_pin.sym} 1480 7480 0 1 {name=l156 lab=VSS}
T {2.3 MOhm scales the sum to 0.8 V, units of R1A's width and 1% shorter, which centres VREF at tt} 1590 7470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 7700 0 0 {name=R3_2 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 7670 0 0 {name=l157 lab=R3_n1}
C {lab_pin.sym} 1500 7730 0 0 {name=l158 lab=R3_n2}
C {lab_pin.sym} 1480 7700 0 1 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 7920 0 0 {name=R3_3 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 7890 0 0 {name=l160 lab=R3_n2}
C {lab_pin.sym} 1500 7950 0 0 {name=l161 lab=R3_n3}
C {lab_pin.sym} 1480 7920 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 8140 0 0 {name=R3_4 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 8110 0 0 {name=l163 lab=R3_n3}
C {lab_pin.sym} 1500 8170 0 0 {name=l164 lab=R3_n4}
C {lab_pin.sym} 1480 8140 0 1 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 8360 0 0 {name=R3_5 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 8330 0 0 {name=l166 lab=R3_n4}
C {lab_pin.sym} 1500 8390 0 0 {name=l167 lab=R3_n5}
C {lab_pin.sym} 1480 8360 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 8580 0 0 {name=R3_6 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 8550 0 0 {name=l169 lab=R3_n5}
C {lab_pin.sym} 1500 8610 0 0 {name=l170 lab=R3_n6}
C {lab_pin.sym} 1480 8580 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 8800 0 0 {name=R3_7 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 8770 0 0 {name=l172 lab=R3_n6}
C {lab_pin.sym} 1500 8830 0 0 {name=l173 lab=R3_n7}
C {lab_pin.sym} 1480 8800 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 9020 0 0 {name=R3_8 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 8990 0 0 {name=l175 lab=R3_n7}
C {lab_pin.sym} 1500 9050 0 0 {name=l176 lab=R3_n8}
C {lab_pin.sym} 1480 9020 0 1 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 9240 0 0 {name=R3_9 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 9210 0 0 {name=l178 lab=R3_n8}
C {lab_pin.sym} 1500 9270 0 0 {name=l179 lab=R3_n9}
C {lab_pin.sym} 1480 9240 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 9460 0 0 {name=R3_10 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 9430 0 0 {name=l181 lab=R3_n9}
C {lab_pin.sym} 1500 9490 0 0 {name=l182 lab=R3_n10}
C {lab_pin.sym} 1480 9460 0 1 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 9680 0 0 {name=R3_11 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 9650 0 0 {name=l184 lab=R3_n10}
C {lab_pin.sym} 1500 9710 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 1480 9680 0 1 {name=l186 lab=VSS}
T {error amplifier} 1940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP4_1 W=8 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l187 lab=NB}
C {lab_pin.sym} 1980 0 0 1 {name=l188 lab=LOOP_L}
C {lab_pin.sym} 2020 -30 0 0 {name=l189 lab=MP4_n1}
C {lab_pin.sym} 2020 0 0 0 {name=l190 lab=VDD}
T {0.35 uA into the tail diode, same as MP1} 2090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 220 0 0 {name=MP4_2 W=8 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 250 0 0 {name=l191 lab=MP4_n1}
C {lab_pin.sym} 1980 220 0 1 {name=l192 lab=LOOP_L}
C {lab_pin.sym} 2020 190 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 2020 220 0 0 {name=l194 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 440 0 0 {name=MT0 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 410 0 0 {name=l195 lab=NB}
C {lab_pin.sym} 1980 440 0 1 {name=l196 lab=NB}
C {lab_pin.sym} 2020 470 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 2020 440 0 0 {name=l198 lab=VSS}
T {tail diode, wide for a low vdsat} 2090 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 660 0 0 {name=MT W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l199 lab=T1}
C {lab_pin.sym} 1980 660 0 1 {name=l200 lab=NB}
C {lab_pin.sym} 2020 690 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 2020 660 0 0 {name=l202 lab=VSS}
T {tail 0.35 uA, same as MT0} 2090 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 880 0 0 {name=MA1 W=20 L=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 850 0 0 {name=l203 lab=N1}
C {lab_pin.sym} 1980 880 0 1 {name=l204 lab=B}
C {lab_pin.sym} 2020 910 0 0 {name=l205 lab=T1}
C {lab_pin.sym} 2020 880 0 0 {name=l206 lab=VSS}
T {lvt pair, so the tail keeps its margin where the inputs are lowest, at ff_hot; 400 um2, as R3/R0 multiplies its offset by 7 into VREF} 2090 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1100 0 0 {name=MA2 W=20 L=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 0 {name=l207 lab=LOOP_D}
C {lab_pin.sym} 1980 1100 0 1 {name=l208 lab=A}
C {lab_pin.sym} 2020 1130 0 0 {name=l209 lab=T1}
C {lab_pin.sym} 2020 1100 0 0 {name=l210 lab=VSS}
T {same as MA1} 2090 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1320 0 0 {name=MA3_1 W=4 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1350 0 0 {name=l211 lab=N1}
C {lab_pin.sym} 1980 1320 0 1 {name=l212 lab=N1}
C {lab_pin.sym} 2020 1290 0 0 {name=l213 lab=MA3_n1}
C {lab_pin.sym} 2020 1320 0 0 {name=l214 lab=VDD}
T {96 um2 load at MP1's current density, so N1 sits where the mirror gates must and moves with VDD as they do} 2090 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1540 0 0 {name=MA3_2 W=4 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l215 lab=MA3_n1}
C {lab_pin.sym} 1980 1540 0 1 {name=l216 lab=N1}
C {lab_pin.sym} 2020 1510 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 2020 1540 0 0 {name=l218 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1760 0 0 {name=MA4_1 W=4 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 0 {name=l219 lab=LOOP_D}
C {lab_pin.sym} 1980 1760 0 1 {name=l220 lab=N1}
C {lab_pin.sym} 2020 1730 0 0 {name=l221 lab=MA4_n1}
C {lab_pin.sym} 2020 1760 0 0 {name=l222 lab=VDD}
T {same as MA3} 2090 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1980 0 0 {name=MA4_2 W=4 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2010 0 0 {name=l223 lab=MA4_n1}
C {lab_pin.sym} 1980 1980 0 1 {name=l224 lab=N1}
C {lab_pin.sym} 2020 1950 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 2020 1980 0 0 {name=l226 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2200 0 0 {name=CC W=42 L=42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 2170 0 0 {name=l227 lab=LOOP_L}
C {lab_pin.sym} 2000 2230 0 0 {name=l228 lab=VDD}
T {3.5 pF, dominant pole on the mirror gates, sized for the wide mirror devices} 2090 2190 0 0 0.2 0.2 {}
T {start-up} 2440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l229 lab=S}
C {lab_pin.sym} 2480 0 0 1 {name=l230 lab=C}
C {lab_pin.sym} 2520 -30 0 0 {name=l231 lab=VDD}
C {lab_pin.sym} 2520 0 0 0 {name=l232 lab=VDD}
T {weak, off once C reaches 0.8 V} 2590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 220 0 0 {name=MS2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 190 0 0 {name=l233 lab=S}
C {lab_pin.sym} 2480 220 0 1 {name=l234 lab=C}
C {lab_pin.sym} 2520 250 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 2520 220 0 0 {name=l236 lab=VSS}
T {overpowers MS1 once C is up} 2590 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 440 0 0 {name=MS3 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 410 0 0 {name=l237 lab=LOOP_D}
C {lab_pin.sym} 2480 440 0 1 {name=l238 lab=S}
C {lab_pin.sym} 2520 470 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 2520 440 0 0 {name=l240 lab=VSS}
T {pulls the mirror gates down while C is low} 2590 430 0 0 0.2 0.2 {}
T {output buffer} 2940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP5_1 W=24 L=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l241 lab=T2}
C {lab_pin.sym} 2980 0 0 1 {name=l242 lab=LOOP_L}
C {lab_pin.sym} 3020 -30 0 0 {name=l243 lab=MP5_n1}
C {lab_pin.sym} 3020 0 0 0 {name=l244 lab=VDD}
T {tail 1.05 uA, three of MP1} 3090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 220 0 0 {name=MP5_2 W=24 L=12 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 250 0 0 {name=l245 lab=MP5_n1}
C {lab_pin.sym} 2980 220 0 1 {name=l246 lab=LOOP_L}
C {lab_pin.sym} 3020 190 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 3020 220 0 0 {name=l248 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 440 0 0 {name=MB1 W=48 L=6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=l249 lab=N2}
C {lab_pin.sym} 2980 440 0 1 {name=l250 lab=C}
C {lab_pin.sym} 3020 410 0 0 {name=l251 lab=T2}
C {lab_pin.sym} 3020 440 0 0 {name=l252 lab=VDD}
T {wide lvt pair for tail headroom, 288 um2 as its offset reaches VREF whole} 3090 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 660 0 0 {name=MB2 W=48 L=6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 690 0 0 {name=l253 lab=VREF}
C {lab_pin.sym} 2980 660 0 1 {name=l254 lab=VREF}
C {lab_pin.sym} 3020 630 0 0 {name=l255 lab=T2}
C {lab_pin.sym} 3020 660 0 0 {name=l256 lab=VDD}
T {same as MB1} 3090 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 880 0 0 {name=MB3_1 W=6 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 850 0 0 {name=l257 lab=N2}
C {lab_pin.sym} 2980 880 0 1 {name=l258 lab=N2}
C {lab_pin.sym} 3020 910 0 0 {name=l259 lab=MB3_n1}
C {lab_pin.sym} 3020 880 0 0 {name=l260 lab=VSS}
T {mirror load, long L for gain, 144 um2 for matching} 3090 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1100 0 0 {name=MB3_2 W=6 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 0 {name=l261 lab=MB3_n1}
C {lab_pin.sym} 2980 1100 0 1 {name=l262 lab=N2}
C {lab_pin.sym} 3020 1130 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 3020 1100 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1320 0 0 {name=MB4_1 W=6 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1290 0 0 {name=l265 lab=VREF}
C {lab_pin.sym} 2980 1320 0 1 {name=l266 lab=N2}
C {lab_pin.sym} 3020 1350 0 0 {name=l267 lab=MB4_n1}
C {lab_pin.sym} 3020 1320 0 0 {name=l268 lab=VSS}
T {same as MB3} 3090 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1540 0 0 {name=MB4_2 W=6 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1510 0 0 {name=l269 lab=MB4_n1}
C {lab_pin.sym} 2980 1540 0 1 {name=l270 lab=N2}
C {lab_pin.sym} 3020 1570 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 3020 1540 0 0 {name=l272 lab=VSS}
T {wire loads} 3440 -120 0 0 0.4 0.4 {}
C {capa.sym} 3500 0 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 3500 -30 0 0 {name=l273 lab=A}
C {lab_pin.sym} 3500 30 0 0 {name=l274 lab=VSS}
T {wire} 3590 -10 0 0 0.2 0.2 {}
C {capa.sym} 3500 220 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 3500 190 0 0 {name=l275 lab=B}
C {lab_pin.sym} 3500 250 0 0 {name=l276 lab=VSS}
T {wire} 3590 210 0 0 0.2 0.2 {}
C {capa.sym} 3500 440 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 3500 410 0 0 {name=l277 lab=C}
C {lab_pin.sym} 3500 470 0 0 {name=l278 lab=VSS}
T {wire} 3590 430 0 0 0.2 0.2 {}
C {capa.sym} 3500 660 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 3500 630 0 0 {name=l279 lab=LOOP_D}
C {lab_pin.sym} 3500 690 0 0 {name=l280 lab=VSS}
T {wire} 3590 650 0 0 0.2 0.2 {}
C {capa.sym} 3500 880 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 3500 850 0 0 {name=l281 lab=LOOP_L}
C {lab_pin.sym} 3500 910 0 0 {name=l282 lab=VSS}
T {wire} 3590 870 0 0 0.2 0.2 {}
C {capa.sym} 3500 1100 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 3500 1070 0 0 {name=l283 lab=N1}
C {lab_pin.sym} 3500 1130 0 0 {name=l284 lab=VSS}
T {wire} 3590 1090 0 0 0.2 0.2 {}
C {capa.sym} 3500 1320 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 3500 1290 0 0 {name=l285 lab=T1}
C {lab_pin.sym} 3500 1350 0 0 {name=l286 lab=VSS}
T {wire} 3590 1310 0 0 0.2 0.2 {}
C {capa.sym} 3500 1540 0 0 {name=CW11 m=1 value=5f}
C {lab_pin.sym} 3500 1510 0 0 {name=l287 lab=NB}
C {lab_pin.sym} 3500 1570 0 0 {name=l288 lab=VSS}
T {wire} 3590 1530 0 0 0.2 0.2 {}
C {capa.sym} 3500 1760 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 3500 1730 0 0 {name=l289 lab=N2}
C {lab_pin.sym} 3500 1790 0 0 {name=l290 lab=VSS}
T {wire} 3590 1750 0 0 0.2 0.2 {}
C {capa.sym} 3500 1980 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 3500 1950 0 0 {name=l291 lab=T2}
C {lab_pin.sym} 3500 2010 0 0 {name=l292 lab=VSS}
T {wire} 3590 1970 0 0 0.2 0.2 {}
C {capa.sym} 3500 2200 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 3500 2170 0 0 {name=l293 lab=S}
C {lab_pin.sym} 3500 2230 0 0 {name=l294 lab=VSS}
T {wire} 3590 2190 0 0 0.2 0.2 {}
