* ----------------------------------------------------------------------------------------
* comp1.spice -- leading-edge arming comparator
* ----------------------------------------------------------------------------------------
* comp1: COMP1, the leading-edge arming comparator of fandcf.
* c1 = avdd when (f_p - f_n) > Gf*(thd - thr), Gf = gm(thd/thr pair)/gm(f pair) = 0.96, so a
* threshold of vth/10 given on thd - thr is input-referred at the inp/inn pins (inamp and
* followers give 0.964 from the pins to f at tt).
* Signal path, every stage continuous-time with a bounded or resistive output:
*   preamp 1   PMOS f pair + PMOS threshold-injection pair on shared poly loads (d1, d2)
*   preamp 2   PMOS pair, poly loads to avss (e_a, e_b, ~0.3 V)
*   level up   PMOS source followers (h_a, h_b, ~1.0 V), body at source
*   stages 3-5 NMOS pairs, poly loads to avdd (o3..o5, ~avdd - 0.35 V): NMOS gm/C is ~1.6x
*              that of PMOS, so the gain after preamp 2 costs ~70 ps a stage (gain 3..4)
*   decision   NMOS pair into a PMOS mirror (ga diode, gb out); replica stage y = PMOS copy (1.5x)
*              of the mirror on gb against a sink of half the tail, so y crosses near gb = ga;
*              two inverters to c1 (no latch)
* Delay budget at ss_hot on the 20 mV ramp (1.93 mV/ns at f): input RC 0.1 ns, preamp 1 0.63
* (its drains carry ~300 fF of the two 0.5-mm-wide pairs on ~1.6 kOhm: gm/C of preamp 1 is the
* limit), preamp 2 0.13, follower + stage 3 0.13, stages 4-5 0.15, decision + inverters 0.4:
* 1.56 ns from the threshold crossing to c1 (1.38 ns at tt, 1.18 ff_hot, 1.57 ss_cold) at
* milestone 1.  Milestone 2 doubled the preamp-2 pair and made the stage-3 pair four times as
* wide, for the whole COMP1 path's offset against the vth pin's range (one of 30 trim samples
* needed vth = -103 mV for a 0 mV threshold, beyond the pin's -100 mV): comp1 bench delay at
* 20 mV 1.94 ns ss_hot, 1.74 tt, 1.52 ff_hot, 1.98 ss_cold (the arming rows judge it: 1.24 ns
* of margin at ss_hot, 0.5 needed).  Rising-threshold sigma of COMP1 alone 2.1 mV pin-referred
* (comp1 bench, 30 samples at tt; 2.7 mV at milestone 1), inside the vth range.
* Hysteresis: while c1 is high 3.5 uA is steered into d2, which holds the decision and lowers
* the falling threshold by I/gm(f pair) (~3 mV pin-referred); while c1 is low the current goes
* to avss, so the rising threshold is unchanged.
* pfet_01v8 gates at signal levels use L = 0.15 um: the kit's |Vth| of pfet_01v8 rises from
* ~0.65 V at L = 0.15 um to ~0.8 V at 0.18 and ~1.0 V at L >= 0.5, which leaves no headroom for
* a PMOS pair at the f common mode (0.60 V ss_cold .. 1.09 V ff_hot).
* Bias: 20 uA flows out of ib from the diode-connected PMOS XMB; PMOS sources mirror it (unit
* W/L = 20 per 20 uA, L = 1 um for ratio accuracy); one unit into XNB gives the NMOS sinks
* (unit nfet W/L = 4/0.5 per 20 uA: Vdsat ~0.15 V, so the stage-3 tail keeps > 50 mV of margin
* at ff_hot, where the followers put h at only ~0.84 V).
* Junction areas from the finger rule (0.29 um diffusion): ad = int((nf+1)/2)*W/nf*0.29,
* as = (int(nf/2)+1)*W/nf*0.29 for even nf.
* Ports: f_p f_n (input, CM 0.60..1.09 V over corners), thd thr (threshold, near avss),
* c1 (output, avdd/avss), ib (bias, 20 uA out of the pin), avdd, avss. About 0.82 mA.
* In fandcf the bias block draws 16 uA from ib (constant-gm, 0.8 of a unit): every current
* written beside a device below is then 0.8 of it (0.66 mA in all at tt), thresholds and
* hysteresis keep their ratios.
.subckt comp1 f_p f_n thd thr c1 ib avdd avss

* ---- bias ----
* diode of the 20 uA reference, one unit; W/L = 20 puts the tails' Vdsat near 0.15 V
XMB ib ib avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* one unit (20 uA) into the NMOS reference diode
XMP nb ib avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* NMOS reference diode, 4/0.5 at 20 uA; L = 0.5 so the sinks copy it closely
XNB nb nb avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ---- preamp 1 (0.39 mA) ----
* f-pair tail, 10 units = 200 uA: preamp 1's gm/C sets most of the delay, so it gets half the current
XMT1 s1 ib avdd avdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5
* injection tail, 9.6 units = 192 uA: 0.96 x the f-pair current, with 0.96 x its width below
XMT2 si ib avdd avdd sky130_fd_pr__pfet_01v8 w=192 l=1 nf=10 ad=27.84 as=33.41 pd=194.9 ps=233.9
* f pair: WL = 81 um^2 per device (R6: path offset inside the vth range); 100 uA in W/L = 3600 is
* weak inversion, gm/Id ~13/V at ss_hot
XM1 d1 f_p s1 s1 sky130_fd_pr__pfet_01v8 w=540 l=0.15 nf=36 ad=78.3 as=82.65 pd=550.4 ps=581
* f pair, second device (separate instance: own mismatch draw)
XM2 d2 f_n s1 s1 sky130_fd_pr__pfet_01v8 w=540 l=0.15 nf=36 ad=78.3 as=82.65 pd=550.4 ps=581
* injection pair: 0.96 x the f-pair W at 0.96 x its current, same type, L and current density,
* so gm(inj)/gm(f) = 0.96 = Gf; gates at thd/thr near avss, drains at d (Vsd >= 0.2 V)
XM3 d1 thr si si sky130_fd_pr__pfet_01v8 w=518.4 l=0.15 nf=36 ad=75.17 as=79.34 pd=528.8 ps=558.2
* injection pair, second device
XM4 d2 thd si si sky130_fd_pr__pfet_01v8 w=518.4 l=0.15 nf=36 ad=75.17 as=79.34 pd=528.8 ps=558.2
* load ~1.6 kOhm: 196 uA puts d at ~0.3 V (injection pair saturated, preamp 2 input in range),
* gain 1.4; w = 5.73 x l = 28.7 for 0.23 % pair sigma (~0.4 mV at f)
XR1 d1 avss avss sky130_fd_pr__res_high_po w=5.73 l=28.7
* load, second device
XR2 d2 avss avss sky130_fd_pr__res_high_po w=5.73 l=28.7

* ---- preamp 2 (0.10 mA) ----
* tail, 5 units = 100 uA
XT2 s2 ib avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=2 ad=14.5 as=29 pd=100.6 ps=201.2
* pair 120/0.15 (18 um^2, 1.95 mV pair sigma, /1.4 at f): twice milestone 1's 60/0.15, for the path
* offset against the vth pin's range (R6); its load on d slows preamp 1, which the arming margin affords
XP2a e_a d1 s2 s2 sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9
* pair, second device
XP2b e_b d2 s2 s2 sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9
* load ~5.9 kOhm: 50 uA puts e at ~0.28 V, which the followers lift into the NMOS stages' range
XR2a e_a avss avss sky130_fd_pr__res_high_po w=1.41 l=27
* load, second device
XR2b e_b avss avss sky130_fd_pr__res_high_po w=1.41 l=27

* ---- level shift: PMOS source followers (2 x ~40 uA) ----
* current source W/L = 40 (~40 uA); L = 0.5 keeps its drain capacitance on h small
XTFa h_a ib avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* current source, second side
XTFb h_b ib avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* follower 30/0.15 (4.5 um^2: its offset over preamps 1-2 gain ~4 is ~1 mV at f), body at source
XFa avss e_a h_a h_a sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
* follower, second side
XFb avss e_b h_b h_b sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* ---- stages 3-5: NMOS pairs, poly loads to avdd ----
* stage-3 tail, 3 NMOS units = 60 uA
XT3 t3 nb avss avss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* stage-3 pair 40/0.15 (6 um^2, 1.94 mV pair sigma, /3.6 at f; 10/0.15 at milestone 1 gave 3.9 mV,
* the path offset's second term); gain ~4; a lower Vgs at the same current also lifts t3
XN3a o3a h_a t3 avss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* stage-3 pair, second device
XN3b o3b h_b t3 avss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* load ~11.7 kOhm at 30 uA: o3 ~0.35 V below avdd; w = 0.35 for the least capacitance
XR3a o3a avdd avss sky130_fd_pr__res_high_po w=0.35 l=10.7
* load, second device
XR3b o3b avdd avss sky130_fd_pr__res_high_po w=0.35 l=10.7
* stage-4 tail, 2 units = 40 uA
XT4 t4 nb avss avss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* stage-4 pair 2/0.15: behind a gain of ~15 its offset matters little (8/0.15 took 0.5 mV off a
* 10 mV sample but put the decided pair 6 mV under Vdsat at ff_hot: headroom rule); gain ~3, ~70 ps
XN4a o4a o3a t4 avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage-4 pair, second device
XN4b o4b o3b t4 avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load ~17.5 kOhm at 20 uA (0.35 V drop)
XR4a o4a avdd avss sky130_fd_pr__res_high_po w=0.35 l=16
* load, second device
XR4b o4b avdd avss sky130_fd_pr__res_high_po w=0.35 l=16
* stage-5 tail, 2 units = 40 uA
XT5 t5 nb avss avss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* stage-5 pair 2/0.15, as stage 4
XN5a o5a o4a t5 avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage-5 pair, second device
XN5b o5b o4b t5 avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load ~14 kOhm at 20 uA: the fully steered side stays 0.57 V under avdd, so the
* decision pair's lower gate keeps the tail XT9 saturated (+600 mV in, fs_hot)
XR5a o5a avdd avss sky130_fd_pr__res_high_po w=0.35 l=13
* load, second device
XR5b o5b avdd avss sky130_fd_pr__res_high_po w=0.35 l=13

* ---- decision: NMOS pair into a PMOS mirror, replica stage, inverters ----
* gb idles near avdd (o5a above o5b before the threshold) and falls when the input crosses it.
* tail, 2 units = 40 uA
XT9 t9 nb avss avss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* pair 2/0.15 at 20 uA: small load on stage 5
XD1 ga o5a t9 avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair, second device (drives gb)
XD2 gb o5b t9 avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror diode 2/0.15: ga ~avdd - 0.75 V, light capacitance
XQ1 ga ga avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror output, matched to XQ1
XQ2 gb ga avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica: 1.5 x XQ1 against the 20 uA sink: y rises hard (PMOS overdrive) as gb falls through ga;
* it and the low-trip inverter fire a little before gb = ga: -0.02 mV at f (tt, ss), -0.27 at ff_hot
XQ3 y gb avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* sink, one NMOS unit = 20 uA, half the tail (the diode's current at balance); holds y low at idle
XS3 y nb avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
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
* source 3.5/1 = 3.5 uA: falling threshold 2.8..3.5 mV (pin) below the rising one over corners
XMH hs ib avdd avdd sky130_fd_pr__pfet_01v8 w=3.5 l=1 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* on while c1 is high: the 3.5 uA goes into d2, holding the decision
XMS1 d2 c1b hs avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* on while c1 is low: the 3.5 uA goes to avss, so the rising threshold is unchanged
XMS2 avss c1 hs avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comp1
