fandcf modelfit: the figures that set the Verilog-A model's card at the corner
* ----------------------------------------------------------------------------------------
* modelfit.sp -- the figures that set the model's card
* ----------------------------------------------------------------------------------------
* Read by tools/model_params.tcl, which turns them into model/params_CORNER.spice (each value
* there names the figure below that it comes from).  Neighbours are real (the design review,
* R23): the front end, lattice, COMP1 and andout are measured in the whole circuit, mix and
* COMP2 from their extracted layout; COMP2's stages are measured on a second, extracted COMP2
* at the whole circuit's m common mode, loaded by an andout and the c2 route as in the top level.
* Input: one differential source d (dc 0, the walk's trapezoid as its pulse) split about
* 1.1 V into the shaper's 1 kOhm per side, so DC sweeps and transients share one fixture.
* Printed (times in ns, voltages in mV unless named _v):
*   op/ac at zero input:  cin_ff (a pin's input capacitance, differential drive, 10 MHz),
*     gf (pins to f = f_p - f_n at 100 kHz), gd_f_ns (group delay pins -> f at 1 MHz),
*     gd_lat_ns (group delay of m/f at 1 MHz: tau (2 + alpha) for the all-pass),
*     COMP2 copy: a1..a4, a5 (each stage's gain: o1, o2, d, e, then c2 over e), t1_ns..t4_ns
*     (each stage's own group delay at 1 MHz), t5m_ns (e -> pg, the OTA's mirror path),
*     gd5_ns (e -> c2), cm2_v (m common mode), COMP1: ac1 ((o5a - o5b)/f at 100 kHz),
*     gd_c1_ns (f -> o5 at 1 MHz); ibias_v (the ibias pin); kofs (COMP2 copy: gain from ofd
*     over gain from m at 100 kHz).
*   dc: f300_mv, f600_mv (f at 300 and 600 mV in, to fit compression), l1_v..l4_v, c2hi_v,
*     c2lo_v (the COMP2 copy's stage swings over +/-0.6 V at its input).
*   slow ramp: vtr_mv, vtf_mv (COMP1's rising and falling trip, input-referred, vth = 50 mV),
*     lc1_v (half the swing of o5a - o5b, the end of COMP1's preamp chain).
*   tran (20 and 600 mV at the corner; 100 mV at 0 C, the corner, 70 C): fdel_A (f's 50 %
*     after the input's 50 %), tpk_A (m's lobe peak after it), lobe_A (its height, mV),
*     tstar_A (m's zero crossing), dc2_A (c2's avdd/2 crossing after m's), dout_A (out's
*     dvdd/2 after c2's), c1fire_A (c1's avdd/2 crossing after the input's 50 %), dc1b_A (c1's crossing after o5's zero), dc1d_A (c1_d after c1),
*     rise_out_ps (out 10-90 %, 20 mV), iavdd_ma, idvdd_ma (idle, before the pulse);
*     at 0 C and 70 C: fdel_tT, tstar_tT, dc2_tT, dout_tT (100 mV).
.param ampmv=20 vth=0.05 vofs=0 ramp=0
.csparam halfa = {vdd/2}
.csparam halfd = {dvdd/2}
.csparam d10 = {0.1*dvdd}
.csparam d90 = {0.9*dvdd}
.include cells/fandcf.spice
* ---- the whole circuit ----
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvth vth 0 {vth}
vvofs vofs 0 {vofs}
iibias avdd ibias 20u
vd d dr dc 0 ac 1 pulse(0 {ampmv/1000} 20n 10n 10n 30n 1)
* COMP1's trips: a slow ramp (0.02 mV/ns, ~100x slower than the 20 mV edge) up from -2 to
* +12 mV and back to -4 mV, on only in its own run (ramp = 1)
vr dr 0 pwl(0 0 20n {-0.002*ramp} 720n {0.012*ramp} 1520n {-0.004*ramp})
vcm cm 0 1.1
ep sp cm d 0 0.5
en sn cm d 0 -0.5
rsp sp inp 1k noisy=0
rsn sn inn 1k noisy=0
xdut inp inn vth vofs ibias dvdd out c1_mon c2_mon avdd 0 dvdd 0 fandcf
cout out 0 0.5p
cmon1 c1_mon 0 0.1p
cmon2 c2_mon 0 0.1p
* ---- COMP2 alone (extracted) at the whole circuit's m common mode ----
ecm2 cm2 0 vol = '(v(xdut.m_p) + v(xdut.m_n))/2'
vd2 d2 0 dc 0
ep2 mp2 cm2 d2 0 0.5
en2 mn2 cm2 d2 0 -0.5
vavdd2 avdd2 0 {vdd}
vdvdd2 dvdd2 0 {dvdd}
i2 ib2 0 20u
* its offset pin ofd (ofr at avss as in the top level at vofs = 0) carries the kofs measurement
vof2 of2 0 dc 0
x2 mp2 mn2 of2 0 c22 ib2 avdd2 0 comp2
* c2's route load alone, as in the top level
xr2 0 0 0 0 0 0 0 c22 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 routes
xa2 dvdd2 c22 dvdd2 dvdd2 o22 m12 m22 dvdd2 0 andout
co2 o22 0 0.5p
cm12 m12 0 0.1p
cm22 m22 0 0.1p
.save v(d) v(sp) v(inp) v(xdut.f_p) v(xdut.f_n) v(xdut.m_p) v(xdut.m_n) v(xdut.c2) v(out)
+ v(xdut.c1) v(xdut.xand.c1_d) v(xdut.xcomp1.o5a) v(xdut.xcomp1.o5b) v(ibias) v(cm2)
+ v(x2.o1_p) v(x2.o1_n) v(x2.o2_p) v(x2.o2_n) v(x2.d_p) v(x2.d_n) v(x2.e_p) v(x2.e_n)
+ v(x2.pg) v(c22) i(vavdd) i(vdvdd)
.control
set num_threads=1
* ---- small signal at zero input ----
op
let ibias_v = v(ibias)
let cm2_v = v(cm2)
print ibias_v cm2_v
alter vd2 ac = 1
ac dec 10 1e5 1e8
let f = v(xdut.f_p) - v(xdut.f_n)
let m = v(xdut.m_p) - v(xdut.m_n)
let hlat = m / f
let ipin = (v(sp) - v(inp)) / 1000
let g1 = v(x2.o1_p) - v(x2.o1_n)
let g2 = v(x2.o2_p) - v(x2.o2_n)
let g3 = v(x2.d_p) - v(x2.d_n)
let g4 = v(x2.e_p) - v(x2.e_n)
let h1 = g1
let h2 = g2 / g1
let h3 = g3 / g2
let h4 = g4 / g3
let h5 = v(c22) / g4
let hm = v(x2.pg) / g4
let hc1 = (v(xdut.xcomp1.o5a) - v(xdut.xcomp1.o5b)) / f
* the COMP2 copy is driven by vd2 and the whole circuit by vd in the same analysis; they share
* no node but cm2, which carries the whole circuit's m common mode (no differential part)
meas ac gf find vm(f) at=1e5
meas ac a1 find vm(h1) at=1e5
meas ac a2 find vm(h2) at=1e5
meas ac a3 find vm(h3) at=1e5
meas ac a4 find vm(h4) at=1e5
meas ac a5 find vm(h5) at=1e5
meas ac ac1 find vm(hc1) at=1e5
let ipim = imag(ipin)
meas ac cin_im find ipim at=1e7
let cin_ff = cin_im / (2 * pi * 1e7 * 0.5) * 1e15
* group delays from the unwrapped phase between 100 kHz and 1 MHz
let pf = cph(f)
let plat = cph(hlat)
let p1 = cph(h1)
let p2 = cph(h2)
let p3 = cph(h3)
let p4 = cph(h4)
let p5 = cph(h5)
let pm = cph(hm)
let pc1 = cph(hc1)
meas ac pf0 find pf at=1e5
meas ac pf1 find pf at=1e6
meas ac plat0 find plat at=1e5
meas ac plat1 find plat at=1e6
meas ac p10 find p1 at=1e5
meas ac p11 find p1 at=1e6
meas ac p20 find p2 at=1e5
meas ac p21 find p2 at=1e6
meas ac p30 find p3 at=1e5
meas ac p31 find p3 at=1e6
meas ac p40 find p4 at=1e5
meas ac p41 find p4 at=1e6
meas ac p50 find p5 at=1e5
meas ac p51 find p5 at=1e6
meas ac pm0 find pm at=1e5
meas ac pm1 find pm at=1e6
meas ac pc10 find pc1 at=1e5
meas ac pc11 find pc1 at=1e6
let w = 2 * pi * 9e5
let gd_f_ns = -(pf1 - pf0) / w * 1e9
let gd_lat_ns = -(plat1 - plat0) / w * 1e9
let t1_ns = -(p11 - p10) / w * 1e9
let t2_ns = -(p21 - p20) / w * 1e9
let t3_ns = -(p31 - p30) / w * 1e9
let t4_ns = -(p41 - p40) / w * 1e9
let gd5_ns = -(p51 - p50) / w * 1e9
let t5m_ns = -(pm1 - pm0) / w * 1e9
let gd_c1_ns = -(pc11 - pc10) / w * 1e9
print gf cin_ff gd_f_ns gd_lat_ns a1 a2 a3 a4 a5 t1_ns t2_ns t3_ns t4_ns t5m_ns gd5_ns ac1 gd_c1_ns
* kofs: COMP2's gain from ofd over its gain from m (the injection pair against the main pair)
let gc22 = v(c22)
meas ac am find vm(gc22) at=1e5
set amv = "$&am"
alter vd2 ac = 0
alter vof2 ac = 1
ac lin 1 1e5 1e5
let gc22 = v(c22)
let kofs = vm(gc22) / $amv
print kofs
alter vof2 ac = 0
* ---- large signal, DC ----
dc vd -0.6 0.6 0.3
let f = v(xdut.f_p) - v(xdut.f_n)
meas dc f300 find f at=0.3
meas dc f600 find f at=0.6
let f300_mv = f300 * 1000
let f600_mv = f600 * 1000
print f300_mv f600_mv
dc vd2 -0.6 0.6 0.01
let l1 = abs(v(x2.o1_p) - v(x2.o1_n))
let l2 = abs(v(x2.o2_p) - v(x2.o2_n))
let l3 = abs(v(x2.d_p) - v(x2.d_n))
let l4 = abs(v(x2.e_p) - v(x2.e_n))
let l1_v = vecmax(l1)
let l2_v = vecmax(l2)
let l3_v = vecmax(l3)
let l4_v = vecmax(l4)
let c2hi_v = vecmax(v(c22))
let c2lo_v = vecmin(v(c22))
print l1_v l2_v l3_v l4_v c2hi_v c2lo_v
* COMP1's trips on the slow ramp (input-referred: d is the pins' differential)
alterparam ampmv = 0
alterparam ramp = 1
reset
tran 1n 1520n 0 1n
let o5 = v(xdut.xcomp1.o5a) - v(xdut.xcomp1.o5b)
let lc1_v = (vecmax(o5) - vecmin(o5)) / 2
meas tran vtr find v(d) when v(xdut.c1)=$&halfa rise=1
meas tran vtf find v(d) when v(xdut.c1)=$&halfa fall=1
let vtr_mv = vtr * 1000
let vtf_mv = vtf * 1000
print vtr_mv vtf_mv lc1_v
alterparam ramp = 0
* ---- transients: one per amplitude (the lattice remembers a pulse), input 50 % at 25 ns ----
foreach a 20 600 100
  alterparam ampmv = $a
  reset
  tran 5p 45n 0 10p
  let f = v(xdut.f_p) - v(xdut.f_n)
  let m = v(xdut.m_p) - v(xdut.m_n)
  let o5 = v(xdut.xcomp1.o5a) - v(xdut.xcomp1.o5b)
  meas tran ftop find f at=40n
  let fh = ftop / 2
  meas tran tf when f=$&fh rise=1
  meas tran tm when m=0 fall=1 td=21n
  meas tran tc2 when v(xdut.c2)=$&halfa rise=1 from=$&tm
  meas tran tout when v(out)=$&halfd rise=1
  meas tran tc1 when v(xdut.c1)=$&halfa rise=1
  meas tran to5 when o5=0 cross=1 td=20n
  let dm = deriv(m)
  meas tran tpk when dm=0 fall=1 td=21n
  meas tran mpk max m from=20n to=$&tm
  meas tran tc1d when v(xdut.xand.c1_d)=$&halfd rise=1
  let fdel_{$a} = (tf - 25n) * 1e9
  let tstar_{$a} = (tm - 25n) * 1e9
  let tpk_{$a} = (tpk - 25n) * 1e9
  let lobe_{$a} = mpk * 1000
  let dc2_{$a} = (tc2 - tm) * 1e9
  let dout_{$a} = (tout - tc2) * 1e9
  let c1fire_{$a} = (tc1 - 25n) * 1e9
  let dc1b_{$a} = (tc1 - to5) * 1e9
  let dc1d_{$a} = (tc1d - tc1) * 1e9
  print fdel_{$a} tpk_{$a} lobe_{$a} tstar_{$a} dc2_{$a} dout_{$a} c1fire_{$a} dc1b_{$a} dc1d_{$a}
  if $a = 20
    meas tran r10 when v(out)=$&d10 rise=1
    meas tran r90 when v(out)=$&d90 rise=1
    let rise_out_ps = (r90 - r10) * 1e12
    meas tran ia avg i(vavdd) from=5n to=19n
    meas tran idd avg i(vdvdd) from=5n to=19n
    let iavdd_ma = -ia * 1000
    let idvdd_ma = -idd * 1000
    print rise_out_ps iavdd_ma idvdd_ma
  end
end
* ---- temperature: 100 mV at 0 C and 70 C (the corner's own is above) ----
foreach tc 0 70
  reset
  option temp = $tc
  tran 5p 45n 0 10p
  let f = v(xdut.f_p) - v(xdut.f_n)
  let m = v(xdut.m_p) - v(xdut.m_n)
  meas tran ftop find f at=40n
  let fh = ftop / 2
  meas tran tf when f=$&fh rise=1
  meas tran tm when m=0 fall=1 td=21n
  meas tran tc2 when v(xdut.c2)=$&halfa rise=1 from=$&tm
  meas tran tout when v(out)=$&halfd rise=1
  let fdel_t{$tc} = (tf - 25n) * 1e9
  let tstar_t{$tc} = (tm - 25n) * 1e9
  let dc2_t{$tc} = (tc2 - tm) * 1e9
  let dout_t{$tc} = (tout - tc2) * 1e9
  print fdel_t{$tc} tstar_t{$tc} dc2_t{$tc} dout_t{$tc}
end
.endc
.end
