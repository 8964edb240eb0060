fandcf arming: 20, 30 and 600 mV with COMP2's idle state forced each way by vofs (review findings R1, R7)
* ----------------------------------------------------------------------------------------
* arming.sp -- arming with COMP2 forced idle either way
* ----------------------------------------------------------------------------------------
* First the die's trim as in the trim bench (README, "Using the IP"; the design review, R22):
* zero input, vth at its lowest (-100 mV) so that COMP1 is held armed, vofs moved until
* c2_mon toggles (bisection on operating points, 16 halvings over the pin's +/-100 mV), at
* the corner's supply and temperature; then vth back to 50 mV and vofs = trim +/- 3.5 mV:
* +/-0.3 mV or more at the COMP2 input for k >= 0.86, which holds COMP2 idle in either state.
* tools/arming.tcl reads the waveforms: OUT edges per pulse, arm margin (c2's crossing edge
* after c1_d's rise, 20 and 30 mV) and c2 ready time (c1_d's rise after c2 settled to
* "m > 0").
.param ampmv=20 vth=0.05 vofs=0 tdel=20n trise=10n tflat=30n
.csparam halfa = {vdd/2}
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice
.save v(sp) v(sn) v(out) v(xdut.xand.c1_d) v(xdut.c2) v(dvdd) v(c2_mon)
.tran 5p 85n 0 10p
.control
set wr_singlescale
set wr_vecnames
* the trim: c2_mon falls as vofs rises
set half = "$&halfa"
alter vvth dc = -0.1
set lo = -0.1
set hi = 0.1
repeat 16
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alter vvofs dc = $mid
  op
  if v(c2_mon) > $half
    set lo = "$mid"
  else
    set hi = "$mid"
  end
end
let vtrim = ($lo + $hi) / 2
set vt = "$&vtrim"
print vtrim
* s = 1: vofs below the trim, c2 idles high; s = -1: above it, c2 idles low
foreach s 1 -1
  foreach a 20 30 600
    alterparam ampmv = $a
    reset
    alter vvth dc = 0.05
    let vo = $vt - $s * 0.0035
    alter vvofs dc = $&vo
    run
    let vin = v(sp) - v(sn)
    let out = v(out)
    let c1d = v(xdut.xand.c1_d)
    let c2 = v(xdut.c2)
    let dvdd = v(dvdd)
    set fn = "arm_{$a}_{$s}.dat"
    wrdata $fn vin out c1d c2 dvdd
  end
end
.endc
.end
