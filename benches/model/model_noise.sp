atrial-front model: noise with the electrode model in place, 0.1 Hz to 100 kHz

.include fixtures.spice

VDD VDD 0 {vdd}
VA VA 0 {vdd}
VBODY BODY 0 0.9
VSP CP BODY dc 0 ac 1
VSN CN BODY dc 0
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

.control
op
noise v(outp, outn) vsp dec 50 0.1 100k 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata model_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
