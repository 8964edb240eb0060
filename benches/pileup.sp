fandcf pileup: a 600 mV pulse, then a 20 mV pulse 20, 30, 50 or 80 ns after its trailing edge (review finding R10)
* ----------------------------------------------------------------------------------------
* pileup.sp -- a 20 mV pulse after a 600 mV one
* ----------------------------------------------------------------------------------------
* Each side is the sum of two trapezoids (10 ns edges, 30 ns top): the first, of {a1} mV,
* ends its trailing edge at 70 ns; the second, of 20 mV, starts {gap} ns later.  The run
* with a1 = 0 is the lone 20 mV pulse.  tools/pileup.tcl compares the second pulse's edge
* with the lone one's and prints recovery_ns.
.param a1=600 gap=20 vth=0.05 vofs=0
.include cells/fandcf.spice
.include benches/fixture.spice
vsp1 xp 0 pulse(1.1 {1.1 + a1/2000} 20n 10n 10n 30n 1)
vsp2 sp xp pulse(0 0.01 {70n + gap*1n} 10n 10n 30n 1)
vsn1 xn 0 pulse(1.1 {1.1 - a1/2000} 20n 10n 10n 30n 1)
vsn2 sn xn pulse(0 -0.01 {70n + gap*1n} 10n 10n 30n 1)
rsp sp inp 1k
rsn sn inn 1k
.save v(sp) v(sn) v(xp) v(xn) v(out) v(xdut.xand.c1_d) v(xdut.c2) v(dvdd)
.tran 5p 220n 0 10p
.control
set wr_singlescale
set wr_vecnames
foreach g 0 20 30 50 80
  if $g = 0
    alterparam a1 = 0
    alterparam gap = 20
  else
    alterparam a1 = 600
    alterparam gap = $g
  end
  reset
  run
  let vin = v(sp) - v(xp) - v(sn) + v(xn)
  let out = v(out)
  let c1d = v(xdut.xand.c1_d)
  let c2 = v(xdut.c2)
  let dvdd = v(dvdd)
  set fn = "pile_{$g}.dat"
  wrdata $fn vin out c1d c2 dvdd
end
.endc
.end
