* ----------------------------------------------------------------------------------------
* bias.spice -- bias currents: ibias mirrors and constant-gm core
* ----------------------------------------------------------------------------------------
* Bias distribution of fandcf (second cut).
* ibias: 20 uA from the SoC into a diode-connected NMOS, mirrored 1:1 into PMOS sources
*   ib_inamp, ib_diff (20 uA pushed into each NMOS block's diode), as in the first cut.
* ib_comp1, ib_comp2: NMOS sinks pulling 20 uA (27 C, tt) out of each comparator's PMOS diode,
*   now copies of a self-biased constant-gm reference (beta multiplier), not of ibias (R11):
*     XQ1 (1 unit) and XQ2 (4 units, K = 4) share a gate; XR1 in XQ2's source takes
*     Vgs1 - Vgs2, which in weak inversion is n*(kT/q)*ln K, so I = n*(kT/q)*ln(4)/R: current
*     rises with T (PTAT) and falls with R. A weak-inversion PMOS pair then has
*     gm = I/(n kT/q) = ln(4)/R, flat over temperature, and gm*R_load of the comparators'
*     res_high_po loads is flat over temperature and the res corners too. The units sit in
*     moderate inversion (Vgs ~ 0.66 V at 20 uA), which bends I(T) a little under PTAT:
*     I(70 C)/I(0 C) = 1.195 against T ratio 1.256 and R ratio 1.036, so a weak-inversion
*     pair's gm moves -3.0 %..+2.1 % over 0..70 C against 27 C (target +/- 5 %) at every corner.
*   Supply: L = 4 um on the core keeps the mirror's Vds errors small: -1.5 %..+1.3 % over
*     1.62..1.98 V at tt (2.8 % span at ss and ff).  The current follows the res corner
*     (17 uA res high, 25 uA res low at 27 C): gm ~ 1/R, as the comparators' poly loads need.
*   Headroom: XK1/XK2 saturate above ~0.15 V; the pins sit at >= 0.40 V.
*   Start-up: with zero current n1 = 0, so XS2 is off, the weak PMOS stack XS1a..c pulls sx
*     high and XS3 pulls the PMOS mirror's gate n2 low: the PMOS mirror pushes current into
*     XQ1 until n1 rises, XS2 pulls sx to a few mV and XS3 is off (sx << Vth).
* Current from avdd: 20 (pin) + 20 (PMOS diode) + 2 x 20 (sources) + 2 x 20 (core)
*   + ~2 (start-up stack) + ~2 (bias-good charge branch) = ~124 uA, plus the 2 x 20 uA the
*   sinks take through the comparators.
* Power-down: en (dvdd logic) low shunts the ibias pin, clamps every output and both core
*   gates to the rail that holds their mirrors off, and opens the kick, so sx rises and XG2
*   empties the bias-good capacitor.  en high releases them all at once and the core starts
*   through its kick as at power-up.
.subckt bias ibias en ib_inamp ib_diff ib_comp1 ib_comp2 ib_good avdd avss

* ---- enable, dvdd to avdd ----
* A static inverter is enough: with avdd 0.36 V above dvdd its weak 0.42/0.15 PMOS is still
* far from on when en is high, and en low draws nothing.
XL1P enb en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* its NMOS half, 0.84/0.15: twice the PMOS, so enb falls at dvdd 1.62 V against avdd 1.98 V
XL1N enb en avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* second inverter, 0.84/0.15 PMOS: ena high turns the four PMOS switches off and XS4 on, gate charge only
XL2P ena enb avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* its NMOS half, 0.42/0.15: ena low turns the PMOS switches on and XS4 off, gate charge only
XL2N ena enb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- power-down switches ----
* All 1/0.15: they carry leakage or a short discharge only, except XE0.
* ibias shunt: the SoC's 20 uA into avss at ~5 mV, so XMN0, XMN3 and XG3 are off
XE0 ibias enb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS diode to avdd, 1/0.15 as the other switches
XE1 pd ena avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inamp diode to avss, 1/0.15 as the other switches
XE2 ib_inamp enb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* diff diode to avss, as XE2
XE3 ib_diff enb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* comparator diodes to avdd: COMP2 copies its diode about 120 times, so it is not left to leakage
XE4 ib_comp1 ena avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* COMP2 diode to avdd, as XE4
XE5 ib_comp2 ena avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* core gates: n1 to avss, 1/0.15 as the other switches
XE6 n1 enb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* n2 to avdd, 1/0.15 as the other switches: it holds the core mirror off against leakage only
XE7 n2 ena avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- ibias distribution to the NMOS-diode blocks (unchanged) ----
* master diode: W/L = 16/2 keeps Vov ~0.13 V at 20 uA (0.27 V at 4/2 at ss_cold, which left
* XMN3 only 22 mV above Vdsat under the PMOS diode's 1.37 V of Vsg there)
XMN0 ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 1:1 sink feeding the PMOS diode: same W/L as XMN0; its drain sits at avdd - Vsg(XMP0)
XMN3 pd ibias avss avss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PMOS diode and sources: L = 2 for output resistance and matching, but pfet_01v8 |Vth| is
* ~1.1 V at long L at ss_cold, so W = 48 holds Vov to ~0.13 V and Vsg to ~1.25 V at 1.62 V
XMP0 pd pd avdd avdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; PMOS diode of the source mirror
XMP1 ib_inamp pd avdd avdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; 1:1 source into inamp's diode
XMP2 ib_diff pd avdd avdd sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; 1:1 source into diff's diode
* ---- constant-gm core (beta multiplier), 20 uA a branch at 27 C ----
* unit 40/4: W/L = 10 for low inversion at 20 uA; L = 4 for output resistance (supply) and matching
XQ1 n1 n1 avss avss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
* K = 4: four units, each a separate instance so the ratio carries four mismatch draws
XQ2a n2 n1 rs avss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
* K = 4, unit 2 of 4
XQ2b n2 n1 rs avss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
* K = 4, unit 3 of 4
XQ2c n2 n1 rs avss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
* K = 4, unit 4 of 4
XQ2d n2 n1 rs avss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
* R sets I: 64 mV / 20 uA = 3.2 kohm at tt, 27 C, set by length at the kit's drawn width 1.41 um (R17):
* 221 ohm head + 226 ohm/um x (12.715 + 0.247) um = 3.206 kohm, as the first cut's w = 1, l = 8.7 (lone units simulated at every corner: within 0.4 %)
XR1 rs avss avss sky130_fd_pr__res_high_po w=1.41 l=12.715
* PMOS mirror 80/4: wide for a small Vsg (n2 >= 0.39 V at 1.62 V leaves XQ2 saturated), L = 4 for supply rejection
XP1 n1 n2 avdd avdd sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
* PMOS mirror diode, matched to XP1
XP2 n2 n2 avdd avdd sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
* ---- start-up ----
* weak pull-up: three 1/4 PMOS in series, ~1.8 uA at 1.8 V (the 0.42/20 bin fails model checks at ss)
XS1a sxa avss avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=4
* pull-up stack, device 2 of 3
XS1b sxb avss sxa avdd sky130_fd_pr__pfet_01v8 w=1 l=4
* pull-up stack, device 3 of 3
XS1c sx avss sxb avdd sky130_fd_pr__pfet_01v8 w=1 l=4
* sense: 20/1 on n1 sinks far more than the pull-up once the core runs, sx falls to a few mV
XS2 sx n1 avss avss sky130_fd_pr__nfet_01v8 w=20 l=1
* kick: 1/1 pulls n2 low while sx is high (zero-current state); off in operation
XS3 n2 sx sk avss sky130_fd_pr__nfet_01v8 w=1 l=1
* kick enable: open while en is low, where sx sits high and the kick would fight XE7; 2/0.15
* leaves the kick's strength to XS3
XS4 sk ena avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- comparator sinks: 1:1 copies of XQ1 (same unit), drains at the comparator PMOS diodes ----
* sink for comp1: 0.8 of XQ1's width (32/4, its own instance), 16 uA at tt, COMP1 0.35 mA in all;
* COMP1 only arms, so its speed costs arming margin (arming rows, every corner), not walk
XK1 ib_comp1 n1 avss avss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
* sink for comp2, unit as XQ1
XK2 ib_comp2 n1 avss avss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6

* ---- bias-good charge current ----
* ~2 uA from the ibias pin, turned round by a long PMOS diode, charges the bias-good
* capacitor.  The pin's current keeps the delay at 0.75 to 1.1 us at every corner, where a
* copy of the core's PTAT current made it 2.3 times longer cold than hot.  The diode needs
* more supply than the core's own mirror, so on a slow ramp the charge starts only once the
* core current has settled, which happens near avdd = 1.34 V at every corner.
* sink, 1/10 of XMN0
XG3 gd ibias avss avss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
* diode, L = 4 as XP2 at ten times its current density, so its Vsg is the larger
XG4 gd gd avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 1:1 mirror into ib_good
XG1 ib_good gd avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 ad=0.244 as=0.244 pd=2.26 ps=2.26
* clamp: holds ib_good at avss while sx is high, so the delay counts only once the core runs
XG2 ib_good sx avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
