fandcf headroom: operating-point listing of every analog MOS at idle and at +/-600 mV, judged by tools/headroom.tcl
* ----------------------------------------------------------------------------------------
* headroom.sp -- every analog MOS against the headroom rule
* ----------------------------------------------------------------------------------------
* The architecture's headroom rule (Budgets): every saturated device has Vds >= Vdsat + 50 mV
* (|Vds|, |Vdsat| for PMOS) at ss_cold and ff_hot, with the input at 1.1 V +/- 300 mV; the
* design review, R18, asks for this listing at ss_cold and ff_hot.
* The whole circuit on the top-level fixture, nominal pins vth = 50 mV, vofs = 0.  Three
* input states, each its own transient (never a bare operating point: a failed op silently
* becomes a transient one, and a DC op through two high-gain comparators can stall):
*   idle  zero input, both sides at 1.1 V, held 250 ns from the operating point;
*   pos   +600 mV differential (inp 1.4 V, inn 0.8 V through the 1 kOhm sources): 50 ns
*         idle, a 100 ns ramp, 100 ns hold (the lattice, tau ~3.6 ns, has long settled);
*   neg   -600 mV, the same.
* Settled: the same deck held to 600 ns at ss_cold moves no margin of the ten smallest by
* more than 0.5 mV.
* At each state's last time point, ngspice's show lists vds, vdsat, vgs, vth and id of every
* MOS (altshow: one device a block, full hierarchical names) into hr_STATE.txt in the run's
* folder.  ngspice gives these for the kit's BSIM4 devices as magnitudes for PMOS too.
* andout's devices are listed as well (show has no block filter); the post script drops
* them: andout is logic on dvdd, outside the analog headroom rule.
* Prints, as a check of each state: vin_STATE_mv (v(inp) - v(inn) at the read point) and
* c1_STATE, c2_STATE (the c1_mon and c2_mon levels over dvdd: which way each comparator
* decided; at idle COMP2 may read between 0 and 1, a die with no mismatch and vofs = 0
* idling near its trip point).
.param ampmv=0 vth=0.05 vofs=0 tdel=50n trise=100n tflat=1u
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice
.save v(inp) v(inn) v(c1_mon) v(c2_mon) v(dvdd)
.tran 0.1n 250n 0 1n
.control
set altshow
* idle
run
show m : vds vdsat vgs vth id > hr_idle.txt
let n = length(v(inp)) - 1
let vin_idle_mv = (v(inp)[n] - v(inn)[n]) * 1000
let c1_idle = v(c1_mon)[n] / v(dvdd)[n]
let c2_idle = v(c2_mon)[n] / v(dvdd)[n]
print vin_idle_mv c1_idle c2_idle
* +600 mV
alterparam ampmv = 600
reset
run
show m : vds vdsat vgs vth id > hr_pos.txt
let n = length(v(inp)) - 1
let vin_pos_mv = (v(inp)[n] - v(inn)[n]) * 1000
let c1_pos = v(c1_mon)[n] / v(dvdd)[n]
let c2_pos = v(c2_mon)[n] / v(dvdd)[n]
print vin_pos_mv c1_pos c2_pos
* -600 mV
alterparam ampmv = -600
reset
run
show m : vds vdsat vgs vth id > hr_neg.txt
let n = length(v(inp)) - 1
let vin_neg_mv = (v(inp)[n] - v(inn)[n]) * 1000
let c1_neg = v(c1_mon)[n] / v(dvdd)[n]
let c2_neg = v(c2_mon)[n] / v(dvdd)[n]
print vin_neg_mv c1_neg c2_neg
.endc
.end
