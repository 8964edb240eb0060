* ----------------------------------------------------------------------------------------
* inamp.spice -- source-degenerated input stage
* ----------------------------------------------------------------------------------------
* inamp: fandcf input stage. Source-degenerated NMOS differential pair with
* res_high_po loads: o_p - o_n = +G (inp - inn), G = 1.14 at tt (1.02..1.21 over
* corners); output common mode avdd - 0.32 V. o_p rises with inp.
* Second cut, for noise (front end at m, 1 kHz..1 GHz, input-referred: 298 -> 198 uV tt).
* The integral is decided between 100 MHz and 1 GHz, so every choice below is about
* resistance (thermal density) and about poles under 1 GHz ahead of the noise sources:
* - tail 1.0 -> 1.77 mA (x94 from the 20 uA into ib), R_s and R_L scaled down with it:
*   like I*R drops (tail headroom, output CM), lower resistor noise, and the output pole
*   (R_L against the followers' gates) moves up;
* - each half's body on its own source (own p-well each), not on the tail: the gate-body
*   capacitance, most of the gate capacitance near weak inversion, is then bootstrapped
*   by the degenerated source instead of loading the 1 kohm source (input pole up), and
*   no body effect: lower Vgs, more tail headroom;
* - G 0.98 -> 1.07: later sources count less; compression at 600 mV 8.6 % tt,
*   7.0 % ss_cold, 9.8 % ff_hot (was 10.1, 7.2, 14.5); lattice walk -83 ps tt (was -95).
* Third cut (the design review, R15): in the whole circuit with its own bias the tail sat
*   at 0.196 V at ss_cold idle, under R3's 0.2 V. R_s 237 -> 218 ohm lifts it to 0.212 V
*   (linearity yields to headroom, R3): G 1.07 -> 1.14 tt, compression at 600 mV
*   10.9 % tt, 8.9 % ss_cold, 17.0 % ss_hot, 12.1 % ff_hot (was 8.6, 7.0, 13.9, 9.8).
* Pair: nfet_01v8_lvt (low Vgs: tail 0.21 V at ss_cold 1.62 V idle in the whole circuit, R3). L = 0.15 keeps the gate area, and with it the input pole, small for
* the width; the gate area (24 um2) sets most of the offset (noise/offset trade).
* R_s per side: 4 parallel long units (5.6 x the area of a 2 x 2 array of short units,
* whose mismatch gave ~1.1 mV at m); loads 3 x 3 series-parallel (area x9): R_L mismatch is offset at o.
.subckt inamp inp inn o_p o_n ib avdd avss

* bias diode: 20 uA at 2.5 uA/um keeps the tail's vdsat ~0.13 V
XMB ib ib avss avss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail: 94 fingers of the diode's 8 um = 1.77 mA; L=1 for output resistance; its drain is the tail node, 0.212 V at ss_cold idle (R3: >= 0.2 V)
XMT tail ib avss avss sky130_fd_pr__nfet_01v8 w=752 l=1 nf=94 ad=109.04 as=111.36 pd=779.26 ps=795.84

* pair: W/L=160/0.15 holds 0.89 mA near weak inversion (low Vgs: tail 0.21 V at ss_cold) with 24 um2 of gate; body on its own source
XM1 o_n inp s1 s1 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* pair, second half: a separate instance so each half draws its own mismatch; own p-well, body on its source
XM2 o_p inn s2 s2 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* degeneration side 1, unit a: 872 ohm (58.7 head + 56.7 ohm/um x (14.097+0.247) at w=5.73); 4 in parallel = 218 ohm:
* I*R_s = 0.19 V tt; leaves the tail 0.212 V at ss_cold idle in the whole circuit (R15); G ~ 1.14, compression 10.9 % at tt
XRS1A s1 tail avss sky130_fd_pr__res_high_po w=5.73 l=14.097
* degeneration side 1, unit b: parallel to a
XRS1B s1 tail avss sky130_fd_pr__res_high_po w=5.73 l=14.097
* degeneration side 1, unit c: parallel to a
XRS1C s1 tail avss sky130_fd_pr__res_high_po w=5.73 l=14.097
* degeneration side 1, unit d: parallel to a
XRS1D s1 tail avss sky130_fd_pr__res_high_po w=5.73 l=14.097
* degeneration side 2, unit a: same unit as side 1
XRS2A s2 tail avss sky130_fd_pr__res_high_po w=5.73 l=14.097
* degeneration side 2, unit b: parallel to a
XRS2B s2 tail avss sky130_fd_pr__res_high_po w=5.73 l=14.097
* degeneration side 2, unit c: parallel to a
XRS2C s2 tail avss sky130_fd_pr__res_high_po w=5.73 l=14.097
* degeneration side 2, unit d: parallel to a
XRS2D s2 tail avss sky130_fd_pr__res_high_po w=5.73 l=14.097

* load side n, unit a0: 362 ohm (l=5.102 at w=5.73); 3s x 3p = 362 ohm drops 0.32 V at 0.89 mA; G = 362/(218 + 1/gm + heads) ~ 1.14
XRL1A0 avdd o_nm1 avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side n, unit a1: parallel to a0
XRL1A1 avdd o_nm1 avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side n, unit a2: parallel to a0
XRL1A2 avdd o_nm1 avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side n, unit b0: row 2 of 3 in series
XRL1B0 o_nm1 o_nm2 avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side n, unit b1: parallel to b0
XRL1B1 o_nm1 o_nm2 avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side n, unit b2: parallel to b0
XRL1B2 o_nm1 o_nm2 avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side n, unit c0: row 3 of 3 in series
XRL1C0 o_nm2 o_n avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side n, unit c1: parallel to c0
XRL1C1 o_nm2 o_n avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side n, unit c2: parallel to c0
XRL1C2 o_nm2 o_n avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side p, unit a0: row 1 of 3 in series, same unit as side n
XRL2A0 avdd o_pm1 avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side p, unit a1: parallel to a0
XRL2A1 avdd o_pm1 avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side p, unit a2: parallel to a0
XRL2A2 avdd o_pm1 avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side p, unit b0: row 2 of 3 in series, same unit as side n
XRL2B0 o_pm1 o_pm2 avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side p, unit b1: parallel to b0
XRL2B1 o_pm1 o_pm2 avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side p, unit b2: parallel to b0
XRL2B2 o_pm1 o_pm2 avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side p, unit c0: row 3 of 3 in series, same unit as side n
XRL2C0 o_pm2 o_p avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side p, unit c1: parallel to c0
XRL2C1 o_pm2 o_p avss sky130_fd_pr__res_high_po w=5.73 l=5.102
* load side p, unit c2: parallel to c0
XRL2C2 o_pm2 o_p avss sky130_fd_pr__res_high_po w=5.73 l=5.102

.ends inamp
