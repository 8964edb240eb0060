fandcf power: average power over 200 ns holding one 600 mV pulse, idle power, and each block's supply current at idle
* ----------------------------------------------------------------------------------------
* power.sp -- power with one pulse, idle power, block currents
* ----------------------------------------------------------------------------------------
* power_mw (the row's figure): both supplies' average over 0..200 ns, one 600 mV pulse at
* 20 ns.  idle_mw: the larger of the averages before the pulse (5..19.5 ns) and after the
* lattice has recovered (150..200 ns), both from this transient (COMP2 may idle in either
* state); never from a bare operating point, which may silently become a transient one.
* i_BLOCK_ma: each block's supply current at idle (150..200 ns of the same transient), from
* a second, separate copy of the top level, xpm below, whose subcircuit fandcf_pm mirrors
* cells/fandcf.spice's instances one for one but brings each block's avdd or dvdd out to
* its own pin and ammeter.  It has its own supplies and DC inputs at 1.1 V, so it adds
* nothing to power_mw; i_sum_ma (its total, ibias pin included) checks it against the
* product's own avdd + dvdd current before the pulse, iidle_ma (the copy never sees a pulse).  Bias currents cross blocks: the bias
* block's sources push inamp's and diff's 20 uA from its avdd, and its sinks pull the
* comparators' 20 uA out of theirs, so each current is the block's own supply pin.
.param ampmv=600 vth=0.05 vofs=0 tdel=20n trise=10n tflat=30n
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice

* ---- top level copy with one supply pin a block (mirrors cells/fandcf.spice) ----
.subckt fandcf_pm inp inn vth vofs ibias en out c1_mon c2_mon avss dvss a_bias a_inamp a_diff a_comp1 a_comp2 a_good d_good d_and
xbias  ibias en ib_inamp ib_diff ib_comp1 ib_comp2 ib_good a_bias avss bias
xinamp inp inn o_p o_n ib_inamp a_inamp avss inamp
xdiff  o_p o_n f_p f_n m_p m_n ib_diff a_diff avss diff
xmix   f_p f_n m_p m_n avss mix
xdivth vth thd thr avss div10
xdivof vofs ofd ofr avss div10
xcomp1 f_p f_n thd thr c1 ib_comp1 a_comp1 avss comp1
xcomp2 m_p m_n ofd ofr c2 ib_comp2 a_comp2 avss comp2
xgood  ib_good en bg a_good avss d_good dvss bgood
xand   c1 c2 bg en out c1_mon c2_mon d_and dvss andout
* the estimated route loads, as in cells/fandcf.spice (no DC current; kept so the copy is the same)
xroutes o_p o_n f_p f_n m_p m_n c1 c2 thd thr ofd ofr ib_inamp ib_diff ib_comp1 ib_comp2 ib_good
+ bg out c1_mon c2_mon avss dvss routes
.ends fandcf_pm
vpa pa 0 {vdd}
vpd pd 0 {dvdd}
vm_bias pa pa_bias 0
vm_inamp pa pa_inamp 0
vm_diff pa pa_diff 0
vm_comp1 pa pa_comp1 0
vm_comp2 pa pa_comp2 0
vm_good pa pa_good 0
vm_dgood pd pd_good 0
vm_and pd pd_and 0
vm_ibias pa pa_ib 0
ipmib pa_ib pibias 20u
vpvth pvth 0 {vth}
vpvofs pvofs 0 {vofs}
vpin pin 0 1.1
xpm pin pin pvth pvofs pibias pd pout pc1m pc2m 0 0 pa_bias pa_inamp pa_diff pa_comp1 pa_comp2 pa_good pd_good pd_and fandcf_pm
cpout pout 0 0.5p
cpc1m pc1m 0 0.1p
cpc2m pc2m 0 0.1p

.save v(avdd) v(dvdd) i(vavdd) i(vdvdd) v(out) i(vm_bias) i(vm_inamp) i(vm_diff) i(vm_comp1) i(vm_comp2) i(vm_good) i(vm_dgood) i(vm_and) i(vm_ibias)
.tran 10p 200n 0 50p
.control
run
* the ibias pin's 20 uA is taken from avdd in the fixture, so it is counted
let p = -(v(avdd) * i(vavdd) + v(dvdd) * i(vdvdd))
meas tran pavg avg p from=0 to=200n
meas tran idd_a avg i(vavdd) from=0 to=200n
meas tran ppre avg p from=5n to=19.5n
meas tran ppost avg p from=150n to=200n
let itot = -(i(vavdd) + i(vdvdd))
meas tran iidle avg itot from=5n to=19.5n
meas tran ib_bias avg i(vm_bias) from=150n to=200n
meas tran ib_inamp avg i(vm_inamp) from=150n to=200n
meas tran ib_diff avg i(vm_diff) from=150n to=200n
meas tran ib_comp1 avg i(vm_comp1) from=150n to=200n
meas tran ib_comp2 avg i(vm_comp2) from=150n to=200n
meas tran ib_good avg i(vm_good) from=150n to=200n
meas tran ib_dgood avg i(vm_dgood) from=150n to=200n
meas tran ib_and avg i(vm_and) from=150n to=200n
meas tran ib_pin avg i(vm_ibias) from=150n to=200n
let power_mw = pavg * 1e3
let iavdd_ma = -idd_a * 1e3
let idle_pre_mw = ppre * 1e3
let idle_post_mw = ppost * 1e3
let idle_mw = max(idle_pre_mw, idle_post_mw)
let iidle_ma = iidle * 1e3
let i_bias_ma = ib_bias * 1e3
let i_inamp_ma = ib_inamp * 1e3
let i_diff_ma = ib_diff * 1e3
let i_comp1_ma = ib_comp1 * 1e3
let i_comp2_ma = ib_comp2 * 1e3
let i_bgood_ma = (ib_good + ib_dgood) * 1e3
let i_andout_ma = ib_and * 1e3
let i_ibias_ma = ib_pin * 1e3
let i_sum_ma = i_bias_ma + i_inamp_ma + i_diff_ma + i_comp1_ma + i_comp2_ma + i_bgood_ma + i_andout_ma + i_ibias_ma
print power_mw iavdd_ma idle_mw idle_pre_mw idle_post_mw iidle_ma
print i_bias_ma i_inamp_ma i_diff_ma i_comp1_ma i_comp2_ma i_bgood_ma i_andout_ma i_ibias_ma i_sum_ma
.endc
.end
