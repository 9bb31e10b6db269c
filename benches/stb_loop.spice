* atrial-front loops broken at the OTA output, probes on both sides

VDD VDD VDD_RAMP 0
VBODY BODY BODY_RAMP 0
VSP CP BODY 0
VSN CN BODY 0
XBENCH VDD VA CP CN XP XN YP YN O1P O1N O1P O1N VLOOP VLOOP HOLDP HOLDN af_bench_core

* probes: drive side XP/XN, load side YP/YN
VINJP YP XP dc 0 ac 1
VINJN YN XN dc 0 ac -1
IINJP 0 YP dc 0 ac 0
IINJN 0 YN dc 0 ac 0
