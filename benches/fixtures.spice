* atrial-front bench fixtures

* electrode lead, after its half-cell source
.subckt af_electrode CELL LEAD
R1 CELL LEAD 51k
C1 CELL LEAD 47n
.ends

* 1 uA from the chip's bias block through its own source impedance.
* It follows the supply, so it ramps with VDD at power-up and is steady otherwise.
.subckt af_bias_ref SUP OUT
B1 SUP OUT I = 1u * min(max(v(SUP) / {vdd}, 0), 1)
R1 SUP OUT 50meg
C1 SUP OUT 1p
.ends

* ADC clock on its own supply: track 0 to 500 us, hold to 950 us, reset to 1 ms
.subckt af_adc_clock VA VSS TRK TRKB RST
VTRK NTRK VSS PULSE(0 {vdd} 500u 10n 10n 499.99u 1m)
VRST NRST VSS PULSE({vdd} 0 950u 10n 10n 49.99u 1m)
XITRK NTRK VSS VSS VA VA TRK sky130_fd_sc_hd__inv_2
XITRKB TRK VSS VSS VA VA TRKB sky130_fd_sc_hd__inv_2
XIRST NRST VSS VSS VA VA RST sky130_fd_sc_hd__inv_2
.ends

* ADC sampling load of one output: transmission gate, 2 pF, reset switch.
* The switch is the kit's smallest; its channel charge, and so the held error, scales with its size.
.subckt af_adc_load IN HOLD TRK TRKB RST VA VSS
XMN IN TRK HOLD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XMP IN TRKB HOLD VA sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
XMR HOLD RST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
XCS HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=31.2 L=31.2 MF=1 m=1
.ends

* both ADC inputs with their clock
.subckt af_adc OUTP OUTN HOLDP HOLDN VA VSS
XCLK VA VSS TRK TRKB RST af_adc_clock
XP OUTP HOLDP TRK TRKB RST VA VSS af_adc_load
XN OUTN HOLDN TRK TRKB RST VA VSS af_adc_load
.ends

* electrode leads and bias reference
.subckt af_inputs VDD CP CN INP INN IBIAS
XEP CP INP af_electrode
XEN CN INN af_electrode
XREF VDD IBIAS af_bias_ref
.ends

* the preamplifier between its fixtures; VIDD reads its own supply current
.subckt af_bench VDD VA CP CN OUTP OUTN HOLDP HOLDN
XIN VDD CP CN INP INN IBIAS af_inputs
VIDD VDD VDDA 0
XDUT VDDA 0 INP INN OUTP OUTN IBIAS 0 af_preamp
XADC OUTP OUTN HOLDP HOLDN VA 0 af_adc
.ends

* the same with every loop break brought out; the ADC hangs on the load side
.subckt af_bench_core VDD VA CP CN OUTP OUTN OUTP_L OUTN_L O1P O1N MP MN VLOOP_D VLOOP_L HOLDP HOLDN
XIN VDD CP CN INP INN IBIAS af_inputs
XCORE VDD 0 INP INN IBIAS OUTP OUTN OUTP_L OUTN_L O1P O1N MP MN VLOOP_D VLOOP_L 0 af_core
XADC OUTP_L OUTN_L HOLDP HOLDN VA 0 af_adc
.ends

* the preamplifier with a plain 2 pF kit capacitor on each output, where a deck reads the
* output continuously and the ADC's reset kicks would only hide the figure
.subckt af_bench_plain VDD CP CN OUTP OUTN
XIN VDD CP CN INP INN IBIAS af_inputs
VIDD VDD VDDA 0
XDUT VDDA 0 INP INN OUTP OUTN IBIAS 0 af_preamp
XCP OUTP 0 sky130_fd_pr__cap_mim_m3_1 W=31.2 L=31.2 MF=1 m=1
XCN OUTN 0 sky130_fd_pr__cap_mim_m3_1 W=31.2 L=31.2 MF=1 m=1
.ends

* the preamplifier with its PD pin brought out, for the power-down benches
.subckt af_bench_pd VDD VA CP CN OUTP OUTN HOLDP HOLDN PD
XIN VDD CP CN INP INN IBIAS af_inputs
VIDD VDD VDDA 0
XDUT VDDA 0 INP INN OUTP OUTN IBIAS PD af_preamp
XADC OUTP OUTN HOLDP HOLDN VA 0 af_adc
.ends

* PD from a kit inverter on the supply, so it is a CMOS level with real edges that
* follows VDD up at power-up; PDIN low asserts PD
.subckt af_pd_driver VDD PDIN PD
XINV PDIN 0 0 VDD VDD PD sky130_fd_sc_hd__inv_2
.ends
