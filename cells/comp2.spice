* comp2: COMP2 of fandcf, the zero-crossing comparator of the CFD sum m = m_p - m_n.
* Three continuous-time preamps (pfet_01v8 pairs, res_high_po loads), a differential-to-
* single-ended stage (inputs d_p, d_n) and an inverter; no latch, no hysteresis.
* c2 = avdd when (m_p - m_n) + k*(ofd - ofr) < 0, avss otherwise; k = gm(inj)/gm(main).
* ib: 20 uA flows OUT of ib (into the bias block's NMOS sink) from the diode XPB.
* Every stage inverts per side: the drain a gate drives is the opposite-sign output, so
* (o1_p - o1_n) = +A1*(m_p - m_n) and so on to (d_p - d_n).
* Pairs sit in their own n-well with body at the common source: sky130 pfet_01v8 |Vth| is
* about 0.65 V at L = 0.15 (0.9 V at L = 0.25), so only L = 0.15 and no body effect fit
* a low input common mode under a 1.62 V supply: the main tail keeps Vsd >= Vdsat + 50 mV
* for avdd - CM >= 0.85 V at tt and >= 0.99 V at ss_cold (1.62 V, 0 C).
* Second cut: stages 2 and 3, the differential-to-single-ended stage and the replica gain
* stage run at twice the current into half the load (same gain, half the time constants):
* walk in circuit and stage-2 noise down; the output inverter doubled for andout's load.
* Current: 1.68 mA at tt (stage 1 0.76, stages 2-3 0.6, back end 0.3, bias 0.02).
* Junction areas from the kit's finger rule (0.29 um diffusion): ad = int((nf+1)/2)*W/nf*0.29.
.subckt comp2 m_p m_n ofd ofr c2 ib avdd avss

* ---- bias: 20 uA reference, PMOS mirror unit W/L = 20/1 per 20 uA ----
* diode: unit 20/1 sets 1 uA/sq, Vdsat ~0.15 V in the tails; L = 1 for low CLM
XPB ib ib avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* ---- stage 1: main pair, offset-injection pair, poly loads (0.75 mA) ----
* main tail: 21 units = 0.42 mA nominal (0.375 mA at its Vsd ~0.27 V); L = 1 for low CLM
XT1 cs1 ib avdd avdd sky130_fd_pr__pfet_01v8 w=420 l=1 nf=28 ad=60.9 as=65.25 pd=428.1 ps=458.7
* main pair: WL = 40.5 um^2 each (sigma 0.92 mV/device), L = 0.15 for the lowest |Vth|;
* 0.21 mA in W/L = 1800 is weak inversion (Vov < 80 mV, gm/Id ~ 20/V)
XM1 o1_n m_p cs1 cs1 sky130_fd_pr__pfet_01v8 w=270 l=0.15 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8
* main pair, second device (separate instance: own mismatch draw)
XM2 o1_p m_n cs1 cs1 sky130_fd_pr__pfet_01v8 w=270 l=0.15 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8
* injection tail: 19 units = 0.38 mA (~0.37 at Vsd ~1.1 V): k = gm_inj/gm_main ~ 0.93
XT0 cs0 ib avdd avdd sky130_fd_pr__pfet_01v8 w=380 l=1 nf=28 ad=55.1 as=59.04 pd=388.1 ps=415.8
* injection pair: WL = 81 um^2 each; L = 0.3 (not 0.18 at W = 540) halves its width, so
* half the drain capacitance on o1 (stage-1 pole, walk); W/L = 900 keeps it in weak
* inversion like the main pair (gm/Id alike, k 0.92..0.98 over corners); gates at ofd/ofr
XI1 o1_n ofd cs0 cs0 sky130_fd_pr__pfet_01v8 w=270 l=0.3 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8
* injection pair, second device
XI2 o1_p ofr cs0 cs0 sky130_fd_pr__pfet_01v8 w=270 l=0.3 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8
* stage-1 load: 0.37 mA x ~0.75 kOhm = 0.28 V CM (injection drains need Vsd > Vdsat at
* ff_hot, gates at avss); w = 5.73 x l = 11.9: body 0.25% + head 0.2% sigma (pair 0.45%)
XR1 o1_p avss avss sky130_fd_pr__res_high_po w=5.73 l=11.9
* stage-1 load, second device
XR2 o1_n avss avss sky130_fd_pr__res_high_po w=5.73 l=11.9

* ---- stage 2 (0.3 mA) ----
* tail: 15 units = 0.3 mA (was 0.15): twice the gm against stage 2's own noise, and half
* the load resistance, so half the o2 time constant (stage 2 was the slowest node)
XT2 cs2 ib avdd avdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.4
* pair: W/L = 80/0.25 (20 um^2: 1.9 mV pair sigma, /A1 ~2 at the input) at 0.15 mA;
* L = 0.25 cuts gds 4x against L = 0.15; ~0.15 pF on stage 1
XM3 o2_n o1_p cs2 cs2 sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* pair, second device
XM4 o2_p o1_n cs2 cs2 sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* load: 0.15 mA x ~1.95 kOhm = 0.28 V CM (next tail's headroom); w = 2 x l = 11: 0.5% sigma
XR3 o2_p avss avss sky130_fd_pr__res_high_po w=2 l=11
* load, second device
XR4 o2_n avss avss sky130_fd_pr__res_high_po w=2 l=11

* ---- stage 3 (0.3 mA), outputs d_p, d_n ----
* tail: 15 units = 0.3 mA (was 0.15): halves the d time constant at the same gain
XT3 cs3 ib avdd avdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.4
* pair: W/L = 40/0.25 (10 um^2: 2.6 mV pair sigma, /A1A2 ~4 at the input) at 0.15 mA
XM5 d_n o2_p cs3 cs3 sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* pair, second device
XM6 d_p o2_n cs3 cs3 sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* load: 0.15 mA x ~1.95 kOhm = 0.28 V CM, w = 1 x l = 5.5 (behind gain ~4), tau < 0.1 ns
XR5 d_p avss avss sky130_fd_pr__res_high_po w=1 l=5.5
* load, second device
XR6 d_n avss avss sky130_fd_pr__res_high_po w=1 l=5.5

* ---- differential-to-single-ended stage (120 uA): PMOS pair, NMOS mirror ----
* x rises when d_p < d_n (m < 0): M8 (on x) takes d_p, the mirror diode side takes d_n.
* Every node from here on is resistive (short time constant, bounded swing): a high-
* impedance node integrates the positive lobe and recovers in a slope-dependent time.
* tail: 6 units = 0.12 mA (was 60 uA): twice the gm into half the clamp, so x is twice as fast
XT4 cs4 ib avdd avdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=8 ad=17.4 as=21.75 pd=122.3 ps=152.9
* pair: W/L = 12/0.2 at 60 uA (5.4 mV pair sigma, /A1A2A3 ~10), small load on stage 3
XM7 xa d_n cs4 cs4 sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* pair, second device (drives x)
XM8 x d_p cs4 cs4 sky130_fd_pr__pfet_01v8 w=12 l=0.2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* mirror diode: W/L = 6/0.3 at 60 uA, xa near 0.8 V
XN1 xa xa avss avss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* mirror output, matched to XN1
XN2 x xa avss avss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* swing clamp x to xa (~7 kOhm): no current at balance (no offset), bounds x to +/-I*R,
* tau = R*C(x) ~ 0.1 ns; w = 0.69 keeps its capacitance small
XRC x xa avss sky130_fd_pr__res_high_po w=0.69 l=15

* ---- replica gain stage: trips at x = xa (to the match of XP10 with half of XT4) ----
* pull-up: 3 units = 60 uA, the current XN1 carries at balance (fingers of XT4's width)
XP10 y ib avdd avdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
* pull-down: copy of XN1 (6/0.3)
XN10 y x avss avss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* swing clamp y to ya (~4.9 kOhm, gain ~4 at twice the current of the first cut, half the
* tau), ya = the output inverter's own trip point (self-biased copy below): no current at
* balance, so c2 sits at its trip when x = xa
XRY y ya avss sky130_fd_pr__res_high_po w=0.69 l=10
* self-biased copy of the output inverter (input tied to output): ya = its trip point,
* 7/0.15 as XP9 (~50 uA static)
XP11 ya ya avdd avdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* NMOS of the self-biased copy, matched to XN9
XN11 ya ya avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- output inverter: c2 = not y ----
* PMOS 7/0.15 against NMOS 2/0.15: trip (and c2 at balance) near avdd/2; twice the first
* cut's size, for andout's NAND and monitor gates on c2 (that load cost ~120 ps of walk)
XP9 c2 y avdd avdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* NMOS of the inverter
XN9 c2 y avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comp2
