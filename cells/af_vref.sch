v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 80 0 0 {name=p3 lab=VREF}
C {opin.sym} -400 120 0 0 {name=p4 lab=LOOP_D}
C {ipin.sym} -400 160 0 0 {name=p5 lab=LOOP_L}
T {core currents} 0 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MP1 W=1 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=A}
C {lab_pin.sym} 20 10 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 40 0 1 {name=l3 lab=LOOP_L}
C {lab_pin.sym} 20 40 0 1 {name=l4 lab=VDD}
T {0.35 uA per branch; long L for ratio} 30 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 40 0 0 {name=MP2 W=1 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 70 0 1 {name=l5 lab=B}
C {lab_pin.sym} 280 10 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 240 40 0 1 {name=l7 lab=LOOP_L}
C {lab_pin.sym} 280 40 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 40 0 0 {name=MP3 W=1 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l9 lab=C}
C {lab_pin.sym} 540 10 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 500 40 0 1 {name=l11 lab=LOOP_L}
C {lab_pin.sym} 540 40 0 1 {name=l12 lab=VDD}
T {PNPs, 1 to 8} 0 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 280 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l13 lab=A}
C {lab_pin.sym} -20 280 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 20 310 0 1 {name=l15 lab=VSS}
T {unit emitter} 30 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 260 280 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 280 250 0 1 {name=l16 lab=E}
C {lab_pin.sym} 240 280 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 280 310 0 1 {name=l18 lab=VSS}
T {8 units around Q1} 290 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 520 280 0 0 {name=Q3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 540 250 0 1 {name=l19 lab=E}
C {lab_pin.sym} 500 280 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 540 310 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 780 280 0 0 {name=Q4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 800 250 0 1 {name=l22 lab=E}
C {lab_pin.sym} 760 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 800 310 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1040 280 0 0 {name=Q5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 250 0 1 {name=l25 lab=E}
C {lab_pin.sym} 1020 280 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1060 310 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1300 280 0 0 {name=Q6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 250 0 1 {name=l28 lab=E}
C {lab_pin.sym} 1280 280 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1320 310 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 480 0 0 {name=Q7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l31 lab=E}
C {lab_pin.sym} -20 480 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 20 510 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 260 480 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 280 450 0 1 {name=l34 lab=E}
C {lab_pin.sym} 240 480 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 280 510 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 520 480 0 0 {name=Q9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l37 lab=E}
C {lab_pin.sym} 500 480 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 540 510 0 1 {name=l39 lab=VSS}
T {resistors} 0 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=R0_1 W=0.35 L=176.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 690 0 1 {name=l40 lab=B}
C {lab_pin.sym} 0 750 0 1 {name=l41 lab=0_1}
C {lab_pin.sym} -20 720 0 1 {name=l42 lab=VSS}
T {sets the PTAT current} 30 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 720 0 0 {name=R0_2 W=0.35 L=176.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 690 0 1 {name=l43 lab=0_1}
C {lab_pin.sym} 260 750 0 1 {name=l44 lab=E}
C {lab_pin.sym} 240 720 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 720 0 0 {name=R1A_1 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 690 0 1 {name=l46 lab=A}
C {lab_pin.sym} 520 750 0 1 {name=l47 lab=1A_1}
C {lab_pin.sym} 500 720 0 1 {name=l48 lab=VSS}
T {sets the CTAT current} 550 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 720 0 0 {name=R1A_2 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 690 0 1 {name=l49 lab=1A_1}
C {lab_pin.sym} 780 750 0 1 {name=l50 lab=1A_2}
C {lab_pin.sym} 760 720 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 720 0 0 {name=R1A_3 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 690 0 1 {name=l52 lab=1A_2}
C {lab_pin.sym} 1040 750 0 1 {name=l53 lab=1A_3}
C {lab_pin.sym} 1020 720 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 720 0 0 {name=R1A_4 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 690 0 1 {name=l55 lab=1A_3}
C {lab_pin.sym} 1300 750 0 1 {name=l56 lab=1A_4}
C {lab_pin.sym} 1280 720 0 1 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 920 0 0 {name=R1A_5 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 890 0 1 {name=l58 lab=1A_4}
C {lab_pin.sym} 0 950 0 1 {name=l59 lab=1A_5}
C {lab_pin.sym} -20 920 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 920 0 0 {name=R1A_6 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 890 0 1 {name=l61 lab=1A_5}
C {lab_pin.sym} 260 950 0 1 {name=l62 lab=1A_6}
C {lab_pin.sym} 240 920 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 920 0 0 {name=R1A_7 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 890 0 1 {name=l64 lab=1A_6}
C {lab_pin.sym} 520 950 0 1 {name=l65 lab=1A_7}
C {lab_pin.sym} 500 920 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 920 0 0 {name=R1A_8 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 890 0 1 {name=l67 lab=1A_7}
C {lab_pin.sym} 780 950 0 1 {name=l68 lab=1A_8}
C {lab_pin.sym} 760 920 0 1 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 920 0 0 {name=R1A_9 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 890 0 1 {name=l70 lab=1A_8}
C {lab_pin.sym} 1040 950 0 1 {name=l71 lab=1A_9}
C {lab_pin.sym} 1020 920 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 920 0 0 {name=R1A_10 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 890 0 1 {name=l73 lab=1A_9}
C {lab_pin.sym} 1300 950 0 1 {name=l74 lab=1A_10}
C {lab_pin.sym} 1280 920 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=R1A_11 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1090 0 1 {name=l76 lab=1A_10}
C {lab_pin.sym} 0 1150 0 1 {name=l77 lab=1A_11}
C {lab_pin.sym} -20 1120 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 1120 0 0 {name=R1A_12 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1090 0 1 {name=l79 lab=1A_11}
C {lab_pin.sym} 260 1150 0 1 {name=l80 lab=1A_12}
C {lab_pin.sym} 240 1120 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1120 0 0 {name=R1A_13 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1090 0 1 {name=l82 lab=1A_12}
C {lab_pin.sym} 520 1150 0 1 {name=l83 lab=1A_13}
C {lab_pin.sym} 500 1120 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 1120 0 0 {name=R1A_14 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1090 0 1 {name=l85 lab=1A_13}
C {lab_pin.sym} 780 1150 0 1 {name=l86 lab=1A_14}
C {lab_pin.sym} 760 1120 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1120 0 0 {name=R1A_15 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1090 0 1 {name=l88 lab=1A_14}
C {lab_pin.sym} 1040 1150 0 1 {name=l89 lab=1A_15}
C {lab_pin.sym} 1020 1120 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 1120 0 0 {name=R1A_16 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1090 0 1 {name=l91 lab=1A_15}
C {lab_pin.sym} 1300 1150 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1280 1120 0 1 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1320 0 0 {name=R1B_1 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1290 0 1 {name=l94 lab=B}
C {lab_pin.sym} 0 1350 0 1 {name=l95 lab=1B_1}
C {lab_pin.sym} -20 1320 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 1320 0 0 {name=R1B_2 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1290 0 1 {name=l97 lab=1B_1}
C {lab_pin.sym} 260 1350 0 1 {name=l98 lab=1B_2}
C {lab_pin.sym} 240 1320 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1320 0 0 {name=R1B_3 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1290 0 1 {name=l100 lab=1B_2}
C {lab_pin.sym} 520 1350 0 1 {name=l101 lab=1B_3}
C {lab_pin.sym} 500 1320 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 1320 0 0 {name=R1B_4 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1290 0 1 {name=l103 lab=1B_3}
C {lab_pin.sym} 780 1350 0 1 {name=l104 lab=1B_4}
C {lab_pin.sym} 760 1320 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1320 0 0 {name=R1B_5 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1290 0 1 {name=l106 lab=1B_4}
C {lab_pin.sym} 1040 1350 0 1 {name=l107 lab=1B_5}
C {lab_pin.sym} 1020 1320 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 1320 0 0 {name=R1B_6 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1290 0 1 {name=l109 lab=1B_5}
C {lab_pin.sym} 1300 1350 0 1 {name=l110 lab=1B_6}
C {lab_pin.sym} 1280 1320 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1520 0 0 {name=R1B_7 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1490 0 1 {name=l112 lab=1B_6}
C {lab_pin.sym} 0 1550 0 1 {name=l113 lab=1B_7}
C {lab_pin.sym} -20 1520 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 1520 0 0 {name=R1B_8 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1490 0 1 {name=l115 lab=1B_7}
C {lab_pin.sym} 260 1550 0 1 {name=l116 lab=1B_8}
C {lab_pin.sym} 240 1520 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1520 0 0 {name=R1B_9 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1490 0 1 {name=l118 lab=1B_8}
C {lab_pin.sym} 520 1550 0 1 {name=l119 lab=1B_9}
C {lab_pin.sym} 500 1520 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 1520 0 0 {name=R1B_10 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1490 0 1 {name=l121 lab=1B_9}
C {lab_pin.sym} 780 1550 0 1 {name=l122 lab=1B_10}
C {lab_pin.sym} 760 1520 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1520 0 0 {name=R1B_11 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1490 0 1 {name=l124 lab=1B_10}
C {lab_pin.sym} 1040 1550 0 1 {name=l125 lab=1B_11}
C {lab_pin.sym} 1020 1520 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 1520 0 0 {name=R1B_12 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1490 0 1 {name=l127 lab=1B_11}
C {lab_pin.sym} 1300 1550 0 1 {name=l128 lab=1B_12}
C {lab_pin.sym} 1280 1520 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1720 0 0 {name=R1B_13 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1690 0 1 {name=l130 lab=1B_12}
C {lab_pin.sym} 0 1750 0 1 {name=l131 lab=1B_13}
C {lab_pin.sym} -20 1720 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 1720 0 0 {name=R1B_14 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1690 0 1 {name=l133 lab=1B_13}
C {lab_pin.sym} 260 1750 0 1 {name=l134 lab=1B_14}
C {lab_pin.sym} 240 1720 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1720 0 0 {name=R1B_15 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1690 0 1 {name=l136 lab=1B_14}
C {lab_pin.sym} 520 1750 0 1 {name=l137 lab=1B_15}
C {lab_pin.sym} 500 1720 0 1 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 1720 0 0 {name=R1B_16 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1690 0 1 {name=l139 lab=1B_15}
C {lab_pin.sym} 780 1750 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 760 1720 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1720 0 0 {name=R3_1 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1690 0 1 {name=l142 lab=C}
C {lab_pin.sym} 1040 1750 0 1 {name=l143 lab=3_1}
C {lab_pin.sym} 1020 1720 0 1 {name=l144 lab=VSS}
T {scales the sum to 0.8 V} 1070 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1720 0 0 {name=R3_2 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1690 0 1 {name=l145 lab=3_1}
C {lab_pin.sym} 1300 1750 0 1 {name=l146 lab=3_2}
C {lab_pin.sym} 1280 1720 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1920 0 0 {name=R3_3 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1890 0 1 {name=l148 lab=3_2}
C {lab_pin.sym} 0 1950 0 1 {name=l149 lab=3_3}
C {lab_pin.sym} -20 1920 0 1 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 1920 0 0 {name=R3_4 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 1890 0 1 {name=l151 lab=3_3}
C {lab_pin.sym} 260 1950 0 1 {name=l152 lab=3_4}
C {lab_pin.sym} 240 1920 0 1 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 1920 0 0 {name=R3_5 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1890 0 1 {name=l154 lab=3_4}
C {lab_pin.sym} 520 1950 0 1 {name=l155 lab=3_5}
C {lab_pin.sym} 500 1920 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 1920 0 0 {name=R3_6 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 1890 0 1 {name=l157 lab=3_5}
C {lab_pin.sym} 780 1950 0 1 {name=l158 lab=3_6}
C {lab_pin.sym} 760 1920 0 1 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 1920 0 0 {name=R3_7 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1890 0 1 {name=l160 lab=3_6}
C {lab_pin.sym} 1040 1950 0 1 {name=l161 lab=3_7}
C {lab_pin.sym} 1020 1920 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 1920 0 0 {name=R3_8 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1890 0 1 {name=l163 lab=3_7}
C {lab_pin.sym} 1300 1950 0 1 {name=l164 lab=3_8}
C {lab_pin.sym} 1280 1920 0 1 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 2120 0 0 {name=R3_9 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2090 0 1 {name=l166 lab=3_8}
C {lab_pin.sym} 0 2150 0 1 {name=l167 lab=3_9}
C {lab_pin.sym} -20 2120 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 260 2120 0 0 {name=R3_10 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 2090 0 1 {name=l169 lab=3_9}
C {lab_pin.sym} 260 2150 0 1 {name=l170 lab=3_10}
C {lab_pin.sym} 240 2120 0 1 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 2120 0 0 {name=R3_11 W=0.35 L=222.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2090 0 1 {name=l172 lab=3_10}
C {lab_pin.sym} 520 2150 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 500 2120 0 1 {name=l174 lab=VSS}
T {error amplifier} 0 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2360 0 0 {name=MP4 W=1 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l175 lab=T1}
C {lab_pin.sym} 20 2330 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} -20 2360 0 1 {name=l177 lab=LOOP_L}
C {lab_pin.sym} 20 2360 0 1 {name=l178 lab=VDD}
T {tail 0.35 uA} 30 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2360 0 0 {name=MA1 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 2390 0 1 {name=l179 lab=N1}
C {lab_pin.sym} 280 2330 0 1 {name=l180 lab=T1}
C {lab_pin.sym} 240 2360 0 1 {name=l181 lab=B}
C {lab_pin.sym} 280 2360 0 1 {name=l182 lab=VDD}
T {lvt pair: inputs near 0.65 V} 290 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2360 0 0 {name=MA2 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2390 0 1 {name=l183 lab=LOOP_D}
C {lab_pin.sym} 540 2330 0 1 {name=l184 lab=T1}
C {lab_pin.sym} 500 2360 0 1 {name=l185 lab=A}
C {lab_pin.sym} 540 2360 0 1 {name=l186 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 2360 0 0 {name=MA3 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 2330 0 1 {name=l187 lab=N1}
C {lab_pin.sym} 800 2390 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 760 2360 0 1 {name=l189 lab=N1}
C {lab_pin.sym} 800 2360 0 1 {name=l190 lab=VSS}
T {long L for gain} 810 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2360 0 0 {name=MA4 W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2330 0 1 {name=l191 lab=LOOP_D}
C {lab_pin.sym} 1060 2390 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 1020 2360 0 1 {name=l193 lab=N1}
C {lab_pin.sym} 1060 2360 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2360 0 0 {name=CC W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 2330 0 1 {name=l195 lab=LOOP_L}
C {lab_pin.sym} 1300 2390 0 1 {name=l196 lab=VDD}
T {dominant pole on the mirror gates} 1330 2400 0 0 0.2 0.2 {}
T {start-up} 0 2520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l197 lab=S}
C {lab_pin.sym} 20 2570 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} -20 2600 0 1 {name=l199 lab=C}
C {lab_pin.sym} 20 2600 0 1 {name=l200 lab=VDD}
T {weak: off once C reaches 0.8 V} 30 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 2600 0 0 {name=MS2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2570 0 1 {name=l201 lab=S}
C {lab_pin.sym} 280 2630 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 240 2600 0 1 {name=l203 lab=C}
C {lab_pin.sym} 280 2600 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 2600 0 0 {name=MS3 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2570 0 1 {name=l205 lab=LOOP_D}
C {lab_pin.sym} 540 2630 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 500 2600 0 1 {name=l207 lab=S}
C {lab_pin.sym} 540 2600 0 1 {name=l208 lab=VSS}
T {pulls the mirror gates down while C is low} 550 2640 0 0 0.2 0.2 {}
T {output buffer} 0 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2840 0 0 {name=MP5 W=1 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2870 0 1 {name=l209 lab=T2}
C {lab_pin.sym} 20 2810 0 1 {name=l210 lab=VDD}
C {lab_pin.sym} -20 2840 0 1 {name=l211 lab=LOOP_L}
C {lab_pin.sym} 20 2840 0 1 {name=l212 lab=VDD}
T {tail 1.05 uA} 30 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 2840 0 0 {name=MP6 W=1 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 2870 0 1 {name=l213 lab=T2}
C {lab_pin.sym} 280 2810 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 240 2840 0 1 {name=l215 lab=LOOP_L}
C {lab_pin.sym} 280 2840 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 2840 0 0 {name=MP7 W=1 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2870 0 1 {name=l217 lab=T2}
C {lab_pin.sym} 540 2810 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 500 2840 0 1 {name=l219 lab=LOOP_L}
C {lab_pin.sym} 540 2840 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 2840 0 0 {name=MB1 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 2870 0 1 {name=l221 lab=N2}
C {lab_pin.sym} 800 2810 0 1 {name=l222 lab=T2}
C {lab_pin.sym} 760 2840 0 1 {name=l223 lab=C}
C {lab_pin.sym} 800 2840 0 1 {name=l224 lab=VDD}
T {wide lvt pair for tail headroom} 810 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2840 0 0 {name=MB2 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2870 0 1 {name=l225 lab=VREF}
C {lab_pin.sym} 1060 2810 0 1 {name=l226 lab=T2}
C {lab_pin.sym} 1020 2840 0 1 {name=l227 lab=VREF}
C {lab_pin.sym} 1060 2840 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2840 0 0 {name=MB3 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2810 0 1 {name=l229 lab=N2}
C {lab_pin.sym} 1320 2870 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 1280 2840 0 1 {name=l231 lab=N2}
C {lab_pin.sym} 1320 2840 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 3040 0 0 {name=MB4 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3010 0 1 {name=l233 lab=VREF}
C {lab_pin.sym} 20 3070 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} -20 3040 0 1 {name=l235 lab=N2}
C {lab_pin.sym} 20 3040 0 1 {name=l236 lab=VSS}
T {wire loads} 0 3200 0 0 0.2 0.2 {}
C {capa.sym} 0 3280 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 0 3250 0 1 {name=l237 lab=A}
C {lab_pin.sym} 0 3310 0 1 {name=l238 lab=VSS}
T {wire} 30 3320 0 0 0.2 0.2 {}
C {capa.sym} 260 3280 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 260 3250 0 1 {name=l239 lab=B}
C {lab_pin.sym} 260 3310 0 1 {name=l240 lab=VSS}
T {wire} 290 3320 0 0 0.2 0.2 {}
C {capa.sym} 520 3280 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 520 3250 0 1 {name=l241 lab=C}
C {lab_pin.sym} 520 3310 0 1 {name=l242 lab=VSS}
T {wire} 550 3320 0 0 0.2 0.2 {}
C {capa.sym} 780 3280 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 780 3250 0 1 {name=l243 lab=LOOP_D}
C {lab_pin.sym} 780 3310 0 1 {name=l244 lab=VSS}
T {wire} 810 3320 0 0 0.2 0.2 {}
C {capa.sym} 1040 3280 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 1040 3250 0 1 {name=l245 lab=LOOP_L}
C {lab_pin.sym} 1040 3310 0 1 {name=l246 lab=VSS}
T {wire} 1070 3320 0 0 0.2 0.2 {}
C {capa.sym} 1300 3280 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 1300 3250 0 1 {name=l247 lab=N1}
C {lab_pin.sym} 1300 3310 0 1 {name=l248 lab=VSS}
T {wire} 1330 3320 0 0 0.2 0.2 {}
C {capa.sym} 0 3480 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 0 3450 0 1 {name=l249 lab=T1}
C {lab_pin.sym} 0 3510 0 1 {name=l250 lab=VSS}
T {wire} 30 3520 0 0 0.2 0.2 {}
C {capa.sym} 260 3480 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 260 3450 0 1 {name=l251 lab=N2}
C {lab_pin.sym} 260 3510 0 1 {name=l252 lab=VSS}
T {wire} 290 3520 0 0 0.2 0.2 {}
C {capa.sym} 520 3480 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 520 3450 0 1 {name=l253 lab=T2}
C {lab_pin.sym} 520 3510 0 1 {name=l254 lab=VSS}
T {wire} 550 3520 0 0 0.2 0.2 {}
C {capa.sym} 780 3480 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 780 3450 0 1 {name=l255 lab=S}
C {lab_pin.sym} 780 3510 0 1 {name=l256 lab=VSS}
T {wire} 810 3520 0 0 0.2 0.2 {}
