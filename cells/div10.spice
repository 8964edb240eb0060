* ----------------------------------------------------------------------------------------
* div10.spice -- a pin divided by ten, low-passed
* ----------------------------------------------------------------------------------------
* div10: divide-by-ten of a trim or threshold pin (vofs -> ofd/ofr, vth -> thd/thr).
* out = in/10 by a 9R:R res_high_po divider to avss, low-passed by a MIM capacitor.
* ref is an equal-impedance filtered tap of avss: R in parallel with 9R (the same unit
* resistors, so the same 0.9R and temperature coefficient) and the same capacitor, so the
* comparator sees out - ref = in/10 with the avss noise and ground drop common to both.
* Unit R ~2.0 kOhm: 20 kOhm from the pin, 10 uA at 200 mV (limit 20 uA).
* C = 12 pF a node (eight 1.5 pF plates, 27.32 um square: the kit's generator draws
* <= 30 um, R17): kT/C = 19 uV rms on out and on ref, 26 uV on out - ref, which lands at
* the comparator input times k. Corner 0.9R*C ~ 7 MHz.
* Negative pin voltages are safe: the pin reaches only poly (body tap at avss).
.subckt div10 in out ref avss

* ---- divider: nine units in series from the pin to out ----
* unit: res_high_po at the kit's drawn width 1.41 um (R17), l = 7.495: 2.004 kOhm at tt (221 Ohm head
* + 1.78 kOhm body), as the first cut's w = 1, l = 5 (lone units simulated at every corner); all units equal
XRA1 in na1 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 2 of 9 (pin side)
XRA2 na1 na2 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 3 of 9
XRA3 na2 na3 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 4 of 9
XRA4 na3 na4 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 5 of 9
XRA5 na4 na5 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 6 of 9
XRA6 na5 na6 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 7 of 9
XRA7 na6 na7 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 8 of 9
XRA8 na7 na8 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 9 of 9
XRA9 na8 out avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* bottom unit, out to avss: ratio 1/10
XRB out avss avss sky130_fd_pr__res_high_po w=1.41 l=7.495

* ---- ref: the same 0.9R to avss, built from the same units ----
* single unit, ref to avss (matches XRB)
XRC ref avss avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* nine units in series, ref to avss (match XRA1..9)
XRD1 ref nd1 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 2 of 9
XRD2 nd1 nd2 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 3 of 9
XRD3 nd2 nd3 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 4 of 9
XRD4 nd3 nd4 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 5 of 9
XRD5 nd4 nd5 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 6 of 9
XRD6 nd5 nd6 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 7 of 9
XRD7 nd6 nd7 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 8 of 9
XRD8 nd7 nd8 avss sky130_fd_pr__res_high_po w=1.41 l=7.495
* unit 9 of 9
XRD9 nd8 avss avss sky130_fd_pr__res_high_po w=1.41 l=7.495

* ---- filter capacitors: 8 x 1.5 pF plates a node (27.32 um square, kit formula at tt; the generator draws <= 30 um) ----
* out plate 1 of 8: 12 pF total sets kT/C = 19 uV
XCO1 out avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* out plate 2 of 8
XCO2 out avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* out plate 3 of 8
XCO3 out avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* out plate 4 of 8
XCO4 out avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* out plate 5 of 8
XCO5 out avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* out plate 6 of 8
XCO6 out avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* out plate 7 of 8
XCO7 out avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* out plate 8 of 8
XCO8 out avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* ref plate 1 of 8: the same 12 pF as out, so both taps filter alike
XCR1 ref avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* ref plate 2 of 8
XCR2 ref avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* ref plate 3 of 8
XCR3 ref avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* ref plate 4 of 8
XCR4 ref avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* ref plate 5 of 8
XCR5 ref avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* ref plate 6 of 8
XCR6 ref avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* ref plate 7 of 8
XCR7 ref avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
* ref plate 8 of 8
XCR8 ref avss sky130_fd_pr__cap_mim_m3_1 w=27.32 l=27.32
.ends div10
