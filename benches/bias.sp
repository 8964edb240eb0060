fandcf bias: comparator sink currents over temperature and supply, mirror branches, start-up
* ----------------------------------------------------------------------------------------
* bias.sp -- bias block: currents over temperature and supply
* ----------------------------------------------------------------------------------------
* ib_comp1 is held at 0.40 V (the lowest comparator-diode level, ss_cold) and ib_comp2 at
* 0.89 V (the highest, ff_hot), so their difference shows the sinks' output resistance.
* ib_inamp and ib_diff feed 0.7 V (an NMOS diode's level).  Temperatures 0, 27 and 70 C at
* the corner's process and supply; supply 1.62 and 1.98 V at 27 C; then a transient with
* avdd ramping 0 -> vdd in 1 us at the corner's temperature, which must start the core.
* gm_dev_pct: worst deviation over 0..70 C of I/T (a weak-inversion pair's gm) from 27 C.
xb ibias avdd ib_inamp ib_diff ib_comp1 ib_comp2 ib_good avdd avss bias
vavdd avdd 0 dc {vdd} pwl(0 0 1u {vdd})
vavss avss 0 0
iib avdd ibias 20u
vk1 ib_comp1 0 0.40
vk2 ib_comp2 0 0.89
vmi ib_inamp 0 0.7
vmd ib_diff 0 0.7
.save i(vk1) i(vk2) i(vmi) i(vmd) i(vavdd) v(xb.n1)
.tran 10n 3u 0 10n
.control
* transient first, at the corner's temperature; startup_us: ib_comp1 reaches 90 % of its final value
run
let ik1 = -i(vk1)
meas tran su_i find ik1 at=3u
let su_thr = 0.9 * su_i
meas tran su_t when ik1=$&su_thr rise=1
let startup_ua = su_i * 1e6
let startup_us = su_t * 1e6
print startup_ua startup_us
option temp = 27
op
let i27 = -i(vk1)
let ib_comp1_ua = i27 * 1e6
let ib_comp2_ua = -i(vk2) * 1e6
let ib_inamp_ua = i(vmi) * 1e6
let ib_diff_ua = i(vmd) * 1e6
let iavdd_ua = -i(vavdd) * 1e6
print ib_comp1_ua ib_comp2_ua ib_inamp_ua ib_diff_ua iavdd_ua
set p27 = $curplot
option temp = 0
op
let i0 = -i(vk1)
let ib_comp1_0c_ua = i0 * 1e6
print ib_comp1_0c_ua
set p0 = $curplot
option temp = 70
op
let i70 = -i(vk1)
let ib_comp1_70c_ua = i70 * 1e6
let gm_0c_pct = ({$p0}.i0 / 273.15 / ({$p27}.i27 / 300.15) - 1) * 100
let gm_70c_pct = (i70 / 343.15 / ({$p27}.i27 / 300.15) - 1) * 100
print ib_comp1_70c_ua gm_0c_pct gm_70c_pct
option temp = 27
alter vavdd dc = 1.62
op
let ilo = -i(vk1)
set plo = $curplot
alter vavdd dc = 1.98
op
let ihi = -i(vk1)
let sup_lo_pct = ({$plo}.ilo / {$p27}.i27 - 1) * 100
let sup_hi_pct = (ihi / {$p27}.i27 - 1) * 100
print sup_lo_pct sup_hi_pct
.endc
.end
