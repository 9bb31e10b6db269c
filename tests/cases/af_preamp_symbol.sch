v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {af_preamp.sym} 0 0 0 0 {name=xpre}
C {iopin.sym} 0 -140 3 0 {name=p1 lab=AVDD}
C {iopin.sym} 0 140 1 0 {name=p2 lab=AVSS}
C {ipin.sym} -140 -40 0 0 {name=p3 lab=LEAD_RA}
C {ipin.sym} -140 40 0 0 {name=p4 lab=LEAD_LA}
C {opin.sym} 140 -20 0 0 {name=p5 lab=ADC_P}
C {opin.sym} 140 20 0 0 {name=p6 lab=ADC_N}
C {ipin.sym} -40 140 3 0 {name=p7 lab=IB_PRE}
C {ipin.sym} 40 140 3 0 {name=p8 lab=PD_PRE}
