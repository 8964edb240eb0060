* lattice bench: bias + inamp + diff + mix + comp2 driven like the top level, at 20 mV and 600 mV
* ----------------------------------------------------------------------------------------
* lattice.sp -- the chain bias to COMP2, 20 and 600 mV
* ----------------------------------------------------------------------------------------
* Two complete chains in one transient (one per amplitude, no shared node but the
* supplies), each the real thing as in the top level (cells/fandcf.spice): its own bias
* instance feeds inamp, diff and comp2, and COMP2 loads the mixer nodes with its own input
* capacitance (the design review, R23). COMP2's offset pins ofd/ofr sit at avss, where the
* top level's div10 holds them at vofs = 0; c2 is left unloaded (the lattice ends at m).
* The bias block's COMP1 sink (ib_comp1) drains avdd directly, as no COMP1 is here.
* Each input: differential trapezoid, 10 ns edge starting at t0 = 5 ns,
* 1.1 V common mode, 1 kohm source resistance per side. The time reference
* ("input's 50 % crossing") is the source voltage, i.e. t0 + 5 ns.
* Prints:
*   g_m          |dm/dt| at m's zero crossing over 0.594*S, S = A/10 ns (20 mV chain)
*   g_m_600      the same for the 600 mV chain
*   g_f          (f_p - f_n) step over the input step A, DC after the edge (20 mV chain)
*   tau_ns       (t* - t_peak)/(1.594 - 0.693), from m's lobe peak and zero crossing (20 mV)
*   tstar_20_ns, tstar_600_ns            m's zero crossing after the input's 50 % crossing
*   tstar_20_edge_ns, tstar_600_edge_ns  the same measured from the edge start t0
*   walk_lattice_ps  tstar_600 - tstar_20 (the lattice's own walk, COMP2's input capacitance included)
*   lobe_20_mv   peak of m = m_p - m_n in the 20 mV pulse
*   c_lattice_pf the lattice C a side at the corner: 4 MIM units of 18.19 um square as drawn in
*                cells/diff.spice, by the kit's formula 4*sw_cap_mim_ca*(18.19+sw_cap_mim_dw*1e6)^2
*                (alpha = C_in/C is the comp2 bench's figure)
*   f_delay_ns   (f_p - f_n) 50 % crossing after the input's 50 % crossing (20 mV)
*   fcm_v        f common mode (f_p + f_n)/2 before the pulse
*   m_ofs_mv     m = m_p - m_n before the pulse: the chain's offset at the comp2 input (mismatch runs)
*   m_low_600_v, m_high_600_v  lowest and highest single-ended m_p/m_n in the 600 mV pulse (comp2 input range)
*   m_top_600_mv               most negative m in the 600 mV pulse (to 40 ns: m tends to -f on the
*                              pulse top, the lattice's DC gain being -1; COMP2's input range)
*   gm_follower_ms  a follower's gm at idle (chain 3); r2_ratio = 2 R_o C / (0.2 tau), R_o = 1/gm,
*                C = c_lattice_pf, tau = tau_ns: R2 asks <= 1
*   noise_m_uv   input-referred noise at m (1 kHz..1 GHz, ngspice inoise_total, 1 kohm noiseless),
*                a third, DC-only chain with COMP2 in place; COMP2's own noise is not in it

.param vcm=1.1 t0=5n tr=10n
.param a1=0.02 a2=0.6
* lattice C as drawn in cells/diff.spice: 4 MIM units of 18.19 um square, kit formula and corner
.param cmim={4*sw_cap_mim_ca*(18.19+sw_cap_mim_dw*1e6)*(18.19+sw_cap_mim_dw*1e6)}
* carries the lattice C (in pF) into the control block as a node voltage
vclat kclat 0 {cmim*1e12}

vdd avdd 0 {vdd}
vss avss 0 0

* ---- chain 1: A = 20 mV ----
vp1 sp1 0 pulse({vcm} {vcm+a1/2} {t0} {tr} {tr} 40n 200n)
vn1 sn1 0 pulse({vcm} {vcm-a1/2} {t0} {tr} {tr} 40n 200n)
rp1 sp1 inp1 1k
rn1 sn1 inn1 1k
ib1 avdd ibias1 20u
xb1 ibias1 avdd iba1 ibd1 avdd ibc1 ibg1 avdd avss bias
xa1 inp1 inn1 op1 on1 iba1 avdd avss inamp
xd1 op1 on1 fp1 fn1 mp1 mn1 ibd1 avdd avss diff
xm1 fp1 fn1 mp1 mn1 avss mix
xc1 mp1 mn1 avss avss c2o1 ibc1 avdd avss comp2

* ---- chain 2: A = 600 mV ----
vp2 sp2 0 pulse({vcm} {vcm+a2/2} {t0} {tr} {tr} 40n 200n)
vn2 sn2 0 pulse({vcm} {vcm-a2/2} {t0} {tr} {tr} 40n 200n)
rp2 sp2 inp2 1k
rn2 sn2 inn2 1k
ib2 avdd ibias2 20u
xb2 ibias2 avdd iba2 ibd2 avdd ibc2 ibg2 avdd avss bias
xa2 inp2 inn2 op2 on2 iba2 avdd avss inamp
xd2 op2 on2 fp2 fn2 mp2 mn2 ibd2 avdd avss diff
xm2 fp2 fn2 mp2 mn2 avss mix
xc2 mp2 mn2 avss avss c2o2 ibc2 avdd avss comp2

* ---- chain 3: DC only, for .noise (input-referred noise of the front end at m) ----
vcm3 cm3 0 {vcm}
vd3 d3 0 dc 0 ac 1
ep3 sp3 cm3 d3 0 0.5
en3 sn3 cm3 d3 0 -0.5
* the shaper's 1 kohm is noiseless here (its noise belongs to the shaper)
rp3 sp3 inp3 1k noisy=0
rn3 sn3 inn3 1k noisy=0
ib3 avdd ibias3 20u
xb3 ibias3 avdd iba3 ibd3 avdd ibc3 ibg3 avdd avss bias
xa3 inp3 inn3 op3 on3 iba3 avdd avss inamp
xd3 op3 on3 fp3 fn3 mp3 mn3 ibd3 avdd avss diff
xm3 fp3 fn3 mp3 mn3 avss mix
xc3 mp3 mn3 avss avss c2o3 ibc3 avdd avss comp2

.save v(kclat) v(sp1) v(sn1) v(fp1) v(fn1) v(mp1) v(mn1) v(sp2) v(sn2) v(fp2) v(fn2) v(mp2) v(mn2)

.control
set num_threads=1
tran 5p 40n
let vm1 = v(mp1) - v(mn1)
let vm2 = v(mp2) - v(mn2)
let vf1 = v(fp1) - v(fn1)
let vi1 = v(sp1) - v(sn1)
let vi2 = v(sp2) - v(sn2)
let fc1 = (v(fp1) + v(fn1)) / 2
* m's own pre-pulse value is removed (as a trim would), so mismatch runs keep their crossing
meas tran mofs find vm1 at=4n
meas tran mofs2 find vm2 at=4n
let vm1 = vm1 - mofs
let vm2 = vm2 - mofs2
let dm1 = deriv(vm1)
let dm2 = deriv(vm2)
meas tran ti1 when vi1=0.01 rise=1
meas tran ti2 when vi2=0.3 rise=1
meas tran tz1 when vm1=0 fall=1 td=6n
meas tran tz2 when vm2=0 fall=1 td=6n
meas tran tpk1 when dm1=0 fall=1 td=5.5n
meas tran lobe1 max vm1 from=5n to=15n
meas tran sl1 find dm1 at=tz1
meas tran sl2 find dm2 at=tz2
meas tran vfa find vf1 at=4n
meas tran vfb find vf1 at=38n
meas tran fcm find fc1 at=4n
meas tran mpmin min v(mp2) from=5n to=40n
meas tran mnmin min v(mn2) from=5n to=40n
meas tran mpmax max v(mp2) from=5n to=40n
meas tran mnmax max v(mn2) from=5n to=40n
meas tran vm2min min vm2 from=5n to=40n
meas tran tf1 when vf1=vfb/2 rise=1
let tstar_20_ns = (tz1 - ti1) * 1e9
let tstar_600_ns = (tz2 - ti2) * 1e9
let tstar_20_edge_ns = (tz1 - 5e-9) * 1e9
let tstar_600_edge_ns = (tz2 - 5e-9) * 1e9
let walk_lattice_ps = (tz2 - tz1) * 1e12
let f_delay_ns = (tf1 - ti1) * 1e9
let tau_ns = (tz1 - tpk1) / 0.901 * 1e9
let g_m = -sl1 / (0.594 * 0.02 / 10e-9)
let g_m_600 = -sl2 / (0.594 * 0.6 / 10e-9)
let g_f = (vfb - vfa) / 0.02
let lobe_20_mv = lobe1 * 1000
meas tran c_lattice_pf find v(kclat) at=1n
echo "g_m = $&g_m"
echo "g_m_600 = $&g_m_600"
echo "g_f = $&g_f"
echo "f_delay_ns = $&f_delay_ns"
echo "tau_ns = $&tau_ns"
echo "tstar_20_ns = $&tstar_20_ns"
echo "tstar_600_ns = $&tstar_600_ns"
echo "tstar_20_edge_ns = $&tstar_20_edge_ns"
echo "tstar_600_edge_ns = $&tstar_600_edge_ns"
echo "walk_lattice_ps = $&walk_lattice_ps"
echo "lobe_20_mv = $&lobe_20_mv"
echo "c_lattice_pf = $&c_lattice_pf"
echo "fcm_v = $&fcm"
let m_ofs_mv = floor(1e6 * mofs + 0.5) / 1000
echo "m_ofs_mv = $&m_ofs_mv"
let m_low_600_v = min(mpmin, mnmin)
let m_high_600_v = max(mpmax, mnmax)
let m_top_600_mv = vm2min * 1000
echo "m_low_600_v = $&m_low_600_v"
echo "m_high_600_v = $&m_high_600_v"
echo "m_top_600_mv = $&m_top_600_mv"
* R2: the followers' R_o = 1/gm (chain 3, idle) against the lattice, 2 R_o C <= 0.2 tau
set tauv = "$&tau_ns"
set clv = "$&c_lattice_pf"
op
let gm_follower_ms = @m.xd3.xmfp.msky130_fd_pr__nfet_01v8[gm] * 1e3
let r2_ratio = 2 * $clv * 1e-12 / (gm_follower_ms * 1e-3 * 0.2 * $tauv * 1e-9)
echo "gm_follower_ms = $&gm_follower_ms"
echo "r2_ratio = $&r2_ratio"
* .save above keeps the transient small; the noise run needs everything
save all
noise v(mp3,mn3) vd3 dec 20 1k 1g
setplot noise2
let noise_m_uv = inoise_total * 1e6
echo "noise_m_uv = $&noise_m_uv"
.endc
.end
