fandcf pinends: the pins at the ends of their ranges, edges at 20, 100 and 600 mV
* ----------------------------------------------------------------------------------------
* pinends.sp -- pins at the ends of their ranges
* ----------------------------------------------------------------------------------------
* The datasheet's pin-range run (milestone 3).  Cases, one pin moved at a time from the
* nominal (vth = 50 mV, vofs = 0, ibias = 20 uA):
*   1 nom     nominal
*   2 vthlo   vth = -100 mV (threshold -10 mV input-referred: COMP1 armed at idle)
*   3 vthhi   vth = +200 mV (threshold 20 mV: the 20 mV pulse at the threshold)
*   4 vofslo  vofs = -100 mV (-10 mV x k at the COMP2 input: COMP2 idles high)
*   5 vofshi  vofs = +100 mV (+10 mV x k: COMP2 idles low and must wait for m < -10 mV x k)
*   6 iblo    ibias = 18 uA (-10 %)
*   7 ibhi    ibias = 22 uA (+10 %)
* Each case: one transient per amplitude (20, 100, 600 mV; as the walk bench, the lattice
* remembers a pulse for ~25 ns), written to pin_<case>_<mV>.dat; cases 1..3 also a DC sweep
* of the positive input (inn at 1.1 V) from -30 to +30 mV differential, written to
* th_<case>.dat, for COMP1's effective rising threshold.  tools/pinends.tcl reads them.
.param ampmv=20 vth=0.05 vofs=0 tdel=20n trise=10n tflat=30n
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice
.save v(sp) v(sn) v(out) v(xdut.xand.c1_d) v(xdut.c2) v(dvdd) v(xdut.m_p) v(xdut.m_n) v(xdut.c1)
.tran 5p 85n 0 10p
.control
set wr_singlescale
set wr_vecnames
foreach k 1 2 3 4 5 6 7
  set vthv = 0.05
  set vofv = 0
  set ibv = 20u
  if $k = 1
    set cn = nom
  end
  if $k = 2
    set cn = vthlo
    set vthv = -0.1
  end
  if $k = 3
    set cn = vthhi
    set vthv = 0.2
  end
  if $k = 4
    set cn = vofslo
    set vofv = -0.1
  end
  if $k = 5
    set cn = vofshi
    set vofv = 0.1
  end
  if $k = 6
    set cn = iblo
    set ibv = 18u
  end
  if $k = 7
    set cn = ibhi
    set ibv = 22u
  end
  if $k < 4
    alterparam ampmv = 20
    reset
    alter vvth dc = $vthv
    alter vvofs dc = $vofv
    alter iibias dc = $ibv
    dc vsp 1.07 1.13 0.00005
    let vin = v(sp) - 1.1
    let c1 = v(xdut.c1)
    let dvdd = v(dvdd)
    set fn = "th_{$cn}.dat"
    wrdata $fn vin c1 dvdd
    destroy all
  end
  foreach a 20 100 600
    alterparam ampmv = $a
    reset
    alter vvth dc = $vthv
    alter vvofs dc = $vofv
    alter iibias dc = $ibv
    run
    let vin = v(sp) - v(sn)
    let out = v(out)
    let c1d = v(xdut.xand.c1_d)
    let c2 = v(xdut.c2)
    let dvdd = v(dvdd)
    let m = v(xdut.m_p) - v(xdut.m_n)
    let c1 = v(xdut.c1)
    set fn = "pin_{$cn}_{$a}.dat"
    wrdata $fn vin out c1d c2 dvdd m c1
    destroy all
  end
end
.endc
.end
