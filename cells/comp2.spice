* comp2: COMP2 of fandcf, the zero-crossing comparator of the CFD sum m = m_p - m_n.
* Three continuous-time preamps (pfet_01v8 pairs, res_high_po loads), a differential-to-
* single-ended stage (inputs d_p, d_n), a clamped gain stage and an inverter; no latch,
* no hysteresis.
* c2 = avdd when (m_p - m_n) + k*(ofd - ofr) < 0, avss otherwise; k = gm(inj)/gm(main).
* ib: 20 uA flows OUT of ib (into the bias block's NMOS sink) from the diode XPB.
* Every stage inverts per side: the drain a gate drives is the opposite-sign output, so
* (o1_p - o1_n) = +A1*(m_p - m_n) and so on to (d_p - d_n).
* Pairs sit in their own n-well with body at the common source: sky130 pfet_01v8 |Vth| is
* about 0.65 V at L = 0.15 (0.9 V at L = 0.25), so only L = 0.15 and no body effect fit
* a low input common mode under a 1.62 V supply: the main tail keeps Vsd >= 0.18 V down to
* the front end's 0.6 V common mode at ss_cold (1.62 V, 0 C).
* Second cut: stage 1 at twice the current (noise), stages 2-3 and the back end at 1.7 to
* 2.7 times the current into lower loads (same gain, shorter time constants: walk), a back end
* whose pull-up and pull-down copy the mirror at its own Vds (cascodes XD10, XK10), which
* holds the systematic offset within +/-40 uV over corners.
* Current: 2.48 mA at tt (stage 1 1.53, stages 2-3 0.63, back end 0.2, inverters 0.12).
* Junction areas from the kit's finger rule (0.29 um diffusion): ad = int((nf+1)/2)*W/nf*0.29.
.subckt comp2 m_p m_n ofd ofr c2 ib avdd avss

* ---- bias: 20 uA reference, PMOS mirror unit W/L = 20/1 per 20 uA ----
* diode: unit 20/1 sets 1 uA/sq, Vdsat ~0.15 V in the tails; L = 1 for low CLM
XPB ib ib avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* ---- stage 1: main pair, offset-injection pair, poly loads (1.53 mA) ----
* main tail: 42 units = 0.84 mA nominal (0.79 at its Vsd ~0.28 V, 0.18 V at ss_cold);
* twice the first cut: stage-1 noise power halves (it is most of comp2's noise)
XT1 cs1 ib avdd avdd sky130_fd_pr__pfet_01v8 w=840 l=1 nf=56 ad=121.8 as=126.1 pd=856.2 ps=886.8
* main pair: WL = 40.5 um^2 each (sigma 0.92 mV/device), L = 0.15 for the lowest |Vth|;
* 0.4 mA in W/L = 1800: moderate inversion, gm 5.5 mS (gm/Id ~14/V); width kept for C_in
XM1 o1_n m_p cs1 cs1 sky130_fd_pr__pfet_01v8 w=270 l=0.15 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8
* main pair, second device (separate instance: own mismatch draw)
XM2 o1_p m_n cs1 cs1 sky130_fd_pr__pfet_01v8 w=270 l=0.15 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8
* injection tail: 38 units = 0.76 mA (0.74 at Vsd ~0.8 V): k = gm_inj/gm_main ~ 0.9
XT0 cs0 ib avdd avdd sky130_fd_pr__pfet_01v8 w=760 l=1 nf=52 ad=110.2 as=114.4 pd=775.1 ps=804.9
* injection pair: WL = 81 um^2 each; L = 0.3 (not 0.18 at W = 540) halves its width and
* its drain capacitance on o1 (stage-1 pole); W/L = 900 at the main pair's current per
* device keeps gm/Id alike (k 0.89..0.96 over corners); gates at ofd/ofr
XI1 o1_n ofd cs0 cs0 sky130_fd_pr__pfet_01v8 w=270 l=0.3 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8
* injection pair, second device
XI2 o1_p ofr cs0 cs0 sky130_fd_pr__pfet_01v8 w=270 l=0.3 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8
* stage-1 load: 0.77 mA x ~0.42 kOhm = 0.32 V CM (the injection drains keep Vsd > 0.5 V
* at ff_hot with L = 0.3); gain A1 ~2.3 keeps stage 2's noise down at ss_hot; each load
* is two kit-width units of 5.73 x 13.61 in parallel (0.845 kOhm each, head included: the
* first cut's 11.46 x 13.6), 156 um^2 a load for a pair dR/R sigma near 0.25% (R17)
XR1A o1_p avss avss sky130_fd_pr__res_high_po w=5.73 l=13.61
* stage-1 load o1_p, second unit (separate instance: own mismatch draw)
XR1B o1_p avss avss sky130_fd_pr__res_high_po w=5.73 l=13.61
* stage-1 load o1_n, first unit
XR2A o1_n avss avss sky130_fd_pr__res_high_po w=5.73 l=13.61
* stage-1 load o1_n, second unit
XR2B o1_n avss avss sky130_fd_pr__res_high_po w=5.73 l=13.61

* ---- stage 2 (0.4 mA) ----
* tail: 20 units = 0.4 mA (was 0.15): 2.7x the current against stage 2's own noise (the
* largest comp2 term at ss_hot), at a third of the load R: a third of the o2 time constant
XT2 cs2 ib avdd avdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=26 ad=58 as=62.46 pd=407.5 ps=438.9
* pair: W/L = 160/0.25 (40 um^2: 1.3 mV pair sigma, /A1 ~2.3 at the input) at 0.2 mA;
* L = 0.25 cuts gds 4x against L = 0.15; ~0.3 pF on stage 1 (80 ps of delay, no walk)
XM3 o2_n o1_p cs2 cs2 sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* pair, second device
XM4 o2_p o1_n cs2 cs2 sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* load: 0.2 mA x ~1.45 kOhm = 0.29 V CM (next tail's headroom); kit width 5.73 x 24.18
* (1.444 kOhm with its head, as the first cut's 4 x 16.5; R17): 0.3% pair
XR3 o2_p avss avss sky130_fd_pr__res_high_po w=5.73 l=24.18
* load, second device
XR4 o2_n avss avss sky130_fd_pr__res_high_po w=5.73 l=24.18

* ---- stage 3 (0.25 mA), outputs d_p, d_n ----
* tail: 12.5 units = 0.25 mA (was 0.15): a shorter d time constant at the same gain
XT3 cs3 ib avdd avdd sky130_fd_pr__pfet_01v8 w=250 l=1 nf=16 ad=36.25 as=40.78 pd=254.6 ps=286.5
* pair: W/L = 40/0.25 (10 um^2: 2.6 mV pair sigma, /A1A2 ~6 at the input) at 0.125 mA
XM5 d_n o2_p cs3 cs3 sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* pair, second device
XM6 d_p o2_n cs3 cs3 sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* load: 0.125 mA x ~2.3 kOhm = 0.29 V CM, kit width 2.85 x 19.31 (2.347 kOhm with its
* head, as the first cut's 2 x 13.2; R17), behind gain ~6, tau ~0.1 ns
XR5 d_p avss avss sky130_fd_pr__res_high_po w=2.85 l=19.31
* load, second device
XR6 d_n avss avss sky130_fd_pr__res_high_po w=2.85 l=19.31
* CM tap of d (~40 kOhm each side, 20x the load: ~2.5% of stage-3 gain), gate of XD10
XRT1 d_p dcm avss sky130_fd_pr__res_high_po w=0.35 l=40
* CM tap, second half
XRT2 d_n dcm avss sky130_fd_pr__res_high_po w=0.35 l=40

* ---- differential-to-single-ended stage (120 uA): PMOS pair, NMOS mirror ----
* x rises when d_p < d_n (m < 0): M8 (on x) takes d_p, the mirror diode side takes d_n.
* Every node from here on is resistive (short time constant, bounded swing): a high-
* impedance node integrates the positive lobe and recovers in a slope-dependent time.
* tail: 6 units = 0.12 mA (was 60 uA): twice the gm into half the clamp, x twice as fast
XT4 cs4 ib avdd avdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=8 ad=17.4 as=21.75 pd=122.3 ps=152.9
* pair: W/L = 12/0.2 at 60 uA (5.4 mV pair sigma, /A1A2A3 ~15), small load on stage 3
XM7 xa d_n cs4 cs4 sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* pair, second device (drives x)
XM8 x d_p cs4 cs4 sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* mirror diode: lvt W/L = 6/0.3 at 60 uA puts xa near 0.67 V (0.8 V with nfet_01v8),
* the room XK10 needs under y at ss_cold; lvt sigma 5.5 mV x 10 gm/Id is /A1A2A3 small
XN1 xa xa avss avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* mirror output, matched to XN1
XN2 x xa avss avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* swing clamp x to xa (~7 kOhm): no current at balance (no offset), bounds x to +/-I*R,
* tau = R*C(x) ~ 0.1 ns; w = 0.69 keeps its capacitance small
XRC x xa avss sky130_fd_pr__res_high_po w=0.69 l=15

* ---- clamped gain stage: y = ya when x = xa, i.e. c2 at its trip at balance ----
* Balance needs the pull-up to equal the pull-down at x = xa. Both are copies of the
* mirror's half current, each held at the Vds of what it copies by a cascode: XP10 at
* cs4 (XT4's drain) through XD10, XN10 at xa (XN1's drain) through XK10.
* pull-up source: 3 units = 59.5 uA, set in simulation to XN1's 60 uA less the residual
* systematic error (its width moves the offset ~25 uV per %); L = 1 as XT4
XP10 c10 ib avdd avdd sky130_fd_pr__pfet_01v8 w=59.5 l=1 nf=4 ad=8.627 as=12.94 pd=60.66 ps=90.99
* pull-up cascode, copy of XM7 with its gate at d's CM: holds XP10's drain at cs4, so XP10
* copies half of XT4 at XT4's own Vsd at every corner (the ss offset of the first cut)
XD10 y dcm c10 c10 sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* pull-down: copy of XN1 (lvt 6/0.3), gate at x
XN10 n10d x avss avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascode of XN10: holds its drain at the replica's nr = xa, not at ya (the ff offset of
* the first cut); lvt W/L = 24/0.15 at 59 uA, weak inversion, Vds ~0.07..0.36 V over corners
XK10 y vk n10d avss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* replica bias: 1 unit = 20 uA into the cascode replica
XPK vk ib avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* replica of XK10 at its current density (1/3 of 24/0.15): vk = nr + Vgs
XKR vk vk nr avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica of XN1/XN10 at their density (1/3 of 6/0.3): nr = xa
XNR nr nr avss avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* swing clamp y to ya (~2 kOhm, gain ~1.2 from x, tau ~50 ps): y recovers fast from
* the lobe at any amplitude (the first cut's 9.7 kOhm made y the walk-setting node);
* ya = the output inverter's own trip point: no current at balance
XRY y ya avss sky130_fd_pr__res_high_po w=0.69 l=4
* self-biased copy of the output inverter (input tied to output): ya = its trip point,
* 5/0.15 as XP9 (60 uA static at tt)
XP11 ya ya avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS of the self-biased copy, matched to XN9
XN11 ya ya avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- output inverter: c2 = not y ----
* PMOS 5/0.15 against NMOS 2/0.15 (ratio 2.5): trip within 35 mV of avdd/2 at every
* corner (3.5 gave +40 mV at ff_hot, ~100 uV of offset); drives andout on c2
XP9 c2 y avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS of the inverter
XN9 c2 y avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comp2
