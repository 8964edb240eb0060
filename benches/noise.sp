fandcf noise: input-referred noise, 1 kHz to 1 GHz, at the input of COMP2's differential-to-single-ended stage
* ----------------------------------------------------------------------------------------
* noise.sp -- input-referred noise, 1 kHz to 1 GHz
* ----------------------------------------------------------------------------------------
* Output: v(e_p) - v(e_n) inside comp2, the input of its differential-to-single-ended stage
* (the architecture's noise table; since COMP2's third cut that stage is the output OTA after
* a fourth preamp, so stages 1..4 are all in the figure).  Input: one
* differential source vd split into +/- vd/2 around 1.1 V by noiseless controlled sources;
* the shaper's 1 kOhm per side is noiseless (its noise belongs to the shaper).
* Default solver (KLU breaks .noise).  Contributors: pts_per_summary = 1.
.param vth=0.05 vofs=0
.include cells/fandcf.spice
.include benches/fixture.spice
vcm cm 0 1.1
vd dp 0 dc 0 ac 1
esp sp cm dp 0 0.5
esn sn cm dp 0 -0.5
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0
.control
noise v(xdut.xcomp2.e_p, xdut.xcomp2.e_n) vd dec 20 1k 1g 1
let inoise_uv = inoise_total * 1e6
let jitter_ps = inoise_uv / 10
print inoise_uv jitter_ps
* integrated output noise of each generator, for tools/noise_top.tcl
print all > noise_contrib.txt
* the input-referred density against frequency (V/sqrt(Hz)), for the datasheet's noise curve
setplot noise1
set wr_vecnames
wrdata inoise_density.dat inoise_spectrum
.endc
.end
