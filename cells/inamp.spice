* inamp: fandcf input stage. Source-degenerated NMOS differential pair with
* res_high_po loads: o_p - o_n = +G (inp - inn), G = 0.98 at tt (0.93..1.01 over
* corners): gain ahead of the lattice keeps later noise small when referred to the
* input (G_m ~ 0.83 at the comp2 input); output common mode avdd - 0.28 V.
* o_p rises with inp.
* Tail 1.0 mA mirrored (x53) from the 20 uA that flows into ib.
* Pair: nfet_01v8_lvt in its own p-well, body at the common source (the tail node),
* so the low-Vt pair leaves the tail >= 0.2 V at ss_cold 1.62 V with the gates at
* 1.4/0.8 V (R3). Degeneration R_s = 385 ohm per side to the common tail
* (I*R_s = 0.19 V): compression 10 % at 600 mV (tt), 7 % ss_cold, 14.7 % ff_hot;
* headroom first (R3). The pair is small (WL = 25 um2) because the 1 kohm source
* and the gate capacitance make an input pole whose roll-off multiplies the
* input-referred noise integrated to 1 GHz (a 300x0.35 pair gave 540 uV at m).
* Noise 6.5 nV/rtHz input-referred at tt (R_s, loads and pair; the tail is common mode).
* Every resistor is a 2 x 2 series-parallel array of one unit (area x4, mismatch / 2).
.subckt inamp inp inn o_p o_n ib avdd avss

* bias diode: 20 uA at 2.5 uA/um keeps the tail's vdsat ~0.13 V at 1 mA
XMB ib ib avss avss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail: 53 fingers of the diode's 8 um = 1.0 mA (53 not 50: the diode sits at a higher Vds); L=1 for output resistance
XMT tail ib avss avss sky130_fd_pr__nfet_01v8 w=424 l=1 nf=53 ad=62.64 as=62.64 pd=447.66 ps=447.66

* pair: W/L=100/0.25 holds 0.5 mA near weak inversion (low Vgs for tail headroom) with little gate area (input pole); 1.5 mV pair sigma
XM1 o_n inp s1 tail sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* pair, second half: a separate instance so each half draws its own mismatch
XM2 o_p inn s2 tail sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* degeneration side 1, unit a: 385 ohm (58.7 head + 56.7 ohm/um x (5.5+0.247) at w=5.73); 2s x 2p = 385 ohm, largest that keeps tail >= 0.2 V at ss_cold
XRS1A s1 s1m avss sky130_fd_pr__res_high_po w=5.73 l=5.5
* degeneration side 1, unit b: parallel to a
XRS1B s1 s1m avss sky130_fd_pr__res_high_po w=5.73 l=5.5
* degeneration side 1, unit c: in series, to the tail
XRS1C s1m tail avss sky130_fd_pr__res_high_po w=5.73 l=5.5
* degeneration side 1, unit d: parallel to c
XRS1D s1m tail avss sky130_fd_pr__res_high_po w=5.73 l=5.5
* degeneration side 2, unit a: same unit as side 1
XRS2A s2 s2m avss sky130_fd_pr__res_high_po w=5.73 l=5.5
* degeneration side 2, unit b
XRS2B s2 s2m avss sky130_fd_pr__res_high_po w=5.73 l=5.5
* degeneration side 2, unit c
XRS2C s2m tail avss sky130_fd_pr__res_high_po w=5.73 l=5.5
* degeneration side 2, unit d
XRS2D s2m tail avss sky130_fd_pr__res_high_po w=5.73 l=5.5

* load side n, unit a: 565 ohm (l=8.679 at w=5.73); array drops 0.28 V at 0.5 mA, G = 565/(385 + 1/gm + heads) ~ 0.98
XRL1A avdd o_nm avss sky130_fd_pr__res_high_po w=5.73 l=8.679
* load side n, unit b: parallel to a
XRL1B avdd o_nm avss sky130_fd_pr__res_high_po w=5.73 l=8.679
* load side n, unit c: in series, to o_n
XRL1C o_nm o_n avss sky130_fd_pr__res_high_po w=5.73 l=8.679
* load side n, unit d: parallel to c
XRL1D o_nm o_n avss sky130_fd_pr__res_high_po w=5.73 l=8.679
* load side p, unit a: same unit as side n
XRL2A avdd o_pm avss sky130_fd_pr__res_high_po w=5.73 l=8.679
* load side p, unit b
XRL2B avdd o_pm avss sky130_fd_pr__res_high_po w=5.73 l=8.679
* load side p, unit c
XRL2C o_pm o_p avss sky130_fd_pr__res_high_po w=5.73 l=8.679
* load side p, unit d
XRL2D o_pm o_p avss sky130_fd_pr__res_high_po w=5.73 l=8.679

.ends inamp
