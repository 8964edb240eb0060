fandcf powerup: avdd and dvdd ramped together from 0 V with zero input, then one 20 mV pulse
* The datasheet's power-up run (milestone 3).  avdd and dvdd rise together, linearly, from
* 0 V to the corner's supply in {tramp}; the inputs sit at 1.1 V through the shaper's 1 kOhm
* from t = 0 (zero differential input), vth = 50 mV and vofs = 0 from t = 0, and the 20 uA
* into the ibias pin flows from t = 0.  One 20 mV pulse (10 ns edges, 30 ns top) starts
* {tsettle} after the ramp's end: one OUT edge says the part works after power-up.
* Ramp times: 10 us, a soft-started on-chip regulator or power switch, the usual case for an
* integrator; 1 us; and 100 ns, a hard switch, taken here as the fastest ramp an integrator
* meets.
* The supplies can't ramp through the bench fixture (its sources are DC), so this deck holds
* its own copy of the fixture's sources and loads (the architecture's port table) with
* piecewise-linear supplies.  tools/powerup.tcl reads pu_<tramp in ns>.dat and prints,
* per ramp, whether and when the bias started, the OUT edges during and after the ramp,
* c1_mon and c2_mon before the pulse, and the pulse's OUT edges.
.param tramp=10u tsettle=1u vth=0.05 vofs=0 ampmv=20
.csparam vcorner = {vdd}
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {tramp} {dvdd})
vvth vth 0 {vth}
vvofs vofs 0 {vofs}
* reference current from the SoC into the ibias pin, present from t = 0 (ideal source)
iibias avdd ibias 20u
xdut inp inn vth vofs ibias out c1_mon c2_mon avdd 0 dvdd 0 fandcf
* loads: output 0.5 pF, monitors 0.1 pF each (as the fixture)
cout out 0 0.5p
cmon1 c1_mon 0 0.1p
cmon2 c2_mon 0 0.1p
* 1.1 V common mode from t = 0; the 20 mV pulse {tsettle} after the ramp
vsp sp 0 pulse(1.1 {1.1 + ampmv/2000} {tramp + tsettle} 10n 10n 30n 1)
vsn sn 0 pulse(1.1 {1.1 - ampmv/2000} {tramp + tsettle} 10n 10n 30n 1)
rsp sp inp 1k
rsn sn inn 1k
.include cells/fandcf.spice
* n1: the gate of the bias block's constant-gm core, whose sinks feed both comparators
.save v(avdd) v(dvdd) v(out) v(c1_mon) v(c2_mon) v(xdut.xbias.n1) v(sp) v(sn)
.control
set wr_singlescale
set wr_vecnames
* ramp in ns, its transient's stop time and largest step
foreach r 100 1000 10000
  if $r = 100
    alterparam tramp = 100n
    set tstop = 1.2u
    set tmax = 0.5n
  end
  if $r = 1000
    alterparam tramp = 1u
    set tstop = 2.1u
    set tmax = 1n
  end
  if $r = 10000
    alterparam tramp = 10u
    set tstop = 11.1u
    set tmax = 2n
  end
  reset
  tran 0.1n $tstop 0 $tmax
  let avdd = v(avdd)
  let dvdd = v(dvdd)
  let out = v(out)
  let c1m = v(c1_mon)
  let c2m = v(c2_mon)
  let n1 = v(xdut.xbias.n1)
  let vin = v(sp) - v(sn)
  set fn = "pu_{$r}.dat"
  wrdata $fn avdd dvdd out c1m c2m n1 vin
  destroy all
end
.endc
.end
