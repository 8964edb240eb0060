* ----------------------------------------------------------------------------------------
* comp2.spice -- zero-crossing comparator on the lattice's sum
* ----------------------------------------------------------------------------------------
* comp2: COMP2 of fandcf, the zero-crossing comparator of the CFD sum m = m_p - m_n.
* Four continuous-time preamps (pfet_01v8 pairs, res_high_po loads) and a symmetric OTA
* with a current output on c2; no latch, no hysteresis. c2's load is in andout: a scaled
* copy of the NAND that reads c2, so c2 rests on that gate's own threshold (R26).
* c2 high when (m_p - m_n) + k*(ofd - ofr) < 0, low otherwise; k = gm(inj)/gm(main).
* ib: 20 uA flows OUT of ib (into the bias block's NMOS sink) from the diode XPB.
* Every stage inverts per side: the drain a gate drives is the opposite-sign output, so
* (o1_p - o1_n) = +A1*(m_p - m_n) and so on to (e_p - e_n).
* Pairs sit in their own n-well with body at the common source: sky130 pfet_01v8 |Vth| is
* about 0.65 V at L = 0.15 (0.9 V at L = 0.25), so only L = 0.15 and no body effect fit
* a low input common mode under a 1.62 V supply: the main tail keeps Vsd >= 0.18 V down to
* the front end's 0.6 V common mode at ss_cold (1.62 V, 0 C).
* Third cut (the design review, R13, R17, R18): the back end after stage 3 (a clamped
* mirror stage, a clamped gain stage and an inverter biased only by the supply) is replaced
* by a fourth preamp and a current-biased symmetric OTA: every node up to the OTA is
* resistive, and no current in the back end depends on avdd.
* Resistors at the kit's drawn widths only (0.69, 2.85, 5.73 um; R17), written as the kit's fixed-width
* sky130_fd_pr__res_high_po_0p69 / _2p85 / _5p73 (the generic resistor at that w), the class that
* Magic extracts from the drawn units (layout/comp2.tcl).
* Current: ~2.39 mA at tt (stage 1 1.53, stages 2-3 0.63, stage 4 0.08, OTA 0.15).
* Junction areas from the kit's finger rule (0.29 um diffusion): ad = int((nf+1)/2)*W/nf*0.29.
.subckt comp2 m_p m_n ofd ofr c2 ib avdd avss

* ---- bias: 20 uA reference, PMOS mirror unit W/L = 30/0.5 per 20 uA ----
* diode: unit 30/0.5 sets 0.33 uA/sq, Vdsat ~0.1 V in the tails; at 30/1 the main tail XT1
* sat 17 mV under the headroom rule at ss_hot (1 mA at 70 C, m common mode 0.66 V).
* 28.8, not 30: the tails sit at Vsd 0.2..0.5 V against the diode's ~1 V and lose ~4% at
* L = 0.5 (channel-length modulation); a narrower diode gives their currents back
XPB ib ib avdd avdd sky130_fd_pr__pfet_01v8 w=28.8 l=0.5 nf=3 ad=5.568 as=5.568 pd=39.78 ps=39.78

* ---- stage 1: main pair, offset-injection pair, poly loads (1.53 mA) ----
* main tail: 42 units = 0.84 mA nominal, in two halves; Vsd - Vdsat 78 mV at ss_hot, the
* least of the locked corners; twice the first cut: stage-1 noise power halves (it is most
* of comp2's noise)
XT1 cs1 ib avdd avdd sky130_fd_pr__pfet_01v8 w=630 l=0.5 nf=42 ad=91.35 as=95.7 pd=642.18 ps=672.76
* main tail, second half (the kit's model bins stop below w = 1260 in one device)
XT1B cs1 ib avdd avdd sky130_fd_pr__pfet_01v8 w=630 l=0.5 nf=42 ad=91.35 as=95.7 pd=642.18 ps=672.76
* main pair: WL = 40.5 um^2 each (sigma 0.92 mV/device), L = 0.15 for the lowest |Vth|;
* 0.4 mA in W/L = 1800: moderate inversion, gm 5.5 mS (gm/Id ~14/V); width kept for C_in
XM1 o1_n m_p cs1 cs1 sky130_fd_pr__pfet_01v8 w=270 l=0.15 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8
* main pair, second device (separate instance: own mismatch draw)
XM2 o1_p m_n cs1 cs1 sky130_fd_pr__pfet_01v8 w=270 l=0.15 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8
* injection tail: 38 units = 0.76 mA, two halves. 10 mV of pin at COMP2 times the least
* k = gm_inj/gm_main must cover 3.5 sigma of the whole chain's offset plus its mean (the
* design review, R40): k 1.030 at ss_cold (comp2 bench, schematic and extracted). 46
* units on the 270-wide pair gave the same k for 0.16 mA more
XT0 cs0 ib avdd avdd sky130_fd_pr__pfet_01v8 w=570 l=0.5 nf=38 ad=82.65 as=87 pd=581.02 ps=611.6
* injection tail, second half
XT0B cs0 ib avdd avdd sky130_fd_pr__pfet_01v8 w=570 l=0.5 nf=38 ad=82.65 as=87 pd=581.02 ps=611.6
* injection pair: W/L = 540/0.3 (162 um^2 each), deeper in weak inversion than the main
* pair, so more gm per uA; gates at ofd/ofr. Its drains and their wiring on o1 cost noise
* at ss_hot: 347.9 against 345.6 uV in the schematic, 374.6 against 366.7 uV extracted
* (noise bench, against the 270-wide pair on 46-unit tails)
XI1 o1_n ofd cs0 cs0 sky130_fd_pr__pfet_01v8 w=540 l=0.3 nf=36 ad=78.3 as=82.65 pd=550.4 ps=581
* injection pair, second device
XI2 o1_p ofr cs0 cs0 sky130_fd_pr__pfet_01v8 w=540 l=0.3 nf=36 ad=78.3 as=82.65 pd=550.4 ps=581
* stage-1 load: 0.77 mA x ~0.42 kOhm = 0.32 V CM (the injection drains keep Vsd > 0.5 V
* at ff_hot with L = 0.3); gain A1 ~2.3 keeps stage 2's noise down at ss_hot; each load
* is two kit-width units of 5.73 x 13.61 in parallel (0.845 kOhm each, head included: the
* first cut's 11.46 x 13.6), 156 um^2 a load for a pair dR/R sigma near 0.25% (R17)
XR1A o1_p avss avss sky130_fd_pr__res_high_po_5p73 l=13.61
* stage-1 load o1_p, second unit (separate instance: own mismatch draw)
XR1B o1_p avss avss sky130_fd_pr__res_high_po_5p73 l=13.61
* stage-1 load o1_n, first unit
XR2A o1_n avss avss sky130_fd_pr__res_high_po_5p73 l=13.61
* stage-1 load o1_n, second unit
XR2B o1_n avss avss sky130_fd_pr__res_high_po_5p73 l=13.61

* ---- stage 2 (0.4 mA) ----
* tail: 20 units = 0.4 mA (was 0.15): 2.7x the current against stage 2's own noise (the
* largest comp2 term at ss_hot), at a third of the load R: a third of the o2 time constant
XT2 cs2 ib avdd avdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=40 ad=87 as=91.35 pd=611.6 ps=642.18
* pair: W/L = 160/0.25 (40 um^2: 1.3 mV pair sigma, /A1 ~2.3 at the input) at 0.2 mA;
* L = 0.25 cuts gds 4x against L = 0.15; ~0.3 pF on stage 1 (80 ps of delay, no walk)
XM3 o2_n o1_p cs2 cs2 sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* pair, second device
XM4 o2_p o1_n cs2 cs2 sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
* load: 0.2 mA x ~1.45 kOhm = 0.29 V CM (next tail's headroom); kit width 5.73 x 24.18
* (1.444 kOhm with its head, as the first cut's 4 x 16.5; R17): 0.3% pair
XR3 o2_p avss avss sky130_fd_pr__res_high_po_5p73 l=24.18
* load, second device
XR4 o2_n avss avss sky130_fd_pr__res_high_po_5p73 l=24.18

* ---- stage 3 (0.25 mA), outputs d_p, d_n ----
* tail: 12.5 units = 0.25 mA (was 0.15): a shorter d time constant at the same gain
XT3 cs3 ib avdd avdd sky130_fd_pr__pfet_01v8 w=375 l=0.5 nf=25 ad=56.55 as=56.55 pd=397.54 ps=397.54
* pair: W/L = 40/0.25 (10 um^2: 2.6 mV pair sigma, /A1A2 ~6 at the input) at 0.125 mA
XM5 d_n o2_p cs3 cs3 sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* pair, second device
XM6 d_p o2_n cs3 cs3 sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* load: 0.125 mA x ~2.3 kOhm = 0.29 V CM, kit width 2.85 x 19.31 (2.347 kOhm with its
* head, as the first cut's 2 x 13.2; R17), behind gain ~6, tau ~0.1 ns
XR5 d_p avss avss sky130_fd_pr__res_high_po_2p85 l=19.31
* load, second device
XR6 d_n avss avss sky130_fd_pr__res_high_po_2p85 l=19.31

* ---- stage 4 (80 uA), outputs e_p, e_n ----
* A fourth resistive preamp: the back end's gain, not a high-impedance node, makes c2 move
* fast at the 1 mV/ns crossing of a 20 mV pulse (the design review, R13).
* tail: 4 units = 80 uA
XT5 cs5 ib avdd avdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9
* pair: W/L = 24/0.2 at 40 uA (gm ~0.6 mS); its mismatch is divided by A1A2A3 ~15
XM9 e_n d_p cs5 cs5 sky130_fd_pr__pfet_01v8 w=24 l=0.2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* pair, second device
XM10 e_p d_n cs5 cs5 sky130_fd_pr__pfet_01v8 w=24 l=0.2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* load: 40 uA x 7.2 kOhm = 0.29 V CM (the OTA tail's headroom, as d); gain ~4, tau ~0.25 ns
XR7 e_p avss avss sky130_fd_pr__res_high_po_0p69 l=14.2
* load, second device
XR8 e_n avss avss sky130_fd_pr__res_high_po_0p69 l=14.2

* ---- output stage: symmetric OTA, current output on c2 (60 uA tail, 60 uA out) ----
* Each side of the pair feeds an NMOS diode; the side that conducts more when m < 0 (xb)
* is folded through an NMOS copy and a PMOS diode into the pull-up XP9, the other side (xa)
* into the pull-down XN9. Both copy the tail's half current x2, so the output stage's
* current is set by ib at every corner (not by avdd - Vtn - |Vtp|: R13), and the largest
* pull on c2 is the whole tail x2.
* c2 has no load here. andout's replica of its NAND holds it at that gate's threshold
* when pull-up = pull-down (no reference node to move, R18), and its small-signal
* resistance (~16 kOhm at tt, 9 at ff_hot, 95 at ss_cold) lets the whole tail x2 swing c2
* to the rails on every edge. The AND's trip point referred to m lies within -0.02..+0.06 mV
* over the locked corners and sf_hot (it was -0.29..+0.10 mV with an avdd/2 divider here).
* Mirrors: L = 0.75 and 5 kOhm of source resistance (0.15 V at 30 uA) each keep the copy ratios
* within ~2% of 2 over corners, where the drains sit near mid-supply and the diodes at Vgs.
* tail: 3 units = 60 uA. At 80 uA XN3 sat 24 mV under its Vdsat at fs_hot idle and XM7/XM8
* 13 mV over theirs (headroom rule); 60 uA gives both and XK3 their 50 mV with no resistor
* or length changed in the mirrors, and a slower large-signal edge that costs less walk.
XT4 cs4 ib avdd avdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=6 ad=13.05 as=17.4 pd=91.74 ps=122.32
* pair: W/L = 24/0.2 at 30 uA; M8 takes e_p and carries more when m < 0 (pull-up side)
XM7 xa e_n cs4 cs4 sky130_fd_pr__pfet_01v8 w=24 l=0.2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* pair, second device (xb side)
XM8 xb e_p cs4 cs4 sky130_fd_pr__pfet_01v8 w=24 l=0.2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* diode, pull-down side: lvt 6/0.75 at 30 uA (xa ~0.8 V with its source resistor)
XN1 xa xa s1 avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
* its source resistor, 5 kOhm (0.2 V): degeneration, the copies' ratio set by resistors
XS1 s1 avss avss sky130_fd_pr__res_high_po_0p69 l=9.5
* diode, pull-up side, matched to XN1
XN2 xb xb s2 avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
* its source resistor
XS2 s2 avss avss sky130_fd_pr__res_high_po_0p69 l=9.5
* pull-down: x2 copy of XN1 (60 uA at balance), drain at c2
XN9 c2 xa s9 avss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.75 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* its source resistance: two 5 kOhm units in parallel (2.5 kOhm for the x2 copy)
XS9A s9 avss avss sky130_fd_pr__res_high_po_0p69 l=9.5
* second unit
XS9B s9 avss avss sky130_fd_pr__res_high_po_0p69 l=9.5
* fold: x1 copy of XN2 into the PMOS diode
XN3 n3 xb s3 avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
* its source resistor
XS3 s3 avss avss sky130_fd_pr__res_high_po_0p69 l=9.5
* cascode of XN3: holds XN3's drain near 0.45 V whatever avdd (without it the copy gained
* ~2% at ff_hot, where the PMOS diode leaves it at 1.3 V); nfet_01v8 (not lvt). Its gate is
* on stage 4's tail cs5, not the OTA's cs4: both idle alike, but cs5 falls ~0.24 V when
* stage 4 is steered, where cs4 rises. On cs4, XK3 fell into triode with the whole tail in
* the fold (-117 mV at sf_hot, +600 mV). The fall also throttles the fold on large pulses,
* which slows c2's edge at 600 mV more than at 20 mV (less walk).
* 36 um in 6 fingers (not 24 in 4) raises n3 so that XN3 keeps 70 mV over its Vdsat at
* fs_hot idle (52 mV at 24 um); XK3 keeps 104 mV over its own at sf_hot.
XK3 pg cs5 n3 avss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=5.22 as=6.96 pd=37.74 ps=50.32 nf=6
* PMOS diode: lvt 24/0.75 at 30 uA (room for XK3 and XN3 below)
XP3 pg pg t3 t3 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.75 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* its source resistor, 5 kOhm from avdd
XT3R avdd t3 avss sky130_fd_pr__res_high_po_0p69 l=9.5
* pull-up: x2 copy of XP3, 49.7 not 48 (set in simulation with the earlier avdd/2 divider to
* centre the systematic offset between ss_hot and ff_hot; with andout's replica load each %
* of this width moves the AND's trip point, referred to m, by ~5 uV)
XP9 c2 pg t9 t9 sky130_fd_pr__pfet_01v8_lvt w=49.7 l=0.75 nf=8 ad=7.207 as=9.008 pd=52.02 ps=65.03
* its source resistance: two 5 kOhm units in parallel
XT9A avdd t9 avss sky130_fd_pr__res_high_po_0p69 l=9.5
* second unit
XT9B avdd t9 avss sky130_fd_pr__res_high_po_0p69 l=9.5
.ends comp2
