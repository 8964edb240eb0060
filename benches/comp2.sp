comp2 bench: in-circuit delay against pulse amplitude (walk), offset, k, current, input capacitance
* ----------------------------------------------------------------------------------------
* comp2.sp -- COMP2 in circuit: delay, offset, k, input capacitance
* ----------------------------------------------------------------------------------------
* Five copies of comp2 each see the lattice waveform of one pulse amplitude A:
*   m(t) = S*(2*tau*(1 - exp(-t/tau)) - t),  S = g_m*A/10 ns,  g_m = 0.86, tau = 3.9 ns,
* as measured at the comp2 pins of the whole circuit at tt with the 2.4 pF lattice (walk
* bench, 20 mV: slope at the crossing over 0.594*S, and t* = 1.594*tau from the edge start,
* the front end's delay included; lobe 1.9 mV), split +/- m/2 around the front end's common mode from t0 = 5 ns. m is positive
* first (the lobe) and crosses zero at t* = 1.594*tau; the delay is from that crossing to c2
* rising through vdd/2. Each c2 drives an andout instance (c1 held high), the load it has in
* the circuit. comp2_walk_ps is the spread of the five delays.
* A sixth copy gives the systematic offset and k by DC sweeps, a seventh C_in by AC.
* alpha = C_in / C (the design review, R12 and R21): C is the lattice's real capacitor at
* the corner, four cap_mim_m3_1 units of 18.19 um square a side, as the lattice bench
* computes it; C_in is COMP2's input capacitance a side with its drawn gate straps, since
* COMP2 is simulated from its extracted layout (the schematic-era 30 fF strap estimate is gone).
* Common mode: (m_p + m_n)/2 of a front end (bias, inamp, diff, mix) at zero input at the
* corner (the design review, R23); the lattice waveform stays behavioural, with the whole
* circuit's g_m and tau stated above.

.param vdd=1.8
.param tau=3.9n t0=5n
* slopes S in V/s: 0.86*A/10 ns for A = 20, 50, 100, 300, 600 mV
.param s20=1.72e6 s50=4.3e6 s100=8.6e6 s300=25.8e6 s600=51.6e6

* ---- front end at zero input: its m common mode drives COMP2 (the design review, R23) ----
* bias + inamp + diff + mix as in the top level, 1.1 V at both inputs through 1 kOhm each,
* ibias 20 uA from avdd; cm = (m_p + m_n)/2 of this chain at the corner (and sample).
vfe sfe 0 1.1
rfep sfe inp0 1k
rfen sfe inn0 1k
iibias0 avdd ibias0 20u
xbias0 ibias0 avdd ib_in0 ib_di0 ib_c10 ib_c20 ib_gd0 avdd 0 bias
xin0 inp0 inn0 o_p0 o_n0 ib_in0 avdd 0 inamp
xdf0 o_p0 o_n0 f_p0 f_n0 m_p0 m_n0 ib_di0 avdd 0 diff
xmx0 f_p0 f_n0 m_p0 m_n0 0 mix
* the chain's common mode, buffered (bench only)
ecm cm 0 vol = '(v(m_p0) + v(m_n0))/2'

* ---- transient copies: one supply and one 20 uA sink each ----
.subckt lat mp mn cm s=1
* lattice output split around the common mode (behavioural, bench only)
bp mp 0 v = v(cm) + 0.5*(time > {t0} ? {s}*(2*{tau}*(1 - exp(-(time - {t0})/{tau})) - (time - {t0})) : 0)
bn mn 0 v = v(cm) - 0.5*(time > {t0} ? {s}*(2*{tau}*(1 - exp(-(time - {t0})/{tau})) - (time - {t0})) : 0)
.ends lat

* the lattice C at the corner
.param cmim={4*sw_cap_mim_ca*(18.19+sw_cap_mim_dw*1e6)*(18.19+sw_cap_mim_dw*1e6)}
.csparam cmimv = {cmim}
vdd avdd 0 {vdd}
vofr ofr 0 0
vofd ofd 0 0

xl20 mp20 mn20 cm lat s={s20}
i20 ib20 0 20u
x20 mp20 mn20 ofd ofr c20 ib20 avdd 0 comp2
xa20 avdd c20 avdd avdd o20 m1_20 m2_20 avdd 0 andout
xl50 mp50 mn50 cm lat s={s50}
i50 ib50 0 20u
x50 mp50 mn50 ofd ofr c50 ib50 avdd 0 comp2
xa50 avdd c50 avdd avdd o50 m1_50 m2_50 avdd 0 andout
xl100 mp100 mn100 cm lat s={s100}
i100 ib100 0 20u
x100 mp100 mn100 ofd ofr c100 ib100 avdd 0 comp2
xa100 avdd c100 avdd avdd o100 m1_100 m2_100 avdd 0 andout
xl300 mp300 mn300 cm lat s={s300}
i300 ib300 0 20u
x300 mp300 mn300 ofd ofr c300 ib300 avdd 0 comp2
xa300 avdd c300 avdd avdd o300 m1_300 m2_300 avdd 0 andout
xl600 mp600 mn600 cm lat s={s600}
i600 ib600 0 20u
x600 mp600 mn600 ofd ofr c600 ib600 avdd 0 comp2
xa600 avdd c600 avdd avdd o600 m1_600 m2_600 avdd 0 andout
* andout's loads as in the circuit: 0.5 pF on out, 0.1 pF on each monitor
co20 o20 0 0.5p
co50 o50 0 0.5p
co100 o100 0 0.5p
co300 o300 0 0.5p
co600 o600 0 0.5p
cm20 m2_20 0 0.1p
cm50 m2_50 0 0.1p
cm100 m2_100 0 0.1p
cm300 m2_300 0 0.1p
cm600 m2_600 0 0.1p

* ---- DC copy: offset and k; own supply for the current ----
vddd avddd 0 {vdd}
vdif dif 0 0
epd mpd cm dif 0 0.5
end mnd cm dif 0 -0.5
vofdd ofdd 0 0
idd ibd 0 20u
xd mpd mnd ofdd ofr cd ibd avddd 0 comp2

* ---- AC copy: differential drive, current into m_p gives C_in per side ----
vddc avddc 0 {vdd}
vdc dc 0 dc 0 ac 1
epc mpc cm dc 0 0.5
enc mnc cm dc 0 -0.5
vip mpc mpci 0
ic ibc 0 20u
xc mpci mnc ofd ofr cc ibc avddc 0 comp2

.save v(mp20) v(mn20) v(c20) v(mp50) v(mn50) v(c50) v(mp100) v(mn100) v(c100)
.save v(mp300) v(mn300) v(c300) v(mp600) v(mn600) v(c600) v(cd) v(avddd) i(vddd) i(vip) v(cm)

.control
* supply current of one copy at balance (c2 at its trip: includes the output inverter's
* and its self-biased copy's static current)
op
let idd_ma = -i(vddd)*1000
let cm_v = v(cm)
print idd_ma cm_v
let half = v(avddd)/2
set halfv = $&half

* offset with ofd = ofr, then with ofd = +5 mV: k = -shift/5 mV
* (coarse sweep, then 2 uV steps around the coarse crossing)
dc vdif -10m 10m 100u
meas dc vc0 when v(cd) = $halfv
let lo = vc0 - 100u
let hi = vc0 + 100u
dc vdif $&lo $&hi 2u
meas dc vos0 when v(cd) = $halfv
set vos0v = $&vos0
alter vofdd dc = 5m
dc vdif -15m 5m 100u
meas dc vc5 when v(cd) = $halfv
let lo = vc5 - 100u
let hi = vc5 + 100u
dc vdif $&lo $&hi 2u
meas dc vos5 when v(cd) = $halfv
let k = ($vos0v - vos5)/5m
let sysvos_uv = $vos0v*1e6
print k sysvos_uv

* input capacitance per side at 100 MHz, differential drive, balanced and at 30 mV
ac lin 1 100meg 100meg
let cin_ff = imag(i(vip))/(2*pi*100e6*0.5)*1e15
print cin_ff
let c_lattice_ff = cmimv*1e15
let alpha = cin_ff*1e-15/cmimv
print c_lattice_ff alpha
alter vdc dc = 30m
ac lin 1 100meg 100meg
let cin30_ff = imag(i(vip))/(2*pi*100e6*0.5)*1e15
print cin30_ff

* delays: m crosses zero at t*, c2 rises through vdd/2 after it
tran 2p 18n
let m20 = v(mp20) - v(mn20)
meas tran tz20 when m20 = 0 fall = 1 td = 6n
meas tran tc20 when v(c20) = $halfv rise = last
let m50 = v(mp50) - v(mn50)
meas tran tz50 when m50 = 0 fall = 1 td = 6n
meas tran tc50 when v(c50) = $halfv rise = last
let m100 = v(mp100) - v(mn100)
meas tran tz100 when m100 = 0 fall = 1 td = 6n
meas tran tc100 when v(c100) = $halfv rise = last
let m300 = v(mp300) - v(mn300)
meas tran tz300 when m300 = 0 fall = 1 td = 6n
meas tran tc300 when v(c300) = $halfv rise = last
let m600 = v(mp600) - v(mn600)
meas tran tz600 when m600 = 0 fall = 1 td = 6n
meas tran tc600 when v(c600) = $halfv rise = last
let d20_ps = (tc20 - tz20)*1e12
let d50_ps = (tc50 - tz50)*1e12
let d100_ps = (tc100 - tz100)*1e12
let d300_ps = (tc300 - tz300)*1e12
let d600_ps = (tc600 - tz600)*1e12
print d20_ps d50_ps d100_ps d300_ps d600_ps
compose dall values $&d20_ps $&d50_ps $&d100_ps $&d300_ps $&d600_ps
let comp2_walk_ps = vecmax(dall) - vecmin(dall)
print comp2_walk_ps
.endc
.end
