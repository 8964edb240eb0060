# trimmed_walk: attempts

Project row (second review, case 1): walk 20 to 600 mV of trimmed mismatch samples at every
corner, each set up at 27 C and 1.8 V as the datasheet says (vth calibration, offset trim),
at most 1000 ps. Bench: the walk deck's trimmed mode (`trimmed = 1`), 10 fixed-seed samples
a corner.

## Attempt 1: the design as of the constant-gm bias
Run: `.ci/run` on a clean clone (commit 99a7f71's cells with the bias cell's resistor at
l = 8.6), the sign-off run inside it.
Figure: 1039 ps at ss_cold, sample 3; 39 of 40 samples within 1000 ps; tt 242..294 ps.
Reading: the nominal walk at ss_cold is 908 ps (it was 792 ps before the constant-gm bias):
COMP2's delay spread between 20 and 600 mV is largest at ss_cold (about 0.5 ns on the comp2
bench), and the constant-gm bias, whose current goes as 1/R, gives the comparator branches
about 15 uA at ss_cold against 20 at tt. A trimmed die adds its residual's cost at 20 mV
(1.3 ns/mV there).
Open ways: a faster COMP2 at ss_cold (its stage-2 and single-ended stages), comparator bias
partly from the ibias pin (less 1/R), or a lattice gain g_m higher at ss_cold.

## Attempt 2: COMP1's branch at 16 uA (power margin), otherwise as attempt 1 with l = 8.7
Run: `.ci/run` on a clean clone of commit 17fe489.
Figure: 1048 ps at ss_cold, sample 3; 39 of 40 within 1000 ps; nominal ss_cold 907 ps.
Reading: COMP1 only arms, so its current does not move the walk; the bias resistor's
l = 8.6 -> 8.7 slowed COMP2 slightly at every corner. Nothing aimed at this row yet: it
stays pending with its figure.

## Run of commit 4a4cd20 (bias reference mirrors widened for ss_cold headroom)
Not an attempt at this row: the inamp and diff references at ss_cold rose from 18.6 to
~20 uA. Figure: 1020 ps at ss_cold, sample 3 (nominal ss_cold 886 ps); 39 of 40 within.

## Attempt 3: COMP2's back end redone (milestone 2, part 1)
COMP2's output inverter, biased by the supply alone, gave way to a fourth resistive preamp and
a current-biased symmetric OTA into a divider-held c2 (the design review, R13); the die's
trim moved to c2_mon with COMP1 held armed (R22); the estimated 20 fF c2 route is in place.
Run: `.ci/run` on a clean clone of commit d9e3e10, then of commit 5678a3b (COMP1's preamp-2
and stage-3 pairs widened for the path's offset).
Figure (5678a3b): 449 ps worst, ss_hot sample 2; per corner worst tt 188, ss_cold 404,
ss_hot 449, ff_hot 420 ps; 40 of 40 samples within 1000 ps; the nominal walk at ss_cold
282 ps (886 before). d9e3e10 gave 449.65 ps, the same sample.
Reading: met; the row left the pending list.
Check with the mixer and COMP2 drawn (milestone 2, part 2; no design change aimed at this row):
`.ci/run` on a clean clone of commit eb2dea3, mix and COMP2 from their extracted layout
(new mismatch draws): 521 ps worst, ff_hot sample 2; per corner worst tt 251, ss_cold 425,
ss_hot 461, ff_hot 521 ps; 40 of 40 samples within 1000 ps. Still met.
