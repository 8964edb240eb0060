fandcf walk sensitivity: walk 20 -> 600 mV against added capacitance at each back-end node
* ----------------------------------------------------------------------------------------
* csens.sp -- walk sensitivity to back-end wiring capacitance
* ----------------------------------------------------------------------------------------
* The design review, R13 and R24: wiring on COMP2's back-end nodes must not cost the walk its
* margin.  The whole circuit as the walk bench runs it (nominal pins vth = 50 mV, vofs = 0,
* one transient per amplitude from the operating point), at 20 and 600 mV: once as it is,
* then with 10 fF added at one node at a time.  The edge is OUT's dvdd/2 crossing less the
* input's 50 % crossing (tdel + trise/2 of the ideal source); w = edge_20 - edge_600.
*   sens_NODE_ps_per_ff = (w with 10 fF at NODE - w as is) / 10 fF
*   sens_max_ps_per_ff  = the largest magnitude over the nodes.
* Nodes: c2 (COMP2's output, with the estimated route of the top level already on it) and
* every node of COMP2 after stage 3 (d_p, d_n): stage 4's outputs e_p, e_n and tail cs5, the
* OTA's tail cs4, diodes xa, xb, fold n3, pg, and the mirrors' source nodes s1, s2, s9, s3,
* t3, t9.
* Transients: 2 x (1 + 15) = 32.  `reset` restores the deck's values, so each capacitor is
* altered after it and is back at 0 F for the next node.
.param ampmv=20 vth=0.05 vofs=0 tdel=20n trise=10n tflat=30n
.csparam vt50 = {tdel + trise/2}
.include cells/fandcf.spice
.include benches/fixture.spice
.include benches/pulse.spice
* probe capacitors, 0 F until altered
cp_c2 xdut.c2 0 0
cp_e_p xdut.xcomp2.e_p 0 0
cp_e_n xdut.xcomp2.e_n 0 0
cp_cs5 xdut.xcomp2.cs5 0 0
cp_cs4 xdut.xcomp2.cs4 0 0
cp_xa xdut.xcomp2.xa 0 0
cp_xb xdut.xcomp2.xb 0 0
cp_s1 xdut.xcomp2.s1 0 0
cp_s2 xdut.xcomp2.s2 0 0
cp_s9 xdut.xcomp2.s9 0 0
cp_n3 xdut.xcomp2.n3 0 0
cp_s3 xdut.xcomp2.s3 0 0
cp_pg xdut.xcomp2.pg 0 0
cp_t3 xdut.xcomp2.t3 0 0
cp_t9 xdut.xcomp2.t9 0 0
.save v(out) v(dvdd)
.tran 5p 40n 0 10p
.control
set t50 = "$&vt50"
set cadd = 10f
* w0: walk as is
foreach a 20 600
  alterparam ampmv = $a
  reset
  run
  let half = v(dvdd)[0]/2
  meas tran tout when v(out)=$&half rise=1
  let e = (tout - $t50)*1e12
  set e0_{$a} = "$&e"
  destroy all
end
let w0 = $e0_20 - $e0_600
set w0v = "$&w0"
echo "walk_base_ps = $w0v"
set smax = 0
foreach n c2 e_p e_n cs5 cs4 xa xb s1 s2 s9 n3 s3 pg t3 t9
  foreach a 20 600
    alterparam ampmv = $a
    reset
    alter cp_{$n} = $cadd
    run
    let half = v(dvdd)[0]/2
    meas tran tout when v(out)=$&half rise=1
    let e = (tout - $t50)*1e12
    set e1_{$a} = "$&e"
    destroy all
  end
  let s = ($e1_20 - $e1_600 - $w0v)/10
  set sv = "$&s"
  echo "sens_{$n}_ps_per_ff = $sv"
  let as = abs(s)
  if as > $smax
    set smax = "$&as"
  end
end
echo "sens_max_ps_per_ff = $smax"
.endc
.end
