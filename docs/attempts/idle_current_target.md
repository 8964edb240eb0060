# idle_current_target: attempts

Target: idle current from both supplies at tt at most 5.0 mA, every row met and the noise at
ss_hot at most 380 uV (5 % under the 400 uV limit); the statement of work's budget is about
3.3 mA (row `idle_current`, stretch). Before this work the part took 6.06 mA at tt.

The noise is decided between 300 MHz and 1 GHz (three quarters of its power at ss_hot), where
the gain ahead of COMP2 falls: the inamp's input capacitance against the shaper's 1 kOhm, the
followers' rising output impedance and the stage-1 pole. Every group that carries current
also carries noise, and the two largest carry the chain's offset as well, which the trim
range must cover (the design review, R40; row `trim_range`). The trade curve in the datasheet
(section 5, Power; `make trade`) gives noise against current for each group.

## Attempt 1: every group cut along the trade curve
Points scaled with `tools/trade.tcl` (schematic, commit 7641ca4): inamp x0.7, COMP2 stage 1
x0.8, stage 2 x0.8, stage 3 x0.5, with COMP1 at its 0.35 mA share.
Figure: 4.83 mA at tt, noise 368.7 uV at ss_hot on the schematic, about 390 uV with COMP2
extracted (the extraction adds 21 uV at the design point: 345.6 against 366.7 uV).
Reading: over the 380 uV target. The inamp pair at 0.7 of its area also raises the chain's
offset past the trim range (attempt 2).

## Attempt 2: inamp at 0.8 of its current and area
The inamp scaled to 0.8 (tail 75 fingers, pair 128/0.15, R_s and R_L units longer by 1/0.8),
the point of least noise on the inamp's curve; COMP2's injection tails at 46 units (k 1.03
or more) and COMP1 at its share.
Runs: power at tt, noise at ss_hot and the trim bench with 30 samples at tt, schematic
(`signoff sim ... --schematic`, scratch copy of commit 49cd710 with these cells).
Figure: 5.54 mA at tt with COMP1's share (5.86 mA before it), noise 346.0 uV on the
schematic (about 367 uV extracted), chain offset 3 sigma about the mean 9.4 mV (sigma 3.02 mV)
against 8.8 mV for the trim range.
Reading: the inamp pair is the chain's largest offset term (about 1.7 of its 2.7 mV sigma),
and its gate area is also the input capacitance that sets the noise: neither can fall.

## Attempt 3: the design as released
The inamp and followers as before, COMP1 at 0.35 mA with its f pair at the architecture's
80 um^2, COMP2's injection pair at twice the width (540/0.3) on its old 0.76 mA (k 1.03
or more at the same current, the design review, R40).
Run: the clean-clone CI run of commit cd98f69 (power and noise benches of its sign-off run).
Figure: 5.75 mA at tt (COMP1 0.347, COMP2 2.394 mA), noise 374.7 uV at ss_hot, every binding
row met, `trim_range` 8.76 mV against 8.8. The injection pair's wider devices saved 0.16 mA against the 46-unit tails at 2.3 uV
of noise (schematic); COMP2's stage 3 at half its current would save 0.12 mA for 10.3 uV.

## Where it stands
Unmet: the part stays over 5.0 mA. Every group cut toward 3.3 mA (trade point budget_3.3, 3.37 mA
at commit 15a4cb4) gives 471 uV at ss_hot on the schematic, over the 400 uV limit, and the followers at 0.9 of their
current leave the lattice's R2 bound (2 R_o C / 0.2 tau 1.007 at ss_hot). Reaching the target
needs a front end with less input capacitance at the same offset, for example an inamp pair of
nfet_01v8 (A_Vt 3.36 against 5.46 mV um for the low-Vt device) with its tail headroom found
another way, which this work did not try.
