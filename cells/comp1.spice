* comp1: COMP1, the leading-edge arming comparator of fandcf.
* c1 = avdd when (f_p - f_n) > Gf*(thd - thr), Gf = gm(thd/thr pair)/gm(f pair) = 0.6,
* so a threshold of vth/10 given on thd - thr is input-referred at the inp/inn pins.
* Preamp 1: PMOS f pair + PMOS threshold-injection pair on shared poly loads. Preamp 2:
* PMOS pair, poly loads. Decision stage (latchless): PMOS pair into an NMOS mirror, a
* current comparator (replica of the mirror output against a 20 uA source), an inverter to c1.
* Hysteresis: while c1 is high a small current is steered into preamp 1's d2 load, which
* holds the decision and lowers the falling threshold; while c1 is low that current goes to
* avss, so the rising threshold is unchanged.
* pfet_01v8 gates that see signal levels use L = 0.15 um: in the kit's model |Vth| of
* pfet_01v8 rises from ~0.65 V at L = 0.15 um to ~1.0 V at L >= 0.5 um, which leaves no
* headroom for a PMOS pair at a 0.8..1.0 V common mode on 1.62 V.
* Bias: 20 uA flows out of ib from the diode-connected PMOS XMB; every PMOS current source
* mirrors it (unit: W = 20 um, L = 1 um per 20 uA; L = 1 um for ratio accuracy).
* Ports: f_p f_n (input; CM 0.6..0.82 V at ss_cold 1.62 V, 0.6..1.1 V at tt and ff_hot),
* thd thr (threshold, near avss), c1 (output, avdd/avss), ib (bias, 20 uA out of the pin),
* avdd, avss. About 0.34 mA at tt.
.subckt comp1 f_p f_n thd thr c1 ib avdd avss

* ---- bias ----
* diode of the 20 uA reference, one unit; W/L = 20: tails' Vdsat ~0.15 V (ss_cold f-pair tail keeps 0.14 V at CM 0.81 V)
XMB ib ib avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
* preamp 1 main tail, 5 units = 100 uA: sets the f-pair gm (noise, hysteresis scale)
XMT1 s1 ib avdd avdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=103 ps=123
* preamp 1 injection tail, 3 units = 60 uA: same current density as the f pair, gm ratio 0.6
XMT2 si ib avdd avdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
* preamp 2 tail, 6 units = 120 uA: gain ~3.7 on 8.3 kOhm loads, pole ~0.8 GHz
XMT3 s2 ib avdd avdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123 ps=144
* decision-stage tail, 2 units = 40 uA
XMT4 s3 ib avdd avdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
* hysteresis source, 0.45/20 unit = 0.45 uA: the falling threshold sits 3.1..3.8 mV (pin) below the rising one
XMH hs ib avdd avdd sky130_fd_pr__pfet_01v8 w=0.45 l=1 nf=1 ad=0.131 as=0.131 pd=1.48 ps=1.48

* ---- preamp 1 ----
* f pair: 81 um^2 each for a 3-sigma path offset inside the vth range (R6); weak inversion, gm/I ~15/V
XM1 d1 f_p s1 s1 sky130_fd_pr__pfet_01v8 w=540 l=0.15 nf=36 ad=78.3 as=80.5 pd=550 ps=565
* f pair, second device, drawn separately (own mismatch draw)
XM2 d2 f_n s1 s1 sky130_fd_pr__pfet_01v8 w=540 l=0.15 nf=36 ad=78.3 as=80.5 pd=550 ps=565
* injection pair: 0.6 x the f-pair W at 0.6 x its current, same density and L, so gm ratio 0.6 (Gf)
XM3 d1 thr si si sky130_fd_pr__pfet_01v8 w=324 l=0.15 nf=24 ad=47 as=49 pd=338 ps=352
* injection pair, second device
XM4 d2 thd si si sky130_fd_pr__pfet_01v8 w=324 l=0.15 nf=24 ad=47 as=49 pd=338 ps=352
* poly load ~6 kOhm: preamp-1 gain ~2.2 so preamp 2's offset stays below the f pair's (a 3 kOhm load
* was 0.4 ns faster but doubled the offset sigma); 80 uA puts d1/d2 at ~0.45 V, injection pair saturated
XR1 d1 avss avss sky130_fd_pr__res_high_po w=1 l=17
* poly load, second side
XR2 d2 avss avss sky130_fd_pr__res_high_po w=1 l=17

* ---- preamp 2 ----
* pair 100/0.15 (15 um^2, sigma ~2.1 mV): divided by preamp 1's gain it is ~0.8 mV at f
XM5 e_a d1 s2 s2 sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=4 ad=14.5 as=21.8 pd=101 ps=152
* preamp 2, second device
XM6 e_b d2 s2 s2 sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=4 ad=14.5 as=21.8 pd=101 ps=152
* poly load ~8.3 kOhm: 60 uA puts e_a/e_b at ~0.5 V, inside the decision pair's input range
XR3 e_a avss avss sky130_fd_pr__res_high_po w=1 l=23.7
* poly load, second side
XR4 e_b avss avss sky130_fd_pr__res_high_po w=1 l=23.7

* ---- decision stage ----
* decision pair 16/0.15 (2.4 um^2): its offset over ~10 of preamp gain is ~0.45 mV at f; steers 40 uA
XM7 g_a e_a s3 s3 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
* decision pair, second device
XM8 g_b e_b s3 s3 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
* NMOS mirror diode: L = 0.3 for some output resistance at low capacitance; W = 2 at 20 uA
XMN1 g_a g_a avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS mirror output: g_b is the high-gain single-ended node
XMN2 g_b g_a avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* current-comparator stage: 20 uA source (one unit) against XI1N, a replica of the mirror
* output XMN2, so h1 crosses over when g_b = g_a, i.e. at the pair's balance
XI1P h1 ib avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
* replica of XMN2 (same W/L, same 20 uA; a narrower copy trips elsewhere at ff_hot, narrow-width Vth)
XI1N h1 g_b avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output inverter, PMOS-heavy (trip ~1.1 V): h1 idles near avdd, so a high trip shortens its travel;
* h1's gain (~50) makes the trip level's offset negligible. Drives andout, c1b and the switch
XI2P c1 h1 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its NMOS half
XI2N c1 h1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* c1b for the hysteresis switch: minimum inverter
XI3P c1b c1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* its NMOS half
XI3N c1b c1 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- hysteresis ----
* on while c1 is high: the 0.45 uA goes into d2, holding the decision and lowering the falling threshold
XMS1 d2 c1b hs avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* on while c1 is low: the 0.45 uA goes to avss, so the rising threshold is unchanged
XMS2 avss c1 hs avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comp1
