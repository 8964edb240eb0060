fandcf chatter: 20 pulses of 20 mV with seeded input noise, OUT edges per pulse (review finding R9)
* ----------------------------------------------------------------------------------------
* chatter.sp -- noisy 20 mV pulses, OUT edges per pulse
* ----------------------------------------------------------------------------------------
* Input noise: gaussian steps of 0.5 ns (about 1 GHz of bandwidth), offset by 0.123 ns so
* that no step falls on a pulse corner (a shared breakpoint stopped the transient with
* "timestep too small"), 283 uV rms per side = 400 uV rms differential: the noise row's
* limit, so the largest noise the specification lets through; trrandom draws from the run's fixed seed (trnoise can't be seeded).
* Pulses every 100 ns, each 10 ns up, 30 ns top, 10 ns down.  tools/chatter.tcl counts
* the rising OUT edges in each 100 ns window.
.param ampmv=20 vth=0.05 vofs=0
.include cells/fandcf.spice
.include benches/fixture.spice
vsp spp 0 pulse(1.1 {1.1 + ampmv/2000} 20n 10n 10n 30n 100n)
vsn snn 0 pulse(1.1 {1.1 - ampmv/2000} 20n 10n 10n 30n 100n)
vnp sp spp dc 0 trrandom(2 0.5n 0.123n 283u 0)
vnn sn snn dc 0 trrandom(2 0.5n 0.123n 283u 0)
rsp sp inp 1k
rsn sn inn 1k
.save v(sp) v(sn) v(out) v(dvdd)
.tran 10p 2000n 0 20p
.control
set wr_singlescale
set wr_vecnames
run
let vin = v(sp) - v(sn)
let out = v(out)
let dvdd = v(dvdd)
wrdata chatter.dat vin out dvdd
.endc
.end
