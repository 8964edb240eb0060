fandcf walk: one transient per amplitude, waveforms measured by tools/walk.tcl
* One transient per amplitude (the lattice remembers a pulse for ~25 ns: review finding
* R10), 20 ns of idle from the operating point, a 10 ns edge, 30 ns top, 10 ns fall and
* 15 ns of tail.  Also written, for diagnosis: m at the COMP2 input and c1.  Untrimmed: vofs = 0, nominal threshold vth = 50 mV.
.param ampmv=20 vth=0.05 vofs=0 tdel=20n trise=10n tflat=30n
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice
.save v(sp) v(sn) v(out) v(xdut.xand.c1_d) v(xdut.c2) v(dvdd) v(xdut.m_p) v(xdut.m_n) v(xdut.c1)
.tran 5p 85n 0 10p
.control
set wr_singlescale
set wr_vecnames
foreach a 20 30 50 70 100 150 200 300 400 500 600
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
  set fn = "walk_{$a}.dat"
  wrdata $fn vin out c1d c2 dvdd m c1
  destroy all
end
.endc
.end
