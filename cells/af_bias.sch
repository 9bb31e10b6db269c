v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {af_bias, typed out by cells/schgen.py from cells/af_bias.cell} -400 -200 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 120 0 0 {name=p4 lab=IB_OTA_N}
C {opin.sym} -400 160 0 0 {name=p5 lab=IB_OTA_P}
C {opin.sym} -400 200 0 0 {name=p6 lab=IB_CMFB}
C {opin.sym} -400 240 0 0 {name=p7 lab=IB_SET}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PD}
T {NMOS input diode} 440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNU1_1_1 W=5 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l1 lab=NC1}
C {lab_pin.sym} 480 0 0 1 {name=l2 lab=NG}
C {lab_pin.sym} 520 30 0 0 {name=l3 lab=MNU1_1_n1}
C {lab_pin.sym} 520 0 0 0 {name=l4 lab=VSS}
T {four units of 0.25 uA, moderate inversion; two in series at twice the width, 200 um2 a unit for matching} 590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 220 0 0 {name=MNU1_1_2 W=5 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l5 lab=MNU1_1_n1}
C {lab_pin.sym} 480 220 0 1 {name=l6 lab=NG}
C {lab_pin.sym} 520 250 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 220 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 440 0 0 {name=MNU1_2_1 W=5 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l9 lab=NC1}
C {lab_pin.sym} 480 440 0 1 {name=l10 lab=NG}
C {lab_pin.sym} 520 470 0 0 {name=l11 lab=MNU1_2_n1}
C {lab_pin.sym} 520 440 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 660 0 0 {name=MNU1_2_2 W=5 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l13 lab=MNU1_2_n1}
C {lab_pin.sym} 480 660 0 1 {name=l14 lab=NG}
C {lab_pin.sym} 520 690 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 520 660 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 880 0 0 {name=MNU1_3_1 W=5 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 850 0 0 {name=l17 lab=NC1}
C {lab_pin.sym} 480 880 0 1 {name=l18 lab=NG}
C {lab_pin.sym} 520 910 0 0 {name=l19 lab=MNU1_3_n1}
C {lab_pin.sym} 520 880 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=MNU1_3_2 W=5 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l21 lab=MNU1_3_n1}
C {lab_pin.sym} 480 1100 0 1 {name=l22 lab=NG}
C {lab_pin.sym} 520 1130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 1100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1320 0 0 {name=MNU1_4_1 W=5 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1290 0 0 {name=l25 lab=NC1}
C {lab_pin.sym} 480 1320 0 1 {name=l26 lab=NG}
C {lab_pin.sym} 520 1350 0 0 {name=l27 lab=MNU1_4_n1}
C {lab_pin.sym} 520 1320 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1540 0 0 {name=MNU1_4_2 W=5 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1510 0 0 {name=l29 lab=MNU1_4_n1}
C {lab_pin.sym} 480 1540 0 1 {name=l30 lab=NG}
C {lab_pin.sym} 520 1570 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 520 1540 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1760 0 0 {name=MN1 W=8 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1730 0 0 {name=l33 lab=NG}
C {lab_pin.sym} 480 1760 0 1 {name=l34 lab=IBIAS}
C {lab_pin.sym} 520 1790 0 0 {name=l35 lab=NC1}
C {lab_pin.sym} 520 1760 0 0 {name=l36 lab=VSS}
T {cascode, short L for low Vgs} 590 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1980 0 0 {name=RN_1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1950 0 0 {name=l37 lab=IBIAS}
C {lab_pin.sym} 500 2010 0 0 {name=l38 lab=RN_n1}
C {lab_pin.sym} 480 1980 0 1 {name=l39 lab=VSS}
T {186 kOhm, 0.19 V cascode margin at 1 uA} 590 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 2200 0 0 {name=RN_2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 2170 0 0 {name=l40 lab=RN_n1}
C {lab_pin.sym} 500 2230 0 0 {name=l41 lab=NG}
C {lab_pin.sym} 480 2200 0 1 {name=l42 lab=VSS}
T {NMOS outputs} 940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNU5_1_1 W=5 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l43 lab=NC2}
C {lab_pin.sym} 980 0 0 1 {name=l44 lab=NG}
C {lab_pin.sym} 1020 30 0 0 {name=l45 lab=MNU5_1_n1}
C {lab_pin.sym} 1020 0 0 0 {name=l46 lab=VSS}
T {two units, 0.5 uA} 1090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=MNU5_1_2 W=5 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 190 0 0 {name=l47 lab=MNU5_1_n1}
C {lab_pin.sym} 980 220 0 1 {name=l48 lab=NG}
C {lab_pin.sym} 1020 250 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1020 220 0 0 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 440 0 0 {name=MNU5_2_1 W=5 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 410 0 0 {name=l51 lab=NC2}
C {lab_pin.sym} 980 440 0 1 {name=l52 lab=NG}
C {lab_pin.sym} 1020 470 0 0 {name=l53 lab=MNU5_2_n1}
C {lab_pin.sym} 1020 440 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 660 0 0 {name=MNU5_2_2 W=5 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l55 lab=MNU5_2_n1}
C {lab_pin.sym} 980 660 0 1 {name=l56 lab=NG}
C {lab_pin.sym} 1020 690 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1020 660 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 880 0 0 {name=MN2 W=4 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 850 0 0 {name=l59 lab=IB_OTA_N}
C {lab_pin.sym} 980 880 0 1 {name=l60 lab=IBIAS}
C {lab_pin.sym} 1020 910 0 0 {name=l61 lab=NC2}
C {lab_pin.sym} 1020 880 0 0 {name=l62 lab=VSS}
T {cascode at MN1's current density} 1090 870 0 0 0.2 0.2 {}
T {PMOS diode} 1440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNU7_1 W=5 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l63 lab=NC3}
C {lab_pin.sym} 1480 0 0 1 {name=l64 lab=NG}
C {lab_pin.sym} 1520 30 0 0 {name=l65 lab=MNU7_n1}
C {lab_pin.sym} 1520 0 0 0 {name=l66 lab=VSS}
T {one unit, 0.25 uA into the PMOS diode} 1590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=MNU7_2 W=5 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l67 lab=MNU7_n1}
C {lab_pin.sym} 1480 220 0 1 {name=l68 lab=NG}
C {lab_pin.sym} 1520 250 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1520 220 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=MN3 W=2 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l71 lab=PCAS}
C {lab_pin.sym} 1480 440 0 1 {name=l72 lab=IBIAS}
C {lab_pin.sym} 1520 470 0 0 {name=l73 lab=NC3}
C {lab_pin.sym} 1520 440 0 0 {name=l74 lab=VSS}
T {cascode at MN1's current density} 1590 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 660 0 0 {name=MPU8_1_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l75 lab=PC1}
C {lab_pin.sym} 1480 660 0 1 {name=l76 lab=PG}
C {lab_pin.sym} 1520 630 0 0 {name=l77 lab=MPU8_1_n1}
C {lab_pin.sym} 1520 660 0 0 {name=l78 lab=VDD}
T {five units of 0.05 uA, lvt for headroom at 1.7 V, narrow and long so their Vsg leaves the cascode its margin at ff_hot} 1590 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 880 0 0 {name=MPU8_1_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 910 0 0 {name=l79 lab=MPU8_1_n1}
C {lab_pin.sym} 1480 880 0 1 {name=l80 lab=PG}
C {lab_pin.sym} 1520 850 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1520 880 0 0 {name=l82 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1100 0 0 {name=MPU8_2_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 0 {name=l83 lab=PC1}
C {lab_pin.sym} 1480 1100 0 1 {name=l84 lab=PG}
C {lab_pin.sym} 1520 1070 0 0 {name=l85 lab=MPU8_2_n1}
C {lab_pin.sym} 1520 1100 0 0 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1320 0 0 {name=MPU8_2_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1350 0 0 {name=l87 lab=MPU8_2_n1}
C {lab_pin.sym} 1480 1320 0 1 {name=l88 lab=PG}
C {lab_pin.sym} 1520 1290 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1520 1320 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1540 0 0 {name=MPU8_3_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l91 lab=PC1}
C {lab_pin.sym} 1480 1540 0 1 {name=l92 lab=PG}
C {lab_pin.sym} 1520 1510 0 0 {name=l93 lab=MPU8_3_n1}
C {lab_pin.sym} 1520 1540 0 0 {name=l94 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1760 0 0 {name=MPU8_3_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 0 {name=l95 lab=MPU8_3_n1}
C {lab_pin.sym} 1480 1760 0 1 {name=l96 lab=PG}
C {lab_pin.sym} 1520 1730 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1520 1760 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1980 0 0 {name=MPU8_4_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2010 0 0 {name=l99 lab=PC1}
C {lab_pin.sym} 1480 1980 0 1 {name=l100 lab=PG}
C {lab_pin.sym} 1520 1950 0 0 {name=l101 lab=MPU8_4_n1}
C {lab_pin.sym} 1520 1980 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2200 0 0 {name=MPU8_4_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2230 0 0 {name=l103 lab=MPU8_4_n1}
C {lab_pin.sym} 1480 2200 0 1 {name=l104 lab=PG}
C {lab_pin.sym} 1520 2170 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1520 2200 0 0 {name=l106 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2420 0 0 {name=MPU8_5_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2450 0 0 {name=l107 lab=PC1}
C {lab_pin.sym} 1480 2420 0 1 {name=l108 lab=PG}
C {lab_pin.sym} 1520 2390 0 0 {name=l109 lab=MPU8_5_n1}
C {lab_pin.sym} 1520 2420 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2640 0 0 {name=MPU8_5_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 0 {name=l111 lab=MPU8_5_n1}
C {lab_pin.sym} 1480 2640 0 1 {name=l112 lab=PG}
C {lab_pin.sym} 1520 2610 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1520 2640 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 2860 0 0 {name=MP1 W=10 L=1 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 2890 0 0 {name=l115 lab=PG}
C {lab_pin.sym} 1480 2860 0 1 {name=l116 lab=PCAS}
C {lab_pin.sym} 1520 2830 0 0 {name=l117 lab=PC1}
C {lab_pin.sym} 1520 2860 0 0 {name=l118 lab=VDD}
T {cascode} 1590 2850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3080 0 0 {name=RP_1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3050 0 0 {name=l119 lab=PG}
C {lab_pin.sym} 1500 3110 0 0 {name=l120 lab=RP_n1}
C {lab_pin.sym} 1480 3080 0 1 {name=l121 lab=VSS}
T {371 kOhm, 0.09 V cascode margin at 0.25 uA, which leaves MP1 more than 50 mV with res high} 1590 3070 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 3300 0 0 {name=RP_2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3270 0 0 {name=l122 lab=RP_n1}
C {lab_pin.sym} 1500 3330 0 0 {name=l123 lab=RP_n2}
C {lab_pin.sym} 1480 3300 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3520 0 0 {name=RP_3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3490 0 0 {name=l125 lab=RP_n2}
C {lab_pin.sym} 1500 3550 0 0 {name=l126 lab=RP_n3}
C {lab_pin.sym} 1480 3520 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 3740 0 0 {name=RP_4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3710 0 0 {name=l128 lab=RP_n3}
C {lab_pin.sym} 1500 3770 0 0 {name=l129 lab=PCAS}
C {lab_pin.sym} 1480 3740 0 1 {name=l130 lab=VSS}
T {PMOS outputs} 1940 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPU13_1_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l131 lab=PC2}
C {lab_pin.sym} 1980 0 0 1 {name=l132 lab=PG}
C {lab_pin.sym} 2020 -30 0 0 {name=l133 lab=MPU13_1_n1}
C {lab_pin.sym} 2020 0 0 0 {name=l134 lab=VDD}
T {ten units of MPU8, 0.5 uA for the OTA} 2090 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 220 0 0 {name=MPU13_1_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 250 0 0 {name=l135 lab=MPU13_1_n1}
C {lab_pin.sym} 1980 220 0 1 {name=l136 lab=PG}
C {lab_pin.sym} 2020 190 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 2020 220 0 0 {name=l138 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 440 0 0 {name=MPU13_2_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l139 lab=PC2}
C {lab_pin.sym} 1980 440 0 1 {name=l140 lab=PG}
C {lab_pin.sym} 2020 410 0 0 {name=l141 lab=MPU13_2_n1}
C {lab_pin.sym} 2020 440 0 0 {name=l142 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 660 0 0 {name=MPU13_2_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 690 0 0 {name=l143 lab=MPU13_2_n1}
C {lab_pin.sym} 1980 660 0 1 {name=l144 lab=PG}
C {lab_pin.sym} 2020 630 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 2020 660 0 0 {name=l146 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 880 0 0 {name=MPU13_3_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 910 0 0 {name=l147 lab=PC2}
C {lab_pin.sym} 1980 880 0 1 {name=l148 lab=PG}
C {lab_pin.sym} 2020 850 0 0 {name=l149 lab=MPU13_3_n1}
C {lab_pin.sym} 2020 880 0 0 {name=l150 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1100 0 0 {name=MPU13_3_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1130 0 0 {name=l151 lab=MPU13_3_n1}
C {lab_pin.sym} 1980 1100 0 1 {name=l152 lab=PG}
C {lab_pin.sym} 2020 1070 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 2020 1100 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1320 0 0 {name=MPU13_4_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1350 0 0 {name=l155 lab=PC2}
C {lab_pin.sym} 1980 1320 0 1 {name=l156 lab=PG}
C {lab_pin.sym} 2020 1290 0 0 {name=l157 lab=MPU13_4_n1}
C {lab_pin.sym} 2020 1320 0 0 {name=l158 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1540 0 0 {name=MPU13_4_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l159 lab=MPU13_4_n1}
C {lab_pin.sym} 1980 1540 0 1 {name=l160 lab=PG}
C {lab_pin.sym} 2020 1510 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 2020 1540 0 0 {name=l162 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1760 0 0 {name=MPU13_5_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 0 {name=l163 lab=PC2}
C {lab_pin.sym} 1980 1760 0 1 {name=l164 lab=PG}
C {lab_pin.sym} 2020 1730 0 0 {name=l165 lab=MPU13_5_n1}
C {lab_pin.sym} 2020 1760 0 0 {name=l166 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1980 0 0 {name=MPU13_5_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2010 0 0 {name=l167 lab=MPU13_5_n1}
C {lab_pin.sym} 1980 1980 0 1 {name=l168 lab=PG}
C {lab_pin.sym} 2020 1950 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 2020 1980 0 0 {name=l170 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2200 0 0 {name=MPU13_6_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2230 0 0 {name=l171 lab=PC2}
C {lab_pin.sym} 1980 2200 0 1 {name=l172 lab=PG}
C {lab_pin.sym} 2020 2170 0 0 {name=l173 lab=MPU13_6_n1}
C {lab_pin.sym} 2020 2200 0 0 {name=l174 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2420 0 0 {name=MPU13_6_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2450 0 0 {name=l175 lab=MPU13_6_n1}
C {lab_pin.sym} 1980 2420 0 1 {name=l176 lab=PG}
C {lab_pin.sym} 2020 2390 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 2020 2420 0 0 {name=l178 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2640 0 0 {name=MPU13_7_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 0 {name=l179 lab=PC2}
C {lab_pin.sym} 1980 2640 0 1 {name=l180 lab=PG}
C {lab_pin.sym} 2020 2610 0 0 {name=l181 lab=MPU13_7_n1}
C {lab_pin.sym} 2020 2640 0 0 {name=l182 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2860 0 0 {name=MPU13_7_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 2890 0 0 {name=l183 lab=MPU13_7_n1}
C {lab_pin.sym} 1980 2860 0 1 {name=l184 lab=PG}
C {lab_pin.sym} 2020 2830 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 2020 2860 0 0 {name=l186 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 3080 0 0 {name=MPU13_8_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 3110 0 0 {name=l187 lab=PC2}
C {lab_pin.sym} 1980 3080 0 1 {name=l188 lab=PG}
C {lab_pin.sym} 2020 3050 0 0 {name=l189 lab=MPU13_8_n1}
C {lab_pin.sym} 2020 3080 0 0 {name=l190 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 3300 0 0 {name=MPU13_8_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 3330 0 0 {name=l191 lab=MPU13_8_n1}
C {lab_pin.sym} 1980 3300 0 1 {name=l192 lab=PG}
C {lab_pin.sym} 2020 3270 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 2020 3300 0 0 {name=l194 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 3520 0 0 {name=MPU13_9_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 3550 0 0 {name=l195 lab=PC2}
C {lab_pin.sym} 1980 3520 0 1 {name=l196 lab=PG}
C {lab_pin.sym} 2020 3490 0 0 {name=l197 lab=MPU13_9_n1}
C {lab_pin.sym} 2020 3520 0 0 {name=l198 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 3740 0 0 {name=MPU13_9_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 3770 0 0 {name=l199 lab=MPU13_9_n1}
C {lab_pin.sym} 1980 3740 0 1 {name=l200 lab=PG}
C {lab_pin.sym} 2020 3710 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 2020 3740 0 0 {name=l202 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 3960 0 0 {name=MPU13_10_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 3990 0 0 {name=l203 lab=PC2}
C {lab_pin.sym} 1980 3960 0 1 {name=l204 lab=PG}
C {lab_pin.sym} 2020 3930 0 0 {name=l205 lab=MPU13_10_n1}
C {lab_pin.sym} 2020 3960 0 0 {name=l206 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 4180 0 0 {name=MPU13_10_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 4210 0 0 {name=l207 lab=MPU13_10_n1}
C {lab_pin.sym} 1980 4180 0 1 {name=l208 lab=PG}
C {lab_pin.sym} 2020 4150 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 2020 4180 0 0 {name=l210 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 4400 0 0 {name=MP2 W=20 L=1 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 4430 0 0 {name=l211 lab=IB_OTA_P}
C {lab_pin.sym} 1980 4400 0 1 {name=l212 lab=PCAS}
C {lab_pin.sym} 2020 4370 0 0 {name=l213 lab=PC2}
C {lab_pin.sym} 2020 4400 0 0 {name=l214 lab=VDD}
T {cascode at MP1's current density} 2090 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 4620 0 0 {name=MPU23_1_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 4650 0 0 {name=l215 lab=PC3}
C {lab_pin.sym} 1980 4620 0 1 {name=l216 lab=PG}
C {lab_pin.sym} 2020 4590 0 0 {name=l217 lab=MPU23_1_n1}
C {lab_pin.sym} 2020 4620 0 0 {name=l218 lab=VDD}
T {ten units of MPU8, 0.5 uA for the CMFB} 2090 4610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 4840 0 0 {name=MPU23_1_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 4870 0 0 {name=l219 lab=MPU23_1_n1}
C {lab_pin.sym} 1980 4840 0 1 {name=l220 lab=PG}
C {lab_pin.sym} 2020 4810 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 2020 4840 0 0 {name=l222 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 5060 0 0 {name=MPU23_2_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 5090 0 0 {name=l223 lab=PC3}
C {lab_pin.sym} 1980 5060 0 1 {name=l224 lab=PG}
C {lab_pin.sym} 2020 5030 0 0 {name=l225 lab=MPU23_2_n1}
C {lab_pin.sym} 2020 5060 0 0 {name=l226 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 5280 0 0 {name=MPU23_2_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 5310 0 0 {name=l227 lab=MPU23_2_n1}
C {lab_pin.sym} 1980 5280 0 1 {name=l228 lab=PG}
C {lab_pin.sym} 2020 5250 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 2020 5280 0 0 {name=l230 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 5500 0 0 {name=MPU23_3_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 5530 0 0 {name=l231 lab=PC3}
C {lab_pin.sym} 1980 5500 0 1 {name=l232 lab=PG}
C {lab_pin.sym} 2020 5470 0 0 {name=l233 lab=MPU23_3_n1}
C {lab_pin.sym} 2020 5500 0 0 {name=l234 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 5720 0 0 {name=MPU23_3_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 5750 0 0 {name=l235 lab=MPU23_3_n1}
C {lab_pin.sym} 1980 5720 0 1 {name=l236 lab=PG}
C {lab_pin.sym} 2020 5690 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 2020 5720 0 0 {name=l238 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 5940 0 0 {name=MPU23_4_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 5970 0 0 {name=l239 lab=PC3}
C {lab_pin.sym} 1980 5940 0 1 {name=l240 lab=PG}
C {lab_pin.sym} 2020 5910 0 0 {name=l241 lab=MPU23_4_n1}
C {lab_pin.sym} 2020 5940 0 0 {name=l242 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 6160 0 0 {name=MPU23_4_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 6190 0 0 {name=l243 lab=MPU23_4_n1}
C {lab_pin.sym} 1980 6160 0 1 {name=l244 lab=PG}
C {lab_pin.sym} 2020 6130 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 2020 6160 0 0 {name=l246 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 6380 0 0 {name=MPU23_5_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 6410 0 0 {name=l247 lab=PC3}
C {lab_pin.sym} 1980 6380 0 1 {name=l248 lab=PG}
C {lab_pin.sym} 2020 6350 0 0 {name=l249 lab=MPU23_5_n1}
C {lab_pin.sym} 2020 6380 0 0 {name=l250 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 6600 0 0 {name=MPU23_5_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 6630 0 0 {name=l251 lab=MPU23_5_n1}
C {lab_pin.sym} 1980 6600 0 1 {name=l252 lab=PG}
C {lab_pin.sym} 2020 6570 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 2020 6600 0 0 {name=l254 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 6820 0 0 {name=MPU23_6_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 6850 0 0 {name=l255 lab=PC3}
C {lab_pin.sym} 1980 6820 0 1 {name=l256 lab=PG}
C {lab_pin.sym} 2020 6790 0 0 {name=l257 lab=MPU23_6_n1}
C {lab_pin.sym} 2020 6820 0 0 {name=l258 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 7040 0 0 {name=MPU23_6_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 7070 0 0 {name=l259 lab=MPU23_6_n1}
C {lab_pin.sym} 1980 7040 0 1 {name=l260 lab=PG}
C {lab_pin.sym} 2020 7010 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 2020 7040 0 0 {name=l262 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 7260 0 0 {name=MPU23_7_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 7290 0 0 {name=l263 lab=PC3}
C {lab_pin.sym} 1980 7260 0 1 {name=l264 lab=PG}
C {lab_pin.sym} 2020 7230 0 0 {name=l265 lab=MPU23_7_n1}
C {lab_pin.sym} 2020 7260 0 0 {name=l266 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 7480 0 0 {name=MPU23_7_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 7510 0 0 {name=l267 lab=MPU23_7_n1}
C {lab_pin.sym} 1980 7480 0 1 {name=l268 lab=PG}
C {lab_pin.sym} 2020 7450 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 2020 7480 0 0 {name=l270 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 7700 0 0 {name=MPU23_8_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 7730 0 0 {name=l271 lab=PC3}
C {lab_pin.sym} 1980 7700 0 1 {name=l272 lab=PG}
C {lab_pin.sym} 2020 7670 0 0 {name=l273 lab=MPU23_8_n1}
C {lab_pin.sym} 2020 7700 0 0 {name=l274 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 7920 0 0 {name=MPU23_8_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 7950 0 0 {name=l275 lab=MPU23_8_n1}
C {lab_pin.sym} 1980 7920 0 1 {name=l276 lab=PG}
C {lab_pin.sym} 2020 7890 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 2020 7920 0 0 {name=l278 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 8140 0 0 {name=MPU23_9_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 8170 0 0 {name=l279 lab=PC3}
C {lab_pin.sym} 1980 8140 0 1 {name=l280 lab=PG}
C {lab_pin.sym} 2020 8110 0 0 {name=l281 lab=MPU23_9_n1}
C {lab_pin.sym} 2020 8140 0 0 {name=l282 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 8360 0 0 {name=MPU23_9_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 8390 0 0 {name=l283 lab=MPU23_9_n1}
C {lab_pin.sym} 1980 8360 0 1 {name=l284 lab=PG}
C {lab_pin.sym} 2020 8330 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 2020 8360 0 0 {name=l286 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 8580 0 0 {name=MPU23_10_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 8610 0 0 {name=l287 lab=PC3}
C {lab_pin.sym} 1980 8580 0 1 {name=l288 lab=PG}
C {lab_pin.sym} 2020 8550 0 0 {name=l289 lab=MPU23_10_n1}
C {lab_pin.sym} 2020 8580 0 0 {name=l290 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 8800 0 0 {name=MPU23_10_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 8830 0 0 {name=l291 lab=MPU23_10_n1}
C {lab_pin.sym} 1980 8800 0 1 {name=l292 lab=PG}
C {lab_pin.sym} 2020 8770 0 0 {name=l293 lab=VDD}
C {lab_pin.sym} 2020 8800 0 0 {name=l294 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 9020 0 0 {name=MP3 W=20 L=1 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 9050 0 0 {name=l295 lab=IB_CMFB}
C {lab_pin.sym} 1980 9020 0 1 {name=l296 lab=PCAS}
C {lab_pin.sym} 2020 8990 0 0 {name=l297 lab=PC3}
C {lab_pin.sym} 2020 9020 0 0 {name=l298 lab=VDD}
T {cascode at MP1's current density} 2090 9010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 9240 0 0 {name=MPU33_1 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 9270 0 0 {name=l299 lab=PC4}
C {lab_pin.sym} 1980 9240 0 1 {name=l300 lab=PG}
C {lab_pin.sym} 2020 9210 0 0 {name=l301 lab=MPU33_n1}
C {lab_pin.sym} 2020 9240 0 0 {name=l302 lab=VDD}
T {one unit of MPU8, 0.05 uA for af_settle} 2090 9230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 9460 0 0 {name=MPU33_2 W=0.84 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 9490 0 0 {name=l303 lab=MPU33_n1}
C {lab_pin.sym} 1980 9460 0 1 {name=l304 lab=PG}
C {lab_pin.sym} 2020 9430 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 2020 9460 0 0 {name=l306 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 9680 0 0 {name=MP4 W=2 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 9710 0 0 {name=l307 lab=IB_SET}
C {lab_pin.sym} 1980 9680 0 1 {name=l308 lab=PCAS}
C {lab_pin.sym} 2020 9650 0 0 {name=l309 lab=PC4}
C {lab_pin.sym} 2020 9680 0 0 {name=l310 lab=VDD}
T {cascode at MP1's current density} 2090 9670 0 0 0.2 0.2 {}
T {power-down} 2440 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPI W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l311 lab=PDB}
C {lab_pin.sym} 2480 0 0 1 {name=l312 lab=PD}
C {lab_pin.sym} 2520 -30 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 2520 0 0 0 {name=l314 lab=VDD}
T {PD inverter; L=1, as a pfet at L=0.15 leaks about 25 nA when off at ff_hot} 2590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 220 0 0 {name=MNI W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 190 0 0 {name=l315 lab=PDB}
C {lab_pin.sym} 2480 220 0 1 {name=l316 lab=PD}
C {lab_pin.sym} 2520 250 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 2520 220 0 0 {name=l318 lab=VSS}
T {same as MPI} 2590 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 440 0 0 {name=MNS W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 410 0 0 {name=l319 lab=IBIAS}
C {lab_pin.sym} 2480 440 0 1 {name=l320 lab=PD}
C {lab_pin.sym} 2520 470 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 2520 440 0 0 {name=l322 lab=VSS}
T {sinks the reference's 1 uA within a few mV of VSS, so the cascode gates and, through RN, the mirror gates are off} 2590 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 660 0 0 {name=MNC W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 630 0 0 {name=l323 lab=NC1}
C {lab_pin.sym} 2480 660 0 1 {name=l324 lab=PD}
C {lab_pin.sym} 2520 690 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 2520 660 0 0 {name=l326 lab=VSS}
T {holds the input stack at VSS; left floating, its nodes creep through 0 V on femtoamperes and stall ngspice for minutes at ff_hot} 2590 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 880 0 0 {name=MPS W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 910 0 0 {name=l327 lab=PG}
C {lab_pin.sym} 2480 880 0 1 {name=l328 lab=PDB}
C {lab_pin.sym} 2520 850 0 0 {name=l329 lab=VDD}
C {lab_pin.sym} 2520 880 0 0 {name=l330 lab=VDD}
T {PMOS mirror gates to VDD, and through RP the cascode gates too} 2590 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1100 0 0 {name=MPC W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1130 0 0 {name=l331 lab=PC1}
C {lab_pin.sym} 2480 1100 0 1 {name=l332 lab=PDB}
C {lab_pin.sym} 2520 1070 0 0 {name=l333 lab=VDD}
C {lab_pin.sym} 2520 1100 0 0 {name=l334 lab=VDD}
T {holds the PMOS diode stack at VDD, as MNC does the input stack} 2590 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1320 0 0 {name=MPO W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1350 0 0 {name=l335 lab=IB_OTA_N}
C {lab_pin.sym} 2480 1320 0 1 {name=l336 lab=PDB}
C {lab_pin.sym} 2520 1290 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 2520 1320 0 0 {name=l338 lab=VDD}
T {af_ota's PMOS diode to VDD; left alone, its gate charge keeps the stage-2 loads on, and the output stage then draws microamperes for many ms} 2590 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1540 0 0 {name=MNO W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1510 0 0 {name=l339 lab=IB_SET}
C {lab_pin.sym} 2480 1540 0 1 {name=l340 lab=PD}
C {lab_pin.sym} 2520 1570 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 2520 1540 0 0 {name=l342 lab=VSS}
T {af_settle's diode to VSS, so its sinks and its bias-good copy are off at once} 2590 1530 0 0 0.2 0.2 {}
T {wire loads} 2940 -120 0 0 0.4 0.4 {}
C {capa.sym} 3000 0 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} 3000 -30 0 0 {name=l343 lab=NG}
C {lab_pin.sym} 3000 30 0 0 {name=l344 lab=VSS}
T {wire} 3090 -10 0 0 0.2 0.2 {}
C {capa.sym} 3000 220 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} 3000 190 0 0 {name=l345 lab=IBIAS}
C {lab_pin.sym} 3000 250 0 0 {name=l346 lab=VSS}
T {wire} 3090 210 0 0 0.2 0.2 {}
C {capa.sym} 3000 440 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 3000 410 0 0 {name=l347 lab=PG}
C {lab_pin.sym} 3000 470 0 0 {name=l348 lab=VSS}
T {wire} 3090 430 0 0 0.2 0.2 {}
C {capa.sym} 3000 660 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 3000 630 0 0 {name=l349 lab=PCAS}
C {lab_pin.sym} 3000 690 0 0 {name=l350 lab=VSS}
T {wire} 3090 650 0 0 0.2 0.2 {}
