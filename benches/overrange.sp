fandcf overrange: pulses beyond the 600 mV range, one transient per amplitude
* ----------------------------------------------------------------------------------------
* overrange.sp -- pulses beyond the 600 mV range
* ----------------------------------------------------------------------------------------
* The datasheet's overrange run (milestone 3).  As the walk bench: one transient per
* amplitude (the lattice remembers a pulse for ~25 ns: the design review, R10), 20 ns of
* idle, a 10 ns edge, 30 ns top, 10 ns fall and 15 ns of tail, nominal pins (vth = 50 mV,
* vofs = 0).  Amplitudes 600 (the range's top, the reference), 700, 800, 1000, 1200 and
* 1400 mV; at 1400 mV each input swings 1.1 V +/- 0.7 V, to within 0.1 V of the 1.8 V
* supply, about the most a shaper on the same supply can give.  Written for
* tools/overrange.tcl: the input, OUT, c1_d, c2, dvdd, m at the COMP2 input, c1, and the
* inamp (o) and follower (f) outputs, to show where a block saturates.
.param ampmv=600 vth=0.05 vofs=0 tdel=20n trise=10n tflat=30n
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice
.save v(sp) v(sn) v(out) v(xdut.xand.c1_d) v(xdut.c2) v(dvdd) v(xdut.m_p) v(xdut.m_n) v(xdut.c1)
+ v(xdut.o_p) v(xdut.o_n) v(xdut.f_p) v(xdut.f_n)
.tran 5p 85n 0 10p
.control
set wr_singlescale
set wr_vecnames
foreach a 600 700 800 1000 1200 1400
  alterparam ampmv = $a
  reset
  run
  let vin = v(sp) - v(sn)
  let out = v(out)
  let c1d = v(xdut.xand.c1_d)
  let c2 = v(xdut.c2)
  let dvdd = v(dvdd)
  let m = v(xdut.m_p) - v(xdut.m_n)
  let c1 = v(xdut.c1)
  let o = v(xdut.o_p) - v(xdut.o_n)
  let f = v(xdut.f_p) - v(xdut.f_n)
  set fn = "over_{$a}.dat"
  wrdata $fn vin out c1d c2 dvdd m c1 o f
  destroy all
end
.endc
.end
