* ----------------------------------------------------------------------------------------
* comp1.spice -- leading-edge arming comparator
* ----------------------------------------------------------------------------------------
* comp1: COMP1, the leading-edge arming comparator of fandcf.
* c1 = avdd when (f_p - f_n) > Gf*(thd - thr), Gf = gm(thd/thr pair)/gm(f pair) = 0.96, so a
* threshold of vth/10 given on thd - thr is input-referred at the inp/inn pins (inamp and
* followers give 0.964 from the pins to f at tt).
* Signal path, every stage continuous-time with a bounded or resistive output:
*   preamp 1   PMOS f pair + PMOS threshold-injection pair on shared poly loads (d1, d2)
*   preamp 2   PMOS pair, poly loads to avss (e_a, e_b, ~0.33 V)
*   level up   PMOS source followers (h_a, h_b, ~1.0 V), body at source
*   stages 3-5 NMOS pairs, poly loads to avdd (o3..o5, ~avdd - 0.4 V): NMOS gm/C is ~1.6x
*              that of PMOS, so the gain after preamp 2 costs ~70 ps a stage (gain 3..4)
*   decision   NMOS pair into a PMOS mirror (ga diode, gb out); replica stage y = PMOS copy (1.5x)
*              of the mirror on gb against a sink of half the tail, so y crosses near gb = ga;
*              two inverters to c1 (no latch)
* Current share: every branch runs at about half the current of a 0.82 mA cut, its widths
* scaled by 0.53 and its loads by the inverse of its current, so the drops, gains and RC of
* each stage hold. The wiring and the fixed loads do not scale. The f pair, the injection pair,
* the preamp-2 pair and the followers keep their full widths for the path's offset (R6), so
* preamp 1's RC doubles.
* Delay from the threshold crossing to c1 on the 20 mV ramp (1.93 mV/ns at f), comp1 bench:
* 2.57 ns tt, 2.84 ns ss_hot. Most of it is preamp 1, whose drains carry the two 540 um pairs
* and preamp 2's gates on 3.4 kOhm. The arming rows judge it (0.5 ns of margin needed, 0.87 ns
* left at ff_lowv_hot).
* Rising-threshold sigma of COMP1 alone 2.49 mV pin-referred (comp1 bench, 30 samples at tt),
* well inside what the vth pin's range can set up (R6).
* Hysteresis: while c1 is high 2.1 uA is steered into d2, which holds the decision and lowers
* the falling threshold by I/gm(f pair) (~3 mV pin-referred); while c1 is low the current goes
* to avss, so the rising threshold is unchanged.
* pfet_01v8 gates at signal levels use L = 0.15 um: the kit's |Vth| of pfet_01v8 rises from
* ~0.65 V at L = 0.15 um to ~0.8 V at 0.18 and ~1.0 V at L >= 0.5, which leaves no headroom for
* a PMOS pair at the f common mode (0.60 V ss_cold .. 1.09 V ff_hot).
* Bias: 20 uA flows out of ib from the diode-connected PMOS XMB; PMOS sources mirror it at
* L = 1 um (about 0.97 uA per um of width); half a unit into XNB gives the NMOS sinks (4 uA
* per um at L = 0.5: Vdsat ~0.15 V, so the stage-3 tail keeps > 50 mV of margin at fs_hot,
* its tightest corner).
* Junction areas from the finger rule (0.29 um diffusion): ad = int((nf+1)/2)*W/nf*0.29,
* as = (int(nf/2)+1)*W/nf*0.29 for even nf.
* Ports: f_p f_n (input, CM 0.60..1.09 V over corners), thd thr (threshold, near avss),
* c1 (output, avdd/avss), ib (bias, 20 uA out of the pin), avdd, avss. About 0.43 mA.
* In fandcf the bias block draws 16 uA from ib (constant-gm, 0.8 of a unit): every current
* written beside a device below is then 0.8 of it (0.35 mA in all at tt), thresholds and
* hysteresis keep their ratios.
.subckt comp1 f_p f_n thd thr c1 ib avdd avss

* ---- bias ----
* diode of the 20 uA reference, one unit; W/L = 20 puts the tails' Vdsat near 0.15 V
XMB ib ib avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* half a unit (10 uA) into the NMOS reference diode
XMP nb ib avdd avdd sky130_fd_pr__pfet_01v8 w=9.1 l=1 nf=2 ad=1.3195 as=2.639 pd=9.68 ps=19.36
* NMOS reference diode, 2.6/0.5 at 10 uA; L = 0.5 so the sinks copy it closely
XNB nb nb avss avss sky130_fd_pr__nfet_01v8 w=2.6 l=0.5 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36

* ---- preamp 1 (0.19 mA) ----
* f-pair tail, 95 uA: preamp 1's gm/C sets most of the delay, so it gets near half the current
XMT1 s1 ib avdd avdd sky130_fd_pr__pfet_01v8 w=97.5 l=1 nf=10 ad=14.1375 as=16.965 pd=100.4 ps=120.48
* injection tail, 0.96 x the f-pair tail's width, with 0.96 x the f pair's width below
XMT2 si ib avdd avdd sky130_fd_pr__pfet_01v8 w=93.6 l=1 nf=10 ad=13.572 as=16.2864 pd=96.5 ps=115.8
* f pair 540/0.15: WL = 81 um^2 per device (0.95 mV pair sigma, R6); 47 uA in W/L = 3600 is
* weak inversion
XM1 d1 f_p s1 s1 sky130_fd_pr__pfet_01v8 w=540 l=0.15 nf=36 ad=78.3 as=82.65 pd=550.44 ps=581.02
* f pair, second device (separate instance: own mismatch draw)
XM2 d2 f_n s1 s1 sky130_fd_pr__pfet_01v8 w=540 l=0.15 nf=36 ad=78.3 as=82.65 pd=550.44 ps=581.02
* injection pair: 0.96 x the f-pair W at 0.96 x its current, same type, L and current density,
* so gm(inj)/gm(f) = 0.96 = Gf; gates at thd/thr near avss, drains at d (Vsd >= 0.2 V)
XM3 d1 thr si si sky130_fd_pr__pfet_01v8 w=518.4 l=0.15 nf=36 ad=75.168 as=79.344 pd=528.84 ps=558.22
* injection pair, second device
XM4 d2 thd si si sky130_fd_pr__pfet_01v8 w=518.4 l=0.15 nf=36 ad=75.168 as=79.344 pd=528.84 ps=558.22
* load ~3.4 kOhm: 95 uA puts d at ~0.32 V (injection pair saturated, preamp 2 input in range),
* gain 1.4; w = 2.85 x l = 28.55 for 0.32 % pair sigma (~0.55 mV at f)
XR1 d1 avss avss sky130_fd_pr__res_high_po w=2.85 l=28.55
* load, second device
XR2 d2 avss avss sky130_fd_pr__res_high_po w=2.85 l=28.55

* ---- preamp 2 (47 uA) ----
* tail, 47 uA
XT2 s2 ib avdd avdd sky130_fd_pr__pfet_01v8 w=49.5 l=1 nf=2 ad=7.1775 as=14.355 pd=50.08 ps=100.16
* pair 120/0.15 (18 um^2, 1.9 mV pair sigma, /1.4 at f): full width at half the current for
* the path offset against the vth pin's range (R6); 120 um against 84 um costs 0.18 ns at tt
XP2a e_a d1 s2 s2 sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9
* pair, second device
XP2b e_b d2 s2 s2 sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9
* load ~14.3 kOhm: 24 uA puts e at ~0.33 V, high enough that h keeps the stage-3 tail saturated
* at fs_hot
XR2a e_a avss avss sky130_fd_pr__res_high_po w=0.69 l=29.2
* load, second device
XR2b e_b avss avss sky130_fd_pr__res_high_po w=0.69 l=29.2

* ---- level shift: PMOS source followers (2 x 29 uA) ----
* current source W/L = 19 (~29 uA); L = 0.5 keeps its drain capacitance on h small
XTFa h_a ib avdd avdd sky130_fd_pr__pfet_01v8 w=9.4 l=0.5 nf=2 ad=1.363 as=2.726 pd=9.98 ps=19.96
* current source, second side
XTFb h_b ib avdd avdd sky130_fd_pr__pfet_01v8 w=9.4 l=0.5 nf=2 ad=1.363 as=2.726 pd=9.98 ps=19.96
* follower 30/0.15 (4.5 um^2: its offset over preamps 1-2 gain ~4 is ~1 mV at f), body at source
XFa avss e_a h_a h_a sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* follower, second side
XFb avss e_b h_b h_b sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* ---- stages 3-5: NMOS pairs, poly loads to avdd ----
* stage-3 tail, 36 uA
XT3 t3 nb avss avss sky130_fd_pr__nfet_01v8 w=8.03 l=0.5 nf=2 ad=1.1643 as=2.3287 pd=8.61 ps=17.22
* stage-3 pair 21.2/0.15 (3.2 um^2, 2.7 mV pair sigma, /3.6 at f); gain ~4; its drain
* capacitance sits on o3's 23 kOhm, so it scales with its current
XN3a o3a h_a t3 avss sky130_fd_pr__nfet_01v8 w=21.2 l=0.15 nf=4 ad=3.074 as=4.611 pd=22.36 ps=33.54
* stage-3 pair, second device
XN3b o3b h_b t3 avss sky130_fd_pr__nfet_01v8 w=21.2 l=0.15 nf=4 ad=3.074 as=4.611 pd=22.36 ps=33.54
* load ~23 kOhm at 18 uA: o3 ~0.4 V below avdd; w = 0.35 for the least capacitance
XR3a o3a avdd avss sky130_fd_pr__res_high_po w=0.35 l=22.37
* load, second device
XR3b o3b avdd avss sky130_fd_pr__res_high_po w=0.35 l=22.37
* stage-4 tail, 22 uA
XT4 t4 nb avss avss sky130_fd_pr__nfet_01v8 w=5.26 l=0.5 nf=2 ad=0.7627 as=1.5254 pd=5.84 ps=11.68
* stage-4 pair 1.06/0.15: behind a gain of ~15 its offset matters little, and a wider pair sits
* closer to Vdsat when decided at ff_hot (headroom rule); gain ~3, ~70 ps
XN4a o4a o3a t4 avss sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
* stage-4 pair, second device
XN4b o4b o3b t4 avss sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
* load ~34 kOhm at 11 uA (0.37 V drop)
XR4a o4a avdd avss sky130_fd_pr__res_high_po w=0.35 l=32.96
* load, second device
XR4b o4b avdd avss sky130_fd_pr__res_high_po w=0.35 l=32.96
* stage-5 tail, 23 uA
XT5 t5 nb avss avss sky130_fd_pr__nfet_01v8 w=5.26 l=0.5 nf=2 ad=0.7627 as=1.5254 pd=5.84 ps=11.68
* stage-5 pair 1.06/0.15, as stage 4
XN5a o5a o4a t5 avss sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
* stage-5 pair, second device
XN5b o5b o4b t5 avss sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
* load ~25.6 kOhm at 23 uA: the fully steered side stays ~0.6 V under avdd, so the
* decision pair's lower gate keeps the tail XT9 saturated (+600 mV in, fs_hot)
XR5a o5a avdd avss sky130_fd_pr__res_high_po w=0.35 l=24.72
* load, second device
XR5b o5b avdd avss sky130_fd_pr__res_high_po w=0.35 l=24.72

* ---- decision: NMOS pair into a PMOS mirror, replica stage, inverters ----
* gb idles near avdd (o5a above o5b before the threshold) and falls when the input crosses it.
* tail, 23 uA
XT9 t9 nb avss avss sky130_fd_pr__nfet_01v8 w=5.26 l=0.5 nf=2 ad=0.7627 as=1.5254 pd=5.84 ps=11.68
* pair 1.06/0.15 at 11 uA: small load on stage 5
XD1 ga o5a t9 avss sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
* pair, second device (drives gb)
XD2 gb o5b t9 avss sky130_fd_pr__nfet_01v8 w=1.06 l=0.15 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
* mirror diode 1.06/0.15, light capacitance
XQ1 ga ga avdd avdd sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
* mirror output, matched to XQ1
XQ2 gb ga avdd avdd sky130_fd_pr__pfet_01v8 w=1.06 l=0.15 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7
* replica: 1.5 x XQ1 against the sink of half the tail: y rises hard (PMOS overdrive) as gb
* falls through ga; it and the low-trip inverter fire a little before gb = ga
XQ3 y gb avdd avdd sky130_fd_pr__pfet_01v8 w=1.59 l=0.15 nf=1 ad=0.4611 as=0.4611 pd=3.76 ps=3.76
* sink, 11 uA, half the tail (the diode's current at balance); holds y low at idle
XS3 y nb avss avss sky130_fd_pr__nfet_01v8 w=2.63 l=0.5 nf=2 ad=0.3813 as=0.7627 pd=3.21 ps=6.42
* inverter 1, NMOS-heavy (trip ~0.6 V): y rises from avss, so a low trip shortens its travel
XI0P z0 y avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* its NMOS half, 3x wide
XI0N z0 y avss avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* output inverter, PMOS-heavy: c1's rising edge is the timed one; drives andout, c1b and XMS2
XI1P c1 z0 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its NMOS half, minimum
XI1N c1 z0 avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* c1b for the hysteresis switch: minimum inverter
XI9P c1b c1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* its NMOS half
XI9N c1b c1 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- hysteresis ----
* source 1.24/1 = 2.1 uA, scaled with the f pair's gm: falling threshold 3.1 mV (pin) below
* the rising one at tt, 3.4 mV at ss_hot
XMH hs ib avdd avdd sky130_fd_pr__pfet_01v8 w=1.24 l=1 nf=1 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
* on while c1 is high: the current goes into d2, holding the decision
XMS1 d2 c1b hs avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* on while c1 is low: the current goes to avss, so the rising threshold is unchanged
XMS2 avss c1 hs avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comp1
