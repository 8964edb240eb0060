# Design failures

One note a failure met while designing: symptom, cause, fix.  Newest at the end of each block.

## inamp, diff, mix (front end)
- **Tail node under 0.2 V at ss_cold.** Symptom: tail_v = 0.174 V at ss_cold with R_s = 520 Ohm (a scratch run had shown 0.23 V). Cause: the kit's res-high corner (+14 %) on top of the pair's body effect. Fix: R_s cut to 385 Ohm, pair sized for a low Vgs.
- **Front-end noise far over budget.** Symptom: 540 uV at m. Cause: the 1 kOhm source against the pair's gate capacitance and the followers' R_o against the lattice load make poles under 1 GHz, and the integral of input-referred noise runs to 1 GHz. Fix: pair 100/0.25, followers at 0.7 mA each: 297 uV at m.
- **Chain offset overstated.** Symptom: offset at m sigma 1.84 mV. Cause: sinks written with m = 35 share one mismatch draw. Fix: each sink one wide device with fingers (nf).
- **Lattice crossing not found on mismatch samples.** Symptom: 10 of 30 samples gave no crossing. Cause: the offset at m exceeds the 1.4 mV lobe at 20 mV. Fix: the lattice bench subtracts m's value before the pulse.
- **Deck traps.** `.param` values are not readable in `.control` (carried on a source's node); a `.save` list empties `.noise` (the deck saves all first).
- **Second cut: more follower current made noise worse (306 against 298 uV).** Cause: the follower's output impedance has a zero at 1/(R_L C_gs), and C_gs grows with W. Fix: minimum L (0.15) for the followers instead of more current or width.
- **Gain from a lower R_s alone: 198 uV but -125 ps of lattice walk.** Cause: less degeneration compresses more at 600 mV (14.7 %). Fix: more tail current (1.77 mA), each pair half's body on its own source, R_s = 237 Ohm.
- **Chain offset ~2.4 mV with a 2 x 2 array of short R_s units.** Cause: small units mismatch. Fix: four long units in parallel, at no noise cost.
- **A 50 um^2 pair for offset gave 225 uV.** Cause: the input pole (1 kOhm against the gate capacitance) falls under 1 GHz. Kept 24 um^2; the chain offset at m stays at sigma ~2.0 mV (budget 1.5 for the front end).
- **Sinks at L = 3 left exactly 50 mV of margin at ss_cold.** Fix: L = 2.8 (66 mV).
- **Mismatch statistics from 40 samples: 1.25 and 2.24 mV on two identical chains.** Cause: too few samples for a sigma. Fix: 200 samples, both chains pooled, for design figures.
- **Milestone 2: tail under 0.2 V in the whole circuit (R15).** Symptom: 0.196 V at ss_cold idle in the whole circuit while the inamp block bench said 0.212 V. Cause: the block bench read the tail only with the gates at 1.4/0.8 V, where it sits highest, with an ideal bias. Fix: the tail bench (least tail voltage over a +/-600 mV sweep and idle, whole circuit, every corner) and R_s 237 -> 218 Ohm: 0.212 V at ss_cold.
- **Milestone 2: the R_s cut cost walk.** Symptom: walk +19 ps at tt and +28.5 ps at ss_cold. Cause: more compression at 600 mV (10.9 % tt, 8.6 before) and a larger swing at COMP2's input, whose capacitance moves with amplitude. Fix: none; accepted under R3 (linearity yields to headroom).
- **Milestone 2: follower current cut by sink width alone raised f.** Symptom: f common mode up 17..19 mV at 0.5 mA. Cause: a lower Vgs at the old follower width. Fix: follower width scaled with the current (300 -> 240 um at 0.55 mA): f within 2 mV of before at every corner.
- **Milestone 2: 0.5 mA followers miss R2.** Symptom: follower gm 8.38 mS at ss_hot against the 8.6 mS that 2 R_o C <= 0.2 tau needs with C = 2.4 pF. Fix: 0.55 mA (9.27 mS least).

## comp2 and div10
- **Stage-1 gain 1.4.** Cause: L = 0.15 pfet pairs have an output conductance (~0.35 mS each) like the loads'. Fix: injection pair L = 0.18, stages 2-3 L = 0.2-0.25; the main pair stays at L = 0.15 for headroom.
- **Delay 1.3-2.2 ns, walk 930 ps.** Cause: the high-impedance mirror output and a current-source-loaded gain node integrated the positive lobe, then recovered at a rate set by the input slope. Fix: resistive clamps x-xa and y-ya (no current at balance, so no offset): bench walk 113 ps.
- **Systematic offset 0.25 mV with an inverter on the mirror output.** Cause: the inverter's trip differs from the mirror's balance voltage. Fix: a replica NMOS stage and a self-biased copy of the inverter setting ya: 1 uV at tt.
- **Offset sigma 3.0 mV.** Cause: small stage-2 and stage-3 pairs behind a stage-1 gain of ~2. Fix: stage-2 pair 80/0.25 with 2 x 22 um loads, stage-3 pair 40/0.25: 2.19 mV.
- **Three-inverter output.** Tried and reverted: tt walk rose to 256 ps and the ff_hot offset did not improve; the cause is the replica copying the mirror current at a different drain voltage.
- **Second cut: bench walk 113 ps, circuit ~250 ps.** Cause: c2 drove no load in the bench, which used g_m = 0.6 and a 0.9 V common mode. Fix: the bench drives andout with its loads, with the real lobe (g_m = 0.83) and each corner's common mode; it now predicts the circuit within ~1 ps.
- **Systematic offset -97..+198 uV over corners.** Cause: XN10's drain sat at ya while XN1's sat at xa, and XP10 ran at a higher Vsd than XT4 (near triode at ss). Fix: cascodes XK10 (replica-biased) and XD10 (gate on the common-mode tap of d), an lvt mirror to make room, XP10 width set by simulation: within +/-33 uV.
- **+100 uV left at ff_hot.** Cause: with a P:N ratio of 3.5 the output inverter trips 40 mV above avdd/2 at ff_hot and the y stage has little gain to absorb it. Fix: ratio 2.5.
- **A three-inverter buffer on c2 added 100-190 ps of walk.** Cause: inverters idling at their trip point are slow on small signals. Fix: one larger inverter drives andout.
- **Without the x/y clamps the delay at 20 mV was 3 ns.** Confirms the first cut's note on high-impedance nodes.
- **Faster preamps alone left the walk near 200 ps.** Cause: the walk was made at y (9.7 kOhm, 30 uA, the pull-up's drain capacitance) and at the loaded output inverter. Fix: a 2 kOhm clamp, and the pull-up's capacitance moved off y by the cascode.
- **Scratch corner headers with nominal resistor files disagreed with signoff's noise.** Fix: figures taken from signoff's own runs only.
- **Milestone 2, third cut: an OTA with no fourth stage.** Symptom: gain 80 at tt, offset -820 uV. Cause: an OTA into a resistive clamp gives gm B R_th of ~15 at most, and a pfet_01v8 fold diode left the copy at 0.35 V at ss_cold. Fix: a fourth resistive preamp and an lvt fold.
- **Third cut: ff_hot offset +150..+650 uV.** Cause: the output copies sit at avdd/2 while their diodes sit at Vgs; an lvt PMOS at L = 0.5 gained 12 %, and the fold copy gained 2 % at 1.3 V. Fix: L = 0.75, 5 kOhm source degeneration, cascode XK3, XP9's width set in simulation.
- **Third cut: L = 1 mirrors slow.** Symptom: COMP2 delay 2.1..2.8 ns. Cause: ~0.8 pF on the PMOS diode node. Fix: L = 0.75.
- **Third cut: lvt cascode XK3 in triode at ss_cold.** Symptom: Vds 60 mV against Vdsat 68 mV. Fix: nfet_01v8 (78 mV of margin).
- **Third cut: comp2 bench walk -430..-960 ps at ff_hot.** Cause: the AND's NAND toggled 42..80 mV below dvdd/2 at a COMP2 gain of ~180. Fix: the NAND's pull-up on c2 at 4 um.
- **Main tail XT1 33 mV over Vdsat at ss_cold** (from the first cut, found by an operating-point listing). Fix: PMOS mirror unit 30/1 per 20 uA (Vdsat 0.13 V).
- **A single 1260 um device: "could not find a valid modelname".** Cause: the kit's model bins stop below that width. Fix: two halves.
- **csens printed zero sensitivities.** Cause: `reset` undoes an `alter` made before it. Fix: alter after reset.
- **Stage-1 tail XT1 2.9 mV over Vdsat at ss_hot idle** (second cut, found by the first whole-circuit listing at ss_hot). Fix: the same 30/1 mirror unit (92 mV at ss_cold idle in the headroom bench).

## comp1 and andout
- **f pair carried ~1 uA at Vsg = 0.9 V.** Cause: first cut W/L = 80/1; pfet_01v8 has |Vth| ~1.0 V at L >= 0.5 um in the kit's model (~0.65 V at L = 0.15). Fix: L = 0.15 for every PMOS whose gate sees signal; L = 1 only in mirrors.
- **Decision stage with self-biased inverter loads: 6.9 ns.** Cause: gain ~1 from low-impedance loads and weak L = 0.5 PMOS. Fix: PMOS pair into an NMOS mirror, then a current comparator.
- **c1 stuck high after the first pulse.** Cause: a 2 uA hysteresis current into d2 exceeded the threshold injection. Fix: sized from Ih/gm: 0.45 uA.
- **c1 high at idle at ff_hot.** Cause: an inverter after the mirror trips at 0.77-0.97 V over corners while g_a sits at 0.84-0.89 V. Fix: the current comparator copies the mirror's output device.
- **Copy at a quarter width tripped off balance at ff_hot.** Cause: narrow-width Vth shift. Fix: the copy has the mirror device's W/L.
- **Mirror at L = 0.15 failed at ff_hot.** Cause: short-channel drain-voltage effect. Fix: L = 0.3.
- **First cut offset sigma ~5 mV.** Cause: preamp-1 gain 1.5 let preamp 2's 2.4 um^2 pair dominate. Fix: 6 kOhm preamp-1 load, 15 um^2 preamp-2 pair (cost ~0.4 ns).
- **comp1 bench missed mismatch samples' thresholds.** Cause: the slow ramp spanned only 0..8 mV. Fix: -10..+14 mV at f.
- **Second cut: five resistively loaded PMOS stages still 1.8-2.0 ns at ss_hot.** Cause: PMOS stages at a 0.3 V common mode gave a gain of ~2 per 80-100 ps, and the clamped back end needed ~60 mV of input. Fix: PMOS followers lift the signal to ~1 V and NMOS stages follow (gain 3-4 per ~70 ps): 1.56 ns at ss_hot.
- **A resistor clamp on gb looked 0.1-0.2 ns faster but vth_rise fell to 4.5 mV at ff_hot.** Cause: the clamp cut gb's gain, so the replica's trip offset reached the input. Fix: no clamp on gb.
- **Falling threshold below 0 at ff_hot (c1 stayed high after a 20 mV pulse).** Cause: 5 uA of hysteresis current against a preamp-1 gm that falls with temperature. Fix: 3.5 uA.
- **11 of 30 mismatch samples failed the comp1 bench's 600 mV measure.** Cause: the bench returned to 0 V after the 20 mV pulse, and untrimmed dies whose falling threshold is below 0 stayed high. Fix: the bench rests at -10 mV between pulses (a die is calibrated with vth).
- **Stage-3 tail at 41 mV of margin at ff_hot.** Cause: the followers set h to only 0.84 V there. Fix: NMOS unit 4/0.5 with all sinks doubled in width.
- **A feedback resistor from preamp 2 back to d looked 0.1 ns faster and oscillated at low values.** Cause: the gain came from a lower static threshold; from the die's own threshold it was ~0.04 ns. Fix: not used.
- **A pfet_01v8_lvt cascode under preamp 1 gave no gain.** Cause: at the same current its source pole is as slow, and the injection pair (gates near 0 V) needs its drains at 0.5 V or below. Fix: not used.
- **Milestone 2: the c2 monitor conducted a crowbar current at idle.** Symptom: 26 + 136 uA at tt in the monitor's two inverters (the design review, R14). Cause: c2 idles at its trip point, and the monitor buffered c2 directly. Fix: c2_mon through a NAND2 of c2 and c1_d: at idle c1_d is low and both NAND stacks are open.
- **A half-size monitor NAND toggled 20 mV above the AND.** Cause: narrow-width threshold shift at W = 1 um. Fix: the monitor NAND is a full copy of the AND's (c2 toggle points within 0.9 mV, under 1 uV at the COMP2 input).
- **c2_ready at ff_hot 0.31 ns after COMP2's third cut.** Cause: COMP2 about 1 ns slower from m to c2 (fourth preamp, OTA mirrors). Fix: c1 delay of four inverters (0.42 ns).
- **Milestone 2: one trim sample could not be set up (COMP1 path offset).** Symptom: in the first whole run with the die's trim (vth at -100 mV, vofs on c2_mon), trim sample 14 gave no residual: its trim ran to the pin's end. Cause: COMP1 was not armed at vth = -100 mV; the sample's COMP1 path offset put its rising threshold at vth = -102.75 mV, just beyond the pin's range, so step 1 of the calibration (lower vth until c1_mon rises) would fail on that die too. Scratch runs of that sample with one pair enlarged at a time (COMP1's preamp-2 pair x4: -89.75 mV; stage-3 pair x4: -88.25; stage-4 pair x4: -97.25; level-shift followers x4: -97.75; the inamp pair x2: -100.75) showed COMP1's later stages as the cause. Fix: preamp-2 pair 60 -> 120 um and stage-3 pair 10 -> 40 um (that sample at -81.75 mV; COMP1 alone 2.1 mV sigma, was 2.7); stage 4 kept at 2 um, since 8 um put its decided pair 6 mV under Vdsat at ff_hot. The walk bench's vth sweep now stops at the pin's -100 mV (it went to -150 mV, beyond the pin).

## bias
- **Start-up settled in a wrong state (0.8 uA at tt, 0 C, 1.62 V, n2 = n1 = 0.52 V).** Cause: the first start-up device ran from n2 to n1, tying the PMOS gate to the NMOS diode where the PMOS is nearly off. Fix: XS3 pulls n2 to avss, XS2 (20/1) shuts it off once the core runs.
- **ngspice stopped with "Pclm = -0.00102 is not positive" at ss.** Cause: a single 0.42/20 pull-up PMOS falls in a model bin that is broken at ss. Fix: three 1/4 PMOS in series.
- **Start-up leaked current at 1.98 V (up to 40 % extra at ss_cold).** Cause: the pull-up was stronger than the sense device, so sx rose to 0.7-0.8 V. Fix: XS2 widened to 20/1; sx <= 8 mV everywhere.
- **Power 12.014 mW at tt with XR1 l = 8.6.** Cause: the comparator sinks ran at 20.2 uA and the core adds ~42 uA. Fix: l = 8.7 (11.94 mW).
- **XMN3 22 mV above Vdsat at ss_cold; inamp and diff references 7 % low.** Symptom: an operating-point listing of every device at ss_cold showed XMN3 at Vds 0.25 V against Vdsat 0.23 V and 18.6 uA into inamp and diff. Cause: the PMOS diode 12/2 needs 1.37 V of Vsg at ss_cold (pfet_01v8 |Vth| ~1.1 V at long L), and the 4/2 NMOS ran at 0.27 V of Vov. Fix: NMOS 16/2, PMOS 48/2 (Vov ~0.13 V each); power at tt 11.65 -> 11.76 mW.
- **Bench figures blank.** Cause: a `let` made in one plot can't be seen after the next `op`. Fix: each figure made in its own plot and the others named by `{$plot}.name`.

- **bg must read "not good" at a supply too low to switch anything.** Cause: under the thresholds, leakage decides what a CMOS stage reads. Fix: each bgood stage is skewed towards "not good" (a strong low-L pull-up on the trip node against an L = 2 pull-down; the avdd-to-dvdd net ga reads 0 V as "not good"), so bg stays low until both supplies are up.

## Layout (mix, comp2)
- **XPB drawn 1.5 times too wide (LVS: W=30 in the schematic, 45 in the layout).** Cause: every PMOS of the front's tail row was drawn with 15 um fingers, but XPB is w=30 nf=3. Fix: each device is drawn with its own finger width, w/nf (the generator's w is one finger's).
- **Metal1 spacing at the pairs' end columns (met1.2).** Cause: at L = 0.15 (0.48 um pitch) and L = 0.2 (0.49 um) a dummy's outer column and its neighbour are both on the common source, and vias at the same height left 0.13 um of metal1 between their pads. Fix: the front staggers those two vias 0.55 um apart on its 1.5 um bus; the back joins the two columns on metal1 and puts one via on the inner one.
- **Metal1 minimum area on open gate pads (met1.6).** Cause: at L >= 0.3 the generator draws a gate pad on both sides of every finger; the pads left unconnected (0.29 x 0.23 um) are under 0.083 um2. Fix: each open pad is grown outward by 0.36 um of metal1.
- **Implant in the channel.** Symptom: no DRC error, but the front's p implant reached x = -7.875, inside the band kept for the channel. Cause: Magic grows the implant 0.125 um beyond a tap's diffusion. Fix: the front's outer ring edge at x = -8.25.
- **Latch-up rule LU.3 (p-diffusion over 15 um from an n-tap), 128 hits, when the front's tails were folded into two rows in one ring.** Cause: the middle fingers of the upper row lay more than 15 um from the ring; the single row had kept every finger within about 9 um. Fix: an n-tap strip between the rows, joined to the ring's sides on local interconnect.
- **LVS: XP3's and XP9's drains open.** Cause: a drain bus stopped at column 0 instead of the first drain column. Fix: it runs to the first drain column.
- **LVS: XP9's well (t9) open; no error from the script.** Cause: a via centred off the 5 nm grid (w/4 of 6.215 um) was snapped edge by edge to 0.255 um, and the kit's `via1_draw` refuses such a box with a line on stderr only. Fix: `v1` and `v2` in `layout/common.tcl` snap the centre first, and a via box under the kit's size stops the script with an error.
- **LVS: avdd shorted to c2.** Cause: the divider's avdd metal3 vertical overlapped XP9's c2 exit once the c2 cluster moved to the back's right end (an overlap merges, so DRC saw nothing). Fix: XP9 placed from the mirrors' exits; the back's script checks its metal3 and metal2 runs for clashes.
- **Metal3 spacing (met3.2) between two pg verticals, and metal2 spacing on the back's avss bus.** Fix: XP9's pg exit on the mirrors' pg exit; the bus widened over its via pads.
- **LVS: xa and xb open, with one stray source/drain net, after the back's column metal1 was shortened.** Cause: the half-length metal1 (drawn to cut the sidewall coupling between a pair's columns) was tried on the NMOS mirrors too, whose gate-to-drain joins rely on the drain column's metal1 reaching the finger's end. Fix: the mirrors keep full-length column metal; the pairs, XP3/XP9, the tails (60 %) and XK3 have it. The local interconnect then carries the outer quarters' current: about 7 ohm a column at 10 um fingers, about 1 ohm for a whole pair device, which no simulation holds (capacitance-only extraction).
- **Whole-circuit runs four times slower with COMP2 extracted.** Symptom: the walk bench at tt took 4 min 45 s against 1 min 10 s. Cause: Magic extracts one device a finger, 414 MOS where COMP2's schematic has 28. Fix: `tools/merge_fingers.tcl` (run by `make layout`) merges each schematic device's fingers into one device of the summed w and nf fingers, named after it, and drops the shorted dummies; signoff/fandcf.toml simulates that netlist (`extracted`), and signoff checks it against the schematic. The same walk: 213.48 ps merged against 213.54 ps per finger, 1 min 17 s.
- **A figure that moved: the walk at tt from 134 to 213 ps, COMP2's delay from m to c2 from 2.23 to 2.94 ns (20 mV).** Cause: the drawn wiring of COMP2 (2.58 pF over all its nets, most of it on the supplies and tail nodes). Removing one group of COMP2's wiring capacitors at a time from the extracted netlist (whole circuit, tt, walk = edge at 20 mV less edge at 600 mV, 190 ps as drawn): e_p/e_n 135 ps (-168 ps of delay), the OTA's nodes (xa, xb, pg, t3, t9, the source nodes, cs4) 170 ps (-384 ps), c2 177 ps, d_p/d_n 180 ps, o1 and o2 no change (-64 and -81 ps of delay), all of COMP2's 88 ps (-718 ps). Stage 4's 7.2 kOhm loads make its 17 fF a side the costliest wiring; t3 and t9 carry XP3's and XP9's n-wells. Fix: the back redrawn with stage 4's loads and the OTA's gates beside stage 4's drains, smaller wells for XP3/XP9 and the pairs, and shorter column metal1 (e_p 16.7 -> 12.5 fF, e_n 17.3 -> 13.9, t9 44.0 -> 36.4, cs4 81.2 -> 52.6, c2 19.4 -> 17.8): walk at tt 190.9 ps, ss_cold 326.8 ps (CI run of the README's results).
- **The layout fault's first build failed, which signoff's faults check counts as no catch.** Symptom: with the dummy-gate fault planted, `make layout` stopped at `signoff extract`, whose own match refused the new layout, and the faults check reported that the fault's build failed. Cause: make layout extracts COMP2 and merges its fingers right after drawing it. Fix: `make layout-gds` draws the GDS alone and removes the old merged netlist; the fault builds with it, and lvs judges the new GDS.

## Whole circuit and benches
- **Walk 860 ps at tt with comp2's first draft.** Symptom: c2 rose 2.0 ns after m's crossing at 20 mV, 1.24 ns at 600 mV. Cause: comp2's unclamped high-impedance nodes (see comp2 above). Fix: the clamped comp2: 411 ps.
- **Trim bench: 6 minutes a sample and no result.** Symptom: whole-circuit DC sweeps stepped gmin at many points and a sweep's measure found no crossing. Cause: DC sweeps through two high-gain comparators. Fix: bisection on operating points (16 halvings per toggle point): 12 s a sample.
- **Measures lost between analyses.** Symptom: `RHS invalid` after a second run in drift and comp1walk. Cause: a measure lives in its analysis's plot, and each run makes a new current plot. Fix: each value is carried in a control variable (or by plot name) at once.
- **Chatter transient stopped with "timestep too small" at 30 ns.** Cause: a trrandom step fell on the pulse's corner. Fix: the noise steps start 0.123 ns late, so none meets a pulse corner.
- **Two runs of one bench at two corners clobbered each other.** Symptom: one of two walk runs printed no figure. Cause: both used the same build folder, which each `signoff sim` empties first. Fix: one run folder a worker (a worktree each), one corner of a bench at a time.
- **Walk split: m's crossing missing or scattered on mismatch samples.** Symptom: at ss_cold trimmed, tm_20_ps missing and tm_30_ps from 810 to 3283 ps. Cause: a sample's m idles millivolts off zero, more than a 20 mV pulse's lobe, because the trim nulls the offset inside COMP2, not at m. Fix: the split takes m's crossing of its own idle value.
- **Every walk test failed ("wrong # args").** Cause: a procedure named `walk::split` hid Tcl's `split` inside the namespace. Fix: renamed `walk::split_times`.
- **Test waveforms: c2's crossing 22 ps off.** Cause: the tests' waveform maker scaled c1d and c2 by dvdd twice (0 to 3.24 V). Fix: written at 0 to dvdd; the earlier tests still pass.
- **Suspected: trimmed walks at 27 C whatever the corner.** Symptom: the trimmed mode set `option temp = 27` for the trim and never set the corner's temperature back. Cause, on reading the logs: none; `alterparam` with `reset` restores the deck's `.temp` (every walk transient of the old ss_cold log shows TEMP = 0), so an `option temp` set before a reset is lost. Fix: the walk now reads the corner's temperature at its start, sets it after every reset and logs it.
- **A scratch copy of a bench gave another operating point.** Symptom: the same `run.sp` run by hand at ss_cold put ib_diff at 0.799 V against 0.806 V under signoff, and c2 idled at 0.40 V against 0.135 V. Cause: signoff's start-up file also sets `ngbehavior=hsa` (and `num_threads=1`); a bare `ngspice -b` does not. Fix: scratch runs use the run folder's own start-up file (`SPICE_USERINIT_DIR=build/signoff/<config>.sim.<bench>/spice`).
- **Device names cut short in an operating-point listing.** Symptom: `show m` cut names such as `m.xdut.xcomp2.xk10.ms...` to 21 characters. Cause: ngspice's fixed column width. Fix: `set altshow` (headroom bench).

## Verilog-A model (milestone 3)
- **The model's operating point failed at every step (gmin, source stepping).** Cause: the AND's input on c2 was divided by a width in fractions of dvdd, and dvdd is 0 at the first Newton step and while sources step: a division by zero. Fix: that width is in volts.
- **A model deck stopped on `a.dat: no such variable`.** Cause: in `wrdata w_$a.dat` ngspice reads `$a.dat` as one variable's name. Fix: `w_{$a}.dat`.
- **The model's m crossed 0.6 ns early when f's 50 % delay was fitted.** Symptom: with the front pole set to the bench's f delay (0.85 ns at 20 mV), m's crossing came 0.4 ns before the transistors'. Cause: the front end's delay is not one pole; its AC group delay (1.2 ns at 1 MHz) and its step delay differ, and m's timing sees an earlier f. Fix: the front pole, τ and α are fitted together to m's lobe peak time, lobe height and zero crossing at 20 mV; f's own delay is not fitted.
- **tanh compression moved the 600 mV crossing 50 ps too early.** Cause: the input stage's compression grows as about the cube of the amplitude (the walk bench's pulse tops: 1.4 % at 300 mV, 9.9 % at 600), where tanh grows as the square. Fix: a knee law, f = gf vin / (1 + |vin/vc|^pc)^(1/pc), through f at 300 and 600 mV (pc = 2.9 to 3.2).
- **Model 243 ps off at ss_hot with COMP2's delay fitted at 20 mV alone.** Symptom: the transistors' COMP2 is 100 ps faster at 100 to 600 mV than at 20 mV at ss_hot; the model's was slower. Cause: at the hot corners COMP2's gain is low enough that a 20 mV pulse drives it linearly, and how much faster a saturated OTA goes depends on the split of its delay between the mirror pole and c2's pole. Fix: COMP2's time scale and that split fitted to its delay at 20 and 600 mV (least squares; residuals in the cards), and the AND's switching point on c2 fitted with its pole to c2 -> OUT at 20 and 600 mV: worst 44 to 58 ps at every corner.
- **Newton fits cycled between two points.** Cause: a nearly singular Jacobian (COMP2's time scale and split move both delays together) with steps clipped to a factor of 2. Fix: Levenberg-Marquardt with step halving; a fit that can't meet every figure returns its least-squares residuals, and fails over 50 ps.
- **A gain temperature coefficient for COMP2 came out unphysical.** Symptom: fitted to COMP2's delay change from 0 to 70 C at 20 and 100 mV, it gave +1.8 %/C at tt and missed by more than 50 ps at the hot corners. Cause: the model's COMP2 gets slower, not faster, with more gain (deeper saturation after the lobe), the opposite of the transistors' small-signal trend. Fix: not used; COMP2's time constants keep one coefficient from the 100 mV runs, and the datasheet states the model's miss at 20 mV over temperature.
- **A model run that had no c2 crossing failed the whole sweep.** Symptom: at vofs = -100 mV (COMP2 idling high) the measure of c2's crossing found none. Cause: every measure was required. Fix: crossing measures start from -1 (ngspice keeps a failed measure's old value) and the runner drops those figures; a missing OUT edge still fails the model bench.
- **Bare ngspice runs differ from signoff's.** Cause: the model's decks are run by the project's Tcl, not by signoff, so signoff's start-up file (ngbehavior=hsa) is not read. Fix: every model-bench deck sets it with `pre_set` before the netlist; the model bench's transistor walk at tt equals the walk bench's to 0.1 ps.
- **The model bench's fit stalled under the dropped-MIM fault.** Symptom: in the CI run of 74e7793 the fault `diff_mim_unit_dropped` made the model bench exit 1 ("fit of sc2 t5m did not converge", errors -52 and -75 ps after 25 steps), which the faults check counts as no catch. Cause: the finite-difference step of 2 % on t5m was within the transient's timing noise, so the Jacobian's t5m column changed sign from step to step and Levenberg-Marquardt crept along with its damping at 10. A 5 % step for every fit mended that case (19 steps, residuals +5.7 and -4.7 ps) but stopped the clean ss_cold fit at -28 and -101 ps, where 2 % reaches +35.9 and -39.8. Fix: a fit that ends more than 50 ps from a figure starts again from the same values with a 5 % and then a 10 % step, and the best try stands; the clean cards of all five corners come out as before (fs_hot within 0.01 %), the faulted tt card in 229 model runs (tools/model_params.tcl on the modelfit runs of the working tree and of a patched copy).

## Datasheet runs (milestone 3)
- **OUT is not held low during power-up.** Symptom: while avdd and dvdd ramp (100 ns, 1 us, 10 us), OUT gives one false rising edge and stays high for 0.19 to 1.25 us at tt, ss_cold and ss_hot (none at ff_hot). Cause: the bias core's gate leaves zero only near avdd = 1.1 V; until the comparators have current COMP1's output sits high, and as COMP2's bias comes up c2 goes high too, so the AND passes it; the threshold divider's filter (12 pF) settles after the bias. Fix (release, part 1): a bias-good block (cells/bgood.spice): a 1/20 copy of the core's PMOS current, clamped to avss while the core's sense node says "not running", charges 3 pF; a skewed trip inverter with a snap-back device raises bg 0.6 to 2.8 us after the core current has settled (startup bench, schematic runs at tt, ss_cold, ff_hot and fs_hot), and bg, a NAND input at the third stage of the c1 delay and at c1_mon's first stage, holds OUT, c1_mon and c2_mon low until then. c2's path carries no new gate. The milestone-3 datasheet told the integrator to ignore OUT for 1 us; that advice is gone.
- **Supplies can't ramp through the bench fixture.** Cause: the fixture's supplies are DC sources. Fix: the power-up deck carries its own copy of the fixture with piecewise-linear supplies.
- **Forcing a corner on a row's bench fails the run.** Symptom: `signoff sim power --corner ff_hot` exits 1. Cause: the tt-only power row is judged at the forced corner. Fix: row-less bench names (`ds_walk`, `ds_power`, `ds_noise`, `ds_pileup`) for the same decks.
- **c2's idle state misread.** Cause: c2 idles near its trip point, which the AND judges, not dvdd/2. Fix: the pin-ends script prints c2's idle voltage.
- **`signoff sim` summaries are cut short ("and N more").** Fix: every figure is taken from the run's own log.
- **A temperature fit drove a delay coefficient to zero.** Symptom: at ss_cold the fit of andout's coefficient to c2 -> OUT's change from 0 to 70 C walked it towards -0.013/C, and a model run at 70 C lost its transient. Cause: the model's c2 -> OUT moves with COMP2's slope as well, so its own pole needs a large coefficient to follow the bench; 1 + tc dT passed zero. Fix: each coefficient stays within +/-0.01/C in the fit (the least-squares residual, 11.8 ps, is in the card) and the model keeps every temperature factor above 0.1.
- **The pin-ends bench ran out of time.** Symptom: `make datasheet-runs` at 0eadf2b stopped at `pinends`: ngspice had not finished after the bench's 20 minutes at tt (23 of its 24 analyses done) or at ss_cold (8 of 24). Cause: each of its three DC sweeps of COMP1's trip (1201 points of the whole circuit) takes four to five minutes at tt and six to seven at ss_cold, and its eighteen transients about 20 s each, 27 minutes at ss_cold in all, and the machine ran slow that day (the clean-clone CI run of 43f9659 took 387 CPU-minutes for the runs that took 175 in that of cd98f69). Fix: its time-out is 90 minutes; run again with tt and ss_cold at once, it took 27 minutes.

## Release, part 1
- **CI took 34.4 minutes on 8 cores (212 CPU-minutes).** Symptom: the clean-clone CI run of 74e7793, with the fifth corner, the startup bench and the three faults, went over the 30-minute budget. Cause: two DC sweeps on fine grids: the walk bench's vth calibration swept 601 points of the whole circuit (49 of a trimmed sample's 150 s), and the comp1walk bench 3001 points for COMP1's threshold (about 4 of its 6 minutes). Fix: each sweeps coarsely first and then on the same fine grid from outside COMP1's hysteresis (the walk: 40 mV above the coarse trip at the pin; comp1walk: 5 mV below at the input), falling back to the whole fine sweep when the comparator does not start in the expected state; the vth_cal and vofs_trim of one trimmed sample (tt, sample 1, its run folder rerun by hand) and COMP1's threshold at tt (signoff sim comp1walk) came out equal to the last printed digit.
- **The results table stopped on a row whose limit is 0.** Cause: the margin in percent divided by the limit (the power-up rows count edges, at most 0). Fix: a zero limit gets the margin alone.
- **CI still took 29.7 minutes after the sweeps were cut.** Symptom: the clean-clone CI run of 7cdcb9d ended green in 1783 s on 8 cores (168 CPU-minutes), 17 s under the 30-minute budget. Cause: two waits in series with idle cores. The sign-off starts benches in the order of the rows, and comp2's bench (four minutes a corner) fed the last-but-power-up project row, so five comp2 runs held the spec check for three minutes on five cores; and the model bench ran its four transistor decks (modelfit, the walk, the two offset runs) one after another, 219 s at tt, which the dropped-MIM fault repeats as the faults check's longest item (236 s). Fix: the comp2 and csens rows lead the project rows; the model bench runs its four transistor decks at once and fits while nothing else of its own runs (127 s clean and 148 s faulted, `signoff sim signoff/fandcf.toml model --corner tt` in the working tree and in a patched copy; every figure equal to the serial run's).
- **`make release` and `make cpu-table` were gone.** Symptom: both stood in the Makefile's list of jobs and in .PHONY, but make had no rule for either. Cause: a merge of a helper's branch (04dfcec) resolved a conflict in the .PHONY line by keeping both lines and dropping the two rules between them. Fix: both rules restored as first committed; `make cpu-table` now writes `docs/cpu.md` (generated, with the run it names), and the CPU table counts the model bench's own CPU figure, since that bench runs four ngspice at once.

## Release, part 2: crossings and wire loads
- **COMP1's decision tail XT9 out of saturation with +600 mV in.** Symptom: headroom margin -17.8 mV at fs_hot and -10.9 mV at ss_hot (the rule asks 50 mV). Cause: stage 5 steers its whole 40 uA into one 17.5 kOhm load, so that side falls 0.7 V under avdd; the decision pair's other side is starved by its mirror, so the pair's lower gate carries the tail, and the tail node sits one Vgs under that gate. Fix: stage-5 loads 14 kOhm (l = 13 um): the low side stays 0.57 V under avdd, XT9 70.0 mV at fs_hot and 75.2 mV at ss_hot (headroom bench); COMP1's delay and threshold move by under 1 % (comp1 bench, fs_hot and ss_hot).
- **COMP2's stage-1 tail XT1 short of headroom at the hot and low-R corners.** Symptom: idle margin 33.3 mV at ss_hot, -17.8 mV at ss with R and C low at 0 C, -8.2 mV at sf 70 C. Cause: the tail's Vsd is avdd minus m's common mode minus the pair's Vsg, and at low R both the common mode (a smaller drop across the inamp's loads) and the tail's current (the comparator bias rises as R falls) go up. Fix: every COMP2 tail and the diode XPB at L = 0.5 in place of 1 (half the current density), XPB 28.8 um wide so the tails keep their currents: 77.5 mV at ss_hot; the two crossings stay short (16.0 and 35.5 mV) and are listed.
- **COMP2's tail rows at L = 0.5 broke the drawing.** Symptom: LVS shorted cs1 to avss and left a tail drain open; after that, metal2 notches at a back-end tail's drain bus. Cause: the front's outer ring took its width from the tail rows, which shrank under the pairs and the m joins; in the back, a tail's drain bus shrank under the second of the two vertical links that land on it. Fix: the front's ring keeps the width of L = 1 rows and each tail bus reaches over to its pair's column; in the back the links land inside the drain bus.
- **COMP2's input capacitance ratio over 0.15 in the top level.** Symptom: the alpha bench (whole circuit at idle, route loads from the floorplan) reads 0.1562 at ss_hot, 0.1550 at fs_hot, 0.1520 at ff_hot and 0.1570 at ss_rclow_cold, where the comp2 bench had said 0.143 at ss_hot. Without the route loads the top level still reads 0.1518 at ss_hot. Cause: the comp2 bench biases its lone COMP2 from an ideal 20 uA, while the bias block gives it 27.1 uA at ss_hot (8.6 fF more input capacitance), and it leaves out the mixer's own 6.2 fF at m and the 9.3 fF m route. Fix: not made. The lattice re-scaled (MIM units 18.19 um, mixer units 669 ohm) reads 0.1398 at the worst corner in a scratch run (the floorplan, section 6).
## Release, part 2: COMP2's back end
Runs: `signoff sim` of the headroom, walk, arming, csens, comp2, power and trim benches with `--samples 0`, COMP2 extracted. "Before" is commit d7eb5f5 and "after" is commit 68b7bbf. The crossings are the corners of the crossings configuration, which is kept outside CI.
- **XK3 in triode with +600 mV in (the design review, R25).** Symptom: the headroom bench gave XK3 -116.9 mV over its Vdsat at sf_hot, -80.3 at ss_hot, 0.6 at ss_rclow_cold, 9.8 at ff_lowv_hot and 28.1 at sf_cold, all with +600 mV in, and 31.6 mV at sf_hot idle (before). Cause: its gate sat on the OTA's tail cs4, which rises towards xb when XM8 takes the whole tail, while pg falls by that tail's extra current through XP3 and XT3R. Fix: XK3's gate on stage 4's tail cs5. It idles within 20 mV of cs4 but falls about 0.24 V when stage 4 is steered. XK3's least margin is now 104 mV (sf_hot idle, after).
- **XN3 and XM7/XM8 under the rule at fs_hot idle.** Symptom: XN3 -23.7 mV (Vds 200, Vdsat 224 mV) and XM7/XM8 12.7 mV (before), and XN3 -37 mV once XK3's gate was on cs5. Cause: 49 uA in a 6/0.75 lvt device over 0.22 V of source resistor, and xa and xb high under the OTA's tail node. Fix: the OTA's tail from 4 units to 3 (60 uA) and XK3 from 24 to 36 um. XN3 keeps 70.2 mV, XM7/XM8 98.1 mV (after). With XK3 at 24 um XN3 kept 52.3 mV, too close to the rule.
- **A first mend of the mirrors cost walk.** Symptom: mirrors at L = 0.5 with 3.9 kOhm under the NMOS and 4 kOhm over the PMOS met the rule (59.6 mV least), but the walk rose to 467 ps at ss_cold and 644 ps at sf_cold (commit 78d6a4a). Cause: smaller drops and less capacitance made COMP2's 600 mV edge faster, and the larger idle margin of XN3 kept the fall of cs5 from throttling the fold on large pulses, so the 20 mV edge lost more than the 600 mV one. Fix: the 60 uA tail instead, with the mirrors, their resistors and stage 4's loads as they were.
- **c2 -> OUT 808 ps at 20 mV and 490 ps at 600 mV at fs_hot (R26).** Symptom: walk 507.8 ps at fs_hot against 326.9 ps at the worst other locked corner (before). Cause: the AND's NAND toggles 62 mV above dvdd/2 at fs_hot and 105 mV below at sf_cold (in the kit's fs models the NMOS is the slow device and the PMOS the fast one), while the divider held c2's balance at avdd/2. Referred to m through COMP2's gain (322 at fs_hot), the AND tripped at -0.294 mV, so a 20 mV pulse decided about 0.3 ns late. At tt and sf_hot it tripped at +0.06 and +0.10 mV. Fix: the divider is gone and andout carries a copy of the NAND's c2 input, scaled to 0.21 of its width with every device split into two L = 0.15 units, as c2's load. c2 now rests near the NAND's own threshold and COMP2's gain into that load is 344 to 1240. The AND trips within -0.02..+0.06 mV of m = 0 at the locked corners and sf_hot. Walk at fs_hot 171.0 ps (after).
- **A replica that did not track.** Symptom: one L = 0.15 diode pair in place of the divider left the trip point at -0.23 mV at ff_hot with a gain of 146, and single L = 0.3 devices settled at 0.77 V against the NAND's 0.87 V at tt. Cause: the single pair's current, and so its resistance, moves too much with supply, and at L = 0.3 the PMOS threshold is far from the NAND's. Fix: stacks of L = 0.15 units. They sit in andout because the headroom bench lists every MOS of COMP2, and the stacks' lower units work in triode by design.
- **Walk up at the cold corners.** Symptom: the walk at ss_cold went from 326.9 to 366.1 ps and at sf_cold from 336.9 to 568.4 ps, where fs_hot fell from 507.8 to 171.0 ps and tt from 191.0 to 120.4 ps. Cause: with the divider, the AND tripped on the early side at the slow-PMOS cold corners (+0.21 mV at sf_cold, +0.09 mV at ss_cold), which hid part of COMP2's longer delay at small overdrive there. The trip point is now -0.003 and +0.013 mV. A die trimmed at tt loses that anyway. Fix: none in the back end. sf_cold is a crossing and is listed, and ss_cold holds its row.
- **COMP2 alone has a current output now.** Symptom: the comp2 bench's systematic offset and delays, read where c2 crosses avdd/2, moved (sysvos -143.5 -> +27.0 uV, comp2_walk 229.8 -> 308.7 ps at fs_hot). Cause: c2's balance is andout's threshold, not avdd/2, and the bench's offset copy (like the offset benches) reads an open c2. Fix: none needed. The AND's own trip point and the whole circuit's walk are the figures to read.

## Power-down mode
Runs: `signoff sim signoff/fandcf.toml` of the enable, startup and powerup benches with `--samples 0`, schematic netlists with COMP2 and the mixer extracted, on commit 7b5dfef; the first two notes come from scratch runs of the same benches on earlier cuts of that work.
- **No wake within 2.5 us.** Symptom: the first enable runs at tt gave no OUT edge in the 2.5 us after en rose. Cause: the bias-good delay (3 pF charged with about 1 uA) was sized for the power-up bench, whose pulse comes 4 us after the ramp, and raised bg 2.5 us after the core. Fix: 1.5 pF and about 2 uA of charge current. The wake is now 1.04 to 1.24 us at the locked corners.
- **A shorter delay let bg rise before the core had settled.** Symptom: with 1 pF and the old charge current, bg rose 450 ns before the core current was within 10 % of its value on the 10 us ramp at ss_hot (bg at avdd = 1.27 V, the core settled at 1.34 V), while at ss_cold the delay at full supply was 2.3 times the hot one. Cause: the charge started when the start-up sense saw the core run, near avdd = 1.1 V, and the charge current was a copy of the core's PTAT current. Fix: the charge current is a tenth of the ibias pin's current, turned round by a long PMOS diode at ten times the current density of the core's mirror, so the charge needs more supply than the core. bg now rises 312 to 1006 ns after the core has settled on the 10 us ramp (fs_hot least) and 0.76 to 1.06 us after it at full supply (100 ns ramp).
- **OUT, c1_mon and c2_mon rose when en fell.** Symptom: one rising edge on each, 7 ns after en fell, at tt and ff_hot. Cause: the comparators' outputs go high as their bias dies, and bg stayed high until the bias-good capacitor had been emptied. Fix: bg is a NOR of the flag and en's inverse in the dvdd domain, so en low drops it within two gate delays.
- **Standby 2.39 uA at ff_hot.** Symptom: every node sat at a rail, yet andout drew 2.37 uA from dvdd. Cause: with OUT and the monitors low their output PMOS are off with the whole of dvdd across them, and pfet_01v8 at L = 0.15 leaks about 24 nA/um at ff_hot (XA3P alone 1.56 uA), about 500 times the NMOS. Fix: hvt headers in series with those PMOS (256 um over XA3P, 52 um over the monitors' drivers), off while en is low. Standby is 0.248 uA at ff_hot. OUT's edge comes 10.8 ps later at tt for every amplitude (walk 136.13 ps as before), where a 128 um header cost 22.5 ps.
- **A standby figure below zero.** Symptom: -0.6 nA at ss_cold. Cause: solver error of a few hundred picoamperes on a sum of two supplies. Fix: the post script adds the magnitudes of each supply's mean current.

## COMP1 at its share of current
Runs: `signoff sim` of the comp1, power, arming, headroom and chatter benches with `--samples 0`, and the comp1 bench once with 30 mismatch samples at tt, COMP1 from its schematic. "Before" is commit 73f2002 and "after" is commit 6ac3828.
- **COMP1 drew 0.373 mA in the top level after every width was scaled by 0.53.** Symptom: the comp1 bench read 0.466 mA on its 20 uA reference where 0.44 mA was expected, and the hysteresis rose from 3.11 to 3.60 mV at tt. Cause: the narrow mirror devices carry more current per micron than the wide ones they were scaled from. The followers' sources kept 0.56 of their current, the NMOS sinks 0.57 to 0.58 and the hysteresis source 0.63. Fix: each tail sized from its simulated current to about half of its old one, and the hysteresis source from 1.855 to 1.24 um. COMP1 now draws 0.346 mA at tt (power bench) with a hysteresis of 3.13 mV at tt and 3.42 mV at ss_hot (comp1 bench).
- **COMP1's stage-3 and decision tails under the headroom rule at fs_hot.** Symptom: XT3 28.9 mV at idle and XT9 17.0 mV with +600 mV in, against 97.8 and 70.0 mV before (headroom bench, fs_hot). Cause: the followers stay 30 um wide for the path offset, so at half their current their Vsg fell by 50 mV and took h and t3 down with it. The NMOS reference diode at 1.82 um carried 6 uA per micron, which raised every sink's Vdsat by 11 mV. Stage 5's current came to 0.52 of its old value on loads of twice the old resistance, so its steered side sat 26 mV lower. Fix: XNB 2.6 um wide at 4 uA per micron with every sink widened in proportion, preamp-2 loads 10 % longer (e at 0.33 V) and stage-5 loads 8 % shorter. XT3 keeps 69.6 mV and XT9 73.8 mV at fs_hot, and COMP1's least margin at ff_hot is 62.7 mV (XN4A/XN4B, decided).
- **One mismatch sample of the comp1 bench printed no delay.** Symptom: sample 18 of 30 at tt failed its t20 and t600 measures. Cause: its rising threshold sits at -1.87 mV at the pins, so c1 is already high at zero input and no rising edge falls in the measure windows. The vth calibration sets such a die up (about 119 mV at the pin for a 5 mV threshold). Fix: none needed. The rising-threshold sigma of the 30 samples is 2.79 mV at the pins, against 2.1 mV before.
- **The f pair at 43 um^2 per device fell short of the architecture's 80 um^2.** Symptom: the block table asks for a pfet_01v8 pair of at least 80 um^2 per device in preamp 1, and the rising-threshold sigma had risen from 2.1 to 2.79 mV. Cause: the f pair and the injection pair were scaled by 0.53 with their currents. Fix: the f pair back to 540/0.15 (81 um^2) and the injection pair to 518.4/0.15 on the same tails, so Gf stays 0.96 (rising threshold 5.16 mV at the pins at tt, 5.15 mV before), and the preamp-2 pair back to 120/0.15. The sigma of the same 30 samples at tt is now 2.49 mV (comp1 bench, commit bc8eea1), and sample 18 again arms at zero input (-0.83 mV). The gain of preamp 1 is only 1.4, so preamp 2, the followers and stage 3 still carry most of it. COMP1 draws 0.347 mA at tt (power bench).
- **Preamp 1 slower with the wide pairs on its drains.** Symptom: the delay on the 20 mV ramp rose from 1.96 to 2.57 ns at tt and from 2.19 to 2.84 ns at ss_hot (comp1 bench), and the arming margin fell to 0.87 ns at ff_lowv_hot, against 1.35 ns before. Cause: the drains of both 540 um pairs and preamp 2's wider gates load d at its 3.4 kOhm. The preamp-2 pair alone costs 0.18 ns at tt over 84/0.15 (2.39 ns with 84 um). Fix: none needed, because every arming row still holds. With commit bc8eea1 (arming bench) the margin is 2.81 ns at tt, 4.45 ns at ss_cold, 0.99 ns at ss_hot, 0.95 ns at ff_hot and 1.00 ns at fs_hot, and 0.87 ns at ff_lowv_hot and 4.50 ns at sf_cold. The least c2_ready time is 0.98 ns (ff_hot). Chatter gives one edge a pulse at tt, ss_hot and ff_hot. COMP1's least headroom margin is 63.2 mV at ff_hot (XN4A/XN4B, decided) and 69.7 mV at fs_hot (XT3), and none of its devices is among the ten smallest at ss_cold.

## Power against the budget
Runs: `signoff sim ... --schematic` of the noise (ss_hot), power (tt), comp2 and trim benches on scratch copies of commits 49cd710 and 7641ca4, and `make trade` at 7641ca4.
- **The chain's offset was past the trim range before any current was cut.** Symptom: the trim bench's 30 dies of the CI run of abede3e give a chain offset at the COMP2 input of mean 0.22 mV and sigma 2.69 mV, so 3 sigma about the mean is 8.3 mV, against 3/3.5 x 10 mV x k_min = 7.75 mV with k 0.904 at fs_cold (comp2 bench in the crossings). Cause: k = gm_inj/gm_main of 0.90 to 0.97 was chosen against a sigma near 2 to 2.4 mV, and the inamp pair alone gives about 1.7 mV of it. Fix: the injection tails from 38 to 46 units took k to 1.03 (ss_cold) .. 1.15 (ff_hot); the wider injection pair then gave the same k on the old current.
- **A smaller inamp broke the trim range.** Symptom: the inamp at 0.8 of its current and area, the least-noise point of its trade curve, gave sigma 3.02 mV and 3 sigma 9.4 mV of chain offset against 8.8 mV. Cause: its pair is the chain's largest offset term. Fix: the inamp kept its size; the attempt is recorded in `docs/attempts/idle_current_target.md`.
- **The inamp's current bought no noise.** Symptom: the inamp at 1.25 of its size gave more noise at ss_hot than at 1.0 (354.4 against 345.6 uV), and a smaller tail with the pair kept at full size gave more still (371.5 uV at 0.6). Cause: three quarters of the noise power lies between 300 MHz and 1 GHz, where the pair's input capacitance against the shaper's 1 kOhm and its gm/Id decide how much of COMP2's noise reaches the input. Fix: none; the trade curve records it.
- **COMP2's stage 3 at half its current cost 10 uV.** Symptom: 355.9 against 345.6 uV at ss_hot for 0.12 mA. Cause: stage 3's own noise over A1 A2, and its slower output pole. Fix: stage 3 kept.
- **Pile-up recovery from 50 to 80 ns.** Symptom: the pileup bench of the CI run of cd98f69 shifts a 20 mV pulse's edge by -204 ps at tt when it comes 50 ns after a 600 mV pulse (-88.5 ps in the CI run of 24600c0), so row `pileup_recovery` (stretch) reads 80 ns at every corner, its limit. Cause: the wider injection pair. On the schematic at tt the shift at 50 ns is -141.4 ps with it, -141.6 ps with COMP1 as before, and -71.4 ps with the 270-wide pair on 46-unit tails (`signoff sim ... pileup --corner tt --schematic`, scratch copies of commit cd98f69); its drains and their wiring add about 50 fF to each o1 node, which recovers more slowly from the 600 mV pulse's overload. Fix: none; the wider pair was kept for its 0.16 mA and its offset, and the datasheet's pulse spacing is 80 ns.
- **The bias-good charge sink under the headroom rule at two crossings.** Symptom: `make crossings` at 2a7928d (with the enable bench added) lists XG3 of the bias block at 14.3 mV over its Vdsat at sf_cold and 23.3 mV at sf_hot (63.9 mV at ss_cold, the least locked corner). Cause: XG3's drain sits one Vsg of the charge diode XG4 under avdd, and XG4 runs at ten times the core mirror's current density so that the charge needs more supply than the core; with the PMOS slow at 1.62 V little is left. Fix: none yet; a smaller XG4 Vsg would let bg rise before the core settles on a slow ramp. Listed on `signoff/pending`.
## COMP2's injection pair in weak inversion
Runs: `signoff sim signoff/fandcf.toml` of the noise, alpha, headroom, walk and comp2 benches with `--samples 0`, COMP2 extracted (`make layout`). "Before" is commit 7641ca4 (injection pair 270/0.3 on tails of 46 units) and "after" is commit 0b0a66a (540/0.3 on tails of 38 units).
- **Noise rose three times as much as the schematic runs said.** Symptom: the noise bench at ss_hot read 366.7 uV before and 374.6 uV after, where the schematic runs had given 345.6 and 347.9 uV. Cause: the injection pair's 72 fingers under its source bus put 77 fF of wiring between cs0 and each o1 node, against 39 fF with 36 fingers, and o1_n carries 190 fF of wiring in all against 142 fF. The slower o1 node raises the input-referred noise of stages 2 to 4 by about a tenth, more than the injection pair's own noise falls. Fix: none needed, because the row's limit is 400 uV. The same load delays COMP2's edge by about 50 ps at ss_cold (comp2 bench) and every OUT edge by about 40 ps, while the walk moves by less than 1.5 ps (134.2 ps at tt and 143.2 ps at fs_hot after, 135.3 and 141.9 ps before).
- **The route loads in the tree did not match the outlines they came from.** Symptom: `make floorplan` at commit 7641ca4, before any change to COMP2, rewrote `cells/routes.spice`: f_p and f_n from 74.6 to 83.7 fF, thd and thr from 61.0 to 68.0 fF, out and the monitors from 6.9 to 2.7 fF. Cause: the estimated blocks (COMP1, bgood, andout) changed size after the last `make floorplan` (commit 6a90beb), and the loads were not made again. Fix: the loads and the floorplan's tables are made from COMP2's new outline (269.9 x 95.6 um, against 259.9 x 95.6). COMP2's m ports now sit 11 um further west in the block, nearer the mixer, so m_p and m_n carry 7.1 fF in place of 9.3 fF. alpha at ss_hot reads 0.1386 with the old loads and 0.1377 with the new ones (alpha bench, after).
