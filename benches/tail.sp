fandcf tail: the inamp's tail node, least over a slow +/-600 mV input sweep and idle, whole circuit
* ----------------------------------------------------------------------------------------
* tail.sp -- the inamp's tail node over the input range
* ----------------------------------------------------------------------------------------
* The design review, R15: the inamp's common tail must keep 0.2 V (R3) wherever the input
* goes, idle included, with the inamp fed by its own bias block as in the product; the tail
* sits lowest near balance.  The whole circuit on the top-level fixture, 200 ns idle from
* the operating point, then a slow triangle to +600 mV and back (each side 1.1 V +/- 0.3 V,
* 2 us each way); a second transient does the same to -600 mV.  Transients, not DC sweeps:
* whole-circuit DC sweeps through two comparators stall.
* Prints: tail_min_v (least tail voltage, both sweeps and idle; row inamp_tail_headroom),
* tail_idle_v (at 190 ns, before the sweep), tail_600_v and tail_m600_v (at the +600 and
* -600 mV tops).
.param ampmv=600 vth=0.05 vofs=0 tdel=200n trise=2u tflat=0
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice
.save v(xdut.xinamp.tail)
.tran 1n 4.2u 0 2n
.control
run
meas tran tmin_p min v(xdut.xinamp.tail) from=0 to=4.2u
meas tran tidle find v(xdut.xinamp.tail) at=190n
meas tran t600 find v(xdut.xinamp.tail) at=2.2u
set tmp = "$&tmin_p"
set tidl = "$&tidle"
set t6 = "$&t600"
alterparam ampmv = -600
reset
run
meas tran tmin_n min v(xdut.xinamp.tail) from=0 to=4.2u
meas tran tm600 find v(xdut.xinamp.tail) at=2.2u
let tail_min_v = min(tmin_n, $tmp)
let tail_idle_v = $tidl
let tail_600_v = $t6
let tail_m600_v = tm600
print tail_min_v tail_idle_v tail_600_v tail_m600_v
.endc
.end
