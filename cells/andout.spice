* ----------------------------------------------------------------------------------------
* andout.spice -- AND, c1 delay, output driver and monitors
* ----------------------------------------------------------------------------------------
* andout: output logic of fandcf, static CMOS on dvdd/dvss.
* c1_d = c1 through an even chain of inverters whose delay matches COMP2's longer output
* chain (R1): retune by the number of stages (keep it even) or their L.
* out = c1_d AND c2: NAND2 (c2 on the NMOS next to the output, since c2 carries the timing
* edge and arrives with c1_d already high) + three tapered inverters (x4 per stage) into 0.5 pF.
* c1_mon buffers c1 (before the delay), a NAND with bg and an inverter for 0.1 pF.  bg, the
* bias-good flag, holds c1_d and c1_mon low until the comparators are biased (it enters the
* c1 delay chain at stage 3, so c2's path is untouched).  c2_mon is a NAND2 of c2
* and c1_d, a copy of the AND's NAND (same devices, same stack), then three inverters at the
* AND chain's P/N ratio, tapered for 0.1 pF: c2_mon shows c2 while COMP1 is armed (c1_d
* high), and its toggle point on c2 is the AND's own (the design review, R16, R22).  At idle
* c1_d is low: both NAND stacks are open and no gate conducts a crowbar current (R14).
* c2's DC load is here: a scaled copy of the NAND's c2 input with gate and drain on c2, so
* COMP2's current output rests on this gate's own toggle point at every skew (R26).
* All devices L = 0.15 um: the kit's pfet_01v8 |Vth| grows to ~1 V at longer L.
* Ports: c1 c2 (inputs, rail to rail from the comparators), bg (bias good, dvdd logic), en
* (the enable pin, dvdd logic), out, c1_mon, c2_mon (outputs, dvdd/dvss), dvdd, dvss.
.subckt andout c1 c2 bg en out c1_mon c2_mon dvdd dvss

* ---- c1 delay: four inverters, L = 0.3 um for ~60-100 ps each; a minimum gate on c1 ----
* Four, not two: COMP2's third cut is ~1 ns slower from m to c2 (its fourth preamp and the
* OTA's mirrors), and c2_ready at ff_hot fell to 0.31 ns with two (R1); arm_margin had
* 1.6..1.8 ns to give.
* delay stage 1: minimum-width input, long L for delay per stage
XD1P c1_x c1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* its NMOS half, half the PMOS width (pfet mobility ~1/2.5)
XD1N c1_x c1 dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* delay stage 2
XD2P c1_y c1_x dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* its NMOS half
XD2N c1_y c1_x dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* delay stage 3, a NAND with bg: bg low holds c1_d, and so out and c2_mon, low
XD3P c1_z c1_y dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* bg's pull-up, as wide as XD3P; L = 0.15: bg is static, no delay wanted
XD3G c1_z bg dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* stack of two at twice the inverter's width: same pull-down, c1_y on top (the late input)
XD3N c1_z c1_y c1_s dvss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* bg at the stack's foot, the same 0.84/0.3 as XD3N: two equal halves
XD3B c1_s bg dvss dvss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* delay stage 4: drives both NANDs' c1_d inputs
XD4P c1_d c1_z dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* its NMOS half
XD4N c1_d c1_z dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- NAND2: nd = not(c1_d and c2) ----
* pull-up on c1_d, 2x minimum: equal rise strength to the 2-high NMOS stack
XNP1 nd c1_d dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up on c2, 4 um: the toggle point sits 38 mV under dvdd/2 at tt (-64..+62 mV over
* the locked corners); the c2 replica below copies this ratio, so c2 rests there too
XNP2 nd c2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stack top on c2 (the late, timing input): only nd is left to discharge when c2 rises; 2x for the stack
XNN2 nd c2 nx dvss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack bottom on c1_d (early input: holds nx at dvss before c2 rises)
XNN1 nx c1_d dvss dvss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- AND inverter and tapered driver (x4 per stage), 0.5 pF on out ----
* AND inverter: a = c1_d and c2; x2 of minimum, drives the 8/4 stage
XA1P a nd dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its NMOS half
XA1N a nd dvss dvss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* driver stage 2, x4
XA2P ab a dvdd dvdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
* its NMOS half
XA2N ab a dvss dvss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* driver stage 3, x4: ~0.15 pF of gate against 0.5 pF of load
XA3P out ab dvo dvdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=74.3 ps=92.9
* its NMOS half
XA3N out ab dvss dvss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=37.2 ps=55.7

* ---- power-down headers ----
* The three output PMOS leak 24 nA/um with OUT and the monitors low at ff_hot (2.2 uA in
* all), so each sits under an hvt header that en low turns off.
XH0P enx en dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* its NMOS half, half the PMOS width: a minimum inverter, since the two header gates it drives may switch slowly
XH0N enx en dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* OUT's header, four times XA3P's width: OUT's edge 10.8 ps later at tt (22.5 ps at twice)
XH1 dvo enx dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=256 l=0.15 nf=32 ad=37.12 as=39.44 pd=297.2 ps=315.7
* the monitors' header, twice their output PMOS
XH2 dvm enx dvdd dvdd sky130_fd_pr__pfet_01v8_hvt w=52 l=0.15 nf=8 ad=7.54 as=8.7 pd=61.2 ps=69.6

* ---- monitors: two stages each, x5 taper into 0.1 pF ----
* c1_mon input stage, a NAND with bg; c1 sees the same two gates as before
XM1P m1x c1 dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bg's pull-up, 1 um: static input, half of XM1P
XM1G m1x bg dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack top on c1, 1 um as the old inverter's NMOS: c1's load unchanged
XM1N m1x c1 m1s dvss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stack foot on bg, 2 um: the stack pulls down near a lone 1 um NMOS
XM1B m1s bg dvss dvss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* c1_mon output stage for 0.1 pF
XM2P c1_mon m1x dvm dvdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.3
* its NMOS half
XM2N c1_mon m1x dvss dvss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* ---- c2 monitor: NAND2 (c2, c1_d), a copy of the AND's NAND, + three inverters ----
* A copy, not a smaller gate: a half-width NAND toggled 20 mV higher on c2 (narrow-width
* Vth), 0.1 mV at the COMP2 input at the hot corners.
* pull-up on c1_d, as XNP1
XMNP1 m2n c1_d dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-up on c2, as XNP2
XMNP2 m2n c2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stack top on c2, as XNN2: c2 sees the same device order as in the AND
XMNN2 m2n c2 m2s dvss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stack bottom on c1_d, as XNN1
XMNN1 m2s c1_d dvss dvss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* first inverter, as XA1 (the NAND sees the same load as in the AND)
XM4P m2a m2n dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its NMOS half
XM4N m2a m2n dvss dvss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second inverter, x2
XM5P m2b m2a dvdd dvdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* its NMOS half
XM5N m2b m2a dvss dvss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* c2_mon driver, x2 again, into 0.1 pF (a monitor, not a timing path)
XM6P c2_mon m2b dvm dvdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
* its NMOS half
XM6N c2_mon m2b dvss dvss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ---- c2 replica: COMP2's load, a copy of the NAND's c2 input ----
* Every device of the NAND scaled to 0.21 of its width and split into two L = 0.15 units in
* series: it keeps the NAND's short-channel thresholds and P/N ratio, so its self-biased
* point stays within -25..+70 mV of the NAND's toggle point while that moves over 250 mV
* across the corners. With COMP2's gain into its ~16 kOhm (tt) to ~95 kOhm (ss_cold), the
* AND trips within -0.02..+0.06 mV of m = 0 at the locked corners and sf_hot; an avdd/2
* divider in COMP2 left it at -0.29 mV at fs_hot, the walk's worst corner. It draws
* 3.5 uA at tt. Its PMOS drain on c2 sits in a dvdd well: with dvdd down and avdd
* up, COMP2's pull-up (at most twice its 60 uA tail) flows into dvdd through that junction.
* PMOS, upper unit (the NAND's XNP2, gate c2)
XRP1 rp1 c2 dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* PMOS, lower unit, drain on c2
XRP2 c2 c2 rp1 dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* NMOS on c2, upper unit (the NAND's XNN2, stack top)
XRN1 c2 c2 rt1 dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* lower unit
XRN2 rt1 c2 rt2 dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* NMOS on en, upper unit (the NAND's XNN1, c1_d high while it decides).  en, not dvdd:
* with COMP2 off the replica alone would hold c2 at its own trip point and draw its 3.5 uA.
XRB1 rt2 en rb1 dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* lower unit
XRB2 rb1 en dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends andout
