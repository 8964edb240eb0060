fandcf startup: bias core start-up from zero charge, supplies ramped in 100 ns, 1 us and 10 us
* ----------------------------------------------------------------------------------------
* startup.sp -- bias core start-up from zero charge
* ----------------------------------------------------------------------------------------
* The bias block carries its real loads, because the whole top level is here: each
* comparator's PMOS diode and tail gates on ib_comp1 and ib_comp2 (inputs idle at 1.1 V
* through the shaper's 1 kOhm), the NMOS diodes of inamp and diff, and the bias-good block.
* The top level is copied below only to put an ammeter in each comparator sink.
.param tramp=10u vth=0.05 vofs=0

* ---- supplies and pins ----
* DC values serve the operating point that sets the reference current; the transient
* starts every node at 0 V with the supplies.
vavdd avdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 dc {dvdd} pwl(0 0 {tramp} {dvdd})
* pins set before power-up; the dividers' capacitors start empty
vvth vth 0 dc {vth} pwl(0 0 10n {vth})
vvofs vofs 0 dc {vofs} pwl(0 0 10n {vofs})
* reference current from the SoC, present from t = 0
iibias avdd ibias 20u
vsp sp 0 1.1
vsn sn 0 1.1
rsp sp inp 1k
rsn sn inn 1k

* ---- top level with ammeters in the comparator sinks (mirrors cells/fandcf.spice) ----
.subckt fandcf_su inp inn vth vofs ibias en out c1_mon c2_mon avdd avss dvdd dvss
xbias  ibias en ib_inamp ib_diff k1 k2 ib_good avdd avss bias
vk1    ib_comp1 k1 0
vk2    ib_comp2 k2 0
xinamp inp inn o_p o_n ib_inamp avdd avss inamp
xdiff  o_p o_n f_p f_n m_p m_n ib_diff avdd avss diff
xmix   f_p f_n m_p m_n avss mix
xdivth vth thd thr avss div10
xdivof vofs ofd ofr avss div10
xcomp1 f_p f_n thd thr c1 ib_comp1 avdd avss comp1
xcomp2 m_p m_n ofd ofr c2 ib_comp2 avdd avss comp2
xgood  ib_good en bg avdd avss dvdd dvss bgood
xand   c1 c2 bg en out c1_mon c2_mon dvdd dvss andout
xroutes o_p o_n f_p f_n m_p m_n c1 c2 thd thr ofd ofr ib_inamp ib_diff ib_comp1 ib_comp2 ib_good
+ bg out c1_mon c2_mon avss dvss routes
.ends fandcf_su

xdut inp inn vth vofs ibias dvdd out c1_mon c2_mon avdd 0 dvdd 0 fandcf_su
cout out 0 0.5p
cmon1 c1_mon 0 0.1p
cmon2 c2_mon 0 0.1p

.save v(avdd) v(dvdd) i(v.xdut.vk1) i(v.xdut.vk2) v(xdut.bg) v(xdut.xbias.n1)

.control
set wr_singlescale
set wr_vecnames

* ---- operating value ----
op
let ik1 = i(v.xdut.vk1)
let ik2 = i(v.xdut.vk2)
let n1 = v(xdut.xbias.n1)
echo "ik1 ik2 n1" > su_op.dat
echo "$&ik1 $&ik2 $&n1" >> su_op.dat
destroy all

* ---- ramps, each from zero charge ----
* ramp in ns, stop time and largest step: 4 us after the ramp covers the bias-good delay
foreach r 100 1000 10000
  if $r = 100
    alterparam tramp = 100n
    set tstop = 4.1u
    set tmax = 1n
  end
  if $r = 1000
    alterparam tramp = 1u
    set tstop = 5u
    set tmax = 2n
  end
  if $r = 10000
    alterparam tramp = 10u
    set tstop = 14u
    set tmax = 5n
  end
  reset
  tran 1n $tstop 0 $tmax
  let avdd = v(avdd)
  let dvdd = v(dvdd)
  let ik1 = i(v.xdut.vk1)
  let ik2 = i(v.xdut.vk2)
  let bg = v(xdut.bg)
  set fn = "su_{$r}.dat"
  wrdata $fn avdd dvdd ik1 ik2 bg
  destroy all
end
.endc
.end
