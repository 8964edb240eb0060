fandcf powerup: supplies ramped from 0 V with zero input, then one 20 mV pulse
* ----------------------------------------------------------------------------------------
* powerup.sp -- whole-circuit power-up, then one pulse
* ----------------------------------------------------------------------------------------
* split = 0: avdd and dvdd ramp together in 100 ns, 1 us and 10 us.  split = 1: the
* integrator's other cases with 1 us ramps: avdd 1 us before dvdd, dvdd 1 us before avdd,
* and ibias arriving 1 us after the supplies.  Every case starts from zero charge, and one
* 20 mV pulse follows {tsettle} after the last supply or ibias is up.
* The fixture's sources are DC, so this deck holds its own copy of its sources and loads.
.param split=0 tramp=1u ta=0 td=0 tib=0 ib0=20u tsettle=4u
.param vth=0.05 vofs=0 ampmv=20
.param tready={max(ta, td) + tramp}
.param tpulse={max(tready, tib) + tsettle}
.csparam split = {split}

* ---- supplies and pins ----
vavdd avdd 0 pwl(0 0 {ta + 1p} 0 {ta + tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {td + 1p} 0 {td + tramp} {dvdd})
* pins set before power-up; the dividers' capacitors start empty
vvth vth 0 pwl(0 0 10n {vth})
vvofs vofs 0 pwl(0 0 10n {vofs})
* reference current from the SoC: ib0 from t = 0, 20 uA from tib
iibias avdd ibias pwl(0 {ib0} {tib + 1p} {ib0} {tib + 10n} 20u)
xdut inp inn vth vofs ibias dvdd out c1_mon c2_mon avdd 0 dvdd 0 fandcf
cout out 0 0.5p
cmon1 c1_mon 0 0.1p
cmon2 c2_mon 0 0.1p

* ---- input: 1.1 V common mode from t = 0, then the pulse ----
vsp sp 0 pulse(1.1 {1.1 + ampmv/2000} {tpulse} 10n 10n 30n 1)
vsn sn 0 pulse(1.1 {1.1 - ampmv/2000} {tpulse} 10n 10n 30n 1)
rsp sp inp 1k
rsn sn inn 1k
.include cells/fandcf.spice

.save v(avdd) v(dvdd) v(out) v(c1_mon) v(c2_mon) v(xdut.bg) v(sp) v(sn)

.control
set wr_singlescale
set wr_vecnames
* cases: ramp time in ns, or 1 avdd first, 2 dvdd first, 3 ibias late
if $&split = 0
  set cases = ( 100 1000 10000 )
else
  set cases = ( 1 2 3 )
end
echo $cases > pu_cases.txt

foreach c $cases
  set fn = "pu_{$c}.dat"
  if $c = 100
    alterparam tramp = 100n
    set tstop = 4.2u
    set tmax = 1n
  end
  if $c = 1000
    alterparam tramp = 1u
    set tstop = 5.1u
    set tmax = 2n
  end
  if $c = 10000
    alterparam tramp = 10u
    set tstop = 14.1u
    set tmax = 5n
  end
  if $c = 1
    alterparam td = 1u
    set tstop = 6.1u
    set tmax = 2n
    set fn = "pu_avdd_first.dat"
  end
  if $c = 2
    alterparam td = 0
    alterparam ta = 1u
    set tstop = 6.1u
    set tmax = 2n
    set fn = "pu_dvdd_first.dat"
  end
  if $c = 3
    alterparam ta = 0
    alterparam ib0 = 0
    alterparam tib = 2u
    set tstop = 6.1u
    set tmax = 2n
    set fn = "pu_ibias_late.dat"
  end
  reset
  tran 0.1n $tstop 0 $tmax
  let avdd = v(avdd)
  let dvdd = v(dvdd)
  let out = v(out)
  let c1m = v(c1_mon)
  let c2m = v(c2_mon)
  let bg = v(xdut.bg)
  let vin = v(sp) - v(sn)
  wrdata $fn avdd dvdd out c1m c2m bg vin
  destroy all
end
.endc
.end
