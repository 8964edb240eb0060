fandcf trim: the die's offset trim on c2_mon at 27 C and 1.8 V, then the residual at OUT over 1.62/1.8/1.98 V x 0/27/70 C
* ----------------------------------------------------------------------------------------
* trim.sp -- offset trim on c2_mon, then the residual at OUT
* ----------------------------------------------------------------------------------------
* Each mismatch sample is one run (signoff draws it; alterparam and reset keep it).
* The trim is the die's (README, "Using the IP"; the design review, R22): zero input, vth at
* its lowest (-100 mV) so that COMP1 is held armed, vofs moved until c2_mon toggles, and held.
* The residual is judged where the timing decision is made: at OUT, COMP1 still held armed
* (vth -100 mV), so that OUT follows c2 through the AND's own threshold.  Offset at the COMP2
* input: the pin input vd0 at which OUT toggles, times the DC gain from the pins to
* m = v(m_p) - v(m_n) (operating points at vd = +/-5 mV); it is the m that the chain's and
* COMP2's offsets, less the trim, leave at the AND's decision.
* gap_mv (the design review, R16): at the trim point (27 C, 1.8 V), the distance on the input
* between c2_mon's and OUT's toggle points, times the same gain: how far the monitor that the
* die is trimmed on stands from the decision.  Both toggle points are printed (mV at the pins).
* Each toggle point is found by bisection on operating points (16 halvings: 1.5 uV at the
* pins over the +/-50 mV range, 3 uV on vofs over the pin's +/-100 mV); c2 and OUT are high
* for m < 0, so they rise as vd rises and fall as vofs rises.
* A sample whose trim lies at the end of the pin's range (outside the trim range, the design
* review, R5) or whose toggle point lies at the end of the input's range prints no
* residual_mv, so its run gives no value and the row fails; a low OUT with c1 low at the
* toggle point (COMP1 not held armed) counts as out of range too.
* Jobs (vl, tl, mode): 1 = the chain's offset at OUT before trim (vofs = 0; signed), 2 = the trim,
* 3 = c2_mon's toggle point on the input at the trim, 4..12 = the grid at OUT (the 1.8 V,
* 27 C point also gives the gap).  Operating points: 18 + 16 + 16 + 9 x 18 = 212 a sample.
* The corner's process is used; supply and temperature are the trim's and the grid's.
.param vth=-0.1 vofs=0
.include cells/fandcf.spice
.include benches/fixture.spice
vcm cm 0 1.1
vd dp 0 dc 0
esp sp cm dp 0 0.5
esn sn cm dp 0 -0.5
rsp sp inp 1k
rsn sn inn 1k
.save v(out) v(c2_mon) v(xdut.c1) v(xdut.m_p) v(xdut.m_n)
.control
* mode: 0 = toggle point of OUT on the input and the gain, 1 = the trim on c2_mon,
* 2 = toggle point of c2_mon on the input
set vl = ( 1.8 1.8 1.8 1.62 1.62 1.62 1.8 1.8 1.8 1.98 1.98 1.98 )
set tl = ( 27 27 27 0 27 70 0 27 70 0 27 70 )
set ml = ( 0 1 2 0 0 0 0 0 0 0 0 0 )
set vt = 0
set worst = 0
set oor = 0
set gapok = 1
set vdmon = 0
set nop = 0
set j = 1
repeat 12
  alterparam vdd = $vl[$j]
  alterparam dvdd = $vl[$j]
  reset
  option temp = $tl[$j]
  let half = $vl[$j] / 2
  set half = "$&half"
  if $ml[$j] = 1
*   the trim: c2_mon falls as vofs rises
    alter vd dc = 0
    set lo = -0.1
    set hi = 0.1
    repeat 16
      let mid = ($lo + $hi) / 2
      set mid = "$&mid"
      alter vvofs dc = $mid
      op
      let nopv = $nop + 1
      set nop = "$&nopv"
      if v(c2_mon) > $half
        set lo = "$mid"
      else
        set hi = "$mid"
      end
    end
    let vt = ($lo + $hi) / 2
    set vt = "$&vt"
    if abs(vt) > 0.0999
      echo "trim outside the vofs pin's range: vofs = $vt V"
      set oor = 1
      set gapok = 0
    end
    let trim_mv = $vt * 1e3
    print trim_mv
  else
*   a toggle point on the input: OUT (mode 0) or c2_mon (mode 2) rises as vd rises;
*   c1's state is kept at each low point, to tell COMP2's toggle from COMP1's
    if $j = 1
      alter vvofs dc = 0
    else
      alter vvofs dc = $vt
    end
    set lo = -0.05
    set hi = 0.05
    set c1lo = 1
    repeat 16
      let mid = ($lo + $hi) / 2
      set mid = "$&mid"
      alter vd dc = $mid
      op
      let nopv = $nop + 1
      set nop = "$&nopv"
      if $ml[$j] = 2
        let s = v(c2_mon)
      else
        let s = v(out)
      end
      if s > $half
        set hi = "$mid"
      else
        set lo = "$mid"
        let c1s = v(xdut.c1) > $half
        set c1lo = "$&c1s"
      end
    end
    let vd0 = ($lo + $hi) / 2
    set vd0 = "$&vd0"
    set bad = 0
    if abs(vd0) > 0.0499
      echo "job $j: toggle point outside +/-50 mV at the pins"
      set bad = 1
    end
    if $c1lo = 0
      echo "job $j: c1 low at the toggle point: COMP1 not held armed"
      set bad = 1
    end
    if $bad = 1
      set oor = 1
      if $vl[$j] = 1.8
        if $tl[$j] = 27
          set gapok = 0
        end
      end
    end
    if $ml[$j] = 2
      set vdmon = "$vd0"
      let toggle_mon_mv = $vd0 * 1e3
      print toggle_mon_mv
    else
      alter vd dc = 0.005
      op
      let mp = v(xdut.m_p) - v(xdut.m_n)
      set mp = "$&mp"
      alter vd dc = -0.005
      op
      let nopv = $nop + 2
      set nop = "$&nopv"
      let k = abs(($mp - (v(xdut.m_p) - v(xdut.m_n))) / 0.01)
      let r = abs($vd0 * k) * 1e3
      if $j = 1
        let chain_vos_mv = $vd0 * k * 1e3
        print chain_vos_mv
      else
        echo "grid $vl[$j] V $tl[$j] C: residual $&r mV (gain to m $&k)"
        let w = max(r, $worst)
        set worst = "$&w"
        if $vl[$j] = 1.8
          if $tl[$j] = 27
            let toggle_out_mv = $vd0 * 1e3
            print toggle_out_mv
            if $gapok = 1
              let gap_mv = abs($vdmon - $vd0) * k * 1e3
              print gap_mv
            else
              echo "toggle point out of range: no gap_mv"
            end
          end
        end
      end
    end
  end
  let jj = $j + 1
  set j = "$&jj"
end
echo "operating points in this run: $nop"
if $oor = 0
  let residual_mv = $worst
  print residual_mv
else
  echo "sample outside the trim range: no residual_mv"
end
.endc
.end
