* ----------------------------------------------------------------------------------------
* mix.spice -- resistive summing mixer of the lattice
* ----------------------------------------------------------------------------------------
* mix: fandcf resistive summing mixer. R = 1.34 kohm res_high_po from f_n to
* m_p and from f_p to m_n, each as two 669 ohm units in series: a matched
* array of four separate instances (ABBA in layout). With diff's C = 2.7 pF,
* tau = RC ~ 3.6 ns (R scaled down as C went up, R21, R27), follower R_o and comp2's input capacitance included.
* Body terminal of every unit on avss (poly over field oxide on the substrate).
* Units written as the kit's fixed-width sky130_fd_pr__res_high_po_5p73 (the generic resistor at
* w = 5.73 um), the class that Magic extracts from the drawn units (layout/mix.tcl).
.subckt mix f_p f_n m_p m_n avss

* f_n -> m_p, unit 1: 669 ohm = 58.7 head + 56.7 ohm/um x (10.515+0.247) um at w=5.73; 60 um2 -> 0.27 % match
XRA1 f_n ma avss sky130_fd_pr__res_high_po_5p73 l=10.515
* f_n -> m_p, unit 2: same unit
XRA2 ma m_p avss sky130_fd_pr__res_high_po_5p73 l=10.515
* f_p -> m_n, unit 1: same unit
XRB1 f_p mb avss sky130_fd_pr__res_high_po_5p73 l=10.515
* f_p -> m_n, unit 2: same unit
XRB2 mb m_n avss sky130_fd_pr__res_high_po_5p73 l=10.515

.ends mix
