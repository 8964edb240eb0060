comp2 offset bench: input-referred offset of COMP2 alone, one mismatch sample a run
* ----------------------------------------------------------------------------------------
* offset.sp -- offset of COMP2 alone, one sample a run
* ----------------------------------------------------------------------------------------
* The differential input is swept around the front end's common mode, taken from a front
* end (bias, inamp, diff, mix) at zero input at the corner, with ofd = ofr = 0 V; vos_mv
* is the differential input (m_p - m_n) at which c2 crosses avdd/2, signed, in mV. A coarse
* sweep finds it to 0.1 mV, a 2 uV sweep around that point gives the figure.
* Run: signoff sim signoff/fandcf.toml offset --corner tt --samples 30 (sigma: the
* comp2_offset_sigma row).

.param vdd=1.8

vdd avdd 0 {vdd}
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
vdif dif 0 0
* input split around the common mode (bench only)
ep mp cm dif 0 0.5
en mn cm dif 0 -0.5
* the trim taps at avss, as from a div10 with vofs = 0
vofd ofd 0 0
vofr ofr 0 0
* 20 uA drawn out of ib, as by the bias block's NMOS sink
iib ib 0 20u
xdut mp mn ofd ofr c2 ib avdd 0 comp2

.save v(c2) v(avdd) v(cm)

.control
op
let half = v(avdd)/2
set halfv = $&half
dc vdif -15m 15m 100u
meas dc vcoarse when v(c2) = $halfv
let lo = vcoarse - 150u
let hi = vcoarse + 150u
dc vdif $&lo $&hi 2u
meas dc vos when v(c2) = $halfv
let vos_mv = vos*1000
print vos_mv
.endc
.end
