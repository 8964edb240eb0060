fandcf trim: one offset-pin trim at 27 C and 1.8 V, then the residual at the COMP2 input over 1.62/1.8/1.98 V x 0/27/70 C
* Each mismatch sample is one run (signoff draws it; alterparam and reset keep it).
* Offset at the COMP2 input: the pin input vd0 at which c2 toggles, times the DC gain from
* the pins to m = v(m_p) - v(m_n) (operating points at vd = +/-5 mV); it is the m that the
* chain's and COMP2's offsets, less the trim, leave at zero input.
* Trim as on a die: zero input, the vofs pin moved until c2 toggles, and held there.
* Each toggle point is found by bisection on operating points (16 halvings: 1.5 uV at the
* pins over the +/-50 mV range, 3 uV on vofs over the pin's +/-100 mV); c2 is high for m < 0.
* A sample whose toggle point lies at the end of a range (outside the trim range, review
* finding R5) prints no residual_mv, so its run gives no value and the row fails.
* Jobs: 1 = the chain's offset before trim (vofs = 0), 2 = the trim, 3..11 = the grid.
* The corner's process is used; supply and temperature are the trim's and the grid's.
.param vth=0.05 vofs=0
.include cells/fandcf.spice
.include benches/fixture.spice
vcm cm 0 1.1
vd dp 0 dc 0
esp sp cm dp 0 0.5
esn sn cm dp 0 -0.5
rsp sp inp 1k
rsn sn inn 1k
.control
set vl = ( 1.8 1.8 1.62 1.62 1.62 1.8 1.8 1.8 1.98 1.98 1.98 )
set tl = ( 27 27 0 27 70 0 27 70 0 27 70 )
set vt = 0
set worst = 0
set oor = 0
set j = 1
repeat 11
  alterparam vdd = $vl[$j]
  alterparam dvdd = $vl[$j]
  reset
  option temp = $tl[$j]
  let half = $vl[$j] / 2
  set half = "$&half"
  if $j = 2
*   the trim: c2 falls as vofs rises (k > 0)
    alter vd dc = 0
    set lo = -0.1
    set hi = 0.1
    repeat 16
      let mid = ($lo + $hi) / 2
      set mid = "$&mid"
      alter vvofs dc = $mid
      op
      if v(xdut.c2) > $half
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
    end
    let trim_mv = $vt * 1e3
    print trim_mv
  else
*   the toggle point on the input: c2 rises as vd rises
    alter vvofs dc = $vt
    set lo = -0.05
    set hi = 0.05
    repeat 16
      let mid = ($lo + $hi) / 2
      set mid = "$&mid"
      alter vd dc = $mid
      op
      if v(xdut.c2) > $half
        set hi = "$mid"
      else
        set lo = "$mid"
      end
    end
    let vd0 = ($lo + $hi) / 2
    if abs(vd0) > 0.0499
      echo "job $j: toggle point outside +/-50 mV at the pins"
      set oor = 1
    end
    alter vd dc = 0.005
    op
    let mp = v(xdut.m_p) - v(xdut.m_n)
    set mp = "$&mp"
    alter vd dc = -0.005
    op
    let r = abs(($lo + $hi) / 2 * ($mp - (v(xdut.m_p) - v(xdut.m_n))) / 0.01) * 1e3
    if $j = 1
      let chain_vos_mv = r
      print chain_vos_mv
    else
      echo "grid $vl[$j] V $tl[$j] C: residual $&r mV"
      let w = max(r, $worst)
      set worst = "$&w"
    end
  end
  let jj = $j + 1
  set j = "$&jj"
end
if $oor = 0
  let residual_mv = $worst
  print residual_mv
else
  echo "sample outside the trim range: no residual_mv"
end
.endc
.end
