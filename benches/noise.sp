atrial-front input-referred noise with the electrode model in place

.include fixtures.spice
.include ../cells/af_preamp.spice

VDD VDD 0 {vdd}
VA VA 0 {vdd}
VBODY BODY 0 0.9
VSP CP BODY dc 0 ac 1
VSN CN BODY dc 0
XBENCH VDD VA CP CN OUTP OUTN HOLDP HOLDN af_bench

* keep the default sparse solver: KLU breaks .noise
.control
* Newton cannot place the gates, which the pseudo-resistors hold with femtoamperes,
* so the operating point comes from a 4 ms power-up, the way the circuit finds it.
optran 1 0 0 2u 4m 100u
noise v(outp, outn) vsp dec 50 0.5 100 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
setplot noise2
let vn_in_uvrms = inoise_total * 1e6
let vn_out_uvrms = onoise_total * 1e6
print vn_in_uvrms vn_out_uvrms
print all > noise_contributions.txt
.endc
.end
