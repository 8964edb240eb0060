fandcf drift: output edge at 100 mV, 0 C against 70 C, with its lattice and comparator parts
* ----------------------------------------------------------------------------------------
* drift.sp -- edge drift at 100 mV, 0 to 70 C
* ----------------------------------------------------------------------------------------
* edge = out's dvdd/2 crossing minus the input's 50 % crossing; lattice part = the same for
* m's zero crossing at the COMP2 input; comparator part = the rest.  Both temperatures run
* in this deck; the corner sets process and supply.
.param ampmv=100 vth=0.05 vofs=0 tdel=20n trise=10n tflat=30n
.csparam halfd = {dvdd/2}
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice
.save v(sp) v(sn) v(out) v(xdut.m_p) v(xdut.m_n)
.tran 5p 60n 0 10p
.control
option temp = 0
run
let vin = v(sp) - v(sn)
let m = v(xdut.m_p) - v(xdut.m_n)
meas tran tin0 when vin=0.05 rise=1
meas tran tout0 when v(out)=$&halfd rise=1
meas tran tm0 when m=0 fall=1 td=21n
set p0 = $curplot
option temp = 70
run
let vin = v(sp) - v(sn)
let m = v(xdut.m_p) - v(xdut.m_n)
meas tran tin70 when vin=0.05 rise=1
meas tran tout70 when v(out)=$&halfd rise=1
meas tran tm70 when m=0 fall=1 td=21n
let e0 = {$p0}.tout0 - {$p0}.tin0
let e70 = tout70 - tin70
let edge0_ps = e0 * 1e12
let edge70_ps = e70 * 1e12
let drift_ps_per_c = abs(e70 - e0) / 70 * 1e12
let lattice_ps_per_c = ((tm70 - tin70) - ({$p0}.tm0 - {$p0}.tin0)) / 70 * 1e12
let comparator_ps_per_c = ((tout70 - tm70) - ({$p0}.tout0 - {$p0}.tm0)) / 70 * 1e12
print edge0_ps edge70_ps drift_ps_per_c lattice_ps_per_c comparator_ps_per_c
.endc
.end
