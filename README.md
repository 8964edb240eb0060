# fandcf

fandcf is a differentiation constant-fraction discriminator (DCFD): hard IP for a
time-of-flight image sensor on SKY130 at 1.8 V. It takes the differential pulse of a
pixel's shaper, 20 to 600 mV, and gives one rail-to-rail edge whose time does not depend
on the pulse's amplitude. The design carries a published bipolar DCFD (the bipolar DCFD
paper, cited in `docs/`) into 1.8 V CMOS: the input splits into a leading-edge comparator
(COMP1) that arms on a 5 mV threshold, and an RC differentiator summed with the signal
whose zero crossing, near mid-rise, COMP2 finds; an AND of the two gives the edge, with no
delay line and no attenuator.

Every block is a hand-written transistor-level SPICE subcircuit on the kit's devices
(`cells/`); the benches are plain ngspice decks (`benches/`). The mixer and COMP2 are drawn
by Magic Tcl scripts from the kit's device generators (`layout/`), clean in DRC and LVS, and
the whole circuit simulates their extraction. A Verilog-A model of the whole IP
(`model/fandcf.va`, OpenVAF) agrees with the transistors' walk curve at typical, for system
simulation. The datasheet, `docs/datasheet.md`, gives pins, calibration, results at every
corner, the integration runs (power-up, pulses beyond 600 mV, pins at their range ends,
power by block and corner), the model and its sweeps, and what changed from the bipolar
original.

## Block diagram

```
 inp,inn ──► inamp ──o_p,o_n──► diff (NMOS followers) ──f_p,f_n──┬──► comp1 ──c1──┐
  (1.1 V CM, 1 kΩ/side)                │ C (MIM)                  │   ▲ thd,thr     ├► andout ─► out
                                       ▼                          │   div10(vth)   │  (dvdd)   c1_mon
                                  mix (res_high_po) ──m_p,m_n────► comp2 ──c2─────┘           c2_mon
                                                                      ▲ ofd,ofr
  ibias ─► bias ─► currents to every block                            div10(vofs)
  en ────┘      └─► bgood ──bg──► andout (holds out, c1_mon, c2_mon low until the bias has settled)
```

The differentiator's C (2.7 pF, from f_p to m_p, f_n to m_n) and the mixer's R (1.34 kΩ,
from f_n to m_p, f_p to m_n) make a first-order all-pass per side, m = f (sτ - 1)/(sτ + 1),
τ = RC ≈ 3.6 ns: for a ramp, m is positive from the start of the edge and crosses zero at
t* = 1.594 τ whatever the amplitude.

COMP2 is four resistively loaded PMOS preamps and a current-biased symmetric OTA with a current output on c2. c2 rests on a load in andout, a scaled copy of
the AND's NAND input with gate and drain on c2, so c2 idles at the AND's own toggle point
under every NMOS/PMOS skew; no current after the preamps depends on avdd, and c2's swing is
bounded by the OTA's current. c2 drives the AND and, through a copy of the AND's NAND gated by COMP1's
delayed output c1_d, the monitor c2_mon.

## Results

Run: `bash .ci/run` on a clean clone of commit cd98f69, with a read-only copy of shared/
beside the clone as CI lays it and an empty HOME (`make walk`, then `make test`: the walk
script's and the enable script's tests, `make layout`, then `signoff run` of
`signoff/mix.toml`, `signoff/comp2.toml` and `signoff/fandcf.toml` with its five planted
faults; then `make model-sweeps`, the results table and the CPU table). The mixer and COMP2
are simulated from their extracted layout (capacitance only; see Layout below), every other
block from its schematic netlist; signoff words each row "met on the schematic" while any
block of the run is a schematic. Every net between blocks carries an estimated route load
(ESTIMATE, from the floorplan, `docs/floorplan.md`; the generated subcircuit
`cells/routes.spice`) until the whole IP is drawn. The run took 25.5 minutes (1528 s) on 8
cores (175 CPU-minutes by `docs/cpu.md`, so at least 88 minutes on a 2-core machine) and
ended "48 passed, 0 failed". The clean-clone run of 43f9659 (docs since) gave the same
results table row by row and "48 passed, 0 failed", but took 57 minutes (3419 s): its runs,
the same in number, took 387 CPU-minutes on this machine that day against 175. Verdicts: mix and comp2 **SIGNOFF PASS**; fandcf **SIGNOFF
OPEN**: every binding row is met and every fault caught, and the one project row that
misses, `power_corners` (13.98 mW at ff_hot against 12), stands on `signoff/pending` with
the crossings' items, the model's hot cards and the idle-current target. Five corners: tt
(1.8 V, 27 C), ss_cold (1.62 V, 0 C, res and cap high), ss_hot (1.62 V, 70 C, res and cap
low), ff_hot (1.98 V, 70 C, res and cap low) and fs_hot (fs, 1.62 V, 70 C, res and cap low).
The datasheet (`docs/datasheet.md`, section 4) has every row at every corner with its margin,
generated from this run.

Binding rows (`signoff/fandcf.limits.toml`), worst value over the corners (or samples) and
where:

| Row | Limit | Worst | Where (other corners) | Status |
|---|---|---|---|---|
| Walk full width 20..600 mV, every corner, extracted core | ≤ 1000 ps | 403.4 ps | ss_cold (tt 134.3, ss_hot 94.9, ff_hot 93.4, fs_hot 143.3) | met |
| Walk full width, typical | ≤ 400 ps | 134.3 ps | tt | met |
| Input-referred noise, 1 kHz..1 GHz, output at the input of COMP2's differential-to-single-ended stage (e_p - e_n); the shaper's 1 kOhm noiseless | ≤ 400 uV | 374.7 uV | ss_hot (tt 358.8, ss_cold 345.7) | met, 6 % margin |
| Jitter estimate (the noise row's figure, same node and conditions, / 10 mV/ns) | ≤ 40 ps | 37.5 ps | ss_hot | met |
| COMP2 offset sigma, 30 samples | ≤ 3 mV | 1.62 mV | tt | met |
| Trim residual, 30 samples, 3 V x 3 T | ≤ 0.5 mV | 0.327 mV | tt sample 10 | met |
| Edge drift at 100 mV, 0..70 C | ≤ 10 ps/C | 5.78 ps/C | ss_cold (tt 4.64, ss_hot 2.92, ff_hot 3.32, fs_hot 1.34) | met |
| Power, typical (one 600 mV pulse in 200 ns) | ≤ 12 mW | 10.41 mW | tt | met, 13 % margin |
| Model against extracted transistors (Verilog-A, every walk amplitude) | ≤ 150 ps | 45.6 ps | tt (model walk 188.1 against 134.3 ps) | met, 70 % margin |
| Bias core starts from zero charge, three ramps | 1 | 1 | every corner | met |
| Stretch: walk at typical | ≤ 100 ps | 134.3 ps | tt | missed (gates nothing) |
| Stretch: drift | ≤ 3 ps/C | 5.78 ps/C | ss_cold (tt 4.64, ff_hot 3.32) | missed at ss_cold, tt and ff_hot (gates nothing) |

Project rows (design review; `signoff/fandcf.toml`), same run:

| Row | Limit | Worst (where) | Status |
|---|---|---|---|
| R1: one OUT edge per pulse, 20/30/600 mV, COMP2 idle forced high and low | exactly 1 | 1 at every corner | met |
| R1: COMP2 settled to m > 0 before c1_d rises | ≥ 0.2 ns | 0.922 ns (ff_hot; fs_hot 0.925, tt 1.228) | met |
| R7: arm margin at 20 and 30 mV with ±0.3 mV at COMP2 | ≥ 0.5 ns | 0.881 ns (ff_hot; ss_hot 0.937, fs_hot 0.939) | met |
| R9: one OUT edge per noisy 20 mV pulse (20 pulses, 400 uV rms) | exactly 1 | 1 at every corner | met |
| R3, R15: inamp tail, least over a ±600 mV sweep and idle, whole circuit | ≥ 0.2 V | 0.212 V (ss_cold) | met |
| R12, R21, R27, R36: capacitance on m besides the lattice C (COMP2's input, the m route, the mixer), over the diff's C, whole circuit | ≤ 0.15 | 0.138 (ss_hot; fs_hot 0.137) | met |
| R13, R24: walk change per fF on c2 or a COMP2 back-end node, ss_cold | ≤ 5 ps/fF | 1.84 ps/fF | met |
| R16, R22: c2_mon's toggle point against OUT's, 30 trimmed samples | ≤ 0.05 mV | 0.0364 mV (tt sample 22) | met |
| R16: the same at each corner's process | ≤ 0.05 mV | 0.00166 mV (tt; 0 at the other corners) | met |
| Headroom rule: least Vds - Vdsat, idle and ±600 mV, every corner | ≥ 50 mV | 63.2 mV (ff_hot; ss_cold 63.9, fs_hot 68.0, ss_hot 71.7) | met |
| R6: vth set by the calibration, 10 samples a corner | -100..+200 mV | 22.8..102.8 mV | met |
| Trimmed walk, 10 samples a corner (second review, case 1) | ≤ 1000 ps | 637.0 ps (ss_cold sample 8; tt 228.5, ss_hot 269.6, ff_hot 496.3) | met; fs_hot not run (below) |
| R32: OUT, c1_mon, c2_mon edges while the supplies ramp (100 ns, 1 µs, 10 µs) | 0 | 0 at every corner | met |
| R32: OUT edges for a 20 mV pulse after each ramp | exactly 1 | 1 at every corner | met |
| R32: the same with avdd or dvdd 1 µs first, or ibias 1 µs late | 0; exactly 1 | 0; 1 (ss_cold, ff_hot) | met |
| R29: committed model card against the card fitted in the run | ≤ 20 ps | 0 ps (tt) | met |
| R29: the model's own walk on the card fitted in the run | ≤ 400 ps | 188.1 ps (tt) | met |
| R10: pileup recovery after 600 mV (stretch) | ≤ 80 ns | 80 ns at every corner | printed |
| COMP1's own walk at 5 mV against the peaking-time equation (stretch) | 2.42 ns | 3.52..3.66 ns (ss_hot) | printed; see below |
| Power-down: avdd plus dvdd current with en low | ≤ 1 µA | 0.248 µA (ff_hot; fs_hot 0.059, tt 0.0024) | met |
| Power-down: en rising to the first settled OUT edge of a 20 mV pulse, two wakes | ≤ 2 µs | 1.24 µs (ss_cold; tt 1.14) | met |
| Power-down: OUT, c1_mon, c2_mon edges on either en transition | 0 | 0 at every corner | met |
| R28: power with one 600 mV pulse, every locked corner | ≤ 12 mW | 13.98 mW (ff_hot; fs_hot 10.94, ss_hot 10.87, tt 10.41, ss_cold 8.06) | missed at ff_hot, on `signoff/pending` |
| R28: idle current at tt against the budget (stretch) | ≤ 3.3 mA | 5.75 mA | printed |
| R40: chain offset at COMP2's input, 3 sigma about the mean of 30 dies, against the trim range | ≤ 8.8 mV | 8.76 mV | met, 0.04 mV margin |

`trimmed_walk` and `vth_cal_in_range` run at four corners: fs_hot's ten trimmed walks (about
18 CPU-minutes) are left out for CI time; fs_hot's untrimmed walk runs in the binding walk
row. The planted faults (datasheet, section 5): the start-up kick's gate on the wrong node
(caught by `bias_startup`, 0 at every corner), the start-up kick without its enable switch
(caught by `standby_current`, 76 to 144 uA at every corner), one of the lattice's MIM units
left out (caught by `model_card_drift`, 884.8 ps) and a COMP2 dummy's gate on the input
(caught by comp2's lvs).

Drawn blocks' own configurations (same run): mix `mix_match`, the two branches' relative
mismatch, sigma of 30 samples, 0.359 % (limit 0.5; the units are 669 ohm); comp2
`comp2_vos`, COMP2 alone at a fixed 0.836 V common mode, extracted, sigma of 30 samples,
1.40 mV (limit 3). Both: drc, lvs and pex pass.

The walk curve at typical (`make walk`: `signoff sim signoff/fandcf.toml walk --corner tt
--samples 0`, then `tools/walk.tcl`; the same run), edge = OUT's dvdd/2 crossing minus the
input's own 50 % crossing:

| mV | 20 | 30 | 50 | 70 | 100 | 150 | 200 | 300 | 400 | 500 | 600 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| edge, ps | 4611 | 4610 | 4618 | 4617 | 4604 | 4584 | 4575 | 4565 | 4550 | 4524 | 4484 |

![walk curve at tt](docs/walk_tt.png)

One pulse of that bench at 20 mV and at 600 mV (COMP1 arms, COMP2 leaves its idle state,
then one OUT edge): `docs/wave_20mV.png`, `docs/wave_600mV.png`. COMP2's four preamps and
output mirrors make m -> c2 a delay of 2.93 to 2.97 ns at tt (walk split below), nearly
constant, which costs 10 ps of walk. Most of it is the drawn wiring of COMP2 (2.44 pF over
its nets, most of it on the supplies and the tails' nodes; the design failures, Layout).

Walk split (walk script, same run; times after the input's 50 % crossing, 20 mV / 600 mV,
and the difference):

| corner | m crosses zero | m → c2 | c2 → OUT | walk |
|---|---|---|---|---|
| tt | 1310 / 1199 ps (111) | 2951 / 2942 ps (10) | 350 / 343 ps (7) | 134 ps |
| ss_cold | 2872 / 2635 ps (237) | 3699 / 3545 ps (154) | 563 / 550 ps (12) | 403 ps |
| ss_hot | -58 / -134 ps (77) | 2809 / 2901 ps (-92) | 533 / 506 ps (28) | 95 ps |
| ff_hot | -47 / -99 ps (52) | 2204 / 2394 ps (-190) | 378 / 302 ps (76) | 93 ps |
| fs_hot | -45 / -113 ps (68) | 2494 / 2726 ps (-232) | 632 / 530 ps (101) | 143 ps |

c2 rests on a copy of the AND's NAND input in andout, so the AND trips at c2's idle level
under every NMOS/PMOS skew (the kit's fs models are NMOS slow, PMOS fast; the design review,
R26). At ss_cold m's own zero crossing and COMP2's overdrive-dependent delay carry the walk;
at the hot corners COMP2's 600 mV edge is the slower one, its OTA's tail slewing c2.

Current at tt, idle (power bench, each block's own supply pin; same run), against the
specification's budget of about 3.3 mA (5.9 mW):

| bias | bgood | inamp | diff (followers) | COMP1 | COMP2 | andout | ibias pin | total |
|---|---|---|---|---|---|---|---|---|
| 0.10 mA | 0 | 1.79 mA | 1.10 mA | 0.35 mA | 2.39 mA | 0.0035 mA | 0.02 mA | 5.75 mA (10.41 mW with one pulse) |

COMP1 runs at its 0.35 mA share, and COMP2's offset-injection pair (540/0.3) works in weak
inversion, which gives its k (the trim range, the design review, R40) on the same current
as the main pair. The rest buys noise at ss_hot, 374.7 uV against 400: the datasheet's trade curve
(section 5, Noise against current) scales each group and puts 3.3 mA near 470 uV on the
schematic, and the inamp pair's area holds both the noise and the chain's offset. The
target of 5.0 mA and power at ff_hot (13.98 mW against 12) stand on `signoff/pending` with
their attempts in `docs/attempts/`. With en low the part draws 0.25 uA at most (ff_hot) and
wakes within 1.24 us (datasheet, sections 2 and 5).

COMP1's own walk (comp1walk bench, same run): 3.52 to 3.66 ns from 20 to 600 mV over the
corners. The peaking-time equation dt = (Vth/Vmin - Vth/Vmax) x 10 ns gives 2.42 ns at
5 mV; the rest is COMP1's own delay, longer at the small overdrive of a 20 mV ramp than at
600 mV: its first pairs are wide for offset and run on its 0.35 mA share. The arming rows
judge COMP1's timing.

## Layout

The mixer and COMP2 are drawn; the other blocks are still simulated from their
schematics. Each is a short Magic Tcl script (`layout/`) that places the kit's generator
devices (`magic::gencell sky130::...`) at explicit coordinates and straps them with the
drawing words of `layout/common.tcl`; `make layout` builds `build/layout/BLOCK.gds` (nothing
built is committed). Each block has its own sign-off configuration of kind analog
(`signoff/mix.toml`, `signoff/comp2.toml`): drc (the kit's KLayout deck and Magic's full
rules), lvs (Magic's extraction against the schematic, netgen), pex (capacitance only) and
one row on the block alone. In `signoff/fandcf.toml` both carry their layout and
`parasitics = "c"`, so every whole-circuit bench simulates their extraction.

| Block | Size | Area | Drawn | drc / lvs / pex | Block row |
|---|---|---|---|---|---|
| mix | 43.6 x 18.8 um | 819 um2 | four 5.73 x 10.515 um res_high_po units in one row, A1 B1 B2 A2 (ABBA), a dummy unit at each end, substrate-tap ring on avss | pass (4 devices, 5 ports match; 16.2 fF of wiring) | `mix_match`: branch mismatch sigma 0.359 % of 30 samples (limit 0.5; 0.31 designed) |
| comp2 | 269.9 x 95.6 um | 25,804 um2 | front: tails in two rows round the bias diode, main and injection pairs (the main pair one generator device of 18 two-finger units ABBAABBAA BAABBAABB, the injection pair of 36 units ABBA nine times, each with a dummy finger at each end, its own n-well and n-tap ring on its common source), stage-1 loads D P N N P D; back: tails, stages 2 to 4 and the OTA's pair interdigitated with dummies in their own wells, the OTA's NMOS mirrors and their source resistors matched rows, XP3 and XP9 in wells on their own sources; p-tap rings on avss round every group and each half | pass (48 devices, 8 ports match; 2.44 pF of wiring) | `comp2_vos`: COMP2 alone, extracted, offset sigma 1.40 mV of 30 samples (limit 3) |

![mixer layout](docs/layout_mix.png)

![COMP2 layout: the front (stage 1 and its tails) on the left, the back (stages 2 to 4 and the OTA) on the right, joined across a 12 um channel](docs/layout_comp2.png)

The pictures are drawn by `tools/layout_png.py` from the built GDS (`make layout-png`).

A planted fault checks that COMP2's own sign-off catches a slip in its drawing
(`tests/faults/comp2_dummy_gate_on_input.patch`, the `[[fault]]` of `signoff/comp2.toml`).
The patch takes the gate of the main pair's left end dummy finger down onto the m_p gate
bus below it instead of to the pair's ring. The faults check redraws the GDS with
`make layout-gds` and lvs fails on an extra pfet_01v8 gate on port m_p. With the patch
applied by hand, drc still passes, so only lvs sees the slip.

Notes on the extraction that the whole circuit simulates:
- Magic extracts one device a drawn finger: COMP2 comes out as 452 MOS where its schematic
  has 28, and a whole-circuit walk ran four times slower. `tools/merge_fingers.tcl` (run by
  `make layout`) merges each schematic device's fingers into one device of the summed width
  and nf fingers, named after it, drops the shorted dummies and keeps every wiring capacitor;
  both `signoff/comp2.toml` and `signoff/fandcf.toml` simulate that netlist (`extracted`),
  and signoff's lvs and pex check it against the schematic and Magic's own extraction.
- The extraction renumbers nothing that the benches name (the merged devices keep their
  schematic names), but the mismatch draws of the fixed seeds fall on a netlist of another
  order, and mix's and COMP2's extracted devices draw again: the mismatch figures above are
  of the dies that the extracted netlist draws.
- Every net between blocks stays undrawn in the top level: its estimated route load, from
  the floorplan (`docs/floorplan.md`, `make floorplan`), stands in the generated subcircuit
  `routes` (`cells/routes.spice`) until the whole IP is drawn.
- Only avss taps the substrate in the drawn blocks (dvss has no device in them), so the two
  grounds are not shorted in any extraction.
- The back draws its pairs' and tails' column metal1 over part of each finger to cut the
  coupling between columns; the local interconnect then carries the outer quarters' current,
  about 1 ohm a pair device, which the capacitance-only extraction does not hold.

## Model

`model/fandcf.va` is a Verilog-A model of the whole IP with its ports (OpenVAF, continuous
time: poles and tanh switching, no events): the input stage's gain and compression, the
all-pass lattice with COMP2's input capacitance, COMP2's four preamps and OTA and COMP1's
preamps with hysteresis as tanh-limited stages with their poles, the pins' dividers, the AND
and the driver. Its card at each corner (`model/params_CORNER.spice`) is generated by
`tools/model_params.tcl` from the modelfit bench at that corner (`make model-params`), and
names the bench figure behind each value. The model bench does not rely on those cards: it
runs the modelfit deck at tt in the sign-off, fits a fresh card with the same script and
compares the model on it with the transistors. In the same CI run the model's walk was
within 45.6 ps of the extracted transistors' at every amplitude at tt (row
`model_agreement`, limit 150 ps). Row `model_card_drift` holds the committed tt card's
edges within 20 ps of the fresh card's, so a stale tt card fails CI. The cards of the other
corners are not held so: the ss_cold and fs_hot cards leave the transistors by up to 179
and 140 ps between 20 and 600 mV, and the ss_hot and ff_hot cards are stale, 518 and 400 ps
off (`make model-sweeps` at 0eadf2b; `signoff/pending`). The sweeps (133 amplitudes from 10
to 1000 mV at each corner's card, temperature, the offset pin) and where the model holds
are in the datasheet, section 6.

![model walk at each corner, transistors beside](docs/model_finewalk.png)

## Set-up

Two commands, from the project's root:

```
make walk     # the main job: the walk curve at typical (table in build/walk_tt.txt, plot docs/walk_tt.png)
make test     # the tests: the walk script's tests, make layout, then signoff run of
              # signoff/mix.toml, signoff/comp2.toml and signoff/fandcf.toml
```

Both install what they use from Debian's packages where it is missing (`make deps`: tclsh
with tcltest, patch, gnuplot), so both work on a fresh machine of this kind; both build the
drawn blocks first (`make layout`: Magic writes `build/layout/mix.gds` and `comp2.gds`,
`signoff extract` extracts COMP2 and `tools/merge_fingers.tcl` merges its fingers) and the
model (`make model`: OpenVAF compiles `model/fandcf.va` into `build/model/fandcf.osdi`, which
signoff loads in every run). Other jobs: `make sim BENCH=noise CORNER=ss_hot` (one bench at
one corner), `make signoff`, `make signoff-blocks`, `make plots`, `make layout-png`;
`make model-params` (the model's cards from the modelfit bench at the locked corners, five today),
`make model-sweeps` (the datasheet's model sweeps; after `make test` or `make walk-corners`),
`make datasheet-runs` (the datasheet's integration runs, about an hour on two cores), `make floorplan`
(block outlines, the estimated route loads `cells/routes.spice`, `docs/floorplan.png`),
`make crossings` (the blocks' shortest benches at the crossings of the ranges, outside CI;
its tables go into `docs/review.md`), `make layout-gds`
(the GDS alone, without COMP2's extraction), `make cpu-table RUN=...` (`docs/cpu.md`, the CPU
minutes of each bench and fault of the last sign-off runs). `make release` runs `signoff run --release` on
mix, comp2 and fandcf after building the layout and the model; it goes on after a failure
and lists each verdict at the end. It is run once for a release and is not part of CI; it
has not been run on the circuit as shipped, whose fandcf run has an open row
(`power_corners`), which the release bars do not accept. CI runs
`bash .ci/run`: it installs what it uses, runs `make walk` and `make test`, then
`make model-sweeps`, the datasheet's results table (`tools/results_table.tcl` on the
sign-off run) and the CPU table (`tools/cpu_table.tcl`), prints `signoff/pending` and ends with `N passed, N failed`.

### Tools it needs

- `signoff`, this machine's tested sign-off command: `signoff run signoff/fandcf.toml` is
  the project's sign-off, and `signoff run signoff/mix.toml` and `signoff/comp2.toml` sign
  off the drawn blocks (drc, lvs, pex, their own row). Its last line is the verdict, and only
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands on
  `signoff/pending`.
- ngspice 45, Magic 8.3, netgen and KLayout (through signoff and `make layout`), OpenVAF
  (the model) and the SKY130 kit under `$PDK_ROOT`, which come with the machine; `$PYTHON_EXE` with the klayout
  module (the layout pictures); tclsh 8.6 with tcltest (the walk script and its tests, the
  finger merge), GNU make, patch (signoff's planted faults) and gnuplot (the plots), which
  `make deps` installs.

## Using the IP

| Port | Dir | Level | Note |
|---|---|---|---|
| inp, inn | in | 1.1 V ± A/2 each, A = 20..600 mV | differential pulse from the shaper (1 kΩ source per side in the benches) |
| vth | in | -100..+200 mV to avss | threshold = vth/10 input-referred, nominal 50 mV (5 mV) |
| vofs | in | -100..+100 mV to avss | offset trim = k·vofs/10 at the COMP2 input; k in the datasheet, section 2 |
| ibias | in | 20 µA into the pin | reference current into a diode-connected NMOS |
| en | in | dvdd/dvss, high = on | power-down: low turns every block's current off (at most 1 µA from both supplies) and holds OUT and the monitors low; high wakes the part through the bias-good delay, within 2 µs |
| out | out | dvdd/dvss | rising edge at the crossing; 0.5 pF load |
| c1_mon, c2_mon | out | dvdd/dvss | COMP1 and COMP2 monitors for calibration, 0.1 pF each; c2_mon shows COMP2 only while COMP1 is armed (c1_d, the delayed c1, high) |
| avdd, avss | supply | 1.62..1.98 V | analog |
| dvdd, dvss | supply | 1.62..1.98 V | AND, driver, monitors |

Calibration of a die, at 27 C and 1.8 V, in this order:

1. **Threshold (vth).** With zero input, lower vth from its maximum (200 mV) until c1_mon
   rises, then add 50 mV. A die whose c1_mon has not risen at the pin's lowest (-100 mV)
   can't be calibrated (its COMP1 path offset exceeds +10 mV input-referred). COMP1 has hysteresis (its falling threshold lies at least 2 mV
   under its rising one), so the sweep must come down from above: raising vth until c1_mon
   falls would null the falling threshold and leave the rising one 2 mV or more too high.
2. **Offset (vofs).** With zero input and vth at its lowest (-100 mV), so that COMP1 is
   held armed, move vofs until c2_mon toggles, and hold it there; then set vth to the value
   of step 1. Near the trim point c2_mon toggles at random with the input noise: take the
   vofs at which it is high half of the time. c2_mon is COMP2's decision seen through a gate matched to the AND's, so the
   trim is made where the timing decision is made (design review, R16 and R22).

OUT, c1_mon and c2_mon stay low while the supplies ramp: the bias-good flag holds them
until the bias core has settled, and the first pulse after the ramp gives one edge. The
project's power-up rows hold this for ramps of 100 ns, 1 µs and 10 µs at every corner, and
for avdd 1 µs before dvdd, dvdd 1 µs before avdd and ibias 1 µs after the supplies at
ss_cold and ff_hot (the datasheet, section 5, Power-up).

The walk bench's trimmed mode (`trimmed = 1`, rows `trimmed_walk` and `vth_cal_in_range`),
the trim bench (rows `trim_residual`, `mon_gap`) and the arming bench set up each mismatch
sample in just this way: vth on c1_mon, then vofs on c2_mon with vth at -100 mV.

## Files

| Folder | What |
|---|---|
| `cells/` | one block a file; `fandcf.spice` holds only the instances |
| `benches/` | ngspice decks; `fixture.spice` and `pulse.spice` are the shared device-under-test and stimulus |
| `layout/` | the drawn blocks' Magic Tcl scripts: `mix.tcl`, `comp2.tcl` (with `comp2_front.tcl` and `comp2_back.tcl`), and their drawing words `common.tcl` |
| `model/` | `fandcf.va`, the Verilog-A model; `params_CORNER.spice`, its card at each corner (generated by `tools/model_params.tcl` from the modelfit bench) |
| `tools/` | `walk.tcl` (the walk measurement and its split, product code) and the other benches' post scripts (`headroom.tcl`: the headroom listing); `merge_fingers.tcl` (COMP2's extraction with its fingers merged); `layout_png.py` (the layout pictures); the model's `modeldeck.tcl`, `model_params.tcl`, `model_bench.tcl` (bench `model`), `model_sweeps.tcl`; the datasheet's `results_table.tcl`, `ds_data.tcl`, `ds_text_gmid.tcl`; `plot_*.gp` draw the plots |
| `tests/` | the walk script's tests (tcltest) and the planted faults (`tests/faults/*.patch`): two in the walk script, one in COMP2's layout |
| `signoff/` | `fandcf.toml` (cells, drawn blocks' extraction, benches, project rows, faults), `mix.toml` and `comp2.toml` (the drawn blocks: drc, lvs, pex and one row each; comp2's layout fault), the locked `fandcf.limits.toml`, `mix.limits.toml` and `comp2.limits.toml`, and `pending` |
| `docs/` | the datasheet (`datasheet.md`), the review table (`review.md`), design failures (`failures.md`), attempts on unmet rows (`attempts/`), the plots and the layout pictures |
| `doc/` | `design_review.rst`: cases from the second review of the plan |
