# fandcf datasheet

Differentiation constant-fraction discriminator (DCFD), hard IP on SKY130 at 1.8 V.

Every figure names the run that made it. Runs named by a letter:

- **CI**: README, results of the clean-clone run of eb2dea3 (`bash .ci/run`; mix and COMP2
  from their extracted layout, every other block from its schematic).
- **A**: `signoff sim -j 2 signoff/fandcf.toml andout --corner tt --samples 0`, commit
  dc77ea2 (cells, layout and benches as eb2dea3).
- **N**: `signoff sim -j 2 signoff/fandcf.toml noise --corner tt --samples 0`, commit
  dc77ea2.
- **L**: `signoff sim -j 2 signoff/fandcf.toml lattice --corner tt --samples 0`, commit
  dc77ea2.
- **H**: `signoff sim -j 2 signoff/fandcf.toml headroom --corner C --samples 0` at tt,
  ss_cold and ff_hot, commit dc77ea2; then `tclsh tools/ds_text_gmid.tcl
  build/signoff/fandcf.sim.headroom/spec/headroom/C` (commit 0815995), which lists gm and Id
  at idle from that run's own netlist (the whole circuit, mix and COMP2 from their merged
  extraction, whose devices keep their schematic names).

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
```

- **inamp**: source-degenerated NMOS pair with poly loads; with the followers, a gain of
  1.09 from the input to f at tt (run L).
- **diff** and **mix**: NMOS source followers drive f_p, f_n; the lattice C (2.4 pF MIM a
  side, `cells/diff.spice`) runs from f_p to m_p and f_n to m_n, the mixer's R (1.5 kΩ
  res_high_po, `cells/mix.spice`) from f_n to m_p and f_p to m_n.
- **comp1**: leading-edge comparator on f; it arms (c1 high) when the input passes the
  threshold vth/10, and has at least 2 mV of hysteresis.
- **comp2**: zero-crossing comparator on m, four resistive PMOS preamps and an OTA into a
  resistive c2; offset trimmed by vofs/10.
- **andout**: c1 through a four-inverter delay (c1_d), AND with c2, a tapered driver into
  out; the monitors c1_mon and c2_mon.
- **div10** (two): the vth and vofs pins divided by ten on chip. **bias**: every block's
  current from the 20 µA into ibias.

Principle. C and R form one first-order all-pass lattice per side: m = f (sτ - 1)/(sτ + 1),
τ = RC, unity magnitude and DC gain -1. For a ramp of slope S, m(t) = S (2τ(1 - e^(-t/τ)) -
t): positive from the start of the edge, zero at t* = 1.594 τ whatever the amplitude,
negative after. COMP2 finds that zero; COMP1, armed earlier, lets the AND pass it. At tt the
lattice bench (run L, COMP2's input capacitance and the followers' output resistance
included) gives τ = 3.67 ns, m's zero 6.26 ns after the edge starts at 20 mV and 6.15 ns at
600 mV, a gain g_m = 0.885 from the input to m at the crossing, and a positive lobe of 1.93
mV at 20 mV.

The output edge. The timing edge is OUT's rising crossing of dvdd/2. Edge times are measured
from the input's own 50 % crossing (the source voltage, before the shaper's 1 kΩ); walk is
the spread of edge times over 20 to 600 mV. At tt the edge lies 4327 to 4518 ps after the
input's 50 % crossing (run CI, walk curve).

![walk curve at tt: edge time against amplitude, 20 to 600 mV (make walk, run CI)](walk_tt.png)

## 2. Pins and operating conditions

Ports in the order of `cells/fandcf.spice`:

| Port | Dir | Level | Range | Load or source |
|---|---|---|---|---|
| inp | in | 1.1 V + A/2 | A = 20..600 mV differential | shaper, 1 kΩ a side |
| inn | in | 1.1 V - A/2 | as inp | shaper, 1 kΩ a side |
| vth | in | to avss | -100..+200 mV | threshold = vth/10 at the input, nominal 50 mV (5 mV); poly and gates only, negative voltages safe |
| vofs | in | to avss | -100..+100 mV | trim = k·vofs/10 at COMP2's input, k = 0.88..0.96 (README, comp2 bench); poly and gates only |
| ibias | in | current | 20 µA into the pin | a diode-connected NMOS |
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
| Corners signed off | tt (1.8 V, 27 C); ss_cold (1.62 V, 0 C, res and cap high); ss_hot (1.62 V, 70 C, res and cap low); ff_hot (1.98 V, 70 C, res and cap low) |
| Pulse spacing | a 20 mV pulse 50 ns or more after a 600 mV pulse's trailing edge (80 ns at ss_cold) has its edge within 120 ps of a lone pulse's; gaps tried 20, 30, 50, 80 ns (pileup bench, the design review, R10; run CI) |

## 3. Calibration

Each die is calibrated once, at 27 C and 1.8 V, in this order (README, "Using the IP"; the
walk bench's trimmed mode, the trim bench and the arming bench set up every mismatch sample
in just this way):

1. **Threshold, vth.** Zero input. Lower vth from its maximum, 200 mV, until c1_mon rises;
   then add 50 mV. The sweep must come down from above: COMP1's falling threshold lies at
   least 2 mV under its rising one, so raising vth until c1_mon falls would null the falling
   threshold and leave the rising one 2 mV or more too high. A die whose c1_mon has not
   risen at the pin's lowest, -100 mV, can't be calibrated (its COMP1 path offset exceeds
   +10 mV at the input). The benches sweep vth from 200 to -100 mV in 0.5 mV steps and take
   c1_mon's rising crossing of dvdd/2.
2. **Offset, vofs.** Zero input, vth held at -100 mV so that COMP1 stays armed (c1_d high,
   so c2_mon shows COMP2). Move vofs until c2_mon toggles and hold it there. The benches
   bisect: 16 halvings over the pin's ±100 mV (3 µV on the pin); c2_mon falls as vofs rises.
   A trim at the end of the pin's range means the die's offset is outside the trim range.
3. **Threshold back.** Set vth to the value of step 1.

What remains after the trim (trim bench, row trim_residual): the offset at COMP2's input
where the timing decision is made, at OUT with COMP1 held armed, worst over 1.62/1.8/1.98 V
x 0/27/70 C, 30 fixed-seed dies trimmed once: 0.316 mV worst (tt sample 17; limit 0.5 mV;
run CI). A residual r moves the 20 mV edge by about 1.3 ns per mV (the architecture,
Principle), so trimmed dies walk more than the nominal design: 521 ps worst over 10 trimmed
dies a corner (row trimmed_walk, ff_hot sample 2; tt 251 ps; limit 1000 ps; run CI).

Why trimming on c2_mon trims OUT. c2 drives two gates: the AND's NAND and c2_mon's NAND, a
full copy of it (same devices, same stack order, same load), both gated by c1_d. c2_mon
therefore toggles at the AND's own threshold on c2. The trim bench measures the gap on the
input between c2_mon's and OUT's toggle points at the trim point: 0.048 mV worst of 30 dies
at COMP2's input (row mon_gap, tt sample 11; limit 0.05 mV) and under the bisection's step
(0 mV) at each corner's process (row mon_gap_corners; run CI).

## 4. Results

<!-- results: lead -->

## 5. Characterisation runs

<!-- runs: h1 -->

## 6. Behavioural model

<!-- model: lead -->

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
| COMP1 stage-1 f pair, each (pfet_01v8) | 540/0.15 | 0.075 | 1.13 | 15.2 | 16.5 / 13.3 | 0.029 |
| COMP2 stage-1 main pair, each (pfet_01v8) | 270/0.15 | 0.394 | 5.45 | 13.8 | 15.8 / 11.1 | 0.141 |
| COMP2 offset-injection pair, each (pfet_01v8) | 270/0.3 | 0.367 | 4.89 | 13.3 | 15.1 / 11.2 | 0.127 |

A bipolar transistor gives 42.5 /V at 0 C and 33.8 /V at 70 C (run H prints I/Vt at the
run's temperature). The MOS pairs run at 13 to 19 /V at tt, a third to a half of I/Vt.

What it cost in current. The inamp pair, the followers and COMP2's stage 1 (main and
injection pairs) carry 4.41 mA at tt; a bipolar transistor would give the same gm at 1.91 mA
(run H, last column). The power bench puts the whole IP at 6.14 mA idle at tt (bias 0.10,
inamp 1.79, followers 1.09, COMP1 0.66, COMP2 2.47 mA, andout 0.00001 mA, the ibias pin 0.02
mA; 11.05 mW; run CI), against the specification's budget of about 3.3 mA. The 2.5 mA that
MOS gm costs in these devices alone is most of the 2.8 mA over the budget. The power row is
met: 11.08 mW with a 600 mV pulse, limit 12 mW (run CI).

What it buys: noise and bandwidth. The current is set by noise and by the lattice, not by
gain. The input-referred noise at tt is 338.2 µV (limit 400; run N, the same as run CI). Its
largest contributors (run N, input-referred, share of the noise power): COMP2's stage-1 main
pair 93.5 and 93.4 µV (7.6 % each), COMP2's stage-2 pair 87.5 and 86.0 µV (6.7 and 6.5 %),
COMP2's offset-injection pair 84.0 and 83.9 µV (6.2 % each), the inamp pair 61.2 µV each
(3.3 %), the followers 58.4 and 58.3 µV (3.0 % each). A MOS's channel noise referred to its
gate falls as its gm rises, and gm/Id is low, so the stage-1 and inamp currents are large.
The followers' current is set by the lattice: their output resistance 1/gm is part of τ, and
2 R_o C must stay under 0.2 τ (the design review, R2): at tt gm = 9.86 mS and 2 R_o C / 0.2
τ = 0.66 (run L).

Temperature. A bipolar pair biased by a PTAT current holds its gm over temperature. The MOS
comparator pairs run in weak to moderate inversion, where gm ≈ I/(n·Vt), so the bias block
feeds COMP1 and COMP2 from a constant-gm reference (a beta multiplier on res_high_po,
`cells/bias.spice`; the design review, R11): edge drift at 100 mV is 3.88 ps/C at ss_cold,
3.10 at tt (limit 10; run CI).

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
| COMP2 offset-injection pair (pfet_01v8 270/0.3) | 81 | 0.92 mV, 0.83 mV at the main pair's input (gm ratio 0.90 at tt, run H) |

Area costs input capacitance: COMP2's input capacitance, drawn straps included, is 0.143 of
the lattice C at ss_hot (row comp2_alpha, limit 0.15; run CI), and it moves t* and the walk
(the design review, R12). So the pairs are as large as the lattice allows, and the offset is
trimmed, not designed away:

- COMP2's offset sigma before trim: 1.68 mV over 30 dies in the whole circuit (row
  comp2_offset_sigma, limit 3 mV) and 1.52 mV for COMP2 alone, extracted (its own
  configuration, row comp2_vos; run CI).
- The offset pin: vofs, ±100 mV, divided by ten on chip (div10) and applied at COMP2's input
  through the injection pair, a pfet_01v8 pair of the main pair's type and current density
  whose gm ratio k = 0.88..0.96 (README, comp2 bench) gives ±8.8 mV or more at COMP2's
  input. The bipolar part had the same pin, a tenth of it at the comparator (the bipolar
  DCFD paper, section 4.2).
- After one trim at 27 C and 1.8 V, 0.316 mV worst over supply and temperature (section 3).
- The monitor gap, c2_mon against OUT: 0.048 mV worst (section 3).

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
| c2 to out, rising / falling (dvdd/2 to dvdd/2) | 219.8 / 203.0 ps |
| out rise / fall, 10 to 90 %, into 0.5 pF | 103.9 / 73.9 ps |
| c1 to c1_d (the delay matching COMP2's longer chain, R1), rising / falling | 371.9 / 332.4 ps |
| c1 to c1_mon, c2 to c2_mon, rising | 138.0 / 160.7 ps |
| charge from dvdd per out edge, rising / falling (c2_mon toggles with it) | 1.388 / 0.320 pC |
| andout's current at idle (c1_d low, both NAND stacks open; run CI) | 0.00001 mA |

About 1.08 of the rising edge's 1.388 pC charges the loads (0.5 pF on out and 0.1 pF on
c2_mon at 1.8 V); the rest charges the gates and crosses the drivers while they switch. c2
to OUT costs 12 ps of the walk at tt and 27 ps at ss_cold (walk split, run CI).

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
  COMP2's main pair has Vsg 0.832 V and its tail Vsd 0.208 V against Vdsat 0.115 V, 92 mV of
  margin, from m at 0.579 V to avdd at 1.62 V (run H).
- **Least margins.** 68.2 mV at ss_cold (the followers' sinks, diff XMSP/XMSN, at ±600 mV)
  and 55.7 mV at ff_hot (COMP1's stage-4 and stage-5 pairs, decided, at ±600 mV); limit 50
  mV (row headroom_margin; run H, the same as run CI).
- **What slow and cold costs.** Walk 326.8 ps at ss_cold against 190.9 ps at tt (limit 1000
  ps at every corner, 400 ps at tt; run CI). The walk split, 20 mV / 600 mV (run CI): m's
  zero crossing 2861 / 2629 ps at ss_cold against 1299 / 1187 ps at tt (232 against 112 ps
  of walk), m to c2 3275 / 3216 ps against 2850 / 2813 ps (59 against 36), c2 to OUT 579 /
  552 ps against 339 / 327 ps (27 against 12). COMP2's stage-1 pair carries 0.301 mA a
  device at ss_cold against 0.394 mA at tt (run H): the comparators' constant-gm bias
  follows the resistor corner and the temperature (`cells/bias.spice`). Edge drift is
  largest at ss_cold, 3.88 ps/C (limit 10; run CI).

## 8. Logic

The design has no synthesised logic, so it has no logic flow. The AND, the c1 delay, the
output driver and the monitors are hand-drawn transistors in `cells/andout.spice`.

## 9. Sources

| Part | Files |
|---|---|
| Block diagram, ports | `cells/fandcf.spice` (instances only); the architecture, Principle and Ports |
| Blocks | `cells/inamp.spice`, `cells/diff.spice`, `cells/mix.spice`, `cells/comp1.spice`, `cells/comp2.spice`, `cells/div10.spice`, `cells/bias.spice`, `cells/andout.spice` |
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
| The bipolar original | the bipolar DCFD paper, sections 2 to 4 and Table 1 |
