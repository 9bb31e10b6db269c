* atrial-front top level

* leaves, with each loop break brought out as a pin pair
.subckt af_core VDD VSS INP INN IBIAS OUTP OUTN OUTP_L OUTN_L O1P O1N MP MN VLOOP_D VLOOP_L PD
xpdin VDD VSS PD PD_BUF af_pdin
xbias VDD VSS IBIAS IB_OTA_N IB_OTA_P IB_CMFB IB_SET PD_BUF af_bias
xvref VDD VSS VREF VLOOP_D VLOOP_L PD_BUF af_vref
xsettle VDD VSS IB_SET OCM OUTP_L OUTN_L FS FSB VREF PD_BUF af_settle
xota VDD VSS GP GN OUTP OUTN O1P O1N MP MN CMC IB_OTA_N IB_OTA_P af_ota
xcmfb VDD VSS OUTP_L OUTN_L VREF CMC IB_CMFB OCM af_cmfb
xfbnet VDD VSS INP INN GP GN OUTP_L OUTN_L VREF FS FSB PD_BUF af_fbnet
.ends

* break pairs joined by net name
.subckt af_preamp VDD VSS INP INN OUTP OUTN IBIAS PD
xcore VDD VSS INP INN IBIAS OUTP OUTN OUTP OUTN O1P O1N O1P O1N VLOOP VLOOP PD af_core
.ends
