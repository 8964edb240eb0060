* ----------------------------------------------------------------------------------------
* diff.spice -- differentiator: NMOS followers and the lattice's MIM capacitors
* ----------------------------------------------------------------------------------------
* diff: fandcf differentiator. NMOS source followers f_p <- o_p, f_n <- o_n,
* each 0.55 mA from a sink mirrored (x27.5) from the 20 uA that flows into ib;
* MIM C = 2.7 pF (four 0.67 pF units per side) from f_p to m_p and f_n to m_n.
* With the mixer's R (cells/mix.spice) this is the all-pass lattice
* m = f (s tau - 1)/(s tau + 1), tau ~ 3.6 ns.
* Followers: nfet_01v8 with body tied to source (own p-well), no body effect,
* gain ~0.96; R_o = 1/gm ~ 101 ohm; 2 R_o C / 0.2 tau (R2) is 0.74 at tt and 0.90 at
* ss_hot, the most of the locked corners (lattice bench, r2_ratio).
* Second cut, for noise: above ~500 MHz a follower's output impedance rises from
* 1/gm toward the inamp's R_L (zero at 1/(R_L C_gs)), and its own and its sink's noise
* currents rise with it. Minimum L (0.15, was 0.3) halves C_gs per gm: followers
* 136 -> 74 uV, sinks 124 -> 63 uV at m (tt, input-referred, with the new inamp). More follower current
* with more width did not help (C_gs grows with gm). Sinks at L = 2.8 (was 1): lower
* gm/I (5.8 mS at 0.7 mA), so less noise current, with the headroom left at ss_cold.
* f common mode = o common mode - Vgs = avdd - 0.32 V - Vgs(0.55 mA):
* 0.84 V tt, 0.58 V ss_cold, 0.69 V ss_hot, 1.11 V ff_hot (avdd - f = 0.87..1.04 V).
* Third cut (the design review, R14): 0.7 -> 0.55 mA a side, follower and sink widths
* scaled with the current (same current density, so the same Vgs and f common mode, within
* 2 mV at every corner): -0.3 mA, -0.54 mW at tt; noise 293 -> 305 uV tt, 272 -> 282 ss_cold,
* 312 -> 327 ss_hot (limit 400); 0.5 mA would give gm 8.4 mS at ss_hot, under the 8.6 mS
* that R2 asks with 2.4 pF and tau = 2.8 ns.
.subckt diff o_p o_n f_p f_n m_p m_n ib avdd avss

* bias diode: two 4 um fingers (2.5 uA/um) take the 20 uA from ib; L as the sinks' so the ratio holds
XMB ib ib avss avss sky130_fd_pr__nfet_01v8 w=8 l=2.8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* sink for f_p: 55 fingers of the diode's 4 um = 0.55 mA; L=2.8: low gm/I (noise current), vdsat 0.21 V leaves
* Vds - vdsat = 69 mV at ss_cold with the inputs at 1.1 V -/+ 0.3 V (limit 50 mV);
* one wide device (nf, not m) so its mismatch averages over WL = 616 um2 (sink mismatch is follower offset)
XMSP f_p ib avss avss sky130_fd_pr__nfet_01v8 w=220 l=2.8 nf=55 ad=32.48 as=32.48 pd=240.24 ps=240.24
* sink for f_n: same as f_p (separate instance)
XMSN f_n ib avss avss sky130_fd_pr__nfet_01v8 w=220 l=2.8 nf=55 ad=32.48 as=32.48 pd=240.24 ps=240.24

* follower p: W/L=240/0.15 gives gm ~9.9 mS at 0.55 mA (R2: >= 8.6 mS), the second cut's 300/0.15 current density
* (same Vgs, same f); L=0.15 halves the gate area of x/0.3 (HF noise); regular Vt keeps f low for the PMOS comparators
XMFP avdd o_p f_p f_p sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
* follower n: same as p (separate instance)
XMFN avdd o_n f_n f_n sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

* lattice C, p side: 4 x 0.67 pF (2 fF/um2 x 18.19+0.15 squared); 2.7 pF so that COMP2's input, the
* mixer and the m route stay under 0.15 of C in the top level (alpha bench; R21, R27); top plate (c0) on the high-impedance m node,
* bottom plate (met3) on the low-impedance follower output; units for a common-centroid array
XCP1 m_p f_p sky130_fd_pr__cap_mim_m3_1 w=18.19 l=18.19
* lattice C, p side, unit 2
XCP2 m_p f_p sky130_fd_pr__cap_mim_m3_1 w=18.19 l=18.19
* lattice C, p side, unit 3
XCP3 m_p f_p sky130_fd_pr__cap_mim_m3_1 w=18.19 l=18.19
* lattice C, p side, unit 4
XCP4 m_p f_p sky130_fd_pr__cap_mim_m3_1 w=18.19 l=18.19
* lattice C, n side, unit 1: same as p
XCN1 m_n f_n sky130_fd_pr__cap_mim_m3_1 w=18.19 l=18.19
* lattice C, n side, unit 2
XCN2 m_n f_n sky130_fd_pr__cap_mim_m3_1 w=18.19 l=18.19
* lattice C, n side, unit 3
XCN3 m_n f_n sky130_fd_pr__cap_mim_m3_1 w=18.19 l=18.19
* lattice C, n side, unit 4
XCN4 m_n f_n sky130_fd_pr__cap_mim_m3_1 w=18.19 l=18.19

.ends diff
