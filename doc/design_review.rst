Design review: cases from the second review of the plan
=======================================================

Cases raised by a second reading of the plan and the specification (that review ran no
simulation).  Each case that held for the plan is entered here in short, with what the
project did about it.  The first review's findings R1..R12 are tabled in ``docs/review.md``.

Case 1: a trimmed die can miss the 1 ns walk limit while every row passes
-------------------------------------------------------------------------

Held for the plan.  The walk rows run without mismatch, and the trim row judges the residual
offset alone.  A residual r at the COMP2 input moves the 20 mV edge by about r / (0.594 G_m S)
(1.3 ns/mV) and the 600 mV edge by 1/30 of that, so a corner walk of 800 ps plus the
budgeted 0.3 mV residual gives about 1.2 ns, and 0.5 mV gives about 1.4 ns, with both rows
passing.

Rule: corner walk and the residual's cost share the 1 ns limit (for example 600 ps of walk
with 0.3 mV of residual), and a project row runs walk and arming on the trimmed mismatch
samples at every corner (trim at 27 C, 1.8 V as a die is trimmed, then the corner's walk).

Status: built and met.  The walk bench has a trimmed mode: each mismatch sample is set
up at 27 C and 1.8 V as a die is (vth calibration on c1_mon, then the offset trim on c2_mon
with vth at -100 mV) and its walk is measured at the corner, with the walk script's own
checks (one OUT edge, c1_d before c2's crossing edge).  The project row ``trimmed_walk``
runs it on 10 samples at each of the four corners.  With the first cut one sample at
ss_cold walked 1020 to 1048 ps; after COMP2's back end was redone (milestone 2) the worst of
the 40 samples walks 449 ps (ss_hot), and with the mixer and COMP2 drawn and extracted
(milestone 2, part 2; new mismatch draws) 521 ps (ff_hot), ``docs/attempts/trimmed_walk.md``.

Case 2: calibrating vth against c1_mon depends on the sweep direction
---------------------------------------------------------------------

Held for the plan.  COMP1 has at least 2 mV of hysteresis (review finding R9), so with zero
input a sweep that lowers vth until c1_mon rises nulls the rising threshold, while a sweep
that raises vth until c1_mon falls nulls the falling one; adding 50 mV to the second gives a
rising threshold 2 mV or more too high, and at ss_hot the arming margin falls under 0.5 ns.

Rule: the calibration procedure is stated with the vth pin (the README's calibration
steps): with zero input, lower vth from its maximum until c1_mon rises, then add 50 mV.

Status: fixed.  The walk bench's trimmed mode calibrates vth by that procedure (a DC sweep
of vth downward from 200 mV to the pin's lowest, -100 mV, in 5 mV steps, then in 0.5 mV steps
downward from 40 mV above the coarse trip, so COMP1's hysteresis is met from the right side in
both, and a die whose c1_mon does not rise within the pin's range gives no figure), and the
project row ``vth_cal_in_range`` checks on 10 mismatch samples at each corner that the vth
it sets lies inside the pin's -100..+200 mV.  The comp1walk bench also measures COMP1's
threshold on a rising sweep.

Review after the three milestones: the crossings and the wire loads
-------------------------------------------------------------------

Findings R25, R26, R27 and R36 of the design review, with what the project did about each.
The locked corners' figures are from the clean-clone CI run named in ``docs/review.md``
(section "Release, part 2"), the crossings' from ``make crossings`` at commit 1b87560
(tables in the same section).

=====  ========  =====================================================  ==============================================  =======================================
ID     Severity  Failing case                                           Fix                                             Test or run
=====  ========  =====================================================  ==============================================  =======================================
R25    limits    headroom rule missed by COMP2's XK3, XN3, XM7/XM8 and  COMP1's stage-5 loads 14 kOhm; COMP2's tails     row ``headroom_margin`` at every locked
                 XT1/XT1B and COMP1's XT9 at ss_hot, fs_hot and five    and bias diode at L = 0.5; COMP2's OTA mirrors  corner; headroom bench at every crossing
                 crossings                                              at L = 0.5 with smaller source resistors, XK3's  (``make crossings``); XT1 at two
                                                                        gate on stage 4's tail                          crossings listed on ``signoff/pending``
R26    operation c2 -> OUT 808 ps at 20 mV against 490 ps at 600 mV    c2 rests on a scaled copy of the AND's NAND      walk split at fs_hot; row
                 at fs_hot; walk 508 ps there                           input (andout) in place of COMP2's avdd/2       ``walk_full_width`` at fs_hot
                                                                        divider: the AND's trip tracks the skew
R27    budget    no wire load on the nets between blocks; alpha at      floorplan (``docs/floorplan.md``); generated    every row in CI with the loads;
                 its limit with no m route                              route loads ``cells/routes.spice``; lattice C    row ``comp2_alpha``
                                                                        2.4 -> 2.7 pF with the mixer's R re-scaled
R36    limits    alpha from a lone COMP2 over a typed C                 alpha bench: the whole circuit at idle, AC at   row ``comp2_alpha`` (alpha bench) at
                                                                        100 MHz, C from the diff's own instances        every locked corner
=====  ========  =====================================================  ==============================================  =======================================

Review of the power plan: the budget and the trim range
-------------------------------------------------------

Findings R28 and R40 of the design review, with what the project did about each.  The
figures are from the clean-clone CI run named in ``docs/review.md`` (section "Power"), the
crossings' from ``make crossings`` at commit 2a7928d (with the enable bench added, committed in 82bc5cc), the trade curve from ``make trade``.

=====  ========  =====================================================  ==============================================  =======================================
ID     Severity  Failing case                                           Fix                                             Test or run
=====  ========  =====================================================  ==============================================  =======================================
R28    budget    6.14 mA at tt against about 3.3 mA; 14.9 mW at         COMP1 at its 0.35 mA share with its f pair at   rows ``power_corners`` (every locked
                 ff_hot; 12.47 mW at tt with avdd 1.98 V                80 um^2; COMP2's injection pair 540/0.3 on      corner) and ``idle_current`` (stretch,
                                                                        0.76 mA; a power-down pin en; the front end     3.3 mA); enable bench rows; power and
                                                                        kept where the trade curve and R40 put it       enable at the crossings; ``make trade``
R40    limits    k cut to 0.7 would leave 0.6 % of dies untrimmable,    k = 1.03 or more at every corner (was 0.90      row ``trim_range``: the chain's offset,
                 unseen by the trim row                                 at fs_cold) by the wider injection pair; the    3 sigma about the mean of 30 dies, at
                                                                        inamp keeps its pair's area                     most 3/3.5 x 10 mV x k_min = 8.8 mV
=====  ========  =====================================================  ==============================================  =======================================

Status: R40 met, with little margin (8.76 mV in run CI against 8.8).  R28: power at typical met (10.41 mW), the idle
current at tt 5.75 mA against the 5.0 mA target and the 3.3 mA budget, and 12 mW missed at
ff_hot (13.98 mW); both stand on ``signoff/pending`` with their attempts in ``docs/attempts/``.
