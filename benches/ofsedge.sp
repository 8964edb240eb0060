fandcf ofsedge: the transistors' edge at 20, 100 and 600 mV against the offset pin vofs
* ----------------------------------------------------------------------------------------
* ofsedge.sp -- edge against the offset pin
* ----------------------------------------------------------------------------------------
* The transistor points beside the model's edge-against-offset sweep (tools/model_sweeps.tcl,
* the datasheet): vofs = -20, -10, +10, +20 mV (vofs = 0 is the walk bench's), the
* threshold at its nominal 50 mV.  One transient per amplitude and pin value.  Edge = out's
* dvdd/2 crossing minus the input's 50 % crossing (25 ns).  Prints edge_oN_A_ps, N the pin
* value's index (1..4 for -20, -10, +10, +20 mV).
.param ampmv=100 vth=0.05 vofs=0 tdel=20n trise=10n tflat=30n
.csparam halfd = {dvdd/2}
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice
.save v(out)
.control
* pin values by index (ngspice names can't hold a sign): o1 = -20, o2 = -10, o3 = +10, o4 = +20 mV
foreach o 1 2 3 4
  foreach a 20 100 600
    alterparam ampmv = $a
    reset
    if $o = 1
      alter vvofs dc = -0.02
    end
    if $o = 2
      alter vvofs dc = -0.01
    end
    if $o = 3
      alter vvofs dc = 0.01
    end
    if $o = 4
      alter vvofs dc = 0.02
    end
    tran 5p 60n 0 10p
    meas tran tout when v(out)=$&halfd rise=1
    let edge_o{$o}_{$a}_ps = (tout - 25n) * 1e12
    print edge_o{$o}_{$a}_ps
    destroy all
  end
end
.endc
.end
