comp2 offset bench: input-referred offset of COMP2 alone, one mismatch sample a run
* The differential input is swept around the front end's common mode (the f/m DC level:
* tt 0.836 V, ss_cold 0.595 V, ss_hot 0.697 V, ff_hot 1.088 V, as avdd minus 0.964, 1.025,
* 0.923, 0.892 V, picked by the corner's supply and temperature) with ofd = ofr = 0 V; vos_mv
* is the differential input (m_p - m_n) at which c2 crosses avdd/2, signed, in mV. A coarse
* sweep finds it to 0.1 mV, a 2 uV sweep around that point gives the figure.
* Run: signoff sim signoff/fandcf.toml offset --corner tt --samples 30 (sigma: the
* comp2_offset_sigma row).

.param vdd=1.8

vdd avdd 0 {vdd}
* front-end common mode (behavioural, bench only)
bcm cm 0 v = {vdd} - ({vdd} > 1.9 ? 0.892 : ({vdd} > 1.7 ? 0.964 : (temper < 35 ? 1.025 : 0.923)))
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

.save v(c2) v(avdd)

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
