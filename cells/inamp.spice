* inamp: fandcf input stage. Source-degenerated NMOS differential pair with
* res_high_po loads: o_p - o_n = +G (inp - inn), G = 1.12 at tt (1.01..1.18 over
* corners); output common mode avdd - 0.32 V. o_p rises with inp.
* Second cut, for noise (front end at m, 1 kHz..1 GHz, input-referred: 298 -> 199 uV tt).
* The integral is decided between 100 MHz and 1 GHz, so every choice below is about
* resistance (thermal density) and about poles under 1 GHz ahead of the noise sources:
* - tail 1.0 -> 1.77 mA (x94 from the 20 uA into ib), R_s and R_L scaled down with it:
*   same I*R drops (tail headroom, output CM), lower resistor noise, and the output pole
*   (R_L against the followers' gates) moves up;
* - G 0.98 -> 1.12 (R_L drops 0.32 V, not 0.28 V): later sources count less; compression
*   10.3 % tt, 8.0 % ss_cold, 11.9 % ff_hot at 600 mV; the lattice walk stays at -95 ps.
* Pair: nfet_01v8_lvt in its own p-well, body at the common source (the tail node),
* so the low-Vt pair leaves the tail >= 0.2 V at ss_cold 1.62 V with the gates at
* 1.4/0.8 V (0.224 V, R3). L = 0.15 keeps the gate area, and with it the input pole
* (1 kohm source against the pair's gate capacitance), small for the width.
* R_s arrays are 2 x 2 series-parallel of one unit; the loads are 3 x 3 (area x9,
* mismatch / 3), since R_L's mismatch appears as offset at o.
.subckt inamp inp inn o_p o_n ib avdd avss

* bias diode: 20 uA at 2.5 uA/um keeps the tail's vdsat ~0.13 V
XMB ib ib avss avss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail: 94 fingers of the diode's 8 um = 1.77 mA; L=1 for output resistance; vdsat 0.12 V leaves 0.1 V margin at ss_cold
XMT tail ib avss avss sky130_fd_pr__nfet_01v8 w=752 l=1 nf=94 ad=109.04 as=111.36 pd=779.26 ps=795.84

* pair: W/L=160/0.15 holds 0.89 mA near weak inversion (low Vgs: tail 0.224 V at ss_cold) with 24 um2 of gate (input pole at ~1.4 GHz)
XM1 o_n inp s1 tail sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
* pair, second half: a separate instance so each half draws its own mismatch
XM2 o_p inn s2 tail sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22

* degeneration side 1, unit a: 205 ohm (58.7 head + 56.7 ohm/um x (2.333+0.247) at w=5.73); 2s x 2p = 205 ohm: I*R_s = 0.18 V at 0.89 mA as in the first cut, tail >= 0.2 V at ss_cold
XRS1A s1 s1m avss sky130_fd_pr__res_high_po w=5.73 l=2.333
* degeneration side 1, unit b: parallel to a
XRS1B s1 s1m avss sky130_fd_pr__res_high_po w=5.73 l=2.333
* degeneration side 1, unit c: in series, to the tail
XRS1C s1m tail avss sky130_fd_pr__res_high_po w=5.73 l=2.333
* degeneration side 1, unit d: parallel to c
XRS1D s1m tail avss sky130_fd_pr__res_high_po w=5.73 l=2.333
* degeneration side 2, unit a: same unit as side 1
XRS2A s2 s2m avss sky130_fd_pr__res_high_po w=5.73 l=2.333
* degeneration side 2, unit b: parallel to a
XRS2B s2 s2m avss sky130_fd_pr__res_high_po w=5.73 l=2.333
* degeneration side 2, unit c: in series, to the tail
XRS2C s2m tail avss sky130_fd_pr__res_high_po w=5.73 l=2.333
* degeneration side 2, unit d: parallel to c
XRS2D s2m tail avss sky130_fd_pr__res_high_po w=5.73 l=2.333

* load side n, unit a0: 362 ohm (l=5.102 at w=5.73); 3s x 3p = 362 ohm drops 0.32 V at 0.89 mA; G = 362/(205 + 1/gm + heads) ~ 1.12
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
