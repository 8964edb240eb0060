# trim_residual: attempts

Row: offset at the COMP2 input after one offset-pin trim at 27 C and 1.8 V, worst over
1.62/1.8/1.98 V x 0/27/70 C, every one of 30 fixed-seed samples at tt: at most 0.5 mV.
Bench: `benches/trim.sp` (trim by bisection on operating points at zero input; residual
from the pin input at which c2 toggles, times the DC gain to m).

## Attempt 1: first cut of every block
Run: `signoff run signoff/fandcf.toml`, commit ac28915's cells with the trim bench of the
following commits (the first sign-off run of the project).
Figure: 0.632 mV worst (sample 16), 2 of 30 samples over 0.5 mV.
Reading: the residual grows with temperature away from 27 C; the trim holds at 27 C.

## Attempt 2: front end and COMP2 second cuts
Front end at 1.77 mA with each pair half's body on its own source; COMP2 with twice the
stage-1 current, an injection pair of the main pair's type at L = 0.3 and a cascoded
single-ended stage (systematic offset within +/-33 uV at every corner).
Run: `signoff run signoff/fandcf.toml` at commit 8f22f63.
Figure: 0.579 mV worst (sample 1: 0.58 mV at 1.62 V 70 C, 0.49 at 1.8 V 70 C, 0.32 at
1.8 V 0 C, 0.0008 at the trim point), 1 of 30 over 0.5 mV; the least sample 0.013 mV.
Reading: sample 1's chain offset before trim is 1.0 mV at the COMP2 input and its trim
11 mV on the pin; what remains moves with temperature. COMP2's and COMP1's pairs run in weak
inversion (gm = I / (n kT/q)) from a temperature-flat bias current, so their stage gains fall
as T rises and the offsets of later stages, referred to the input, move with them (review
finding R11: comparator bias should hold gm over temperature).

## Attempt 3: bias that holds the comparators' gm over temperature
The comparator branches of the bias block (ib_comp1, ib_comp2) come from a self-biased
constant-gm reference (beta multiplier, K = 4, res_high_po, with start-up): their current
rises with T (I(70 C)/I(0 C) = 1.195 at tt), so a weak-inversion pair's gm holds within
+2.1/-2.9 % over 0..70 C (`signoff sim signoff/fandcf.toml bias`, every corner).
Run: `signoff sim signoff/fandcf.toml trim --corner tt --samples 30` on the new bias cell
on the bias cell of commit 89387b8, then the sign-off run named in the README (commit
17fe489: 0.269 mV; commit 4a4cd20: 0.263 mV).
Figure: 0.269 mV worst (sample 4, 1.62 V 70 C); sample 1 from 0.579 to 0.061 mV; every
sample under 0.5 mV: met.
Cost: the comparators' current now follows the resistor corner (gm ~ 1/R): ~17 uA a branch
at the res-high corners, so walk at ss_cold rose from 792 to 908 ps (limit 1000); power at
tt 11.94 mW (limit 12).

## Run of milestone 2, part 1 (not an attempt: the row was met)
The trim moved to the die's own procedure (zero input, vth at -100 mV so that COMP1 is held
armed, vofs until c2_mon toggles) and the residual is judged at OUT (the design review, R16
and R22), on COMP2's third cut.
Run: `.ci/run` on a clean clone of commit d9e3e10: sample 14 gave no figure (its COMP1 path
offset left COMP1 unarmed at vth = -100 mV; `docs/failures.md`). After COMP1's preamp-2 and
stage-3 pairs were widened, `.ci/run` on a clean clone of commit 5678a3b: 0.292 mV worst
(sample 15), 30 of 30 samples within 0.5 mV.
Check with the mixer and COMP2 drawn (milestone 2, part 2): `.ci/run` on a clean clone of
commit eb2dea3, mix and COMP2 from their extracted layout (new mismatch draws): 0.316 mV
worst (sample 17), 30 of 30 samples within 0.5 mV. Still met.
