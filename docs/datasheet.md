# fandcf datasheet

Differentiation constant-fraction discriminator (DCFD), hard IP on SKY130 at 1.8 V.

Every figure names the run that made it. Runs named by a letter:

- **CI**: the clean-clone CI run of commit cd98f69 (`bash .ci/run`: `make walk`, `make test`
  with the three sign-off runs and their planted faults, `make model-sweeps`; mix and COMP2
  from their extracted layout, every other block from its schematic); README's results are
  the same run.
- **S**: `make walk`, `make walk-corners` and `make model-sweeps` at commit 0eadf2b (the
  circuit of run CI): the walk bench at the five locked corners, with the walk split, and
  the model's sweeps of section 6 (`build/model/sweeps/summary.txt`). Its walk figures equal
  run CI's at every corner.
- **D**: `make datasheet-runs` at commit 0eadf2b: benches `ds_walk`, `ds_power`,
  `overrange` at the five locked corners, `ds_noise` at tt and ss_hot, `ds_pileup` at tt and
  ss_cold, then `pinends` at tt and ss_cold and `comp1curve` at tt. The job stopped at
  `pinends`, whose time-out of 20 minutes was too short (the design failures, Datasheet
  runs); `pinends`, its time-out raised to 90 minutes, and `comp1curve` were then run
  alone (`signoff sim -j 2 signoff/fandcf.toml pinends --corner tt,ss_cold --samples 0`,
  `signoff sim -j 1 signoff/fandcf.toml comp1curve --corner tt --samples 0`), then `make
  datasheet-plots DSCOMMIT=0eadf2b`.
- **P**: `signoff sim -j 4 signoff/fandcf.toml powerup startup --corner
  tt,ss_cold,ss_hot,ff_hot,fs_hot --samples 0` at commit 0eadf2b.
- **K**: `signoff sim -j 5 signoff/fandcf.toml comp2 --corner tt,ss_cold,ss_hot,ff_hot,fs_hot
  --samples 0` at commit 0eadf2b: COMP2's k, input capacitance and offset at each corner.
- **A**, **N**, **L**: `signoff sim -j 3 signoff/fandcf.toml andout noise lattice --corner tt
  --samples 0` at commit 0eadf2b (A the andout bench, N the noise bench, L the lattice
  bench).
- **H**: `signoff sim -j 3 signoff/fandcf.toml headroom --corner tt,ss_cold,ff_hot --samples
  0` at commit 0eadf2b; then `tclsh tools/ds_text_gmid.tcl
  build/signoff/fandcf.sim.headroom/spec/headroom/C` for C = tt, ss_cold, ff_hot, which
  lists gm and Id at idle from that run's own netlist (the whole circuit, mix and COMP2
  from their merged extraction, whose devices keep their schematic names).

Every run is nominal (`--samples 0`) and simulates mix and COMP2 from their extraction. The
trade curve of section 5 names its own run.

## 1. What it is

A pulse from a pixel's shaper in (differential, 20 to 600 mV), one rail-to-rail edge out
whose time does not depend on the pulse's amplitude. No delay line and no attenuator.

```
 inp,inn ──► inamp ──o_p,o_n──► diff (NMOS followers) ──f_p,f_n──┬──► comp1 ──c1──┐
  (1.1 V CM, 1 kΩ/side)                │ C (MIM)                  │   ▲ thd,thr     ├► andout ─► out
                                       ▼                          │   div10(vth)   │  (dvdd)   c1_mon
                                  mix (res_high_po) ──m_p,m_n────► comp2 ──c2─────┘           c2_mon
                                                                      ▲ ofd,ofr
  ibias ─► bias ─► currents to every block                            div10(vofs)
  en ────┘      └─► bgood ──bg──► andout (holds out, c1_mon, c2_mon low until the bias has settled)
```

- **inamp**: source-degenerated NMOS pair with poly loads; with the followers, a gain of
  1.09 from the input to f at tt (run L).
- **diff** and **mix**: NMOS source followers drive f_p, f_n; the lattice C (2.7 pF MIM a
  side, `cells/diff.spice`) runs from f_p to m_p and f_n to m_n, the mixer's R (1.34 kΩ
  res_high_po, `cells/mix.spice`) from f_n to m_p and f_p to m_n.
- **comp1**: leading-edge comparator on f; it arms (c1 high) when the input passes the
  threshold vth/10, and has at least 2 mV of hysteresis.
- **comp2**: zero-crossing comparator on m, four resistive PMOS preamps and an OTA whose
  current output rests on a copy of the AND's NAND input in andout; offset trimmed by
  vofs/10.
- **andout**: c1 through a four-inverter delay (c1_d), AND with c2, a tapered driver into
  out; the monitors c1_mon and c2_mon.
- **div10** (two): the vth and vofs pins divided by ten on chip. **bias**: every block's
  current, the input stage's and followers' from the 20 µA into ibias, the comparators'
  from a self-biased constant-gm core. **bgood**: the bias-good flag bg, raised 0.3 to
  1.1 µs after the core's current has settled (run P); until then, and while en is low,
  andout holds OUT and the monitors low.

Principle. C and R form one first-order all-pass lattice per side: m = f (sτ - 1)/(sτ + 1),
τ = RC, unity magnitude and DC gain -1. For a ramp of slope S, m(t) = S (2τ(1 - e^(-t/τ)) -
t): positive from the start of the edge, zero at t* = 1.594 τ whatever the amplitude,
negative after. COMP2 finds that zero; COMP1, armed earlier, lets the AND pass it. At tt the
lattice bench (run L, COMP2's input capacitance and the followers' output resistance
included) gives τ = 3.67 ns, m's zero 6.27 ns after the edge starts at 20 mV and 6.15 ns at
600 mV, a gain g_m = 0.878 from the input to m at the crossing (0.888 at 600 mV), and a
positive lobe of 1.91 mV at 20 mV.

The output edge. The timing edge is OUT's rising crossing of dvdd/2. Edge times are measured
from the input's own 50 % crossing (the source voltage, before the shaper's 1 kΩ); walk is
the spread of edge times over 20 to 600 mV. At tt the edge lies 4484 to 4618 ps after the
input's 50 % crossing (run S, `make walk`; the walk row's figure, 134.3 ps, is run CI's).

![walk curve at tt: edge time against amplitude, 20 to 600 mV (make walk, run CI)](walk_tt.png)

## 2. Pins and operating conditions

Ports in the order of `cells/fandcf.spice`:

| Port | Dir | Level | Range | Load or source |
|---|---|---|---|---|
| inp | in | 1.1 V + A/2 | A = 20..600 mV differential | shaper, 1 kΩ a side |
| inn | in | 1.1 V - A/2 | as inp | shaper, 1 kΩ a side |
| vth | in | to avss | -100..+200 mV | threshold = vth/10 at the input, nominal 50 mV (5 mV); poly and gates only, negative voltages safe |
| vofs | in | to avss | -100..+100 mV | trim = k·vofs/10 at COMP2's input; k = 1.03 (ss_cold) to 1.13 (ff_hot) over the five locked corners (comp2 bench, run K: 1.059 tt, 1.030 ss_cold, 1.049 ss_hot, 1.127 ff_hot, 1.061 fs_hot), so the pin's ±100 mV gives ±10.3 mV or more; poly and gates only |
| ibias | in | current | 20 µA into the pin | a diode-connected NMOS |
| en | in | dvdd/dvss | high = on | CMOS gates on avdd and dvdd; low powers the part down (section 2, Power-down) |
| out | out | dvdd/dvss | rail to rail | 0.5 pF |
| c1_mon | out | dvdd/dvss | rail to rail | 0.1 pF; COMP1's state |
| c2_mon | out | dvdd/dvss | rail to rail | 0.1 pF; COMP2's state while COMP1 is armed (c1_d high), low otherwise |
| avdd | supply | | 1.62..1.98 V | analog blocks |
| avss | supply | | 0 V | analog ground, the only substrate tap in the drawn blocks |
| dvdd | supply | | 1.62..1.98 V, equal to avdd in every bench | andout |
| dvss | supply | | 0 V | andout's ground |

| Condition | Value |
|---|---|
| Supply avdd, dvdd | 1.62 to 1.98 V (1.8 V typical) |
| Temperature | 0 to 70 C |
| Bias current | 20 µA into ibias |
| Input common mode | 1.1 V |
| Input pulse | differential trapezoid, 20 to 600 mV, 10 ns edges, through the shaper's 1 kΩ a side |
| Loads | out 0.5 pF; c1_mon, c2_mon 0.1 pF each |
| Corners signed off | tt (1.8 V, 27 C); ss_cold (1.62 V, 0 C, res and cap high); ss_hot (1.62 V, 70 C, res and cap low); ff_hot (1.98 V, 70 C, res and cap low); fs_hot (fs, 1.62 V, 70 C, res and cap low) |
| Power-up | OUT, c1_mon and c2_mon give no edge while the supplies ramp (0 to the supply in 100 ns, 1 µs or 10 µs; avdd or dvdd first by 1 µs) and the first pulse after gives one edge; bring ibias up with the supplies (section 5, Power-up; run CI) |
| Power-down | en low: every block's current off, OUT and both monitors low, at most 1 µA from avdd and dvdd together (the ibias pin's current is shunted to avss and is the SoC's to switch); en high wakes the part through the bias-good delay, and the first 20 mV pulse from 2 µs after en rises gives its settled edge; no edge on OUT or the monitors on either transition; en was held low 0.5 µs between wakes in every run (enable bench, rows standby_current, wake_time, enable_*_quiet; run CI) |
| Pulse spacing | a 20 mV pulse 80 ns or more after a 600 mV pulse's trailing edge has its edge within 120 ps of a lone pulse's (50 ns gives 147 to 221 ps); gaps tried 20, 30, 50, 80 ns (pileup bench, the design review, R10; run CI) |

## 3. Calibration

Each die is calibrated once, at 27 C and 1.8 V, in this order (README, "Using the IP"; the
walk bench's trimmed mode, the trim bench and the arming bench set up every mismatch sample
in just this way):

1. **Threshold, vth.** Zero input. Lower vth from its maximum, 200 mV, until c1_mon rises;
   then add 50 mV. The sweep must come down from above: COMP1's falling threshold lies at
   least 2 mV under its rising one, so raising vth until c1_mon falls would null the falling
   threshold and leave the rising one 2 mV or more too high. A die whose c1_mon has not
   risen at the pin's lowest, -100 mV, can't be calibrated (its COMP1 path offset exceeds
   +10 mV at the input). The benches sweep vth from 200 to -100 mV in 5 mV steps, then again
   in 0.5 mV steps from 40 mV above that trip (clear of COMP1's hysteresis at the pin) to
   10 mV below it, and take c1_mon's rising crossing of dvdd/2 in the fine sweep.
2. **Offset, vofs.** Zero input, vth held at -100 mV so that COMP1 stays armed (c1_d high,
   so c2_mon shows COMP2). Move vofs until c2_mon toggles and hold it there; c2_mon falls as
   vofs rises. c2 idles at its decision point, so near the trim point c2_mon toggles at
   random with COMP2's input-referred noise: take the vofs at which c2_mon is high half of
   the time (many reads at each vofs), not the first vofs at which one read changes. The
   benches are noiseless transients and bisect on single reads: 16 halvings over the pin's
   ±100 mV (3 µV on the pin). A trim at the end of the pin's range means the die's offset
   is outside the trim range.
3. **Threshold back.** Set vth to the value of step 1.

What remains after the trim (trim bench, row trim_residual): the offset at COMP2's input
where the timing decision is made, at OUT with COMP1 held armed, worst over 1.62/1.8/1.98 V
x 0/27/70 C, 30 fixed-seed dies trimmed once: 0.327 mV worst (tt sample 10; limit 0.5 mV;
run CI). A residual r moves the 20 mV edge by about 1.3 ns per mV (the architecture,
Principle), so trimmed dies walk more than the nominal design: 637.0 ps worst over 10 trimmed
dies a corner (row trimmed_walk, ss_cold sample 8; tt 228.5 ps; limit 1000 ps; run CI).

Why trimming on c2_mon trims OUT. c2 drives two gates: the AND's NAND and c2_mon's NAND, a
full copy of it (same devices, same stack order, same load), both gated by c1_d. c2_mon
therefore toggles at the AND's own threshold on c2. The trim bench measures the gap on the
input between c2_mon's and OUT's toggle points at the trim point: 0.0364 mV worst of 30 dies
at COMP2's input (row mon_gap, tt sample 22; limit 0.05 mV) and 0.00166 mV at tt and 0 mV at
the other corners' processes (row mon_gap_corners; run CI).

## 4. Results

Run CI (`bash .ci/run` on a clean clone of commit cd98f69, an empty HOME, a read-only copy
of the shared documents beside it; 25.5 minutes (1528 s) on 8 cores, 175 CPU-minutes
(`docs/cpu.md`), "48 passed, 0 failed"): **SIGNOFF OPEN** for `signoff/fandcf.toml`, since
the project row `power_corners` misses at ff_hot (13.98 mW against 12) and stands on
`signoff/pending`; every binding row of the locked limits is met at the five corners (mix and
COMP2 from their extraction, every other block from its schematic with the estimated route
loads of `cells/routes.spice`) and the five planted faults are caught. The drawn blocks'
`signoff/mix.toml` and `signoff/comp2.toml` end **SIGNOFF PASS** (drc, lvs, pex, their one
row each, and comp2's layout fault caught). Stretch rows gate nothing; three are missed (walk
at typical against 100 ps, drift against 3 ps/C, idle current against 3.3 mA). The walk is
worst at ss_cold, 403.4 ps.

Results of the sign-off run of this CI run (cd98f69): every row of `signoff/fandcf.limits.toml` (binding and stretch) and
the project's rows of `signoff/fandcf.toml`, worst value at each corner the row runs at
(a mismatch row: its statistic, or its worst sample), the worst overall, and the margin to
the limit. Generated by tools/results_table.tcl from that run's spec/values.csv. The noise
row's output is at the input of COMP2's differential-to-single-ended stage (e_p - e_n),
with the shaper's 1 kOhm noiseless; the jitter row divides that figure by 10 mV/ns.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | fs_hot | Worst (where) | Margin | Status |
|---|---|---|---|---|---|---|---|---|---|
| `walk_full_width`: Time walk full width, 20 to 600 mV, every corner, extracted core | ≤ 1000 ps | 134.3 | 403.4 | 94.9 | 93.4 | 143.3 | 403.4 (ss_cold) | 596.6 ps (60 %) | met |
| `walk_typical`: Time walk full width, 20 to 600 mV, typical | ≤ 400 ps | 134.3 | — | — | — | — | 134.3 (tt) | 265.7 ps (66 %) | met |
| `noise`: Input-referred noise, .noise 1 kHz to 1 GHz | ≤ 400 uV | 358.8 | 345.7 | 374.7 | — | — | 374.7 (ss_hot) | 25.3 uV (6 %) | met |
| `jitter_estimate`: Estimated jitter: input-referred noise over the 10 mV/ns slope of a 100 mV pulse | ≤ 40 ps | 35.9 | 34.6 | 37.5 | — | — | 37.5 (ss_hot) | 2.53 ps (6 %) | met |
| `comp2_offset_sigma`: COMP2 input-referred offset before trim, sigma of fixed-seed mismatch samples | ≤ 3 mV | 1.62 | — | — | — | — | 1.62 (tt, sigma of 30 samples) | 1.38 mV (46 %) | met |
| `trim_residual`: Offset at the COMP2 input after one offset-pin trim at 27 C and 1.8 V, worst over 1.62 to 1.98 V and 0 to 70 C | ≤ 0.5 mV | 0.327 | — | — | — | — | 0.327 (tt sample 10) | 0.173 mV (35 %) | met |
| `edge_drift`: Output edge drift at 100 mV, 0 to 70 C | ≤ 10 ps/C | 4.64 | 5.78 | 2.92 | 3.32 | 1.34 | 5.78 (ss_cold) | 4.22 ps/C (42 %) | met |
| `power`: Power from both supplies, typical | ≤ 12 mW | 10.4 | — | — | — | — | 10.4 (tt) | 1.59 mW (13 %) | met |
| `model_agreement`: Verilog-A model against the extracted transistors: worst edge-time difference over the walk curve | ≤ 150 ps | 45.6 | — | — | — | — | 45.6 (tt) | 104.4 ps (70 %) | met |
| `bias_startup`: Self-biased bias core starts from zero charge: supplies ramped in 100 ns, 1 us and 10 us; 1 when its current settles within 10 % of its operating value after every ramp | ≥ 1  | 1 | 1 | 1 | 1 | 1 | 1 (tt) | 0  (0 %) | met |
| `walk_typical_stretch`: Stretch: time walk full width at typical | ≤ 100 ps | 134.3 | — | — | — | — | 134.3 (tt) | -34.3 ps (-34 %) | missed (stretch: gates nothing) |
| `edge_drift_stretch`: Stretch: output edge drift at 100 mV, 0 to 70 C | ≤ 3 ps/C | 4.64 | 5.78 | 2.92 | 3.32 | 1.34 | 5.78 (ss_cold) | -2.78 ps/C (-93 %) | missed (stretch: gates nothing) |
| `walk_sensitivity`: R13, R24: change of the 20-600 mV walk per fF added at c2 or a COMP2 back-end node | ≤ 5 ps/fF | — | 1.84 | — | — | — | 1.84 (ss_cold) | 3.16 ps/fF (63 %) | met |
| `comp2_alpha`: R12, R21, R27, R36: capacitance on m besides the lattice C / the diff's C, top level, worse side | ≤ 0.15  | 0.12 | 0.107 | 0.138 | 0.134 | 0.137 | 0.138 (ss_hot) | 0.0123  (8 %) | met |
| `arm_idle_high`: Arming bench: vofs below the trim holds COMP2 idle high (bench validity) | ≥ 1  | 1 | 1 | 1 | 1 | 1 | 1 (tt) | 0  (0 %) | met |
| `arm_idle_low`: Arming bench: vofs above the trim holds COMP2 idle low (bench validity) | ≥ 1  | 1 | 1 | 1 | 1 | 1 | 1 (tt) | 0  (0 %) | met |
| `arm_no_runt`: R1: at most one OUT edge per pulse, 20/30/600 mV, either COMP2 idle state | ≤ 1  | 1 | 1 | 1 | 1 | 1 | 1 (tt) | 0  (0 %) | met |
| `arm_edge`: R1: at least one OUT edge per pulse, 20/30/600 mV, either COMP2 idle state | ≥ 1  | 1 | 1 | 1 | 1 | 1 | 1 (tt) | 0  (0 %) | met |
| `arm_margin`: R7: c1_d rises before c2's crossing edge at 20 and 30 mV, with +/-0.3 mV at COMP2 | ≥ 0.5 ns | 2.79 | 4.46 | 0.937 | 0.881 | 0.939 | 0.881 (ff_hot) | 0.381 ns (76 %) | met |
| `c2_ready`: R1: COMP2 settled to m > 0 before c1_d rises, every case | ≥ 0.2 ns | 1.23 | 1.53 | 1.22 | 0.922 | 0.925 | 0.922 (ff_hot) | 0.722 ns (361 %) | met |
| `chatter_no_extra_edge`: R9: at most one OUT edge per noisy 20 mV pulse | ≤ 1  | 1 | 1 | 1 | 1 | 1 | 1 (tt) | 0  (0 %) | met |
| `chatter_edge`: R9: at least one OUT edge per noisy 20 mV pulse | ≥ 1  | 1 | 1 | 1 | 1 | 1 | 1 (tt) | 0  (0 %) | met |
| `inamp_tail_headroom`: R3, R15: inamp tail node, least over a +/-600 mV sweep and idle, whole circuit | ≥ 0.2 V | 0.3 | 0.212 | 0.287 | 0.427 | 0.286 | 0.212 (ss_cold) | 0.0121 V (6 %) | met |
| `pileup_recovery`: R10: least gap after a 600 mV pulse from which a 20 mV pulse's edge is within 120 ps | ≤ 80 ns | 80 | 80 | 80 | 80 | 80 | 80 (tt) | 0 ns (0 %) | met (stretch: gates nothing) |
| `comp1_walk_equation`: COMP1's walk 20 to 600 mV at vth = 50 mV; the equation gives 2.42 ns | ≤ 2.42 ns | 3.52 | 3.64 | 3.66 | 3.55 | 3.57 | 3.66 (ss_hot) | -1.24 ns (-51 %) | missed (stretch: gates nothing) |
| `trimmed_walk`: Second review case 1: walk 20 to 600 mV of trimmed mismatch samples, every corner | ≤ 1000 ps | 228.5 | 637.0 | 269.6 | 496.3 | — | 637.0 (ss_cold trimmed=1 sample 8) | 363.0 ps (36 %) | met |
| `vth_cal_in_range`: R6: vth set by the calibration for a 5 mV threshold, inside -100..+200 mV | ≥ -100 and ≤ 200 mV | 27.8..94.8 | 25.2..89.8 | 22.8..84.8 | 24.8..102.8 | — | 102.8 (ff_hot trimmed=1 sample 1) | 97.2 mV (49 %); 122.8 mV (123 %) | met |
| `mon_gap`: R16, R22: c2_mon's toggle point against OUT's at the trim point, trimmed mismatch samples | ≤ 0.05 mV | 0.0364 | — | — | — | — | 0.0364 (tt sample 22) | 0.0136 mV (27 %) | met |
| `mon_gap_corners`: R16: c2_mon's toggle point against OUT's at the trim point, each corner's process | ≤ 0.05 mV | 0.00166 | 0 | 0 | 0 | 0 | 0.00166 (tt) | 0.0483 mV (97 %) | met |
| `headroom_margin`: Headroom rule: least \|Vds\| - \|Vdsat\| over every saturated analog MOS, idle and +/-600 mV | ≥ 50 mV | 166.2 | 63.9 | 71.7 | 63.2 | 68 | 63.2 (ff_hot) | 13.2 mV (26 %) | met |
| `powerup_out_quiet`: R32: OUT rising edges from t = 0 to the pulse, worst of the 100 ns, 1 us and 10 us ramps | ≤ 0  | 0 | 0 | 0 | 0 | 0 | 0 (tt) | 0  | met |
| `powerup_c1_mon_quiet`: R32: c1_mon rising edges from t = 0 to the pulse, worst of the three ramps | ≤ 0  | 0 | 0 | 0 | 0 | 0 | 0 (tt) | 0  | met |
| `powerup_c2_mon_quiet`: R32: c2_mon rising edges from t = 0 to the pulse, worst of the three ramps | ≤ 0  | 0 | 0 | 0 | 0 | 0 | 0 (tt) | 0  | met |
| `powerup_pulse_edge`: R32: OUT edges of a 20 mV pulse after power-up, least over the three ramps | ≥ 1  | 1 | 1 | 1 | 1 | 1 | 1 (tt) | 0  (0 %) | met |
| `powerup_pulse_one_edge`: R32: OUT edges of a 20 mV pulse after power-up, most over the three ramps | ≤ 1  | 1 | 1 | 1 | 1 | 1 | 1 (tt) | 0  (0 %) | met |
| `powerup_split_out_quiet`: R32: OUT rising edges before the pulse, supplies apart or ibias late, worst case | ≤ 0  | — | 0 | — | 0 | — | 0 (ss_cold split=1) | 0  | met |
| `powerup_split_c1_mon_quiet`: R32: c1_mon rising edges before the pulse, supplies apart or ibias late, worst case | ≤ 0  | — | 0 | — | 0 | — | 0 (ss_cold split=1) | 0  | met |
| `powerup_split_c2_mon_quiet`: R32: c2_mon rising edges before the pulse, supplies apart or ibias late, worst case | ≤ 0  | — | 0 | — | 0 | — | 0 (ss_cold split=1) | 0  | met |
| `powerup_split_pulse_edge`: R32: OUT edges of a 20 mV pulse after the split power-ups, least over the cases | ≥ 1  | — | 1 | — | 1 | — | 1 (ss_cold split=1) | 0  (0 %) | met |
| `powerup_split_pulse_one_edge`: R32: OUT edges of a 20 mV pulse after the split power-ups, most over the cases | ≤ 1  | — | 1 | — | 1 | — | 1 (ss_cold split=1) | 0  (0 %) | met |
| `standby_current`: Power-down: avdd plus dvdd current with en low, the ibias pin's current excluded | ≤ 1 uA | 0.0024 | 0.0002 | 0.0032 | 0.248 | 0.0588 | 0.248 (ff_hot) | 0.752 uA (75 %) | met |
| `wake_time`: Power-down: en rising to the first OUT edge from which every 20 mV pulse gives one edge at the settled time within 100 ps, worse of two wakes | ≤ 2 us | 1.14 | 1.24 | 1.04 | 1.14 | 1.14 | 1.24 (ss_cold) | 0.758 us (38 %) | met |
| `enable_out_quiet`: Power-down: OUT rising edges outside the pulses met with en high, both en transitions | ≤ 0  | 0 | 0 | 0 | 0 | 0 | 0 (tt) | 0  | met |
| `enable_c1_mon_quiet`: Power-down: c1_mon rising edges outside the pulses met with en high, both en transitions | ≤ 0  | 0 | 0 | 0 | 0 | 0 | 0 (tt) | 0  | met |
| `enable_c2_mon_quiet`: Power-down: c2_mon rising edges outside the pulses met with en high, both en transitions | ≤ 0  | 0 | 0 | 0 | 0 | 0 | 0 (tt) | 0  | met |
| `power_corners`: R28: power from both supplies with one 600 mV pulse in 200 ns, every locked corner | ≤ 12 mW | 10.4 | 8.06 | 10.9 | 14 | 10.9 | 14 (ff_hot) | -1.98 mW (-17 %) | missed |
| `idle_current`: R28: idle current from both supplies at typical against the statement of work's budget | ≤ 3.3 mA | 5.75 | — | — | — | — | 5.75 (tt) | -2.45 mA (-74 %) | missed (stretch: gates nothing) |
| `trim_range`: R40: whole chain's offset at the COMP2 input before trim, 3 sigma about the mean, against the trim range | ≤ 8.8 mV | 8.76 | — | — | — | — | 8.76 (tt, 3sigma of 30 samples) | 0.042 mV (0 %) | met |
| `model_card_drift`: Committed model card against the card fitted in the run: worst edge difference over the walk amplitudes | ≤ 20 ps | 0 | — | — | — | — | 0 (tt) | 20 ps (100 %) | met |
| `model_walk`: Walk 20 to 600 mV of the Verilog-A model on the card fitted in the run | ≤ 400 ps | 188.1 | — | — | — | — | 188.1 (tt) | 211.9 ps (53 %) | met |

## 5. Characterisation runs

This section gives the runs on the whole circuit that no sign-off row covers: runs D, P and
S of the circuit as shipped, with the power figures and planted faults of run CI. Run D is
one job, `make datasheet-runs` (after `make layout`), which runs one bench at a time, with
fixed seeds and no mismatch:

    signoff sim -j 2 signoff/fandcf.toml BENCH --corner CORNERS --samples 0

and keeps signoff's summary of each in `build/ds/BENCH.txt` (every figure is in the run's
`post.log` or `run.log`, `build/signoff/fandcf.sim.BENCH/spec/BENCH/CORNER/`). BENCH and
CORNERS per section below. The benches `ds_walk`, `ds_power`, `ds_noise` and `ds_pileup` are
the walk, power, noise and pileup decks (and post scripts) under names that no row reads, so
that a figure outside a row's corners (power at ff_hot) does not fail the job; their figures
are the decks' own and equal those of run CI at every corner where both run (walk 134.3 /
403.4 / 94.9 / 93.4 / 143.3 ps, power 10.41 / 8.06 / 10.87 / 13.98 / 10.94 mW, noise 358.8
and 374.7 uV, pileup recovery 80 ns).

Corners: tt 1.8 V 27 C; ss_cold 1.62 V 0 C, res and cap high; ss_hot 1.62 V 70 C, res and cap
low; ff_hot 1.98 V 70 C, res and cap low; fs_hot (fs) 1.62 V 70 C, res and cap low; dvdd =
avdd.

### Power-up

Run P: the powerup bench (`benches/powerup.sp`, `tools/powerup.tcl`) and the startup bench
(`benches/startup.sp`, `tools/startup.tcl`), every case at the five locked corners. In run CI
the same benches give the rows `powerup_*` and `bias_startup` at every corner and
`powerup_split_*` at ss_cold and ff_hot, all met (section 4). Every case
starts from zero charge: no .ic and no nodeset. In the powerup bench avdd and dvdd rise
linearly from 0 V to the corner's supply; the inputs sit at 1.1 V through the shaper's 1 kOhm
from t = 0 (zero input), vth = 50 mV and vofs = 0 from 10 ns, the 20 uA into ibias from t = 0;
one 20 mV pulse follows 4 us after the last supply (or ibias) is up. OUT, c1_mon and c2_mon
edges are rising dvdd/2 crossings while dvdd ≥ 0.4 V (under it no gate of the driver
switches); an output already high when dvdd reaches 0.4 V counts as an edge. The startup
bench runs the bias block with the bias-good block and the comparators' bias diodes as its
loads, and gives the core's current, when it settles within 10 % of its operating value,
and bg's rise.

How OUT is held. The bias-good block (`cells/bgood.spice`) has a 1.5 pF MIM on its input
ib. The bias block holds ib at avss while its core's sense node says the core is not
running, then charges the MIM with about 2 uA taken from the ibias pin (a tenth of it,
turned round by a long PMOS diode whose Vsg needs more supply than the core's own mirror,
`cells/bias.spice`). A skewed trip inverter with a snap raises bg when ib passes it, and en
low drops bg at once. bg is an input of a NAND at the third stage of the c1 delay and at
c1_mon's first stage, so c1_d, OUT and both monitors stay low until bg is high; c2's path to
the AND carries no gate of bg.

Three ramps, every corner (times from t = 0; the ramp ends at 0.1, 1 or 10 us; run P):

| corner | ramp | core current settled | bg rises | OUT's highest before the pulse | OUT, c1_mon, c2_mon edges before the pulse | OUT edges for the 20 mV pulse |
|---|---|---|---|---|---|---|
| tt | 100 ns | 249 ns | 1.23 us | 44 mV | 0, 0, 0 | 1 |
| tt | 1 us | 955 ns | 1.92 us | 39 mV | 0, 0, 0 | 1 |
| tt | 10 us | 7438 ns | 8.16 us | 36 mV | 0, 0, 0 | 1 |
| ss_cold | 100 ns | 224 ns | 1.29 us | 47 mV | 0, 0, 0 | 1 |
| ss_cold | 1 us | 1007 ns | 2.05 us | 40 mV | 0, 0, 0 | 1 |
| ss_cold | 10 us | 8298 ns | 9.31 us | 34 mV | 0, 0, 0 | 1 |
| ss_hot | 100 ns | 344 ns | 1.11 us | 47 mV | 0, 0, 0 | 1 |
| ss_hot | 1 us | 1113 ns | 1.83 us | 41 mV | 0, 0, 0 | 1 |
| ss_hot | 10 us | 8269 ns | 8.60 us | 36 mV | 0, 0, 0 | 1 |
| ff_hot | 100 ns | 210 ns | 1.19 us | 48 mV | 0, 0, 0 | 1 |
| ff_hot | 1 us | 913 ns | 1.81 us | 46 mV | 0, 0, 0 | 1 |
| ff_hot | 10 us | 6745 ns | 7.12 us | 40 mV | 0, 0, 0 | 1 |
| fs_hot | 100 ns | 315 ns | 1.17 us | 53 mV | 0, 0, 0 | 1 |
| fs_hot | 1 us | 1081 ns | 1.88 us | 50 mV | 0, 0, 0 | 1 |
| fs_hot | 10 us | 7977 ns | 8.29 us | 42 mV | 0, 0, 0 | 1 |

The core's current at the end of each ramp is within 0.1 % of its operating value (20.06 uA
tt, 15.50 ss_cold, 27.26 ss_hot, 27.76 ff_hot, 27.07 fs_hot), so `bias_startup` is 1 at every
corner. bg rises 0.31 to 1.06 us after the core has settled, 1.11 to 1.29 us after the start
of a 100 ns ramp. With a 10 us ramp bg rises before the supplies' end at every corner (avdd
1.47 V at tt, 1.51 ss_cold, 1.39 ss_hot, 1.41 ff_hot and 1.34 V fs_hot then; startup bench):
the part is then working on the rising supply. OUT's highest value before the pulse, 53 mV
at fs_hot, stays far under dvdd/2.

The integrator's other cases, 1 us ramps, every corner (run P):

| corner | case | bg rises | OUT's highest before the pulse | OUT, c1_mon, c2_mon edges before the pulse | OUT edges for the pulse |
|---|---|---|---|---|---|
| tt | avdd 1 us before dvdd | 2.55 us | 39 mV | 0, 0, 0 | 1 |
| tt | dvdd 1 us before avdd | 2.92 us | 37 mV | 0, 0, 0 | 1 |
| tt | ibias 1 us after the supplies | 3.10 us | 39 mV | 0, 0, 0 | 1 |
| ss_cold | avdd 1 us before dvdd | 2.61 us | 40 mV | 0, 0, 0 | 1 |
| ss_cold | dvdd 1 us before avdd | 3.05 us | 40 mV | 0, 0, 0 | 1 |
| ss_cold | ibias 1 us after the supplies | 3.12 us | 40 mV | 0, 0, 0 | 1 |
| ss_hot | avdd 1 us before dvdd | 2.44 us | 42 mV | 0, 0, 0 | 1 |
| ss_hot | dvdd 1 us before avdd | 2.83 us | 38 mV | 0, 0, 0 | 1 |
| ss_hot | ibias 1 us after the supplies | 2.94 us | 41 mV | 0, 0, 0 | 1 |
| ff_hot | avdd 1 us before dvdd | 2.52 us | 48 mV | 0, 0, 0 | 1 |
| ff_hot | dvdd 1 us before avdd | 2.81 us | 44 mV | 0, 0, 0 | 1 |
| ff_hot | ibias 1 us after the supplies | 3.08 us | 46 mV | 0, 0, 0 | 1 |
| fs_hot | avdd 1 us before dvdd | 2.56 us | 53 mV | 0, 0, 0 | 1 |
| fs_hot | dvdd 1 us before avdd | 2.88 us | 49 mV | 0, 0, 0 | 1 |
| fs_hot | ibias 1 us after the supplies | 3.01 us | 50 mV | 0, 0, 0 | 1 |

bg's charge current comes from the ibias pin, so bg rises only after ibias has come: in the
ibias case it rises about 1 us after ibias. The sign-off runs these cases at ss_cold and ff_hot
only, for CI time (the design review, R39); run P has them at every locked corner.

### Planted faults

The specification asks for slips planted in the circuits (two, one of them moving a figure of
the model) and in the layout (one), each caught by a check. Each is a patch in `tests/faults/`
whose first lines say that it is a deliberate test bug; the sign-off's faults check applies it
to a copy of the project and reruns the row it names at every corner that row runs at.
Two more slips sit in the walk script (`walk_no_swap_guard`, `walk_no_truncation_guard`),
each caught by a failing case of its tests. Results of run CI:

| Fault | Slip | Caught by | With the slip | Without |
|---|---|---|---|---|
| `bias_kick_gate` | the bias core's start-up kick device with its gate on n1, the core's own gate, instead of its sense node | row `bias_startup` (`signoff/fandcf.toml`) | bias_started 0 at all five corners | 1 at every corner |
| `bias_kick_no_enable` | the bias core's start-up kick XS3 straight to avss, without its enable switch XS4 | row `standby_current` (`signoff/fandcf.toml`) | 76 to 144 uA with en low at every corner | 0.0002 to 0.248 uA (section 4) |
| `diff_mim_unit_dropped` | one of the four 0.67 pF MIM units of the lattice's p side left out (2.0 pF on f_p -> m_p, 2.7 pF on the n side) | row `model_card_drift`: the card fitted in the run leaves the committed one | card drift 884.8 ps | card drift 0 ps; model walk 188.1 ps against the transistors' 134.3 ps, 45.6 ps apart at worst (section 4) |
| `comp2_dummy_gate_on_input` | in `layout/comp2_front.tcl`, the left end dummy finger of COMP2's input pair with its gate taken onto the m_p gate bus below it, in place of its strap to the pair's ring (cs1) | comp2's lvs (`signoff/comp2.toml`) | lvs fails: an extra pfet_01v8 gate on port m_p | lvs match |

No logic fault is planted: the design has no synthesised logic (section 8).

### Pulses beyond 600 mV

Bench `overrange`, the five locked corners (run D): one transient per amplitude as the walk
bench (20 ns of idle, 10 ns edge, 30 ns top), nominal pins. At 1400 mV each input swings
1.1 V ± 0.7 V, to within 0.1 V of the 1.8 V supply. Edge = OUT's dvdd/2 crossing minus the
input's own 50 % crossing; shift = edge minus the 600 mV edge (which equals the walk bench's
600 mV edge at every corner, to 0.1 ps). Every amplitude at every corner gives exactly one OUT
edge, and c1 and c2 each rise once.

| mV | tt shift, ps | ss_cold | ss_hot | ff_hot | fs_hot | inamp gain o/A, tt (ss_cold) |
|---|---|---|---|---|---|---|
| 600 | 0 (edge 4483.7) | 0 (6729.8) | 0 (3272.2) | 0 (2596.9) | 0 (3143.4) | 1.02 (1.10) |
| 700 | -54.5 | -113.9 | -29.4 | -23.3 | -21.9 | 0.95 (1.03) |
| 800 | -124.8 | -263.6 | -69.4 | -53.7 | -55.0 | 0.87 (0.94) |
| 1000 | -315.3 | -641.2 | -177.6 | -136.8 | -150.7 | 0.72 (0.78) |
| 1200 | -554.2 | -1035.8 | -315.5 | -250.3 | -278.3 | 0.62 (0.65) |
| 1400 | -800.0 | -1380.7 | -468.4 | -388.2 | -424.4 | 0.54 (0.56) |

Walk full width from 20 mV up to the largest amplitude (the walk bench's 20..600 mV, run S,
plus these):

| up to | 600 | 700 | 800 | 1000 | 1200 | 1400 mV |
|---|---|---|---|---|---|---|
| tt | 134.3 | 189 | 259 | 450 | 688 | 934 ps |
| ss_cold | 403.4 | 517 | 667 | 1045 | 1439 | 1784 ps |
| ss_hot | 94.9 | 95 | 95 | 198 | 336 | 489 ps |
| ff_hot | 93.4 | 93 | 93 | 168 | 282 | 420 ps |
| fs_hot | 143.3 | 143 | 143 | 160 | 287 | 433 ps |

No block breaks; the input stage saturates. The inamp's differential output flattens (peak
615 mV at 600 mV in, 693 at 800, 725 at 1000, 753 at 1400, tt: its tail current through the
loads), the followers follow it (f peak 582..693 mV), and the lattice sees a ramp whose top
is clipped: its zero crossing, 1.594 τ after the start for a pure ramp, comes earlier, so the
edge moves earlier, by 0.32 ns at 1000 mV and 0.80 ns at 1400 mV at tt. m's positive lobe
grows (57 mV at 600, 124 mV at 1400, tt) while its undershoot grows only from -0.63 to
-0.73 V; COMP2 and COMP1 still decide once each. The walk stays within the 1 ns of the
specification up to 800 mV at every corner (667 ps at ss_cold, the worst) and up to 1400 mV
at every corner but ss_cold (934 ps at tt, the worst of them); at ss_cold it passes 1 ns at
1000 mV (1045 ps). The recovery after such a pulse is
longer than after 600 mV (the undershoot is larger); it was not run (see the pileup curve
for 600 mV).

### Pins at the ends of their ranges

Bench `pinends`, tt and ss_cold (run D; `signoff sim -j 2 signoff/fandcf.toml pinends
--corner tt,ss_cold --samples 0`, about 27 minutes): one pin moved at a time from the
nominal (vth = 50 mV, vofs = 0, ibias = 20 uA); pulses of 20, 100 and 600 mV, one transient
each; COMP1's effective rising threshold from a DC sweep of the positive input (inn at
1.1 V). Shift = edge minus the nominal edge at the same amplitude (nominal edges tt 4611.2 /
4603.7 / 4483.7 ps, ss_cold 7133.2 / 6934.9 / 6729.8 ps at 20 / 100 / 600 mV, the walk
bench's).

COMP1's threshold, input-referred: tt -9.18 mV at vth = -100 mV, 4.48 at 50 mV, 18.08 at
+200 mV; ss_cold -8.63, 4.23, 17.03 mV. It is linear in the pin, 0.091 × vth at tt and 0.086
at ss_cold, within 0.07 mV of zero at vth = 0: a little under the divider's 1/10, which is why
the die's calibration (the README, "Using the IP") sets vth from c1_mon, not from the ratio.

| case | tt: OUT edges 20/100/600 mV, shift ps | ss_cold | what happens |
|---|---|---|---|
| vth = -100 mV | 1/1/1; -0.0, -0.6, -0.0 | 1/1/1; -0.3, -0.5, 0.0 | COMP1 armed at idle (threshold -9 mV): c1 high, and OUT idles **high** (c2 idles near its trip point, 0.894 V at tt, which the AND reads as high). Each pulse pulls OUT low during m's positive lobe and gives the rising edge at COMP2's crossing, on time; this is the trim's set-up (COMP1 held armed), not a timing mode: OUT is high between pulses |
| vth = +200 mV | 1/1/1; +5143, +0.4, -0.1 | 1/1/1; +2558, -0.0, -0.2 | threshold 18 mV (tt): the 20 mV pulse passes it only near its top, COMP1 fires 13.9 ns after the edge starts (5.5 ns nominal), after COMP2's crossing, and OUT rises with c1_d, late (the walk script calls it late arming); 100 and 600 mV unchanged. A die whose COMP1 offset adds 2 mV puts the threshold at the 20 mV pulse's top |
| vofs = -100 mV | 1/1/2; OUT rises at 1369, -1163 ps, and at -2141 and +4009 ps (600 mV), after the input's 50 % | 1/2/2; 2203 ps; -367 and +3833 ps; -1379 and +6325 ps | COMP2 idles high (c2 1.64 V at tt): OUT rises at COMP1's firing, ns early (the runt of R1); where m's positive lobe exceeds the injected offset of 10.3 to 10.6 mV (600 mV at tt, 100 and 600 mV at ss_cold) c2 falls and OUT gives a second rise, still early, where m falls back through the offset |
| vofs = +100 mV | 1/1/1; +6549, +2138, +742 | 1/1/1; +5809, +2134, +882 | COMP2 idles low (c2 0.17 V at tt) and decides only when m falls below minus the offset, late by an amount that falls with the amplitude (m's slope): a walk of about 5.8 ns at tt. One edge each |
| ibias = 18 uA | 1/1/1; +23.1, +24.2, -12.8 | 1/1/1; +29.7, +28.4, -44.2 | inamp and followers lose 10 % of their current: the edge later by about 25 ps at small pulses; the spread of the three edges up by 35.9 ps (tt, 163.4 against 127.5) and 73.9 ps (ss_cold, 477.3 against 403.4) |
| ibias = 22 uA | 1/1/1; -19.5, -20.7, +5.6 | 1/1/1; -24.5, -23.7, +21.7 | the opposite, smaller: the spread down by 25.1 ps (tt) and 46.1 ps (ss_cold) |

The comparators' currents come from the bias block's constant-gm core, not from ibias (the
design review, R11), so ibias moves only the inamp's and the followers' currents; COMP1 fires
0.10 ns later at 20 mV with 18 uA (tt). The vofs pin's ends lie beyond the trim of any die
whose chain offset is inside the trim range (row `trim_range`, section 4): at either end the
part is mis-trimmed by k · 10 mV, 10.3 to 11.3 mV at COMP2 (k, section 2), as expected.

### Power per block and at every corner

The power and enable benches of run CI give each block's idle current at every locked corner
(the power deck's copy of the top level with one supply pin a block; the bias block's sinks
pull the comparators' 20 µA out of the comparators' own pins, so each current is the block's
own), the power with one 600 mV pulse in 200 ns, the standby current with en low and the wake
time. The budget column is the architecture's Blocks table, about 3.3 mA in all (the
specification's statement of work). The table is generated (`make power-table PRUN=...`,
`tools/ds_data.tcl power`).

<!-- begin power: generated by make power-table from run CI; do not edit -->
| Block | Budget (mA) | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|---|
| inamp | 1.0 | 1.791 | 1.718 | 1.781 | 1.856 | 1.795 |
| diff (followers) | 0.7 | 1.095 | 1.057 | 1.080 | 1.127 | 1.086 |
| comp1 | 0.35 | 0.347 | 0.267 | 0.462 | 0.481 | 0.466 |
| comp2 | 1.05 | 2.394 | 1.796 | 3.229 | 3.417 | 3.254 |
| bias | 0.15 | 0.103 | 0.092 | 0.116 | 0.120 | 0.116 |
| ibias pin | (in bias) | 0.020 | 0.020 | 0.020 | 0.020 | 0.020 |
| bias good | - | 0.0000 | 0.0000 | 0.0000 | 0.0001 | 0.0000 |
| andout (idle) | dynamic | 0.0035 | 0.0005 | 0.0017 | 0.0145 | 0.0031 |
| **total at idle** | **3.3** | **5.753** | **4.950** | **6.689** | **7.036** | **6.740** |
| power_mw, one 600 mV pulse in 200 ns | ≤ 12 | 10.41 | 8.06 | 10.87 | 13.98 | 10.94 |
| idle_mw | - | 10.36 | 8.02 | 10.84 | 13.93 | 10.92 |
| standby, en low (µA) | - | 0.0024 | 0.0002 | 0.0032 | 0.2478 | 0.0588 |
| wake, en to the first good edge (µs) | - | 1.14 | 1.24 | 1.04 | 1.14 | 1.14 |
<!-- end power -->

The comparators' currents follow the constant-gm bias, which rises with temperature and falls
with the resistor corner, so the part takes most at ff_hot. Power at typical is bound by the
specification's row and met; the project row `power_corners` asks the same 12 mW at every
locked corner and misses at ff_hot, listed on `signoff/pending` (attempts in
`docs/attempts/power_corners.md`). The idle current at tt is over the 5.0 mA target of the
power work and over the 3.3 mA budget (`docs/attempts/idle_current_target.md`).

### Noise against current

Each point of the figure scales one group of devices by s (widths and currents times s,
resistors over s, the block's reference diode left alone, so current densities, drops and
gains hold) and gives the idle current at tt and the input-referred noise at ss_hot, with
COMP2 from its schematic (`make trade`, `tools/trade.tcl`; the table is
`build/trade/trade.txt`; run at commit 15a4cb4). The design point reads 5.75 mA and 348.0 µV there;
with COMP2 extracted the same circuit reads 374.7 µV (noise bench, ss_hot, run CI), so
the extraction adds about 27 µV to every point.

![noise against current](ds_trade.png)

The inamp sits at its least noise: a smaller pair lowers the input capacitance that the
shaper's 1 kΩ sees, a larger one adds it, and both ways the noise rises. The followers and
COMP2's first two stages buy noise at 40 to 170 µV per mA, and the followers cannot fall
below their current, since the lattice's R2 bound (2 R_o C ≤ 0.2 τ) is reached at 0.9 of it.
COMP2's stage 3 at half its current saves 0.12 mA for 10 µV. Cutting every group toward the
statement of work's budget (3.37 mA, the point marked "every group cut") gives 471 µV at
ss_hot on the schematic, about 500 µV extracted, over the 400 µV limit: 3.3 mA is out of reach
of this front end. A milder cut of every group (4.71 mA) gives 371 µV on the schematic, about
398 µV extracted, over the 380 µV target.
The inamp pair's area also holds the chain's offset inside the trim range (the design review,
R40), so the inamp cannot shrink along its curve either.

### Curves

Each PNG names its bench, corners and the commit its runs were made at (0eadf2b; run D,
`make datasheet-plots DSCOMMIT=0eadf2b`). Tables: `build/ds/*.dat` (tools/ds_data.tcl) and
the comp1curve run's own table.

![ds walk corners](ds_walk_corners.png)

- `docs/ds_walk_corners.png`: edge time against amplitude, 20 to 600 mV, at the five locked
  corners, each less its own edge at 100 mV (the key gives that edge: tt 4604, ss_cold 6935,
  ss_hot 3216, ff_hot 2585, fs_hot 3016 ps). Bench `ds_walk` (the walk deck and its walk
  script); walk full width 134.3, 403.4, 94.9, 93.4 and 143.3 ps. At tt and ss_cold the
  600 mV edge is the earliest, as the lattice's zero crossing moves earlier with amplitude;
  at the hot corners the latest edge lies at 300 to 500 mV and the earliest at 20 to 70 mV,
  since COMP2's delay there grows with the amplitude.
![ds noise](ds_noise.png)

- `docs/ds_noise.png`: input-referred noise density, 1 kHz to 1 GHz, tt and ss_hot. Bench
  `ds_noise` (the noise deck, which also writes its input-referred spectrum), output at the
  input of COMP2's differential-to-single-ended stage (e_p - e_n), the shaper's 1 kOhm
  noiseless; 167 (tt) and 168 nV/√Hz (ss_hot) at 1 kHz, 8.2 (tt) and 8.8 nV/√Hz (ss_hot) at
  100 MHz; integrated 358.8 uV (tt) and 374.7 uV (ss_hot), limit 400.
![ds comp1walk](ds_comp1walk.png)

- `docs/ds_comp1walk.png`: COMP1's firing time (c1 at avdd/2) less its 600 mV time, against
  amplitude, beside the peaking-time walk equation of the bipolar DCFD paper (section 4.2),
  dt = (Vth/A - Vth/600 mV) · T_peak with T_peak = 10 ns, at Vth = 5 mV and at the measured
  effective threshold 4.475 mV. Bench `comp1curve`, tt. Measured 3.52 ns at 20 mV (as the
  comp1walk row at tt, run CI), 0.99 ns at 100 mV, against 2.42 and 0.42 ns from the
  equation: COMP1's own overdrive-dependent delay adds 1.1 ns at 20 mV, which the equation
  (a zero-delay comparator) leaves out (1.36 ns against the equation at the effective
  threshold). COMP1's
  walk does not reach OUT while COMP1 arms before COMP2's crossing (the arming rows).
![ds pileup](ds_pileup.png)

- `docs/ds_pileup.png`: the size of the 20 mV pulse's edge error against the gap after a
  600 mV pulse's trailing edge (20, 30, 50, 80 ns; every error is an early edge), tt and
  ss_cold, with the 120 ps that the recovery figure allows. Bench `ds_pileup` (the pileup
  deck and script). tt: no edge at 20 ns, then -1486, -204, -51.9 ps at 30, 50 and 80 ns
  (recovery 80 ns); ss_cold: no edge at 20 ns, -5176, -221, -55.7 ps (recovery 80 ns). At
  30 ns the edge comes nanoseconds early, the lattice's memory of the design review, R10.

### Layout

The mixer and COMP2, drawn by Magic Tcl scripts from the kit's device generators
(`layout/mix.tcl`, `layout/comp2.tcl`), DRC and LVS clean, extracted (capacitance) into
every run above. Pictures by `tools/layout_png.py` from the built GDS (`make layout-png`).

![mix layout, 43.6 x 18.8 um](layout_mix.png)

![COMP2 layout, 269.9 x 95.6 um](layout_comp2.png)

### Not run

- Power-up with the inputs' common mode ramping with the supplies (a shaper on the same
  supply); supply dips.
- Pulses beyond 600 mV at more than 1400 mV, their pileup recovery, and overrange with
  mismatch.
- The pin ends at ss_hot, ff_hot and fs_hot; with mismatch (the vth calibration's spread is the R6
  row's); ibias beyond ±10 %.
- Power at the supply extremes apart from the corners', and OUT's dynamic power at a pulse
  rate (the power row's window holds one pulse).
- Any mismatch run: every run here is the nominal design (--samples 0).

## 6. Behavioural model

A Verilog-A model of the whole IP, `model/fandcf.va`, with the ports of `cells/fandcf.spice`,
for system simulation (its speed against the transistors' under Sweeps, below). OpenVAF compiles it (`make model` writes `build/model/fandcf.osdi`); it is continuous time
only, every delay a pole and every switch a tanh, with no events and none of `cross`,
`timer`, `transition`, `idtmod` or `absdelay`.

Equations (`dT` = temperature less the card's; each state a pole, τ dx/dt + x = target):

| Part | Equation | From |
|---|---|---|
| input pins | gate capacitance `cin` to avss each | modelfit: `cin_ff` |
| input stage and followers | f = gf · vin / (1 + \|vin/vc\|^pc)^(1/pc), one pole tf (1 + tcf·dT) | `gf`; `f300_mv`, `f600_mv` (knee law through both) |
| lattice | τ(1 + α) dm/dt + m = τ df/dt - f, τ(T) = τ (1 + tct·dT) | fitted: m's lobe peak time, lobe and zero crossing at 20 mV |
| threshold and offset pins | vth/10 and vofs/10 through div10's pole | the divider's design |
| COMP2 | u = m + kofs · vofs/10; four stages x_i = l_i tanh(a_i x_(i-1)/l_i) with poles t_i; an OTA whose output c2 = avdd/2 - c2d takes half its drive directly and half through a mirror pole t5m, into c2's pole t5c; every COMP2 pole × sc2 (1 + tcc2·dT) | the COMP2 copy's stage gains, swings and group delays (extracted COMP2 at the front end's common mode); sc2 and the t5m/t5c split fitted to m → c2 at 20 and 600 mV |
| COMP1 | u = f - gf (kth · vth/10 - hyst · c1); preamp chain lc1 tanh(ac1 u/lc1) with pole tc1a; decision tanh, pole tc1b; the hysteresis is this feedback | rising and falling trips on a slow ramp; chain gain and swing; tc1a, tc1b fitted to c1's firing at 20 and 600 mV |
| andout | c1 → c1_d pole tc1d; AND = smooth product of c1_d and c2 (c2 switching at vsw2 · dvdd); pole tand; OUT through rout into its load; monitors through rmon | tc1d fitted to c1 → c1_d; tand and vsw2 to c2 → OUT at 20 and 600 mV; rout from OUT's 10-90 % rise into 0.5 pF |
| supplies, ibias | idle avdd and dvdd currents; ibias pin = its voltage / 20 µA | modelfit: `iavdd_ma`, `idvdd_ma`, `ibias_v` |

Cards. Each corner has its card, `model/params_CORNER.spice` (a `.model fandcf_CORNER fandcf`
line), generated by `tools/model_params.tcl` from the modelfit bench (`benches/modelfit.sp`)
at that corner: `make model-params`. The cards are views for users. The model bench fits
its own card in the run: at its corner it runs the modelfit deck on the run's own netlist
and derives a fresh card with the same script, and its figures come from that card. It also
runs the committed card, and row `model_card_drift` holds the two cards' edges within 20 ps
of each other at every walk amplitude at tt, so a circuit change that leaves the cards stale
fails the sign-off until `make model-params` is run. The modelfit deck measures the whole circuit, mix and COMP2
from their extracted layout (the front end, lattice, COMP1 and andout in place), and a
second extracted COMP2 at the whole circuit's m common mode for COMP2's stages (the design
review, R23). Beside each value the card names the bench figure it comes from; the fitted
ones (found by running the model itself until its figure equals the bench's) name the
figures they were fitted to and any residual. Temperature enters where the bench shows it:
the lattice's τ, the front pole, COMP2's poles and andout's delays each move by a linear
coefficient; the front pole's is the ratio of the bench's f delays at 0 C and 70 C, and the
other three are fitted so that the model's own changes of m's crossing, m → c2 and c2 → OUT
from 0 C to 70 C at 100 mV equal the bench's.

Using it in ngspice (13 ports, in the order of `cells/fandcf.spice`):

```
.control
pre_osdi build/model/fandcf.osdi
.endc
.include model/params_tt.spice
N1 inp inn vth vofs ibias en out c1_mon c2_mon avdd avss dvdd dvss fandcf_tt
```

Against the transistors. Row `model_agreement` (at most 150 ps at every amplitude at tt) is
run by the model bench (`tools/model_bench.tcl`), which runs the walk amplitudes on the
transistors, mix and COMP2 extracted, and on the model with the card fitted in the same run:
45.6 ps worst, and a model walk of 188.1 ps (row `model_walk`, at most the specification's
400 ps at tt), both **met** (run CI, section 4). Row `model_card_drift` gives 0 ps between the
committed tt card and the card fitted in that run. The table gives the edges at each walk
amplitude, the transistors' from the walk bench and the model's on the committed tt card (run
S):

| mV | 20 | 30 | 50 | 70 | 100 | 150 | 200 | 300 | 400 | 500 | 600 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| transistors, ps | 4611.2 | 4609.9 | 4618.0 | 4617.3 | 4603.7 | 4584.3 | 4574.9 | 4565.2 | 4550.4 | 4523.8 | 4483.7 |
| model, ps | 4630.6 | 4634.2 | 4637.4 | 4637.6 | 4635.8 | 4629.6 | 4620.3 | 4594.5 | 4558.4 | 4510.3 | 4449.5 |
| difference, ps | +19.4 | +24.3 | +19.5 | +20.3 | +32.1 | +45.2 | +45.4 | +29.3 | +8.0 | -13.5 | -34.2 |

Walk 20 to 600 mV: transistors 134.3 ps, model 188.2 ps; worst difference 45.4 ps (run S).

Sweeps on the model (`make model-sweeps`, `tools/model_sweeps.tcl`; run S: the model runs
and the tempedge and ofsedge benches in that job, the transistor walks from `make
walk-corners`; every figure in `build/model/sweeps/summary.txt`):

![model fine walk at each corner's card, transistors beside](model_finewalk.png)

- Fine walk: 133 amplitudes from 10 to 1000 mV, log-spaced, with the walk bench's eleven, at
  each corner's card, supply and temperature, one transient each; every pulse gives one OUT
  edge. Each curve is less the transistors' 20 mV edge at its corner. The 133 pulses take
  33.6 s a corner on the model (five corners at once, one ngspice each, run S); the walk
  bench's eleven take 2.0 CPU-minutes on the transistors at tt (run CI, `docs/cpu.md`).

The tt card is fresh (row `model_card_drift`). The ss_cold and fs_hot cards were fitted on
the circuit as shipped (`make model-params` at 1aa6a93) and meet the transistors at the
fit's amplitudes, 20 and 600 mV, but not between them. The ss_hot and ff_hot cards are
stale: they were fitted on an earlier circuit (74e7793), since the fit at 1aa6a93 missed its
50 ps there (`signoff/pending`, `model_cards_ss_hot_ff_hot`). Use those two cards for
connectivity and idle levels, not for timing.

| corner | card | model walk 20..600 mV | transistors' walk 20..600 mV | worst model - transistors at the eleven amplitudes | model walk 10..1000 mV |
|---|---|---|---|---|---|
| tt | fresh | 188.2 ps | 134.3 ps | +45.4 ps (200 mV) | 528.6 ps |
| ss_cold | fitted at 1aa6a93 | 420.6 ps | 403.4 ps | +179.2 ps (150 mV) | 996.0 ps |
| ss_hot | stale (74e7793) | 265.8 ps | 94.9 ps | -518.2 ps (600 mV) | 791.6 ps |
| ff_hot | stale (74e7793) | 176.4 ps | 93.4 ps | -399.6 ps (600 mV) | 810.8 ps |
| fs_hot | fitted at 1aa6a93 | 97.4 ps | 143.3 ps | +140.1 ps (100 mV) | 1071.5 ps |

![edge against temperature, model and transistors](model_temp.png)

- Edge against temperature, 0 to 70 C in 5 C steps, at 20, 100 and 600 mV on the tt card
  (1.8 V), beside the tempedge bench's transistor edges at 0, 35 and 70 C. Drift at 100 mV:
  model 4.63 ps/C, transistors 4.64 ps/C (the model's coefficients are fitted there). From
  0 to 70 C the transistors' edge moves +218 ps at 20 mV and +396 ps at 600 mV, the model's
  +329 and +304 ps: the transistors' delay grows with temperature more at a large overdrive
  than at a small one, which one time-constant coefficient per block does not carry.

![edge against the offset pin, with the slope relation](model_offset.png)

- Edge against the offset pin, vofs from -100 to +100 mV in 5 mV steps at 20, 100 and 600 mV
  (tt card), beside the ofsedge bench's transistor edges at -20, -10, +10 and +20 mV and the
  slope relation of the bipolar DCFD paper (section 4.2: for a trapezoid, a shift ΔV at the
  COMP2 input moves the edge by ΔV over m's slope at the crossing), drawn as kofs · vofs/10
  over the model's m slope at the crossing (1.041, 5.204, 32.387 mV/ns at 20, 100, 600 mV:
  101.8, 20.4, 3.3 ps per mV of vofs). From -10 to +10 mV the transistors' edge moves 126.5,
  23.8 and 5.5 ps per mV of vofs at 20, 100 and 600 mV (+24, +17 and +69 % over the
  relation), the model's 142.3, 26.7 and 7.7 ps per mV (+40, +31 and +135 %): m's slope
  falls away from the crossing, and COMP2's delay changes with its overdrive, most at 600
  mV. Where the offset is negative and larger than m's positive lobe (on the model between
  -10 and -15 mV of vofs at 20 mV), COMP2 idles high and OUT rises at COMP1's firing,
  nanoseconds early: the cliff of each curve, where the paper also saw the behaviour depart
  from the relation ("around -1 mV", its section 4.2).

Where the model holds and where not:
- On the tt card it agrees to within 45.4 ps at the walk amplitudes (run S), most at 150 to
  200 mV, where the transistors' edge has already moved earlier and the model's has not:
  COMP2's time scale and its OTA's split are fitted at 20 and 600 mV only, and its tanh
  stages leave saturation at once.
- Beyond 600 mV the input stage's compression is the knee law fitted through 300 and 600 mV:
  an extrapolation. The transistors' edge at 1000 mV is -315.3 ps from their 600 mV edge
  at tt (the overrange bench, run D); the model's -337.1 ps (run S).
- At ss_cold and fs_hot the model's curve leaves the transistors' between the fit's
  amplitudes by up to 179.2 and 140.1 ps, within the 150 ps of row `model_agreement` at
  neither; at ss_hot and ff_hot the cards are stale (above).
- Temperature: exact at 100 mV, where it is fitted; at 20 and 600 mV the model's edge moves
  by another amount than the transistors' (above).
- No mismatch, no supply dependence other than c2's mid-point and the driver's swing, no
  noise and no power-up: the model starts biased. en low holds OUT and both monitors low at
  once, but the supply currents stay at their idle values and en's rise has no wake delay.

## 7. What changed from the bipolar original, and why

The original is the DCFD of the bipolar DCFD paper: an NEC ANALOG MASTER bipolar semi-custom
chip (npn 6 GHz, pnp 1 GHz, poly resistors), 151 transistors, threshold and offset pins
divided by ten on chip, COMP1 and COMP2 outputs brought out for calibration, a differential
ECL output (the bipolar DCFD paper, sections 2 to 4). fandcf keeps the method, the threshold
and offset pins and the two monitors. It changes the devices, and with them the gm, the
offset, the output and the headroom.

### MOS gm

A bipolar transistor gives gm = I/Vt: 38.7 /V at 27 C, whatever its size. A MOS gives less,
and the less the stronger its inversion. At tt, idle, in the whole circuit (run H):

| Device | W/L (µm) | Id (mA) | gm (mS) | gm/Id (/V), tt | gm/Id, ss_cold / ff_hot | Bipolar current for the same gm (mA) |
|---|---|---|---|---|---|---|
| inamp pair, each half (nfet_01v8_lvt) | 160/0.15 | 0.896 | 16.8 | 18.7 | 20.1 / 16.6 | 0.434 |
| follower, each (nfet_01v8) | 240/0.15 | 0.548 | 9.86 | 18.0 | 19.4 / 16.6 | 0.255 |
| COMP1 stage-1 f pair, each (pfet_01v8) | 540/0.15 | 0.038 | 0.56 | 14.8 | 16.2 / 13.0 | 0.015 |
| COMP2 stage-1 main pair, each (pfet_01v8) | 270/0.15 | 0.387 | 5.36 | 13.9 | 15.8 / 11.1 | 0.139 |
| COMP2 offset-injection pair, each (pfet_01v8) | 540/0.3 | 0.378 | 5.66 | 15.0 | 16.7 / 12.9 | 0.146 |

A bipolar transistor gives 42.5 /V at 0 C and 33.8 /V at 70 C (run H prints I/Vt at the
run's temperature). The MOS pairs run at 14 to 19 /V at tt, a third to a half of I/Vt.

What it cost in current. The inamp pair, the followers and COMP2's stage 1 (main and
injection pairs) carry 4.41 mA at tt; a bipolar transistor would give the same gm at 1.95 mA
(run H, last column). The power bench puts the whole IP at 5.75 mA idle at tt (bias 0.10,
inamp 1.79, followers 1.10, COMP1 0.35, COMP2 2.39 mA, andout 0.0035 mA, the ibias pin 0.02
mA; run CI), against the specification's budget of about 3.3 mA. The 2.5 mA that MOS gm
costs in these devices alone is most of the 2.45 mA over the budget. The power row is met:
10.41 mW with a 600 mV pulse, limit 12 mW (run CI).

What it buys: noise and bandwidth. The current is set by noise and by the lattice, not by
gain. The input-referred noise at tt is 358.8 µV (limit 400; run N, the same as run CI; at
the input of COMP2's differential-to-single-ended stage, the shaper's 1 kOhm noiseless). Its
largest contributors (run N, input-referred, share of the noise power): COMP2's stage-2 pair
100.6 and 98.8 µV (7.9 and 7.6 %), COMP2's stage-1 main pair 96.7 and 96.5 µV (7.3 and
7.2 %), COMP2's offset-injection pair 89.4 and 89.1 µV (6.2 % each), COMP2's stage-3 pair
63.2 and 62.7 µV (3.1 and 3.0 %), the inamp pair 61.6 µV each (2.9 %). A MOS's channel noise referred to its
gate falls as its gm rises, and gm/Id is low, so the stage-1 and inamp currents are large.
The followers' current is set by the lattice: their output resistance 1/gm is part of τ, and
2 R_o C must stay under 0.2 τ (the design review, R2): at tt gm = 9.86 mS and 2 R_o C / 0.2
τ = 0.74 (run L).

Temperature. A bipolar pair biased by a PTAT current holds its gm over temperature. The MOS
comparator pairs run in weak to moderate inversion, where gm ≈ I/(n·Vt), so the bias block
feeds COMP1 and COMP2 from a constant-gm reference (a beta multiplier on res_high_po,
`cells/bias.spice`; the design review, R11): edge drift at 100 mV is 5.78 ps/C at ss_cold,
4.64 at tt (limit 10; run CI).

### Offset

A bipolar pair's offset is Vt·ΔIs/Is, set by emitter matching and not by the bias: 1 % of Is
mismatch is 0.26 mV at 27 C. A MOS pair's is set by its threshold mismatch, which falls only
with gate area: σ(ΔVth) = √2·A_Vt/√(WL), with A_Vt = 5.46 mV·µm for nfet_01v8_lvt, 3.36 for
nfet_01v8 and 5.86 for pfet_01v8 (the architecture, Budgets). From the pairs' areas in
`cells/` (arithmetic, no simulation):

| Pair | WL a device (µm²) | σ(ΔVth) of the pair |
|---|---|---|
| inamp (nfet_01v8_lvt 160/0.15) | 24 | 1.58 mV |
| followers (nfet_01v8 240/0.15) | 36 | 0.79 mV |
| COMP1 stage-1 f pair (pfet_01v8 540/0.15) | 81 | 0.92 mV |
| COMP2 stage-1 main pair (pfet_01v8 270/0.15) | 40.5 | 1.30 mV |
| COMP2 offset-injection pair (pfet_01v8 540/0.3) | 162 | 0.65 mV, 0.69 mV at the main pair's input (gm ratio 1.06 at tt, run H) |

Area costs input capacitance: COMP2's input capacitance, drawn straps included, is 0.138 of
the lattice C at ss_hot (row comp2_alpha, limit 0.15; run CI), and it moves t* and the walk
(the design review, R12). So the pairs are as large as the lattice allows, and the offset is
trimmed, not designed away:

- COMP2's offset sigma before trim: 1.62 mV over 30 dies in the whole circuit (row
  comp2_offset_sigma, limit 3 mV) and 1.40 mV for COMP2 alone, extracted (its own
  configuration, row comp2_vos; run CI).
- The offset pin: vofs, ±100 mV, divided by ten on chip (div10) and applied at COMP2's input
  through the injection pair, a pfet_01v8 pair of the main pair's type, whose gm ratio k
  (section 2) gives ±10.3 mV or more at COMP2's input. The bipolar part had the same pin, a tenth of it at the comparator (the bipolar
  DCFD paper, section 4.2).
- After one trim at 27 C and 1.8 V, 0.327 mV worst over supply and temperature (section 3).
- The monitor gap, c2_mon against OUT: 0.0364 mV worst (section 3).

### The removal of ECL

The bipolar part ends in a differential ECL output, Output1 and Output2 as ± pairs with
their own VEE and bias for the digital part (the bipolar DCFD paper, section 2 and Table 1),
brought out of a packaged part. fandcf's edge stays on chip, in a time-of-flight image
sensor (the specification, statement of work), so it ends in a single-ended static CMOS
driver on dvdd: a NAND2 and three inverters tapered x4 into 0.5 pF, with no static current.
The monitors are CMOS on dvdd too, into 0.1 pF each; they replace the bipolar part's COMP1
and COMP2 output pins, used for the same calibration.

andout alone at tt, ideal 50 ps edges on c1 and c2 (run A):

| Figure | Value |
|---|---|
| c2 to out, rising / falling (dvdd/2 to dvdd/2) | 231.1 / 203.3 ps |
| out rise / fall, 10 to 90 %, into 0.5 pF | 130.0 / 73.7 ps |
| c1 to c1_d (the delay matching COMP2's longer chain, R1), rising / falling | 399.4 / 371.5 ps |
| c1 to c1_mon, c2 to c2_mon, rising | 169.7 / 172.1 ps |
| charge from dvdd per out edge, rising / falling (c2_mon toggles with it) | 1.243 / 0.326 pC |
| andout's current at idle, whole circuit (power bench, run CI) | 0.0035 mA |

About 1.08 of the rising edge's 1.243 pC charges the loads (0.5 pF on out and 0.1 pF on
c2_mon at 1.8 V); the rest charges the gates and crosses the drivers while they switch. c2
to OUT costs 7 ps of the walk at tt and 12 ps at ss_cold (walk split, run S).

### Headroom at 1.62 V

Every stage must work at 1.62 V, 0 C, slow devices, with the input at 1.1 V ± 300 mV (the
architecture's headroom rule: Vds ≥ Vdsat + 50 mV on every saturated device at ss_cold and
ff_hot). The bipolar DCFD paper gives its part separate Vcc and VEE pins for the analog and
digital parts (its Table 1) and no supply value in its text.

- **Low-threshold input pair in its own p-well.** The inamp pair is nfet_01v8_lvt with each
  half's body on its own source (own p-well): no body effect, a low Vgs. At ss_cold idle its
  Vgs is 0.678 V and the common tail sits at 0.212 V (run H; row inamp_tail_headroom, at
  least 0.2 V over a ±600 mV sweep: 0.212 V, run CI).
- **Level shifts.** The followers take the signal down by a Vgs from the inamp's outputs
  (1.476 V at tt, run H, about 0.32 V under avdd): f, and m with it, sits at 0.579 V at
  ss_cold, 0.836 V at tt and 1.107 V at ff_hot (run H). Inside COMP1, PMOS source followers
  lift preamp 2's outputs (~0.28 V) to ~1.0 V for its NMOS stages (`cells/comp1.spice`);
  COMP2's OTA folds one side through an NMOS copy and a PMOS diode to its pull-up
  (`cells/comp2.spice`).
- **PMOS-input comparators.** At 0.58 V an NMOS pair has no room for its Vgs and a tail
  under it. A pfet_01v8 pair at L = 0.15 µm (|Vth| about 0.65 V; about 1 V at L ≥ 0.5 µm,
  `cells/comp1.spice`) with its body on its common source fits above it: at ss_cold idle
  COMP2's main pair has Vsg 0.831 V and its tail Vsd 0.210 V against Vdsat 0.091 V, 118 mV
  of margin, from m at 0.579 V to avdd at 1.62 V (run H).
- **Least margins.** 63.9 mV at ss_cold (the bias block's bias-good charge sink XG3, in
  every state) and 63.2 mV at ff_hot (COMP1's stage-4 pair XN4A/XN4B, decided, at ±600 mV);
  limit 50 mV (row headroom_margin; run H, the same as run CI).
- **What slow and cold costs.** Walk 403.4 ps at ss_cold against 134.3 ps at tt (limit 1000
  ps at every corner, 400 ps at tt; run CI). The walk split, 20 mV / 600 mV (walk script,
  run S): m's zero crossing 2872 / 2635 ps at ss_cold against 1310 / 1199 ps at tt (237
  against 111 ps of walk), m to c2 3699 / 3545 ps against 2951 / 2942 ps (154 against 10),
  c2 to OUT 563 / 550 ps against 350 / 343 ps (12 against 7). COMP2's stage-1 pair carries 0.293 mA a
  device at ss_cold against 0.387 mA at tt (run H): the comparators' constant-gm bias
  follows the resistor corner and the temperature (`cells/bias.spice`). Edge drift is
  largest at ss_cold, 5.78 ps/C (limit 10; run CI).

## 8. Logic

The design has no synthesised logic, so it has no logic flow, and no logic fault is planted
(the specification's planted faults: two in circuits, one in the layout, section 5, Planted
faults). The AND, the c1 delay, the output driver and the monitors are a hand-written
transistor netlist, `cells/andout.spice`; the bias-good flag that gates them is another,
`cells/bgood.spice`.

## 9. Sources

| Part | Files |
|---|---|
| Block diagram, ports | `cells/fandcf.spice` (instances only); the architecture, Principle and Ports |
| Blocks | `cells/inamp.spice`, `cells/diff.spice`, `cells/mix.spice`, `cells/comp1.spice`, `cells/comp2.spice`, `cells/div10.spice`, `cells/bias.spice`, `cells/bgood.spice`, `cells/andout.spice` |
| Drawn blocks | `layout/mix.tcl`, `layout/comp2.tcl` (with `comp2_front.tcl`, `comp2_back.tcl`, `common.tcl`); `tools/merge_fingers.tcl` |
| Edge definition, walk | `benches/walk.sp`, `tools/walk.tcl`, `benches/fixture.spice`, `benches/pulse.spice` |
| Calibration | README, "Using the IP"; `benches/walk.sp` (trimmed mode), `benches/trim.sp`, `benches/arming.sp` |
| Lattice figures | `benches/lattice.sp` (run L) |
| MOS gm | `benches/headroom.sp` and `tools/ds_text_gmid.tcl` (run H) |
| Noise | `benches/noise.sp`, `tools/noise_top.tcl` (run N) |
| Output and monitors | `benches/andout.sp` (run A) |
| Headroom | `benches/headroom.sp`, `tools/headroom.tcl` (run H), `benches/tail.sp` |
| Power and currents | `benches/power.sp` (run CI) |
| Rows and limits | `signoff/fandcf.toml`, `signoff/fandcf.limits.toml`, `signoff/comp2.toml` |
| Integration runs and curves | `benches/powerup.sp`, `overrange.sp`, `pinends.sp`, `comp1curve.sp` and their scripts in `tools/`; `tools/ds_data.tcl`, `tools/plot_ds_*.gp`; `make datasheet-runs` (run D) |
| Behavioural model | `model/fandcf.va`; cards `model/params_CORNER.spice` from `benches/modelfit.sp` by `tools/model_params.tcl` (`make model-params`); `tools/model_bench.tcl` (bench `model`: the card fitted in the run; rows model_agreement, model_card_drift, model_walk); `tools/model_sweeps.tcl`, `tools/plot_model.gp`, `benches/tempedge.sp`, `benches/ofsedge.sp` (`make model-sweeps`) |
| Results table | `tools/results_table.tcl`, from the sign-off run's `spec/values.csv` |
| The bipolar original | the bipolar DCFD paper, sections 2 to 4 and Table 1 |
