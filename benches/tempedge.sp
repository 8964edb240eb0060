fandcf tempedge: the transistors' edge at 20, 100 and 600 mV at 0, 35 and 70 C
* ----------------------------------------------------------------------------------------
* tempedge.sp -- edge at 0, 35 and 70 C
* ----------------------------------------------------------------------------------------
* The transistor points beside the model's edge-against-temperature sweep (tools/model_sweeps.tcl,
* the datasheet).  One transient per amplitude and temperature (the lattice remembers a pulse);
* the corner sets process and supply, this deck the temperature (allowed for a deck that runs
* at several).  Edge = out's dvdd/2 crossing minus the input's 50 % crossing (25 ns), as the
* walk bench measures it.  Prints edge_tT_A_ps.
.param ampmv=100 vth=0.05 vofs=0 tdel=20n trise=10n tflat=30n
.csparam halfd = {dvdd/2}
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice
.save v(out)
.control
foreach t 0 35 70
  foreach a 20 100 600
    alterparam ampmv = $a
    reset
    option temp = $t
    tran 5p 60n 0 10p
    meas tran tout when v(out)=$&halfd rise=1
    let edge_t{$t}_{$a}_ps = (tout - 25n) * 1e12
    print edge_t{$t}_{$a}_ps
    destroy all
  end
end
.endc
.end
