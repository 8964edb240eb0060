# fandcf floorplan

The IP is placed on an outline of 635.9 x 363.6 um in three rows. The signal runs from
west to east along the middle row (inamp, diff, mix, COMP2, andout). The input pins (inp,
inn, vth, vofs, ibias) sit on the west edge, and out, c1_mon and c2_mon on the east edge.
The mixer and COMP2 are drawn, so their outlines and port positions come from their GDS.
Every other block is an estimate from its device areas. Each net between blocks carries an
estimated, marked route load until the whole IP is drawn: the subcircuit `routes`
(`cells/routes.spice`), instantiated by the top level (`cells/fandcf.spice`).

The tables of sections 2 and 3 come from `make floorplan` (after `make layout`, which
builds the two GDS files): `tools/floorplan.tcl` prints them into `build/floorplan.txt`,
writes `cells/routes.spice` (generated) and the data from which `tools/plot_floorplan.gp`
draws the picture below. Every figure of this document names its
run, and the runs are listed in section 7.

![floorplan](floorplan.png)

## 1. Placement

The middle row follows the signal. The inamp sits at the west edge beside its pins, with
the diff's followers and sinks east of it. The diff's eight MIM units (diff_mim) are placed
directly under the mixer, and COMP2 is placed 5 um east of both. The mixer's ports lie on
its lower edge, 2 um above COMP2's m_p and m_n ports, and the top plates of the MIM units
face them from below. The m route is therefore about 35 um long (the design review, R27).
andout sits 11 um east of COMP2's c2 port, with bgood under it.

The threshold divider and the bias are placed at the west edge with their pins. The offset
divider is placed under COMP2, so that its outputs rise straight into COMP2's ofd and ofr
ports. COMP1 is placed above the east end of COMP2 to keep c1 short. Its input f then
crosses the top of the lattice, which costs 85 fF on a node driven by the followers (about
100 ohm). vofs reaches its divider along the south edge.

## 2. Block outlines

An estimated block's area is the sum of its devices' W x L for each kind (MOS, resistor and
MIM), each sum times a layout factor that covers diffusion, contacts, guard rings and
wiring. The resistor factor is that of the drawn mixer (its outline over its resistor
area, dummies and tap ring included). The MOS factor is what COMP2's outline leaves once
its resistors take the mixer's factor. The MIM factor of 1.3 is stated. The kit's
generator draws one unit as (w + 1.86) x (l + 0.40) um, and 0.84 um of capm spacing and a
plate strap come on top. COMP2's MOS factor applies to short and long channels alike, so
the blocks with long-channel mirrors (bias, the diff's sinks) come out larger than they will
be drawn, which lengthens their routes.

The layout factors are as follows (run F3).

| Factor | Value | From |
|---|---|---|
| MOS | 9.60 | COMP2's outline less its resistors |
| Resistor | 3.40 | the mixer's outline |
| MIM | 1.30 | stated |

The outlines and their places are given in the following table (run F3). Coordinates are
the lower-left corners.

| Block | Source | MOS W x L, um2 | Resistors, um2 | MIM, um2 | Outline, um | x, um | y, um |
|---|---|---|---|---|---|---|---|
| inamp | estimate | 808 | 1172 | 0 | 117.4 x 100.0 | 0.0 | 131.8 |
| diff (followers, sinks) | estimate | 1326 | 0 | 0 | 133.2 x 95.6 | 127.4 | 134.0 |
| diff_mim (8 MIM units) | estimate | 0 | 0 | 2647 | 43.6 x 78.9 | 265.7 | 50.3 |
| mix | drawn | 0 | 241 | 0 | 43.6 x 18.8 | 265.7 | 134.2 |
| comp1 | estimate | 667 | 259 | 0 | 91.1 x 80.0 | 493.2 | 239.6 |
| comp2 | drawn | 2414 | 771 | 0 | 269.9 x 95.6 | 314.3 | 134.0 |
| divth (div10 on vth) | estimate | 0 | 211 | 11942 | 131.0 x 124.0 | 0.0 | 239.6 |
| divof (div10 on vofs) | estimate | 0 | 211 | 11942 | 131.0 x 124.0 | 314.3 | 0.0 |
| bias | estimate | 2126 | 18 | 0 | 165.1 x 124.0 | 0.0 | 0.0 |
| bgood | estimate | 3 | 0 | 746 | 31.7 x 31.7 | 594.3 | 111.4 |
| andout | estimate | 80 | 0 | 0 | 27.8 x 27.8 | 594.3 | 153.1 |
| IP | | | | | 635.9 x 363.6 | 0 | 0 |

## 3. Routes and their loads

Each route is 0.3 um wide and has a parallel neighbour 0.6 um away on each side. Its
capacitance a um is the area and perimeter capacitance to substrate from Magic's
`sky130A.tech` (nominal entries), plus the tech file's sidewall capacitance to each
neighbour at that spacing, counted to ground. Magic's fringe shielding is left out, so the
figure errs high. Magic's own extraction of 100 um met2 wires (run X) agrees with these
terms: 81.0 aF/um to substrate for a lone wire 0.3 um wide, and 83.3 and 55.6 aF/um
between two wires 0.3 and 0.6 um apart, which is 50 / (s + 0.30).

The capacitance of each metal is given in the following table (run F3).

| Metal | Area, aF/um2 | Perimeter, aF/um | Sidewall, aF/um | To substrate, aF/um | Neighbours, aF/um | Total, fF/um |
|---|---|---|---|---|---|---|
| met1 | 25.78 | 40.57 | 44.0 / (s + 0.25) | 88.9 | 103.5 | 0.192 |
| met2 | 17.50 | 37.76 | 50.0 / (s + 0.30) | 80.8 | 111.1 | 0.192 |
| met3 | 12.37 | 40.99 | 74.0 / (s + 0.40) | 85.7 | 148.0 | 0.234 |
| met4 | 8.42 | 36.68 | 94.0 / (s + 0.57) | 75.9 | 160.7 | 0.237 |
| met5 | 6.32 | 38.85 | 155.0 / (s + 0.50) | 79.6 | 281.8 | 0.361 |

A route's length is half the perimeter of the box around its ports. Horizontal runs are on
met2 and vertical runs on met3. An estimated block's port sits on the side that faces its
neighbour, and a drawn block's port is its label in the GDS. Both sides of a differential
pair take the load of the longer side. out and the monitors run to the east edge.

The route loads are listed in the following table (run F3). Each is one capacitor named
`croute_NET` in `cells/routes.spice`, to avss (to dvss for bg, out and the monitors).

| Net | Joins | met2, um | met3, um | Load, fF |
|---|---|---|---|---|
| o_p, o_n | inamp, diff | 10.0 | 0.2 | 2.0 |
| f_p, f_n | diff, diff_mim, mix, comp1 | 232.5 | 173.8 | 85.2 |
| m_p, m_n | diff_mim, mix, comp2 | 27.1 | 8.1 | 7.1 |
| c1 | comp1, andout | 23.9 | 74.7 | 22.0 |
| c2 | comp2, andout | 10.7 | 0.0 | 2.1 |
| thd, thr | divth, comp1 | 362.2 | 4.2 | 70.5 |
| ofd, ofr | divof, comp2 | 0.9 | 11.3 | 2.8 |
| ib_inamp | bias, inamp | 7.3 | 7.8 | 3.2 |
| ib_diff | bias, diff | 28.9 | 22.4 | 10.8 |
| ib_comp1 | bias, comp1 | 373.6 | 140.4 | 104.5 |
| ib_comp2 | bias, comp2 | 281.3 | 96.7 | 76.6 |
| ib_good | bias, bgood | 445.0 | 61.8 | 99.8 |
| bg | bgood, andout | 1.9 | 10.0 | 2.7 |
| out, c1_mon, c2_mon | andout, east edge | 13.9 | 0.0 | 2.7 |

The c2 load is 2.1 fF, down from the 20 fF guess that stood before the floorplan, because
andout is placed next to COMP2's c2 port. The input pin nets carry no load. inp and inn
reach the inamp at the west edge, and vth, vofs and ibias are DC pins driven from outside.
Wiring inside an estimated block is not counted either, such as the strap that joins the
four top plates of a side in diff_mim. It comes with the diff's drawing.

## 4. COMP2's input capacitance ratio in the top level

The ratio alpha is all the capacitance on m besides the lattice C, over the lattice C
(the design review, R12, R21, R27 and R36). The alpha bench measures it in the whole
circuit at idle, with the route loads, by an AC analysis at 100 MHz with the input driven
differentially through the shaper's 1 kOhm. KCL at m_p gives

    jw Cx v(m_p) = G (v(ma) - v(m_p)) + jw C (v(f_p) - v(m_p)),

where G is the mixer unit between its inner node ma and m_p (a pure resistance in the
kit's model, whose body capacitance sits at the unit's ends) and C is the lattice C. With
a = v(ma) - v(m_p) and b = v(f_p) - v(m_p), the imaginary part alone gives
alpha = Cx / C = Re(b/a) / Re(v(m_p)/a), free of G and C. The m_n side uses mb and f_n. Cx
holds COMP2's input with its drawn straps, the m route and the mixer's own capacitance at
m. C is read from the diff's eight cap_mim_m3_1 instances as simulated at the corner, and
the bench prints the worse side as `alpha`.

The method was checked on scratch copies of the tt deck (run V) with the results below.

| Change to the circuit | Expected change of Cx | Cx, p / n side |
|---|---|---|
| none | | 315.13 / 317.33 fF |
| 40 fF on m_p and on m_n | +40 / +40 fF | +40.00 / +40.00 fF |
| 50 fF on m_p, 30 fF on m_n | +50 / +30 fF | +50.72 / +29.29 fF |
| COMP2 removed (c2 and ib_comp2 tied off by resistors) | the mixer's own at m, 6.19 fF | 6.20 / 6.36 fF |
| COMP2 removed, 50 fF on m_p, 30 fF on m_n | +50 / +30 fF | +50.00 / +30.00 fF |
| 50 fF on ma (the mixer's inner node) | 0 | -0.42 / +0.42 fF |

With COMP2 removed every added capacitor is read exactly. With COMP2 in place, unequal
loads on the two sides give the drive at m a little common mode, and COMP2's input
capacitance for common mode differs from its differential one. That accounts for the
0.7 fF of the 50 and 30 fF case and the 0.4 fF of the ma case, and is not an error of the
method. The mixer's own 6.19 fF is its extracted 1.60 fF at m_p, twice the
0.17 fF between m_p and m_n, and half the body capacitance of the unit that ends on m_p
(4.26 fF). The same formula with f_n in place of ma (the whole 1.5 kOhm as G) reads
0.55 fF lower at tt, because the inner node's capacitance then leaks into the figure.
Between 10 MHz and 1 GHz, Cx at tt (p side) moves from 315.5 to 306.2 fF.

The ratio at each locked corner and at the crossing ss_rclow_cold (ss, 1.62 V, 0 C, res
and cap low) is given in the following table, first for the lattice of 2.4 pF and 1.5 kOhm
without and with the route loads (runs A0 and A), then for the lattice as built, 2.7 pF and
1.34 kOhm, with the route loads and COMP2's new back end (run A2). Cx is the worse side's.

| Corner | alpha, 2.4 pF, no loads | alpha, 2.4 pF, loads | C as built, fF | Cx as built, fF | alpha as built |
|---|---|---|---|---|---|
| tt | 0.1322 | 0.1361 | 2690.8 | 325.7 | 0.1211 |
| ss_cold | 0.1187 | 0.1221 | 3031.5 | 328.1 | 0.1082 |
| ss_hot | 0.1518 | 0.1562 | 2370.1 | 328.6 | 0.1387 |
| ff_hot | 0.1476 | 0.1520 | 2370.1 | 320.7 | 0.1353 |
| fs_hot | 0.1506 | 0.1550 | 2370.1 | 326.1 | 0.1376 |
| ss_rclow_cold | 0.1526 | 0.1570 | 2370.1 | 330.6 | 0.1395 |

With the 2.4 pF lattice the top level was over the limit at three locked corners even
without the m route, which adds 9.3 fF. The comp2 bench read lower (0.143 at ss_hot in the
CI run of 15d144a against 0.1518 here) for two reasons. It leaves out the mixer's 6.2 fF at
m, and it biases its COMP2 from an ideal 20 uA, while the bias block gives COMP2 27.1 uA at
ss_hot. With an ideal 20 uA in the top level at ss_hot, Cx falls from 318.5 to 309.8 fF on
the p side (run V). The row `comp2_alpha` (at most 0.15, every locked corner) reads the
alpha bench.

## 5. Other rows with the route loads

The route loads alone were judged on the cells of commit 5b4859c (the 2.4 pF lattice and
COMP2's earlier back end). The rows of the design as built, loads included, are the CI
run's in the README's results. The walk (walk bench, mixer and COMP2 extracted) with and
without the loads is given in the following table.

| Netlist | tt, ps | ss_cold, ps | ss_hot, ps | ff_hot, ps | fs_hot, ps | Runs |
|---|---|---|---|---|---|---|
| no route loads, c2 at 20 fF | 191.0 | 326.9 | 248.0 | 146.3 | 507.8 | W0, and the CI run of 15d144a for ss_cold, ss_hot and ff_hot |
| route loads, c2 at 2.1 fF | 193.2 | 334.2 | 239.3 | 133.5 | 491.8 | W |
| route loads, c2 kept at 20 fF | 190.9 | | | | 508.8 | W20 |

The loads other than c2 move the walk at tt and fs_hot by 1 ps or less, and delay m's
crossing and every edge by about 10 ps at tt. The c2 load from the floorplan is 18 fF
smaller than the old guess, which moves every edge about 135 ps earlier at tt and takes
17 ps off the walk at fs_hot.

The other rows that were re-run with the loads are given in the following table, against
the CI run of 15d144a. Each is met.

| Row | Limit | Without loads | With loads (run O) |
|---|---|---|---|
| noise | at most 400 uV | 338.2 tt, 319.6 ss_cold, 355.1 ss_hot | 341.3 tt, 322.7 ss_cold, 358.4 ss_hot |
| power | at most 12 mW | 11.08 tt | 11.08 tt |
| arm_margin | at least 0.5 ns | 1.45 fs_hot (least) | 1.299 fs_hot (least) |
| c2_ready | at least 0.2 ns | 0.428 ff_hot (least) | 0.522 ff_hot (least) |
| arm_no_runt, arm_edge | exactly 1 | 1 at every corner | 1 at every corner |

## 6. Holding alpha

The means of holding alpha under 0.15 were compared for the worst case of the 2.4 pF
lattice (ss_rclow_cold, Cx = 331.6 fF) in the following table.

| Means | Change | Worst alpha | Cost |
|---|---|---|---|
| placement alone | m route from 9.3 fF to 0 | 0.1526 (run A0) | not enough on its own |
| lattice C up, R down in proportion (tau unchanged) | MIM units 17.17 -> 17.57 um, mixer units 750 -> 717 ohm (l = 11.36 um) | 0.150 (computed) | no margin |
| the same, with margin | MIM units 17.17 -> 18.19 um (C +12.1 %), mixer units 750 -> 669 ohm (l = 10.515 um) | 0.1398 (run R) | 12 % more MIM area, the mixer redrawn |
| smaller stage-1 pair in COMP2 | XM1, XM2 from 270 um to about 255 um (0.15) or 234 um (0.14) | 0.150 or 0.140 (from 1.0 fF per um of pair width, run P) | the pair's offset sigma up by 3 % or 7 %, and the stage-1 noise with it |

The third line is built: C is the denominator, and the mixer's unit length is one value in
its layout script. tau stays at 2.83 ns at ss_hot, and the followers' ratio 2 R_o C / (0.2
tau) of the design review's R2 is 0.90 at ss_hot (lattice bench, which now takes the new
MIM size). The mixer's own row (`mix_match`, its units' mismatch) is met in
`signoff/mix.toml`.

## 7. Runs

Every run below was made with `--samples 0` on the extracted mixer and COMP2 and every
other block from its schematic, unless it says otherwise.

| Run | Command or change | Netlist and commit |
|---|---|---|
| F | `make layout`, then `tclsh tools/floorplan.tcl` (the factors and tables of sections 2 and 3 are of run F3) | commit 5b4859c |
| X | Magic (`extract`, `ext2spice`) on 100 um met2 wires 0.3 um wide, alone and in pairs 0.3 and 0.6 um apart, scratch cells | the kit's `sky130A.magicrc` |
| A | `signoff sim signoff/fandcf.toml alpha --corner tt,ss_cold,ss_hot,ff_hot,fs_hot`, and ss_rclow_cold through the crossings' configuration (which includes `signoff/fandcf.toml`) | commit 5b4859c |
| A0 | as A | commit 5b4859c with `cells/fandcf.spice` of d7eb5f5 (no route loads, c2 at 20 fF) |
| V | scratch copies of run A0's tt and ss_hot decks, run by ngspice with the run folder's own start-up file | as A0, with the changes of section 4 |
| W | `signoff sim signoff/fandcf.toml walk --corner tt,fs_hot`, then `--corner ss_cold,ss_hot,ff_hot` | commit 5b4859c |
| W0 | `signoff sim signoff/fandcf.toml walk --corner tt,fs_hot` | commit d7eb5f5 |
| W20 | `signoff sim signoff/fandcf.toml walk --corner tt,fs_hot` | commit 5b4859c with `croute_c2` at 20 fF |
| O | `signoff sim signoff/fandcf.toml` with the benches noise and power at tt, noise at ss_cold and ss_hot, arming at the five locked corners | commit 5b4859c |
| C2 | `signoff sim signoff/fandcf.toml comp2 --corner tt` | commit 5b4859c (the comp2 bench's cells are those of d7eb5f5) |
| R | alpha as A, the walk at tt and fs_hot, the lattice bench at ss_hot | commit 5b4859c with the MIM units at 18.19 um and the mixer's units at l = 10.515 um in `cells/diff.spice`, `cells/mix.spice` and `layout/mix.tcl`, then `make layout` |
| P | alpha at ss_rclow_cold as A, with `--schematic` | commit 5b4859c, every block from its schematic, with XM1 and XM2 at 270 um and at 255 um (nf 17) |
| F3 | `make floorplan` (the tables of sections 2 and 3) | commit 0b0a66a |
| A2 | `signoff sim crossings/crossings.toml headroom walk arming alpha power --corner tt,ss_cold,ss_hot,ff_hot,fs_hot`; ss_rclow_cold from `make crossings` | commit 6a90beb |
