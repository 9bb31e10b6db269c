atrial-front model fit: input-referred noise of the preamplifier alone, the kit's models only

* inputs from the sources directly, so the spectrum holds the amplifier's own noise only
.include ../operating_point.spice
VDD VDD VDD_RAMP 0
VBODY BODY BODY_RAMP 0
VSP INP BODY dc 0 ac 1
VSN INN BODY dc 0
XREF VDD IBIAS af_bias_ref
VIDD VDD VDDA 0
XDUT VDDA 0 INP INN OUTP OUTN IBIAS 0 af_preamp
XADC OUTP OUTN HOLDP HOLDN VA 0 af_adc

* keep the default sparse solver: KLU breaks .noise
.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes, so
* each analysis takes its operating point from a 1.2 ms power-up from a discharged circuit
* (Newton skipped), the supplies and body rising along the ramp of operating_point.spice.
optran 0 0 0 2u 1.2m 0
op
let idd_ua = i(vidd) * 1e6
let vocm_v = (v(outp) + v(outn)) / 2
print idd_ua vocm_v
noise v(outp, outn) vsp dec 20 0.1 100k 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata preamp_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
