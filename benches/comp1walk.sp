fandcf comp1walk: COMP1's own walk at the 5 mV threshold against the peaking-time walk equation
* ----------------------------------------------------------------------------------------
* comp1walk.sp -- COMP1's own walk against the peaking-time equation
* ----------------------------------------------------------------------------------------
* dt = (Vth/Vmin - Vth/Vmax) * T, T = 10 ns (the edge), Vth = 5 mV: 2.42 ns for 20..600 mV
* (the bipolar DCFD paper, its evaluation section).  Measured: c1's avdd/2 crossing after the
* edge's start at 20, 100 and 600 mV; the effective threshold from a DC sweep of the input
* (inp swept, inn at 1.1 V) at vth = 50 mV.  The difference between the measured and the
* predicted walk with the effective threshold is COMP1's own overdrive-dependent delay.
.param ampmv=20 vth=0.05 vofs=0 tdel=20n trise=10n tflat=30n
.csparam halfa = {vdd/2}
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice
.save v(sp) v(sn) v(xdut.c1)
.tran 5p 40n 0 5p
.control
* ---- COMP1's rising threshold: coarse, then fine ----
* coarse, 1 mV steps: where c1 rises
dc vsp 1.09 1.12 0.001
meas dc vtc when v(xdut.c1)=$&halfa rise=1
* fine, on the 10 uV grid from 1.09 V: 5 mV below the coarse trip (COMP1's hysteresis is
* at most 3.6 mV, the model's cards) to 2 mV above
let kst = floor((vtc - 0.005 - 1.09) / 0.00001)
if kst < 0
  let kst = 0
end
let vst = 1.09 + kst * 0.00001
let vsp2 = vtc + 0.002
set vst = "$&vst"
set vsp2 = "$&vsp2"
dc vsp $vst $vsp2 0.00001
let c1st = v(xdut.c1)[0]
* c1 high at the fine sweep's start: the whole range on the fine grid
if c1st > $&halfa
  echo "c1 high at vsp = $vst V: fine sweep over the whole range"
  dc vsp 1.09 1.12 0.00001
end
meas dc vtrip when v(xdut.c1)=$&halfa rise=1
let vth_eff_mv = (vtrip - 1.1) * 1e3
set vthe = "$&vth_eff_mv"
alterparam ampmv = 20
reset
run
meas tran t20 when v(xdut.c1)=$&halfa rise=1
set t20 = "$&t20"
alterparam ampmv = 100
reset
run
meas tran t100 when v(xdut.c1)=$&halfa rise=1
set t100 = "$&t100"
alterparam ampmv = 600
reset
run
meas tran t600 when v(xdut.c1)=$&halfa rise=1
set t600 = "$&t600"
let vth_eff_mv = $vthe
let comp1_walk_ns = ($t20 - $t600) * 1e9
let predicted_ns = (5/20 - 5/600) * 10
let predicted_eff_ns = (vth_eff_mv/20 - vth_eff_mv/600) * 10
let delay_part_ns = comp1_walk_ns - predicted_eff_ns
let fire_20_ns = ($t20 - 20e-9) * 1e9
let fire_100_ns = ($t100 - 20e-9) * 1e9
let fire_600_ns = ($t600 - 20e-9) * 1e9
print vth_eff_mv comp1_walk_ns predicted_ns predicted_eff_ns delay_part_ns fire_20_ns fire_100_ns fire_600_ns
.endc
.end
