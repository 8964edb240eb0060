comp2 block bench: input-referred offset of COMP2 alone, drawn and extracted
* ----------------------------------------------------------------------------------------
* comp2vos.sp -- offset of COMP2 alone, drawn and extracted
* ----------------------------------------------------------------------------------------
* COMP2 with ideal surroundings: m_p and m_n split around a fixed common mode of 0.836 V
* (the front end's m common mode at tt, printed by the comp2 bench as cm_v), ofd = ofr = 0,
* 20 uA drawn out of ib. vos_mv is the differential input at which c2 crosses avdd/2,
* from one sweep over +/-8 mV (about 6 sigma) in 20 uV steps, interpolated. One mismatch
* sample a run.
* Run: signoff run signoff/comp2.toml (row comp2_vos, sigma of 30 samples at tt, on the
* extracted layout); the whole circuit's offset bench judges comp2_offset_sigma with the
* real front end's common mode at every corner.

.param vdd=1.8

vdd avdd 0 {vdd}
vcm cm 0 0.836
vdif dif 0 0
* half the difference on each side of the common mode (bench only)
ep m_p cm dif 0 0.5
en m_n cm dif 0 -0.5
vofd ofd 0 0
vofr ofr 0 0
iib ib 0 20u
xdut m_p m_n ofd ofr c2 ib avdd 0 comp2

.save v(c2) v(avdd)

.control
op
let mid = v(avdd) / 2
set midv = $&mid
dc vdif -8m 8m 20u
meas dc vx when v(c2) = $midv
let vos_mv = vx * 1000
print vos_mv
.endc
.end
