fandcf walk: one transient per amplitude, waveforms measured by tools/walk.tcl
* ----------------------------------------------------------------------------------------
* walk.sp -- edge time against amplitude, one transient each
* ----------------------------------------------------------------------------------------
* One transient per amplitude (the lattice remembers a pulse for ~25 ns: review finding
* R10), 20 ns of idle from the operating point, a 10 ns edge, 30 ns top, 10 ns fall and
* 15 ns of tail.  Also written, for diagnosis: m at the COMP2 input and c1.
* trimmed = 0 (rows walk_full_width, walk_typical): the design as drawn, nominal pins
* vth = 50 mV and vofs = 0.
* trimmed = 1 (rows trimmed_walk and vth_cal_in_range, mismatch samples; second review,
* case 1): the die is set up as the datasheet says (README, "Using the IP"), at 27 C and
* 1.8 V, before the walk at the corner's supply and temperature: (1) vth calibration, zero
* input, vth lowered from its maximum (200 mV) until c1_mon rises, then 50 mV added (second
* review, case 2; a DC sweep, so COMP1's hysteresis is met from the right side; the sweep stops
* at the pin's lowest, -100 mV: a die whose c1_mon has not risen by then can't be calibrated,
* and its run prints neither vth_cal_mv nor a walk, so both rows fail on it); (2) offset
* trim, zero input, vth at its lowest (-100 mV) so that COMP1 is held armed, vofs moved
* until c2_mon toggles (bisection on operating points, 16 halvings over the pin's
* +/-100 mV; the design review, R22); (3) vth set to the value of (1).  The corner's
* temperature is read first by an operating point (btemp: v = temper) and set again after
* every reset of the walk; each walk run echoes the temperature and supply it ran at.
.param ampmv=20 vth=0.05 vofs=0 tdel=20n trise=10n tflat=30n trimmed=0
.csparam trimc = {trimmed}
.csparam vcorner = {vdd}
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice
* the simulator's temperature on a node, to read the corner's and log the walk's
btemp tcorner 0 v = temper
.save v(sp) v(sn) v(out) v(xdut.xand.c1_d) v(xdut.c2) v(dvdd) v(xdut.m_p) v(xdut.m_n) v(xdut.c1)
+ v(c1_mon) v(c2_mon) v(tcorner)
.tran 5p 85n 0 10p
.control
set wr_singlescale
set wr_vecnames
set vthv = 0.05
set vofv = 0
set vc = "$&vcorner"
set cal = 1
if trimc = 1
  op
  let tcv = v(tcorner)
  set tcn = "$&tcv"
  echo "corner: $tcn C, $vc V"
  alterparam vdd = 1.8
  alterparam dvdd = 1.8
  reset
  option temp = 27
  alter vvofs dc = 0
* coarse sweep, 5 mV steps over the pin's range: a die whose c1_mon does not rise by
* vth = -100 mV can't be calibrated
  dc vvth 0.2 -0.1 -0.005
  let c1top = vecmax(v(c1_mon))
  if c1top < 0.9
    echo "c1_mon does not rise within the vth pin's range (down to -100 mV): this die can't be calibrated; no vth_cal_mv and no walk"
    set cal = 0
  else
    meas dc vtc when v(c1_mon)=0.9 rise=1
* fine sweep on the 0.5 mV grid from 0.2 V: from 40 mV above the coarse trip, clear of
* COMP1's hysteresis (about 30 mV at the pin), to 10 mV below
    let kst = floor((0.2 - vtc - 0.04) / 0.0005)
    if kst < 0
      let kst = 0
    end
    let vst = 0.2 - kst * 0.0005
    let vsp = vtc - 0.01
    if vsp < -0.1
      let vsp = -0.1
    end
    set vst = "$&vst"
    set vsp = "$&vsp"
    dc vvth $vst $vsp -0.0005
    let c1st = v(c1_mon)[0]
* c1_mon high at the fine sweep's start: the whole range again, as the coarse sweep
    if c1st > 0.9
      echo "c1_mon high at vth = $vst V: fine sweep over the pin's whole range"
      dc vvth 0.2 -0.1 -0.0005
    end
    meas dc vtrip when v(c1_mon)=0.9 rise=1
    let vcal = vtrip + 0.05
    set vthv = "$&vcal"
    let vth_cal_mv = vcal * 1e3
    print vth_cal_mv
  end
  alter vvth dc = -0.1
  set lo = -0.1
  set hi = 0.1
  repeat 16
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alter vvofs dc = $mid
    op
    if v(c2_mon) > 0.9
      set lo = "$mid"
    else
      set hi = "$mid"
    end
  end
  let vt = ($lo + $hi) / 2
  set vofv = "$&vt"
  let vofs_trim_mv = vt * 1e3
  print vofs_trim_mv
  alterparam vdd = $vc
  alterparam dvdd = $vc
end
if $cal = 1
foreach a 20 30 50 70 100 150 200 300 400 500 600
  alterparam ampmv = $a
  reset
  if trimc = 1
    option temp = $tcn
  end
  alter vvth dc = $vthv
  alter vvofs dc = $vofv
  run
  let tw = v(tcorner)[0]
  let vw = v(dvdd)[0]
  echo "walk $a mV: $&tw C, $&vw V"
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
end
.endc
.end
