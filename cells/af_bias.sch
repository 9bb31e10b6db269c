v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 120 0 0 {name=p4 lab=IB_OTA_N}
C {opin.sym} -400 160 0 0 {name=p5 lab=IB_OTA_P}
C {opin.sym} -400 200 0 0 {name=p6 lab=IB_CMFB}
C {opin.sym} -400 240 0 0 {name=p7 lab=IB_SET}
T {NMOS input diode} 0 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MNU1 W=1 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l1 lab=NC1}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 40 0 1 {name=l3 lab=NG}
C {lab_pin.sym} 20 40 0 1 {name=l4 lab=VSS}
T {unit 0.25 uA, moderate inversion} 30 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=MNU2 W=1 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 10 0 1 {name=l5 lab=NC1}
C {lab_pin.sym} 280 70 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 240 40 0 1 {name=l7 lab=NG}
C {lab_pin.sym} 280 40 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 40 0 0 {name=MNU3 W=1 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l9 lab=NC1}
C {lab_pin.sym} 540 70 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 500 40 0 1 {name=l11 lab=NG}
C {lab_pin.sym} 540 40 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 40 0 0 {name=MNU4 W=1 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 10 0 1 {name=l13 lab=NC1}
C {lab_pin.sym} 800 70 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 760 40 0 1 {name=l15 lab=NG}
C {lab_pin.sym} 800 40 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=MN1 W=8 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 10 0 1 {name=l17 lab=NG}
C {lab_pin.sym} 1060 70 0 1 {name=l18 lab=NC1}
C {lab_pin.sym} 1020 40 0 1 {name=l19 lab=IBIAS}
C {lab_pin.sym} 1060 40 0 1 {name=l20 lab=VSS}
T {cascode, short L for low Vgs} 1070 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 40 0 0 {name=RN1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 10 0 1 {name=l21 lab=IBIAS}
C {lab_pin.sym} 1300 70 0 1 {name=l22 lab=NR}
C {lab_pin.sym} 1280 40 0 1 {name=l23 lab=VSS}
T {0.2 V cascode margin at 1 uA} 1330 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=RN2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 1 {name=l24 lab=NR}
C {lab_pin.sym} 0 270 0 1 {name=l25 lab=NG}
C {lab_pin.sym} -20 240 0 1 {name=l26 lab=VSS}
T {NMOS outputs} 0 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNU5 W=1 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l27 lab=NC2}
C {lab_pin.sym} 20 510 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} -20 480 0 1 {name=l29 lab=NG}
C {lab_pin.sym} 20 480 0 1 {name=l30 lab=VSS}
T {0.5 uA} 30 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MNU6 W=1 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 450 0 1 {name=l31 lab=NC2}
C {lab_pin.sym} 280 510 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 240 480 0 1 {name=l33 lab=NG}
C {lab_pin.sym} 280 480 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 480 0 0 {name=MN2 W=4 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l35 lab=IB_OTA_N}
C {lab_pin.sym} 540 510 0 1 {name=l36 lab=NC2}
C {lab_pin.sym} 500 480 0 1 {name=l37 lab=IBIAS}
C {lab_pin.sym} 540 480 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=MNU7 W=1 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l39 lab=NC3}
C {lab_pin.sym} 800 510 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 760 480 0 1 {name=l41 lab=NG}
C {lab_pin.sym} 800 480 0 1 {name=l42 lab=VSS}
T {0.25 uA into the PMOS diode} 810 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MN3 W=2 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l43 lab=PCAS}
C {lab_pin.sym} 1060 510 0 1 {name=l44 lab=NC3}
C {lab_pin.sym} 1020 480 0 1 {name=l45 lab=IBIAS}
C {lab_pin.sym} 1060 480 0 1 {name=l46 lab=VSS}
T {PMOS diode} 0 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=MPU8 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l47 lab=PC1}
C {lab_pin.sym} 20 690 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} -20 720 0 1 {name=l49 lab=PG}
C {lab_pin.sym} 20 720 0 1 {name=l50 lab=VDD}
T {unit 0.05 uA; lvt for headroom at 1.7 V} 30 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 720 0 0 {name=MPU9 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 750 0 1 {name=l51 lab=PC1}
C {lab_pin.sym} 280 690 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 240 720 0 1 {name=l53 lab=PG}
C {lab_pin.sym} 280 720 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 720 0 0 {name=MPU10 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l55 lab=PC1}
C {lab_pin.sym} 540 690 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 500 720 0 1 {name=l57 lab=PG}
C {lab_pin.sym} 540 720 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 720 0 0 {name=MPU11 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 750 0 1 {name=l59 lab=PC1}
C {lab_pin.sym} 800 690 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 760 720 0 1 {name=l61 lab=PG}
C {lab_pin.sym} 800 720 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 720 0 0 {name=MPU12 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l63 lab=PC1}
C {lab_pin.sym} 1060 690 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1020 720 0 1 {name=l65 lab=PG}
C {lab_pin.sym} 1060 720 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 720 0 0 {name=MP1 W=10 L=1 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 750 0 1 {name=l67 lab=PG}
C {lab_pin.sym} 1320 690 0 1 {name=l68 lab=PC1}
C {lab_pin.sym} 1280 720 0 1 {name=l69 lab=PCAS}
C {lab_pin.sym} 1320 720 0 1 {name=l70 lab=VDD}
T {cascode} 1330 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 920 0 0 {name=RP1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 890 0 1 {name=l71 lab=PG}
C {lab_pin.sym} 0 950 0 1 {name=l72 lab=PR1}
C {lab_pin.sym} -20 920 0 1 {name=l73 lab=VSS}
T {0.15 V cascode margin at 0.25 uA} 30 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 920 0 0 {name=RP2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 890 0 1 {name=l74 lab=PR1}
C {lab_pin.sym} 260 950 0 1 {name=l75 lab=PR2}
C {lab_pin.sym} 240 920 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 920 0 0 {name=RP3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 890 0 1 {name=l77 lab=PR2}
C {lab_pin.sym} 520 950 0 1 {name=l78 lab=PR3}
C {lab_pin.sym} 500 920 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 780 920 0 0 {name=RP4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 780 890 0 1 {name=l80 lab=PR3}
C {lab_pin.sym} 780 950 0 1 {name=l81 lab=PR4}
C {lab_pin.sym} 760 920 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 920 0 0 {name=RP5 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 890 0 1 {name=l83 lab=PR4}
C {lab_pin.sym} 1040 950 0 1 {name=l84 lab=PR5}
C {lab_pin.sym} 1020 920 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1300 920 0 0 {name=RP6 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 890 0 1 {name=l86 lab=PR5}
C {lab_pin.sym} 1300 950 0 1 {name=l87 lab=PCAS}
C {lab_pin.sym} 1280 920 0 1 {name=l88 lab=VSS}
T {PMOS outputs} 0 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1160 0 0 {name=MPU13 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l89 lab=PC2}
C {lab_pin.sym} 20 1130 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} -20 1160 0 1 {name=l91 lab=PG}
C {lab_pin.sym} 20 1160 0 1 {name=l92 lab=VDD}
T {0.5 uA} 30 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1160 0 0 {name=MPU14 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1190 0 1 {name=l93 lab=PC2}
C {lab_pin.sym} 280 1130 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 240 1160 0 1 {name=l95 lab=PG}
C {lab_pin.sym} 280 1160 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1160 0 0 {name=MPU15 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1190 0 1 {name=l97 lab=PC2}
C {lab_pin.sym} 540 1130 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 500 1160 0 1 {name=l99 lab=PG}
C {lab_pin.sym} 540 1160 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1160 0 0 {name=MPU16 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1190 0 1 {name=l101 lab=PC2}
C {lab_pin.sym} 800 1130 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 760 1160 0 1 {name=l103 lab=PG}
C {lab_pin.sym} 800 1160 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1160 0 0 {name=MPU17 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1190 0 1 {name=l105 lab=PC2}
C {lab_pin.sym} 1060 1130 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1020 1160 0 1 {name=l107 lab=PG}
C {lab_pin.sym} 1060 1160 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1160 0 0 {name=MPU18 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1190 0 1 {name=l109 lab=PC2}
C {lab_pin.sym} 1320 1130 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1280 1160 0 1 {name=l111 lab=PG}
C {lab_pin.sym} 1320 1160 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1360 0 0 {name=MPU19 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1390 0 1 {name=l113 lab=PC2}
C {lab_pin.sym} 20 1330 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} -20 1360 0 1 {name=l115 lab=PG}
C {lab_pin.sym} 20 1360 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1360 0 0 {name=MPU20 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1390 0 1 {name=l117 lab=PC2}
C {lab_pin.sym} 280 1330 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 240 1360 0 1 {name=l119 lab=PG}
C {lab_pin.sym} 280 1360 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1360 0 0 {name=MPU21 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1390 0 1 {name=l121 lab=PC2}
C {lab_pin.sym} 540 1330 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 500 1360 0 1 {name=l123 lab=PG}
C {lab_pin.sym} 540 1360 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1360 0 0 {name=MPU22 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1390 0 1 {name=l125 lab=PC2}
C {lab_pin.sym} 800 1330 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 760 1360 0 1 {name=l127 lab=PG}
C {lab_pin.sym} 800 1360 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1360 0 0 {name=MP2 W=20 L=1 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1390 0 1 {name=l129 lab=IB_OTA_P}
C {lab_pin.sym} 1060 1330 0 1 {name=l130 lab=PC2}
C {lab_pin.sym} 1020 1360 0 1 {name=l131 lab=PCAS}
C {lab_pin.sym} 1060 1360 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1360 0 0 {name=MPU23 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1390 0 1 {name=l133 lab=PC3}
C {lab_pin.sym} 1320 1330 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 1280 1360 0 1 {name=l135 lab=PG}
C {lab_pin.sym} 1320 1360 0 1 {name=l136 lab=VDD}
T {0.5 uA} 1330 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=MPU24 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l137 lab=PC3}
C {lab_pin.sym} 20 1530 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} -20 1560 0 1 {name=l139 lab=PG}
C {lab_pin.sym} 20 1560 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1560 0 0 {name=MPU25 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1590 0 1 {name=l141 lab=PC3}
C {lab_pin.sym} 280 1530 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 240 1560 0 1 {name=l143 lab=PG}
C {lab_pin.sym} 280 1560 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1560 0 0 {name=MPU26 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1590 0 1 {name=l145 lab=PC3}
C {lab_pin.sym} 540 1530 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 500 1560 0 1 {name=l147 lab=PG}
C {lab_pin.sym} 540 1560 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1560 0 0 {name=MPU27 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1590 0 1 {name=l149 lab=PC3}
C {lab_pin.sym} 800 1530 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 760 1560 0 1 {name=l151 lab=PG}
C {lab_pin.sym} 800 1560 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1560 0 0 {name=MPU28 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1590 0 1 {name=l153 lab=PC3}
C {lab_pin.sym} 1060 1530 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 1020 1560 0 1 {name=l155 lab=PG}
C {lab_pin.sym} 1060 1560 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1560 0 0 {name=MPU29 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1590 0 1 {name=l157 lab=PC3}
C {lab_pin.sym} 1320 1530 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 1280 1560 0 1 {name=l159 lab=PG}
C {lab_pin.sym} 1320 1560 0 1 {name=l160 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=MPU30 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l161 lab=PC3}
C {lab_pin.sym} 20 1730 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} -20 1760 0 1 {name=l163 lab=PG}
C {lab_pin.sym} 20 1760 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1760 0 0 {name=MPU31 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1790 0 1 {name=l165 lab=PC3}
C {lab_pin.sym} 280 1730 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 240 1760 0 1 {name=l167 lab=PG}
C {lab_pin.sym} 280 1760 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1760 0 0 {name=MPU32 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1790 0 1 {name=l169 lab=PC3}
C {lab_pin.sym} 540 1730 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 500 1760 0 1 {name=l171 lab=PG}
C {lab_pin.sym} 540 1760 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1760 0 0 {name=MP3 W=20 L=1 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 1790 0 1 {name=l173 lab=IB_CMFB}
C {lab_pin.sym} 800 1730 0 1 {name=l174 lab=PC3}
C {lab_pin.sym} 760 1760 0 1 {name=l175 lab=PCAS}
C {lab_pin.sym} 800 1760 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1760 0 0 {name=MPU33 W=1 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 1 {name=l177 lab=PC4}
C {lab_pin.sym} 1060 1730 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 1020 1760 0 1 {name=l179 lab=PG}
C {lab_pin.sym} 1060 1760 0 1 {name=l180 lab=VDD}
T {0.05 uA} 1070 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1760 0 0 {name=MP4 W=2 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1790 0 1 {name=l181 lab=IB_SET}
C {lab_pin.sym} 1320 1730 0 1 {name=l182 lab=PC4}
C {lab_pin.sym} 1280 1760 0 1 {name=l183 lab=PCAS}
C {lab_pin.sym} 1320 1760 0 1 {name=l184 lab=VDD}
T {wire loads} 0 1920 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 0 1970 0 1 {name=l185 lab=NG}
C {lab_pin.sym} 0 2030 0 1 {name=l186 lab=VSS}
T {wire} 30 2040 0 0 0.2 0.2 {}
C {capa.sym} 260 2000 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 260 1970 0 1 {name=l187 lab=IBIAS}
C {lab_pin.sym} 260 2030 0 1 {name=l188 lab=VSS}
T {wire} 290 2040 0 0 0.2 0.2 {}
C {capa.sym} 520 2000 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 520 1970 0 1 {name=l189 lab=PG}
C {lab_pin.sym} 520 2030 0 1 {name=l190 lab=VSS}
T {wire} 550 2040 0 0 0.2 0.2 {}
C {capa.sym} 780 2000 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 780 1970 0 1 {name=l191 lab=PCAS}
C {lab_pin.sym} 780 2030 0 1 {name=l192 lab=VSS}
T {wire} 810 2040 0 0 0.2 0.2 {}
