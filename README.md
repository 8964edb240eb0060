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
(`cells/`); the benches are plain ngspice decks (`benches/`).

## Block diagram

```
 inp,inn ──► inamp ──o_p,o_n──► diff (NMOS followers) ──f_p,f_n──┬──► comp1 ──c1──┐
  (1.1 V CM, 1 kΩ/side)                │ C (MIM)                  │   ▲ thd,thr     ├► andout ─► out
                                       ▼                          │   div10(vth)   │  (dvdd)   c1_mon
                                  mix (res_high_po) ──m_p,m_n────► comp2 ──c2─────┘           c2_mon
                                                                      ▲ ofd,ofr
  ibias ─► bias ─► currents to every block                            div10(vofs)
```

The differentiator's C (2.4 pF, from f_p to m_p, f_n to m_n) and the mixer's R (1.5 kΩ,
from f_n to m_p, f_p to m_n) make a first-order all-pass per side, m = f (sτ - 1)/(sτ + 1),
τ = RC ≈ 3.6 ns: for a ramp, m is positive from the start of the edge and crosses zero at
t* = 1.594 τ whatever the amplitude.

COMP2 (since milestone 2) is four resistively loaded PMOS preamps and a current-biased
symmetric OTA whose output c2 is held at avdd/2 by a resistive divider: every node up to c2
is resistive, no current after the preamps depends on avdd, and c2's swing is bounded by
the OTA's current. c2 drives the AND and, through a copy of the AND's NAND gated by COMP1's
delayed output c1_d, the monitor c2_mon.

## Results

Run: `bash .ci/run` on a clean clone of commit 5678a3b, with a read-only copy of shared/
beside the clone as CI lays it (`make walk`, then `make test`: the walk script's tests and
`signoff run signoff/fandcf.toml`). Every block is simulated from its schematic netlist; no
layout is drawn yet. The c2 route (COMP2 to the AND, top level) is an estimated 20 fF,
marked in `cells/fandcf.spice`. The run took 18.8 minutes on 8 cores (129 CPU-minutes,
so about 65 minutes on a 2-core machine) and ended "31 passed, 0 failed". Verdict:
**SIGNOFF OPEN**: every failed item stands on `signoff/pending`; not signed off.

Binding rows, worst value over the corners (or samples) and where, with the first cut's
figure (commit 4a4cd20, same kind of run) beside it:

| Row | Limit | Worst | Where | First cut | Status |
|---|---|---|---|---|---|
| Walk full width 20..600 mV, every corner | ≤ 1000 ps | 281.6 ps | ss_cold (tt 134.4, ss_hot 203.6, ff_hot 120.2) | 886 ps | met on the schematic; the extracted core is not drawn yet |
| Walk full width, typical | ≤ 400 ps | 134.4 ps | tt | 291 ps | met |
| Input-referred noise, 1 kHz..1 GHz | ≤ 400 uV | 334.9 uV | ss_hot (tt 315.9, ss_cold 293.5) | 325 uV | met |
| Jitter estimate (noise / 10 mV/ns) | ≤ 40 ps | 33.5 ps | ss_hot | 32.5 ps | met |
| COMP2 offset sigma, 30 samples | ≤ 3 mV | 1.72 mV | tt | 2.10 mV | met |
| Trim residual, 30 samples, 3 V x 3 T | ≤ 0.5 mV | 0.292 mV | tt sample 15 | 0.263 mV | met (now judged at OUT, trimmed on c2_mon) |
| Edge drift at 100 mV, 0..70 C | ≤ 10 ps/C | 3.52 ps/C | ss_cold (tt 2.80, ss_hot 1.72, ff_hot 2.71) | 3.05 ps/C | met |
| Power, typical (one 600 mV pulse in 200 ns) | ≤ 12 mW | 11.08 mW | tt (idle 11.05 mW) | 11.76 mW | met, 7.7 % margin |
| Model against extracted transistors | ≤ 150 ps | — | — | — | not built (milestone 3), pending |
| Stretch: walk at typical | ≤ 100 ps | 134.4 ps | tt | 291 ps | missed (gates nothing) |
| Stretch: drift | ≤ 3 ps/C | 3.52 ps/C | ss_cold | 3.05 ps/C | missed at ss_cold only (gates nothing) |

Project rows (design review; `signoff/fandcf.toml`), same run:

| Row | Limit | Worst | Status |
|---|---|---|---|
| R1: one OUT edge per pulse, 20/30/600 mV, COMP2 idle forced high and low | exactly 1 | 1 at every corner | met |
| R1: COMP2 settled to m > 0 before c1_d rises | ≥ 0.2 ns | 0.632 ns (ff_hot) | met |
| R7: arm margin at 20 and 30 mV with ±0.3 mV at COMP2 | ≥ 0.5 ns | 1.237 ns (ss_hot; ff_hot 1.419) | met |
| R9: one OUT edge per noisy 20 mV pulse (20 pulses, 400 uV rms) | exactly 1 | 1 at every corner | met |
| R3, R15: inamp tail, least over a ±600 mV sweep and idle, whole circuit | ≥ 0.2 V | 0.212 V (ss_cold) | met |
| R12, R21: (COMP2 C_in + 30 fF estimated straps) / lattice C | ≤ 0.15 | 0.141 (ss_hot; C_in 269 fF, C 2.11 pF) | met |
| R13, R24: walk change per fF on c2 or a COMP2 back-end node, ss_cold | ≤ 5 ps/fF | 2.69 ps/fF (e_p; c2 0.08) | met |
| R16, R22: c2_mon's toggle point against OUT's, 30 trimmed samples | ≤ 0.05 mV | 0.038 mV (tt sample 27) | met |
| R16: the same at each corner's process | ≤ 0.05 mV | 0.0017 mV (tt; under the bisection's step elsewhere) | met |
| Headroom rule: least Vds - Vdsat, idle and ±600 mV, ss_cold and ff_hot | ≥ 50 mV | 55.7 mV (ff_hot; ss_cold 68.2) | met |
| R6: vth set by the calibration, 10 samples a corner | -100..+200 mV | 25.3..99.8 mV | met |
| Trimmed walk, 10 samples a corner (second review, case 1) | ≤ 1000 ps | 449 ps (ss_hot sample 2; tt 188, ss_cold 404, ff_hot 420) | met |
| R10: pileup recovery after 600 mV (stretch) | ≤ 80 ns | 50 ns at every corner | printed |
| COMP1's own walk at 5 mV against the peaking-time equation (stretch) | 2.42 ns | 3.08 ns tt, 3.23 ff_hot | printed; see below |

The walk curve at typical (`make walk`: `signoff sim signoff/fandcf.toml walk --corner tt
--samples 0`, then `tools/walk.tcl`; the same run), edge = OUT's dvdd/2 crossing minus the
input's own 50 % crossing:

| mV | 20 | 30 | 50 | 70 | 100 | 150 | 200 | 300 | 400 | 500 | 600 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| edge, ps | 3843 | 3845 | 3846 | 3855 | 3872 | 3888 | 3892 | 3878 | 3849 | 3808 | 3757 |

![walk curve at tt](docs/walk_tt.png)

One pulse of that bench at 20 mV and at 600 mV (COMP1 arms, COMP2 leaves its idle state,
then one OUT edge): `docs/wave_20mV.png`, `docs/wave_600mV.png`. The edge comes 1.4 to
1.7 ns later than the first cut's: COMP2's fourth preamp and output mirrors add 1.4 to 1.6 ns
from m to c2 (tt), a nearly constant delay that costs no walk.

Walk split (walk script, same run; times after the input's 50 % crossing, 20 mV / 600 mV):

| corner | m crosses zero | m → c2 | c2 → OUT | walk |
|---|---|---|---|---|
| tt | 1280 / 1169 ps (111) | 2226 / 2270 ps (-44) | 337 / 318 ps (19) | 134 ps |
| ss_cold | 2839 / 2609 ps (230) | 2552 / 2569 ps (-17) | 564 / 524 ps (40) | 282 ps |

Most of what is left is the walk of m's own zero crossing, ahead of COMP2's decision (the
lattice bench, with COMP2 in place, puts t* at 600 mV 111 ps before t* at 20 mV at tt and
76 ps at ss_hot).

Current at tt, idle (power bench, each block's own supply pin; same run), against the
specification's budget of about 3.3 mA (5.9 mW):

| bias | inamp | diff (followers) | COMP1 | COMP2 | andout | ibias pin | total |
|---|---|---|---|---|---|---|---|
| 0.10 mA | 1.79 mA | 1.09 mA | 0.66 mA | 2.47 mA | 0.00001 mA | 0.02 mA | 6.14 mA (11.05 mW) |

The design draws 1.9 times the specification's budget, inside the 12 mW limit with 7.7 %
of margin. The inamp's 1.79 mA and the followers' 2 x 0.55 mA are set by the noise limit
(design failures, front end; 0.5 mA followers miss R2's bandwidth bound); COMP2's 2.47 mA is
mostly stage 1 (1.53 mA, noise) and stages 2 and 3 (0.63 mA, the speed that keeps the walk
small at ss_cold).
andout draws no current at idle: c2 idles at its trip point, but both NAND stacks that read
it are open while c1_d is low.

COMP1's own walk (comp1walk bench, tt, same run): 3.08 ns from 20 to 600 mV. The
peaking-time equation dt = (Vth/Vmin - Vth/Vmax) x 10 ns gives 2.42 ns at 5 mV; the rest is
COMP1's own delay, longer at the small overdrive of a 20 mV ramp than at 600 mV (milestone
2 widened two of COMP1's pairs for offset, which made it slower; the arming rows judge
COMP1's timing).

## Set-up

Two commands, from the project's root:

```
make walk     # the main job: the walk curve at typical (table in build/walk_tt.txt, plot docs/walk_tt.png)
make test     # the tests: the walk script's tests, then signoff run signoff/fandcf.toml
```

Both install what they use from Debian's packages where it is missing (`make deps`: tclsh
with tcltest, patch, gnuplot), so both work on a fresh machine of this kind. Other jobs:
`make sim BENCH=noise CORNER=ss_hot` (one bench at one corner), `make signoff`,
`make plots`. CI runs `bash .ci/run`: it installs what it uses, runs `make walk` and
`make test`, prints `signoff/pending` and ends with `N passed, N failed`.

### Tools it needs

- `signoff`, this machine's tested sign-off command: `signoff run signoff/fandcf.toml` is
  the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.
- ngspice 45 (through signoff) and the SKY130 kit under `$PDK_ROOT`, which come with the
  machine; tclsh 8.6 with tcltest (the walk script and its tests), GNU make, patch
  (signoff's planted faults) and gnuplot (the plots), which `make deps` installs.

## Using the IP

| Port | Dir | Level | Note |
|---|---|---|---|
| inp, inn | in | 1.1 V ± A/2 each, A = 20..600 mV | differential pulse from the shaper (1 kΩ source per side in the benches) |
| vth | in | -100..+200 mV to avss | threshold = vth/10 input-referred, nominal 50 mV (5 mV) |
| vofs | in | -100..+100 mV to avss | offset trim = k·vofs/10 at the COMP2 input, k = 0.88..0.96 (comp2 bench) |
| ibias | in | 20 µA into the pin | reference current into a diode-connected NMOS |
| out | out | dvdd/dvss | rising edge at the crossing; 0.5 pF load |
| c1_mon, c2_mon | out | dvdd/dvss | COMP1 and COMP2 monitors for calibration, 0.1 pF each; c2_mon shows COMP2 only while COMP1 is armed (c1 high) |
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
   of step 1. c2_mon is COMP2's decision seen through a gate matched to the AND's, so the
   trim is made where the timing decision is made (design review, R16 and R22).

The walk bench's trimmed mode (`trimmed = 1`, rows `trimmed_walk` and `vth_cal_in_range`),
the trim bench (rows `trim_residual`, `mon_gap`) and the arming bench set up each mismatch
sample in just this way: vth on c1_mon, then vofs on c2_mon with vth at -100 mV.

## Layout of the project

| Folder | What |
|---|---|
| `cells/` | one block a file; `fandcf.spice` holds only the instances |
| `benches/` | ngspice decks; `fixture.spice` and `pulse.spice` are the shared device-under-test and stimulus |
| `tools/` | `walk.tcl` (the walk measurement and its split, product code) and the other benches' post scripts (`headroom.tcl`: the headroom listing); `plot_walk.gp` and `plot_wave.gp` draw the plots |
| `tests/` | the walk script's tests (tcltest) and its planted faults (`tests/faults/*.patch`) |
| `signoff/` | `fandcf.toml` (cells, benches, project rows, faults), the locked `fandcf.limits.toml`, `comp2.limits.toml` and `mix.limits.toml` (for the drawn blocks' own configurations, next milestone), and `pending` |
| `docs/` | the review table (`review.md`), design failures (`failures.md`), attempts on unmet rows (`attempts/`) |
| `doc/` | `design_review.rst`: cases from the second review of the plan |
