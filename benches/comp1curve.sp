fandcf comp1curve: COMP1's firing time against amplitude, 20 to 600 mV, for the datasheet's curve
* ----------------------------------------------------------------------------------------
* comp1curve.sp -- COMP1's firing time against amplitude
* ----------------------------------------------------------------------------------------
* The comp1walk bench's measure at every amplitude of the walk bench (it measures 20, 100 and
* 600 mV only): c1 (COMP1's output, before andout's delay) crossing avdd/2 after the input's
* edge starts, the edge 10 ns long (T_peak of the peaking-time walk equation of the bipolar
* DCFD paper, section 4.2: dt = (Vth/Vmin - Vth/Vmax) * T_peak, Vth = 5 mV at vth = 50 mV).
* Also COMP1's effective rising threshold, input-referred, from a DC sweep of the positive
* input with inn at 1.1 V, as the comp1walk bench.  Files for tools/comp1curve.tcl:
* c1c_<mV>.dat (time vin c1 dvdd) and c1c_th.dat (scale vin c1 dvdd).
.param ampmv=20 vth=0.05 vofs=0 tdel=20n trise=10n tflat=30n
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice
.save v(sp) v(sn) v(xdut.c1) v(dvdd)
.tran 5p 40n 0 5p
.control
set wr_singlescale
set wr_vecnames
dc vsp 1.09 1.12 0.00001
let vin = v(sp) - 1.1
let c1 = v(xdut.c1)
let dvdd = v(dvdd)
wrdata c1c_th.dat vin c1 dvdd
destroy all
foreach a 20 30 50 70 100 150 200 300 400 500 600
  alterparam ampmv = $a
  reset
  run
  let vin = v(sp) - v(sn)
  let c1 = v(xdut.c1)
  let dvdd = v(dvdd)
  set fn = "c1c_{$a}.dat"
  wrdata $fn vin c1 dvdd
  destroy all
end
.endc
.end
