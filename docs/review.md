# Review table

The design review found R1..R12 in the plan, R13..R19 in the first cut and R20..R24 in the
plans of milestones 2 and 3 (the design review, its three tables). Each finding has a bench,
a row or a test here; the figure and the run that made it stand beside it. In the first
three tables "CI run" means `bash .ci/run` on a clean clone of commit 5678a3b (`make walk`,
the walk script's tests and `signoff run signoff/fandcf.toml`; schematic netlists, no layout
drawn yet; the c2 route an estimated 20 fF). The last table, "With mix and COMP2 drawn",
gives the figures that the drawing moved, from the CI run of commit eb2dea3 named in the
README's results (mix and COMP2 from their extraction). Other figures name their
`signoff sim` command, corner and commit. Second-review cases are in `doc/design_review.rst`.

## The plan (R1..R12)

| ID | Finding, short | Bench, row or test | Figure and run | Status |
|---|---|---|---|---|
| R1 | COMP2 idle in either state may let a runt through at 600 mV | `arming` bench (20, 30, 600 mV; the die's trim on c2_mon with vth at -100 mV, then vofs = trim ± 3.5 mV forces each idle state, `arm_idle_high`/`arm_idle_low` confirm it), rows `arm_no_runt`, `arm_edge`, `c2_ready` | one OUT edge in every case at every corner; c2_ready_ns least 0.632 (ff_hot), at least 0.2 needed; CI run | met at every corner (schematic). andout's c1 delay is four inverters since COMP2's third cut (two left 0.31 ns at ff_hot) |
| R2 | gain to the COMP2 input lower than planned; follower R_o and C_in in τ | `lattice` bench, now bias + inamp + diff + mix + comp2 a chain (R23): g_m, g_f, τ, t*, lobe, follower gm and R2's ratio 2 R_o C / (0.2 τ) | tt: g_m 0.892, g_f 1.088, τ 3.66 ns, t* 6.24 / 6.13 ns (20 / 600 mV) after the edge starts, lobe 1.94 mV at 20 mV, front-end noise at m 193 uV, follower gm 9.86 mS, ratio 0.66; ss_hot: g_m 0.841, τ 2.82 ns, t* 4.87 ns, lobe 1.40 mV, ratio 0.81; `signoff sim signoff/fandcf.toml lattice --corner tt` and `--corner ss_hot`, commit 5678a3b's cells | figures printed; R2's bound (ratio ≤ 1) holds |
| R3 | inamp tail headroom at ss_cold; common tail | row `inamp_tail_headroom`, now on the `tail` bench (R15) | 0.212 V at ss_cold, 0.300 tt, 0.287 ss_hot, 0.427 ff_hot; CI run | met. The pair's halves have their bodies on their own sources (each in its own p-well), not on the common tail as the architecture says: it removes the body effect and bootstraps the gate-to-body capacitance; the tail is still common |
| R4 | noise budget over the limit | `noise` bench: inoise_uv, jitter_ps and the ten largest contributors; output at the input of COMP2's differential-to-single-ended stage (e_p/e_n since COMP2's third cut, so its fourth preamp is counted) | 315.9 uV tt, 293.5 ss_cold, 334.9 ss_hot (limit 400); CI run | met (schematic) |
| R5 | COMP2 offset budget missed the injection pair; chain offset against the trim range | row `comp2_offset_sigma` (30 samples); the `trim` bench prints each sample's chain offset (now at OUT) and gives no residual for a sample whose trim falls outside the vofs pin's range | sigma 1.72 mV (limit 3; the architecture's target 2); chain offset before trim 0.12..5.83 mV over the 30 trim samples, trims -51.6..+65.2 mV on the pin; CI run | met |
| R6 | vth range could not reach 5 mV on every die | row `vth_cal_in_range`: the walk bench's trimmed mode calibrates vth as the README says, and since this milestone its sweep stops at the pin's -100 mV, so a die that can't be calibrated gives no figure | vth_cal_mv 25.3..99.8 mV over 40 samples (10 a corner); CI run. One trim sample (tt sample 14) had its rising threshold at vth = -102.75 mV before COMP1's preamp-2 and stage-3 pairs were widened (`docs/failures.md`); -81.75 mV after (scratch run of that sample, the trim bench's deck) | met |
| R7 | arming margin at ss_hot with a legal residual | row `arm_margin` (≥ 0.5 ns at every corner, ± 0.3 mV at COMP2) | least 1.237 ns (ss_hot; ff_hot 1.419); CI run | met at every corner |
| R8 | a missing or double OUT edge, late arming or a failed measure could shrink the walk | walk script tests (`tests/walk.test`: known crossing, halved slope, swapped edges, truncated waveform, double edge, missing edge, late arming, unparsed value, missing amplitude, the split's figures); two planted faults (`tests/faults/`) that remove the swapped-edge and truncation guards, caught by the tests (signoff's faults check) | 22 of 22 tests pass; both faults caught; CI run | met |
| R9 | COMP1 chatter on the trailing edge | `chatter` bench: 20 pulses of 20 mV with 400 uV rms seeded input noise (trrandom), rows `chatter_no_extra_edge`, `chatter_edge`; COMP1 hysteresis ≥ 2 mV (`comp1` bench) | one OUT edge per pulse at every corner (CI run); hysteresis 3.11 mV tt, 2.84 ss_cold, 3.42 ss_hot, 3.55 ff_hot (`signoff sim ... comp1` at each corner, commit 5678a3b's cells) | met |
| R10 | lattice memory after a large pulse | `pileup` bench: 600 mV, then 20 mV 20/30/50/80 ns after its trailing edge; stretch row `pileup_recovery` | 50 ns at every corner; CI run | a datasheet figure (the datasheet, section 5: the error against the gap at tt and ss_cold); the walk bench runs one transient per amplitude |
| R11 | drift at the slow corners; comparator bias should hold gm | row `edge_drift` at every corner; the drift bench prints its lattice and comparator parts | drift 3.52 ps/C ss_cold, 2.80 tt, 2.71 ff_hot, 1.72 ss_hot (limit 10, per-corner budget 8); lattice part 4.06, 3.15, 2.55, 2.48 ps/C; comparator part -0.54, -0.35, +0.16, -0.76 ps/C; CI run | met; stretch 3 ps/C missed at ss_cold (3.52) |
| R12 | COMP2's input capacitance moves t* and costs walk | row `comp2_alpha` (R21), which replaced `comp2_cin`; t* at 20 and 600 mV in the lattice bench | see R21 | met |

## The first cut (R13..R19)

| ID | Finding, short | Bench, row or test | Figure and run | Status |
|---|---|---|---|---|
| R13 | COMP2's output inverter biased by the supply alone (6.7 uA at ss_cold); 17 ps of walk per fF on c2 at ss_cold | COMP2's third cut: a fourth resistive preamp and a current-biased symmetric OTA (80 uA tail, x2 copies) into c2 held at avdd/2 by a 25 k + 25 k divider; c2's route estimated at 20 fF in `cells/fandcf.spice`; row `walk_sensitivity` (`csens` bench: 10 fF at c2 and at each of the 15 back-end nodes, ss_cold); the walk split (walk script, below) | walk with the estimated route 134.4 ps tt, 281.6 ss_cold, 203.6 ss_hot, 120.2 ff_hot (first cut 291, 886, 479, 70); sensitivity 0.08 ps/fF on c2 (was 17), largest 2.69 on e_p (limit 5); c2 -> OUT now 19 ps of the tt walk and 40 ps of the ss_cold walk; CI run | met (schematic) |
| R14 | power margin 0.7 %; budget unstated; crowbar current at idle; followers stronger than R2 needs | power bench prints `idle_mw` and each block's current; the README states the budget; c2_mon through a NAND gated by c1_d; followers 0.7 -> 0.55 mA a side (R2's bound still holds: ratio 0.81 at ss_hot) | 11.08 mW with the pulse, 11.05 mW idle (limit 12; 7.7 % margin); 6.14 mA against the specification's ~3.3 mA; andout 0.01 uA at idle (was 0.16 mA); CI run | met |
| R15 | the tail row read the tail where it sits highest | `tail` bench: the least tail voltage over a slow ±600 mV sweep and idle, whole circuit, its own bias, every corner; R_s 237 -> 218 ohm | 0.212 V ss_cold (0.196 V before R_s was cut); CI run | met |
| R16 | the trim point (c2_mon) and the AND's decision apart by 0.41 mV at ff_hot | the trim bench prints `gap_mv`: c2_mon's toggle point against OUT's at the trim point; rows `mon_gap` (30 samples) and `mon_gap_corners` (each corner's process); c2_mon's gate is a copy of the AND's NAND | 0.038 mV worst of 30 samples (tt sample 27); nominal 0.0017 mV at tt and under the bisection's 1.5 uV step at ss_cold, ss_hot, ff_hot (limit 0.05); CI run | met |
| R17 | devices the kit's generators can't draw | res_high_po at 0.35, 0.69, 1.41, 2.85 and 5.73 um only (COMP2's 11.46 um loads as 2 x 5.73 in parallel; bias and div10 at 1.41); MIM plates 17.17 um (diff) and 27.32 um (div10, eight a node); rows re-run | every resistor and MIM in `cells/` at a kit size (read from the netlists); CI run | met on the schematic; LVS with the drawn blocks is the next milestone |
| R18 | COMP2's back end in deep triode at the 600 mV top; trip reference moving; XK10 11 mV over Vdsat | the third cut has no clamp reference node (c2 held by a divider) and no XK10; `headroom` bench: every analog MOS at idle and ±600 mV, row `headroom_margin` (ss_cold, ff_hot); pileup and arming at every corner | least margin 68.2 mV at ss_cold (diff sinks at ±600 mV), 55.7 mV at ff_hot (COMP1 stage 5, decided); pileup 50 ns and one OUT edge in every arming case, every corner; CI run. Devices the bench leaves out (start-up, logic-level inverters, and pair and output devices of a comparator that ±600 mV has decided) are listed with their reasons in `tools/headroom.tcl` | met |
| R19 | `make walk` failed on a fresh machine | `make deps` (tclsh, patch, gnuplot from Debian's packages where missing), called by walk and test; `.ci/run` runs `make walk` and counts it | CI run: "ok: main job: make walk (walk_ps = 134.37)" on a clean clone with an empty HOME | met |

Walk split (walk script's split figures, CI run; times after the input's 50 % crossing,
20 mV / 600 mV, the difference in brackets):

| corner | m crosses zero | m → c2 | c2 → OUT | walk |
|---|---|---|---|---|
| tt, first cut (design review) | 1229 / 1144 ps (85) | 860 / 714 ps (147) | 288 / 230 ps (59) | 291 ps |
| tt | 1280 / 1169 ps (111) | 2226 / 2270 ps (-44) | 337 / 318 ps (19) | 134 ps |
| ss_cold, first cut (design review) | 2790 / 2615 ps (175) | 1434 / 858 ps (576) | 448 / 314 ps (134) | 886 ps |
| ss_cold | 2839 / 2609 ps (230) | 2552 / 2569 ps (-17) | 564 / 524 ps (40) | 282 ps |

The m crossing's share grew with the inamp's lower R_s (R15: more compression at 600 mV)
and the lighter followers (R14); COMP2's share fell from 576 to -17 ps at ss_cold.

## The plans of milestones 2 and 3 (R20..R24)

| ID | Finding, short | Bench, row or test | Figure and run | Status |
|---|---|---|---|---|
| R20 | drawn blocks need locked limits of their own | `signoff/comp2.limits.toml` and `signoff/mix.limits.toml` copied from the lock as they are; `signoff lock` passes | lock check 2 of 2 in the CI run | copied; `signoff/comp2.toml` and `signoff/mix.toml` come with the drawn blocks (next milestone) |
| R21 | C_in 293 fF against 300 before the straps are drawn | the larger lattice C: 2.4 pF (four 0.6 pF units a side), mixer R 1.8 -> 1.5 kohm (τ 3.66 ns at tt, as before); row `comp2_alpha` = (C_in + 30 fF estimated straps) / the lattice's C at the corner ≤ 0.15 | 0.141 at ss_hot (C_in 269 fF, C 2.11 pF), 0.141 ff_hot, 0.126 tt, 0.115 ss_cold; CI run | met; the 30 fF estimate goes when COMP2 is extracted |
| R22 | benches trim on c2, the die on c2_mon; a monitor tapped before c2 splits the paths | the trim, walk (trimmed mode) and arming benches trim as the die does: vth at -100 mV (COMP1 held armed), vofs until c2_mon toggles; the residual judged at OUT; c2_mon taps c2 through one gate, a copy of the AND's NAND | residual 0.292 mV worst of 30 (limit 0.5); gap 0.038 mV worst of 30 (R16); CI run | met |
| R23 | stand-ins in the lattice, comp2 and offset benches | the lattice bench instantiates bias + inamp + diff + mix + comp2 a chain; the comp2 and offset benches take COMP2's common mode from bias + inamp + diff + mix at zero input at each corner; the model's cards come from the modelfit bench: the whole circuit's m(t), COMP1 and andout in place, and COMP2's stages on a second extracted COMP2 at the whole circuit's m common mode (milestone 3) | lattice figures above (R2); comp2 bench common mode 0.836 V tt, 0.581 ss_cold, 0.689 ss_hot, 1.107 ff_hot; the model's walk within 44 ps of the extracted transistors at tt (row model_agreement, the datasheet, section 6) | met |
| R24 | one issue too large; back-end wiring sensitivity; new mismatch draws | milestone 2 split in two issues (this one on the schematic, then the drawing); `walk_sensitivity` (R13); CI time recorded | 2.69 ps/fF worst at ss_cold; CI 18.8 minutes on 8 cores, 129 CPU-minutes (about 65 minutes on 2 cores, against 60 targeted and 120 allowed) | met for this part; the sensitivity row runs again on the extracted COMP2 |

COMP2's systematic offset (comp2 bench, front end's common mode, CI run): -8.1 uV tt,
-13.3 ss_cold, -86.4 ss_hot, +48.9 ff_hot: the architecture's 60 uV budget is missed at
ss_hot, where COMP2's gain falls to about 180. A trimmed die nulls it at 27 C, and the trim
rows judge what moves with supply and temperature; the nominal walk at ss_hot (203.6 ps)
includes it.

Headroom (the architecture's budgets): the `headroom` bench lists every MOS of bias, inamp,
diff, COMP1 and COMP2 in the whole circuit at idle and at ±600 mV and gives the least margin
over the devices meant to be saturated (row `headroom_margin`, ss_cold and ff_hot). At
ss_hot, which the rule does not name (`signoff sim signoff/fandcf.toml headroom --corner
ss_hot`, commit 5678a3b's cells): COMP2's stage-1 tail XT1 33 mV over Vdsat at idle (3 mV in
the first cut; 92 mV at ss_cold), the fold copy XN3 38 mV at idle, and at +600 mV, with both
comparators decided, COMP2's fold cascode XK3 81 mV under and COMP1's decision tail XT9 11 mV
under. These are written down here and gate nothing.

## With mix and COMP2 drawn (milestone 2, part 2)

CI run of commit eb2dea3: mix and COMP2 from their extracted layout (capacitance only,
COMP2's fingers merged into its schematic devices), the other blocks from their schematics.
Mismatch figures are of new dies: the netlist that the fixed seeds draw on changed.

| ID | What the drawing touches | Bench or row | Schematic (5678a3b) | Extracted (eb2dea3) | Status |
|---|---|---|---|---|---|
| R1 | COMP2 settled before COMP1 arms | `c2_ready` | 0.632 ns ff_hot | 0.405 ns ff_hot (tt 0.705) | met (limit 0.2) |
| R4 | noise with the drawn chain's bandwidth | `noise` | 334.9 uV ss_hot | 355.1 uV ss_hot (tt 338.2, ss_cold 319.6) | met (limit 400) |
| R5 | COMP2's offset, new dies | `comp2_offset_sigma`; COMP2 alone, extracted: `comp2_vos` (signoff/comp2.toml) | 1.72 mV | 1.68 mV; alone 1.52 mV | met (limit 3) |
| R6 | vth calibration, new dies | `vth_cal_in_range` | 25.3..99.8 mV | -10.3..89.3 mV | met |
| R7 | arming margin | `arm_margin` | 1.237 ns ss_hot | 1.743 ns ss_hot | met (limit 0.5) |
| R12, R21 | C_in with drawn straps, not the 30 fF estimate | `comp2_alpha` = C_in / C | 0.141 ss_hot (C_in + 30 fF) | 0.143 ss_hot (C_in 303 fF) | met (limit 0.15) |
| R13 | walk with the extracted core; back-end wiring | `walk_full_width`, `walk_typical`, `walk_sensitivity` | 281.6 ps ss_cold, 134.4 tt; 2.69 ps/fF | 326.8 ps ss_cold, 190.9 tt; 2.36 ps/fF (e_p) | met |
| R16, R22 | monitor against OUT, new dies | `mon_gap`, `mon_gap_corners` | 0.038 mV; 0.0017 | 0.048 mV (tt sample 11); 0 | met (limit 0.05) |
| R17 | drawn with the kit's generators only | drc, lvs, pex of `signoff/mix.toml`, `signoff/comp2.toml` | — | both SIGNOFF PASS: mix 4 devices, COMP2 48 (the merged netlist) match; no DRC error | met |
| R20 | the drawn blocks' own configurations | `signoff/mix.toml` (`mix_match` 0.394 %, limit 0.5), `signoff/comp2.toml` (`comp2_vos` 1.52 mV, limit 3) | — | both include their locked limits; lock check passes | met |
| R24 | new mismatch draws; CI time | this table; `.ci/run` | CI 18.8 min on 8 cores, 129 CPU-min | CI 20.0 min on 8 cores, 135 CPU-min (about 68 min on 2 cores) | met (30 min on 8 cores, 120 on 2) |
| second review, case 1 | trimmed walk | `trimmed_walk` | 449 ps ss_hot | 521 ps ff_hot sample 2 (tt 251, ss_cold 425, ss_hot 461) | met (limit 1000) |

Walk split with the drawn core (walk script, CI run; 20 mV / 600 mV, the difference in
brackets):

| corner | m crosses zero | m → c2 | c2 → OUT | walk |
|---|---|---|---|---|
| tt | 1299 / 1187 ps (112) | 2850 / 2813 ps (36) | 339 / 327 ps (12) | 191 ps |
| ss_cold | 2861 / 2629 ps (232) | 3275 / 3216 ps (59) | 579 / 552 ps (27) | 327 ps |

COMP2's drawn wiring adds about 0.6 ns from m's crossing to c2 at tt and 80 ps to the
difference between the amplitudes' m -> c2 delays; which wiring costs what is in the design
failures (Layout).

## Release, part 1 (R29..R32, R35, R37, R39)

CI run of commit 15d144a (`bash .ci/run` on a clean clone, an empty HOME, a read-only copy
of the shared documents beside it): the fifth corner fs_hot, the bias-good block, the
startup and power-up rows, the model fitted in the run and the three planted faults.
Mismatch figures are of new dies: the bias-good block renumbered the netlist that the fixed
seeds draw on. R33, R34, R36 and R38 are not answered here: R33, R34 and R38 belong to the
scripts' tests and the house style (a later issue), R36 to the estimated wire loads
("Release, part 2").

| ID | Finding | What was built | Run and figures | Status |
|---|---|---|---|---|
| R29 | the model bench read the committed cards | the model bench runs the modelfit deck on the run's own netlist at its corner and fits a fresh card with `tools/model_params.tcl` in its run folder; its figures come from that card; it also runs the committed card, and row `model_card_drift` holds the two within 20 ps; row `model_walk` holds the model's own walk to 400 ps | card drift 0 ps, model walk 208.7 ps, model against transistors 44.0 ps (tt) | met |
| R30 | no planted faults in circuits and layout | three `[[fault]]` entries, each a patch in `tests/faults/` that says it is a deliberate test bug: `bias_kick_gate` (the start-up kick's gate on n1, row `bias_startup`), `diff_mim_unit_dropped` (one MIM unit of the lattice's p side left out, row `model_card_drift`), `comp2_dummy_gate_on_input` (a matched pair's end dummy with its gate on m_p, comp2's lvs); no logic fault: the design has no synthesised logic | all three caught: bias_started 0 at every corner; card drift 872 ps (model walk 208.7 -> 129.3 ps, fitted tau 3.608 -> 3.124 ns); lvs "port m_p also has 1 pfet_01v8 gate" | met |
| R31 | the bias core's start-up shown by no row | `benches/startup.sp` with `tools/startup.tcl`: bias, bias-good and the comparators' bias diodes from zero charge, supplies ramped in 100 ns, 1 us and 10 us, ibias from t = 0; locked row `bias_startup` at every corner | bias_started 1 at all five corners; the core current settles 234 to 8292 ns after t = 0 (ff_hot 100 ns ramp to ss_hot 10 us ramp) at 15.4 to 27.7 uA | met |
| R32 | OUT gave one false edge while the supplies ramped | bias-good block `cells/bgood.spice` (kit devices, no ideal element): a 1/20 copy of the core's current charges 3 pF; bg, a NAND input at the c1 delay's third stage and at c1_mon's first, holds OUT, c1_mon and c2_mon low until the core has settled; c2's path carries no new gate; project rows `powerup_*` (three ramps, every corner) and `powerup_split_*` (avdd 1 us first, dvdd 1 us first, ibias 1 us late; ss_cold and ff_hot) | no OUT, c1_mon or c2_mon edge in any of the 21 power-ups; OUT's highest value before the pulse 35 to 117 mV; one OUT edge for the 20 mV pulse after each; walk_sensitivity 2.36 ps/fF (ss_cold, unchanged) | met |
| R35 | copying the lock broke CI | the lock landed with `bias_startup` pending until its bench (since removed from `signoff/pending`), the fs_hot card, and the corners of the results table, the model sweeps and the datasheet runs read from the limits file; `make release` runs `--release`, CI the plain sign-off | `signoff/pending` empty; fs_hot in every table of this run; `make release` run once at commit 41ac9eb (layout and model built in the working tree): SIGNOFF PASS for mix, comp2 and fandcf (38 of 38 rows, 4 of 4 faults caught), exit 0 each | met |
| R37 | a fault in a drawn block's schematic never reaches its extraction | the model-moving fault is planted in the diff's schematic (its MIM units), a block simulated from its schematic | caught (R30) | met |
| R39 | CI time with the fifth corner, the startup bench, the faults and the fit in the run | a CPU table per bench and fault (`tools/cpu_table.tcl`, `docs/cpu.md`); the integrator's split power-ups at two corners; the walk bench's calibration and comp1walk's threshold sweep coarse then fine; the model bench's transistor decks at once; the long benches' rows first | 25.7 minutes (1544 s) on 8 cores, 158 CPU-minutes (on 2 cores at least 79 minutes; `docs/cpu.md`); 29.7 minutes and 168 CPU-minutes before the last two cuts (run of 7cdcb9d), 34.4 minutes and 212 before any (run of 74e7793) | met |

Bias start-up and power-up, per corner (startup and powerup benches of this run;
"settled" is when the core current stays within 10 % of its operating value, from t = 0;
bg is the bias-good flag's rise):

| corner | core current | settled (100 ns / 1 us / 10 us ramp) | bg rises (100 ns / 1 us / 10 us) | OUT's highest before the pulse, any ramp |
|---|---|---|---|---|
| tt | 19.98 uA | 274 / 940 / 7436 ns | 2687 / 3427 / 9165 ns | 45 mV |
| ss_cold | 15.43 uA | 272 / 992 / 8244 ns | 3046 / 3824 / 10679 ns | 47 mV |
| ss_hot | 27.13 uA | 321 / 1094 / 8292 ns | 1803 / 2555 / 8816 ns | 50 mV |
| ff_hot | 27.67 uA | 234 / 899 / 6771 ns | 2227 / 2910 / 7565 ns | 95 mV |
| fs_hot | 26.95 uA | 291 / 1064 / 7997 ns | 1912 / 2652 / 8606 ns | 117 mV |

CPU time: `docs/cpu.md` is `make cpu-table` on this run's sign-off folders with the CPU
table script of the commit after it, which takes the model bench's own count of its CPU
(211 s at tt; its four transistor decks run at once); the script of 15d144a, which CI ran,
counted that bench's wall time and printed 155.4 CPU-minutes in all against 158.3.

The clean-clone CI run of commit ac85de5 (the docs above, `make release` and `make
cpu-table` restored, the datasheet runs' list) gave the same spec/values.csv to the last
digit, "41 passed, 0 failed" and SIGNOFF PASS for mix, comp2 and fandcf, in 24.3 minutes
(1458 s) on 8 cores and 150.7 CPU-minutes by the CPU table it printed (at least 75 minutes on
2 cores).

Headroom at the locked corners that row `headroom_margin` does not run (`signoff sim
signoff/fandcf.toml headroom --corner tt,ss_hot,fs_hot --samples 0`, the cells of commit
dc70a02; the rule asks |Vds| - |Vdsat| ≥ 50 mV): tt 132.2 mV (COMP2's XN3, idle), met;
ss_hot -80.3 mV (COMP2's fold cascode XK3 at +600 mV; COMP1's XT9 -10.9 mV there; COMP2's
XN3 31.4 mV and XT1/XT1B 33.3 mV idle); fs_hot -23.7 mV (COMP2's XN3 idle; COMP1's XT9
-17.8 mV at +600 mV; COMP2's output mirror XM7/XM8 12.7 mV idle). These are the design
review's R25 cases, plus XM7/XM8 at fs_hot, which R25 does not name; they are mended in the
next section, where the row runs at every locked corner. The
bias-good block adds no saturated analog device to these lists: its devices are logic, and
its charge copy in the bias block idles at avdd once bg has risen.

## Release, part 2 (R25..R27, R36)

This section answers the design review's R25, R26, R27 and R36. The locked corners' figures
come from the clean-clone CI run of commit abede3e (`bash .ci/run`, 29.3 minutes on 8
cores, "41 passed, 0 failed", SIGNOFF PASS for mix, comp2 and fandcf; every row with the
route loads), the crossings' from `make crossings` at commit 6a90beb (the tables below). The
mixer and COMP2 are extracted in both, every other block is its schematic with the
estimated route loads of `cells/routes.spice`.

| ID | Finding | What was built | Run and figures | Status |
|---|---|---|---|---|
| R25 | the headroom rule (50 mV) failed at ss_hot, fs_hot and five crossings: COMP2's XK3, XN3, XM7/XM8 and XT1/XT1B, COMP1's XT9 | COMP1's stage-5 loads 14 kOhm (XT9's tail node is one Vgs under the steered side's low output); COMP2's tails and bias diode at L = 0.5 with the diode 28.8 um wide (half the tails' current density, their currents kept); COMP2's OTA at a 60 uA tail with XK3 36 um wide and its gate on stage 4's tail node; row `headroom_margin` now runs at every locked corner | CI run: least margin 55.8 mV (ff_hot, COMP1's XN4A; ss_hot 71.7, fs_hot 68.1); crossings: every device of the rule at 50 mV or more except COMP2's stage-1 tail XT1 at ss_rclow_cold and sf_hot (table 3) | met at the locked corners; two crossings listed on `signoff/pending` |
| R26 | c2 -> OUT 808 ps at 20 mV and 490 ps at 600 mV at fs_hot, walk 508 ps | COMP2's avdd/2 divider on c2 replaced by a load in andout: a scaled copy of the AND's NAND input with gate and drain on c2, in two series units of each device, so c2 rests at the NAND's own toggle point under every NMOS/PMOS skew (AND's trip within 0.03 mV of m = 0 referred to COMP2's input) | walk split at fs_hot, c2 -> OUT 620 / 520 ps at 20 / 600 mV; walk at fs_hot 143.1 ps (CI run) | met |
| R27 | no wire load on the nets between blocks; alpha at 0.147 with no m route | floorplan (`docs/floorplan.md`, `make floorplan`): outlines of the drawn blocks from their GDS, the others from device areas; one estimated load a net in the generated subcircuit `routes` (`cells/routes.spice`), instantiated by the top level and by the power, startup and modelfit benches' copies; lattice C 2.4 -> 2.7 pF (MIM units 18.19 um) with the mixer's units 750 -> 669 ohm, tau unchanged | every row of the CI run with the loads (README results) | met |
| R36 | `comp2_alpha` divided a lone COMP2's C_in by a typed C | `alpha` bench: the whole circuit at idle, AC at 100 MHz; alpha = Re(b/a) / Re(v(m)/a) from the node voltages around the mixer unit that ends on m, so no C is typed; it prints the diff's C as its instances simulate it; row `comp2_alpha` reads it | CI run: 0.139 (ss_hot); ss_rclow_cold 0.140 (crossings) | met |

The walk split at the locked corners (walk bench of the CI run of abede3e; times after the input's
50 % crossing, 20 mV / 600 mV):

| corner | m crosses zero | m → c2 | c2 → OUT | walk |
|---|---|---|---|---|
| tt | 1316 / 1200 ps (116) | 2906 / 2899 ps (7) | 339 / 333 ps (7) | 136 ps |
| ss_cold | 2875 / 2635 ps (241) | 3647 / 3494 ps (153) | 543 / 531 ps (12) | 406 ps |
| ss_hot | -63 / -132 ps (69) | 2774 / 2860 ps (-86) | 517 / 490 ps (27) | 94 ps |
| ff_hot | -52 / -98 ps (46) | 2175 / 2360 ps (-185) | 370 / 295 ps (76) | 95 ps |
| fs_hot | -58 / -112 ps (54) | 2472 / 2690 ps (-218) | 620 / 520 ps (100) | 143 ps |

Three changes of the netlist touch the model. The route loads and the re-scaled lattice
move the fitted cards a little; the c2 replica changes how COMP2's edge ends. The cards of
tt, ss_cold and fs_hot were fitted again (`make model-params` at commit 6a90beb). At ss_hot
and ff_hot the fit of COMP2's time scale and mirror split to its m -> c2 delay ends 56 / 43 ps
and 95 / 79 ps off (over the fit's 50 ps), because the transistors' 600 mV edge there is now
slower than the 20 mV one, which the model's tanh stages can't give. Those two cards stay as
fitted at commit 74e7793, and the item stands on `signoff/pending`. The model's rows run at
tt and are met (CI run).

### The crossings of the ranges

<!-- begin crossings: generated by make crossings (tools/crossings.tcl); do not edit -->
The crossings run (make crossings at commit 3b50499) puts each block's shortest bench at the crossings
of the specification's ranges. Table 1 gives each crossing.

| Crossing | Process | avdd (V) | dvdd (V) | T (C) | R and C |
|---|---|---:|---:|---:|---|
| ff_lowv_hot | ff | 1.62 | 1.62 | 70 | R low, C low |
| ss_highv_cold | ss | 1.98 | 1.98 | 0 | R high, C high |
| ff_rchigh_cold | ff | 1.62 | 1.62 | 0 | R high, C high |
| ss_rclow_cold | ss | 1.62 | 1.62 | 0 | R low, C low |
| sf_cold | sf | 1.62 | 1.62 | 0 | R high, C high |
| sf_hot | sf | 1.62 | 1.62 | 70 | R low, C low |
| fs_cold | fs | 1.62 | 1.62 | 0 | R high, C high |
| tt_split_lh | tt | 1.62 | 1.98 | 27 | typical |
| tt_split_hl | tt | 1.98 | 1.62 | 27 | typical |
| fs_hot | fs | 1.62 | 1.62 | 70 | R low, C low |

Table 2 gives the main figures at each crossing. The headroom margin is the least
|Vds| - |Vdsat| over every saturated analog MOS, idle and at +/-600 mV, with its device
and state. Power is the power bench's average with one 600 mV pulse; standby and wake
come from the enable bench (en low, then en rising to the first settled OUT edge).

| Crossing | Walk (ps) | Headroom margin (mV) | Arm margin (ns) | c2 ready (ns) | Power (mW) | inamp tail (V) | alpha | COMP1 delay, 20 mV (ns) | tau (ns) | Bias started | Standby (uA) | Wake (us) |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| ff_lowv_hot | 47.2 | 86.8 (COMP1 XN4A, neg) | 0.80 | 1.04 | 10.83 | 0.401 | 0.134 | 2.34 | 2.84 | 1 | 0.120 | 0.94 |
| ss_highv_cold | 321.5 | 94.1 (inamp XMT, idle) | 4.57 | 1.37 | 10.46 | 0.219 | 0.108 | 2.87 | 4.63 | 1 | 0.001 | 1.44 |
| ff_rchigh_cold | 359.1 | 73.8 (bias XG3, idle) | 4.57 | 1.35 | 8.07 | 0.322 | 0.105 | 2.29 | 4.65 | 1 | 0.003 | 1.14 |
| ss_rclow_cold | 236.6 | 11.7 (COMP2 XT1B, idle) | 0.98 | 1.29 | 9.57 | 0.265 | 0.139 | 2.61 | 2.73 | 1 | 0.000 | 1.04 |
| sf_cold | 586.8 | 14.3 (bias XG3, idle) | 4.51 | 1.69 | 7.99 | 0.310 | 0.106 | 2.69 | 4.64 | 1 | 0.000 | 1.04 |
| sf_hot | 173.7 | 23.3 (bias XG3, idle) | 0.97 | 1.31 | 10.72 | 0.386 | 0.135 | 2.67 | 2.83 | 1 | 0.007 | 0.94 |
| fs_cold | 199.4 | 69.9 (diff XMSN, pos) | 4.59 | 1.22 | 8.12 | 0.209 | 0.107 | 2.54 | 4.64 | 1 | 0.002 | 1.34 |
| tt_split_lh | 153.0 | 72.4 (bias XG3, idle) | 2.68 | 1.33 | 9.10 | 0.293 | 0.120 | 2.60 | 3.67 | 1 | 0.003 | 1.04 |
| tt_split_hl | 142.6 | 172.5 (inamp XMT, idle) | 2.86 | 1.17 | 11.74 | 0.307 | 0.120 | 2.54 | 3.67 | 1 | 0.003 | 1.24 |
| fs_hot | 143.3 | 68.0 (COMP2 XN3, idle) | 0.94 | 0.93 | 10.94 | 0.286 | 0.137 | 2.56 | 2.83 | 1 | 0.059 | 1.14 |

Table 3 lists every figure outside its row's limit at a crossing: the rows that hold at
every corner, the headroom rule, and power against its typical-corner limit.

| Crossing | Row | Value | Limit |
|---|---|---:|---|
| ss_rclow_cold | `headroom_margin` | 11.7 mV | at least 50 mV |
| sf_cold | `headroom_margin` | 14.3 mV | at least 50 mV |
| sf_hot | `headroom_margin` | 23.3 mV | at least 50 mV |
<!-- end crossings -->

Every miss of table 3 stands on `signoff/pending`. COMP2's stage-1 tail XT1/XT1B at
ss_rclow_cold and sf_hot: its Vsd is avdd less m's common mode and the pair's Vsg, and at low
R both m's common mode (a smaller drop across the inamp's loads) and the tail's current (the
comparator bias rises as R falls) go up. The bias block's bias-good charge sink XG3 at sf_cold
and sf_hot came with the power-down mode: its drain sits one Vsg of the long charge diode XG4
under avdd, and XG4 is sized to need more supply than the core. Power at the split supplies
(11.74 mW at avdd 1.98 V, dvdd 1.62 V) is now under 12 mW, and so is every crossing's. The walk
holds at every crossing (worst 586.8 ps at sf_cold, limit 1000), and so do the arming rows
(least arm margin 0.80 ns at ff_lowv_hot, with COMP1 at half its old current), alpha, the bias
start-up, the standby current (0.120 uA worst) and the wake (1.44 us worst).

## Power (R28, R40)

This section answers the design review's R28 and R40. The locked corners' figures come from
the clean-clone CI run of commit cd98f69 (`bash .ci/run`, 25.5 minutes on 8 cores,
"48 passed, 0 failed"), the crossings' from `make crossings` at commit 3b50499 (the tables above; the same figures as
its run at 2a7928d),
and the trade curve from `make trade` at commit 15a4cb4 (datasheet, section 5).

| ID | Finding | What was built | Run and figures | Status |
|---|---|---|---|---|
| R28 | 6.14 mA at tt idle against about 3.3 mA; 14.9 mW at ff_hot; 12.47 mW at tt with avdd 1.98 V and dvdd 1.62 V | COMP1 at its 0.35 mA share (branches at half their current, loads at twice their resistance, the f pair kept at 81 um^2); COMP2's injection pair at 540/0.3 on its old 0.76 mA (more gm per uA, same k as 46 tail units); the front end kept where the trade curve and R40 put it; rows `power_corners` (12 mW at every locked corner) and `idle_current` (stretch, 3.3 mA); a power-down pin en with rows `standby_current`, `wake_time` and three quiet rows at every corner | CI run: idle 5.75 mA at tt (was 6.06), power 10.41 mW at tt, 13.98 mW at ff_hot; standby 0.248 (ff_hot) uA worst, wake 1.24 (ss_cold) us worst; crossings: power 7.99 to 11.74 mW (tt_split_hl, was 12.38), standby 0.120 uA and wake 1.44 us at worst; trade: 3.3 mA would put the noise near 470 uV at ss_hot (schematic) | met at tt; ff_hot and the 5.0 mA target listed on `signoff/pending` with three attempts each (`docs/attempts/`) |
| R40 | k cut to 0.7 would leave about 0.6 % of dies untrimmable, unseen by the trim row | k = gm_inj/gm_main now 1.03 or more at every corner (it was 0.90 at fs_cold); row `trim_range`: the chain's offset at the COMP2 input before trim (signed), 3 sigma about the mean over 30 dies, at most 3/3.5 x 10 mV x k_min = 8.8 mV | CI run: 8.76 mV, 0.04 mV under the limit; the design before this work gave 8.3 mV against the 7.75 mV its k allowed (trim bench of the CI run of 24600c0) | met |
