fandcf trim: one offset-pin trim at 27 C and 1.8 V, then the residual at the COMP2 input over 1.62/1.8/1.98 V x 0/27/70 C
* Each mismatch sample is one run (signoff draws it; alterparam and reset keep it).
* Offset at the COMP2 input: the pin input vd0 at which c2 toggles (DC sweep), times the
* DC gain from the pins to m = v(m_p) - v(m_n) measured in the same sweep; it is the m
* that the chain's and COMP2's offsets, less the trim, leave at zero input.
* Trim as on a die: zero input, sweep the vofs pin, keep the value at which c2 toggles.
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
* -- before trim, at 27 C and 1.8 V: the chain's offset at the COMP2 input
alterparam vdd = 1.8
alterparam dvdd = 1.8
reset
option temp = 27
dc vd -0.05 0.05 0.0001
meas dc vd0 when v(xdut.c2)=0.9 rise=1
meas dc mpos find v(xdut.m_p,xdut.m_n) at=0.01
meas dc mneg find v(xdut.m_p,xdut.m_n) at=-0.01
let g = (mpos - mneg) / 0.02
let chain_vos_mv = abs(g * vd0) * 1e3
print chain_vos_mv g
* -- the trim: zero input, the vofs pin swept until c2 toggles
alter vd dc = 0
dc vvofs -0.12 0.12 0.0002
meas dc vtrim when v(xdut.c2)=0.9 cross=1
let trim_mv = vtrim * 1e3
set vt = "$&vtrim"
print trim_mv
* -- residual over the supply and temperature grid, trim held
setplot new
set keep = $curplot
let worst = 0
foreach v 1.62 1.8 1.98
  foreach t 0 27 70
    alterparam vdd = $v
    alterparam dvdd = $v
    reset
    option temp = $t
    alter vvofs dc = $vt
    let half = $v / 2
    dc vd -0.02 0.02 0.00005
    meas dc vr when v(xdut.c2)=$&half rise=1
    meas dc rp find v(xdut.m_p,xdut.m_n) at=0.005
    meas dc rn find v(xdut.m_p,xdut.m_n) at=-0.005
    let r = abs(vr * (rp - rn) / 0.01) * 1e3
    echo "grid $v V $t C: residual $&r mV"
    let {$keep}.worst = max({$keep}.worst, r)
  end
end
setplot $keep
let residual_mv = worst
print residual_mv
.endc
.end
