andout bench: c1 -> c1_d delay, c2 -> out delay, out edges into 0.5 pF, dvdd charge per edge
* ----------------------------------------------------------------------------------------
* andout.sp -- andout alone: delays, edges, charge per edge
* ----------------------------------------------------------------------------------------
* andout alone on {dvdd}, bg tied high. c1 and c2 are ideal rail-to-rail edges of 50 ps (as from the
* comparators' output inverters, same supply value). Loads: out 0.5 pF, monitors 0.1 pF each.
* Timeline: c1 rises at 10 ns (c1_d follows); c2 rises at 20 ns with c1_d high (out rises);
* c2 falls at 30 ns (out falls); c1 falls at 40 ns.
* Delays are taken between dvdd/2 crossings; rise and fall times 10-90 %. The dvdd charge per
* out edge integrates the supply current over 2 ns from the c2 edge, less the leakage over
* an equal quiet window.

Vdvdd dvdd 0 {dvdd}
Vhalf half 0 {dvdd/2}
V10 p10 0 {0.1*dvdd}
V90 p90 0 {0.9*dvdd}
Vc1 c1 0 PWL(0 0 10n 0 10.05n {dvdd} 40n {dvdd} 40.05n 0)
Vc2 c2 0 PWL(0 0 20n 0 20.05n {dvdd} 30n {dvdd} 30.05n 0)
Cout out 0 0.5p
Cm1 c1_mon 0 0.1p
Cm2 c2_mon 0 0.1p

Xdut c1 c2 dvdd dvdd out c1_mon c2_mon dvdd 0 andout

.save v(c1) v(c2) v(out) v(c1_mon) v(c2_mon) v(xdut.c1_d) v(half) v(p10) v(p90) i(Vdvdd)
.tran 2p 50n 0 20p

.meas tran tc1 when v(c1)=v(half) rise=1
.meas tran tc1d when v(xdut.c1_d)=v(half) rise=1
.meas tran t_c1_c1d_ps param='(tc1d-tc1)*1e12'
.meas tran tc1f when v(c1)=v(half) fall=1
.meas tran tc1df when v(xdut.c1_d)=v(half) fall=1
.meas tran t_c1_c1d_fall_ps param='(tc1df-tc1f)*1e12'
.meas tran tc2 when v(c2)=v(half) rise=1
.meas tran tout when v(out)=v(half) rise=1
.meas tran t_c2_out_ps param='(tout-tc2)*1e12'
.meas tran tc2f when v(c2)=v(half) fall=1
.meas tran toutf when v(out)=v(half) fall=1
.meas tran t_c2_out_fall_ps param='(toutf-tc2f)*1e12'
.meas tran tm1 when v(c1_mon)=v(half) rise=1
.meas tran t_c1_mon_ps param='(tm1-tc1)*1e12'
.meas tran tm2 when v(c2_mon)=v(half) rise=1
.meas tran t_c2_mon_ps param='(tm2-tc2)*1e12'
.meas tran r10 when v(out)=v(p10) rise=1
.meas tran r90 when v(out)=v(p90) rise=1
.meas tran out_rise_ps param='(r90-r10)*1e12'
.meas tran f90 when v(out)=v(p90) fall=1
.meas tran f10 when v(out)=v(p10) fall=1
.meas tran out_fall_ps param='(f10-f90)*1e12'
.meas tran qr integ i(Vdvdd) from=20n to=22n
.meas tran qf integ i(Vdvdd) from=30n to=32n
.meas tran ql integ i(Vdvdd) from=14n to=16n
.meas tran q_rise_pc param='-(qr-ql)*1e12'
.meas tran q_fall_pc param='-(qf-ql)*1e12'
.end
