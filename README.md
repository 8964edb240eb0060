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

The differentiator's C (from f_p to m_p, f_n to m_n) and the mixer's R (from f_n to m_p,
f_p to m_n) make a first-order all-pass per side, m = f (sτ - 1)/(sτ + 1), τ = RC ≈ 3.6 ns:
for a ramp, m is positive from the start of the edge and crosses zero at t* = 1.594 τ
whatever the amplitude.

## Results

Run: `bash .ci/run` on a clean clone of commit 4a4cd20 (`signoff run signoff/fandcf.toml`
inside it, with a read-only copy of shared/ beside the clone as CI lays it; every block
simulated from its schematic netlist, no layout yet; 15.4 minutes on 8 cores). Verdict: **SIGNOFF OPEN**: every failed item stands on `signoff/pending`; not
signed off. Worst value over the corners (or samples) and where:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Walk full width 20..600 mV, every corner | ≤ 1000 ps | 886 ps | ss_cold (tt 291, ss_hot 479, ff_hot 70) | met (schematic; the extracted core is not drawn yet) |
| Walk full width, typical | ≤ 400 ps | 291 ps | tt | met |
| Input-referred noise, 1 kHz..1 GHz | ≤ 400 uV | 325 uV | ss_hot (tt 307, ss_cold 285) | met |
| Jitter estimate (noise / 10 mV/ns) | ≤ 40 ps | 32.5 ps | ss_hot | met |
| COMP2 offset sigma, 30 samples | ≤ 3 mV | 2.10 mV | tt | met |
| Trim residual, 30 samples, 3 V x 3 T | ≤ 0.5 mV | 0.263 mV | tt sample 4 | met |
| Edge drift at 100 mV, 0..70 C | ≤ 10 ps/C | 3.05 ps/C | tt (ss_cold 2.70, ss_hot 0.71, ff_hot 2.83) | met |
| Power, typical | ≤ 12 mW | 11.76 mW | tt | met |
| Model against extracted transistors | ≤ 150 ps | — | — | not built (milestone 3), pending |
| Stretch: walk at typical | ≤ 100 ps | 291 ps | tt | missed (gates nothing) |
| Stretch: drift | ≤ 3 ps/C | 3.05 ps/C | tt | missed at tt only (gates nothing) |

Project rows (design review; `signoff/fandcf.toml`), same run:

| Row | Limit | Worst | Status |
|---|---|---|---|
| R1: one OUT edge per pulse, 20/30/600 mV, COMP2 idle forced high and low | exactly 1 | 1 at every corner | met |
| R1: COMP2 settled to m > 0 before c1_d rises | ≥ 0.2 ns | 0.70 ns (ff_hot) | met |
| R7: arm margin at 20 and 30 mV with ±0.3 mV at COMP2 | ≥ 0.5 ns | 0.70 ns (ff_hot; ss_hot 0.93) | met |
| R9: one OUT edge per noisy 20 mV pulse (20 pulses, 400 uV rms) | exactly 1 | 1 at every corner | met |
| R3: inamp tail, gates at 1.4/0.8 V | ≥ 0.2 V | 0.212 V (ss_cold) | met |
| R12: COMP2 input capacitance a side | ≤ 300 fF | 293 fF (ss_cold) | met |
| R6: vth set by the calibration, 10 samples a corner | -100..+200 mV | -8..+167 mV | met |
| Trimmed walk, 10 samples a corner (second review, case 1) | ≤ 1000 ps | 1020 ps (ss_cold sample 3) | **missed**, pending |
| R10: pileup recovery after 600 mV (stretch) | ≤ 80 ns | 50 ns at every corner | printed |
| COMP1's own walk at 5 mV against the peaking-time equation (stretch) | 2.42 ns | 2.97 ns tt, 3.14 ff_hot | printed; see below |

The walk curve at typical (`make walk`: `signoff sim signoff/fandcf.toml walk --corner tt
--samples 0`, then `tools/walk.tcl`; cells of commit 4a4cd20), edge = OUT's dvdd/2 crossing
minus the input's own 50 % crossing:

| mV | 20 | 30 | 50 | 70 | 100 | 150 | 200 | 300 | 400 | 500 | 600 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| edge, ps | 2378 | 2352 | 2317 | 2294 | 2268 | 2241 | 2225 | 2198 | 2166 | 2130 | 2087 |

![walk curve at tt](docs/walk_tt.png)

One pulse of that bench at 20 mV and at 600 mV (COMP1 arms, COMP2 leaves its idle state,
then one OUT edge): `docs/wave_20mV.png`, `docs/wave_600mV.png`.

COMP1's own walk (comp1walk bench, tt, same run): c1 fires 4.30 ns after the edge starts
at 20 mV and 1.32 ns at 600 mV, a walk of 2.97 ns. The peaking-time equation
dt = (Vth/Vmin - Vth/Vmax) x 10 ns gives 2.42 ns at 5 mV; with the threshold measured on a
rising DC sweep (4.76 mV) it gives 2.30 ns. The remaining 0.67 ns is COMP1's own delay,
longer at the small overdrive of a 20 mV ramp than at 600 mV.

## Set-up

Two commands, from the project's root:

```
make walk     # the main job: the walk curve at typical (table in build/walk_tt.txt, plot docs/walk_tt.png)
make test     # the tests: the walk script's tests, then signoff run signoff/fandcf.toml
```

Other jobs: `make sim BENCH=noise CORNER=ss_hot` (one bench at one corner), `make signoff`,
`make plots`. CI runs `bash .ci/run`: it installs what it uses, runs `make test`, prints
`signoff/pending` and ends with `N passed, N failed`.

### Tools it needs

- `signoff`, this machine's tested sign-off command: `signoff run signoff/fandcf.toml` is
  the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed
  off; `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.
- ngspice 45 (through signoff), the SKY130 kit under `$PDK_ROOT`, tclsh 8.6 with tcltest
  (the walk script and its tests), GNU make, patch (signoff's planted faults), gnuplot (the
  plots only).

## Using the IP

| Port | Dir | Level | Note |
|---|---|---|---|
| inp, inn | in | 1.1 V ± A/2 each, A = 20..600 mV | differential pulse from the shaper (1 kΩ source per side in the benches) |
| vth | in | -100..+200 mV to avss | threshold = vth/10 input-referred, nominal 50 mV (5 mV) |
| vofs | in | -100..+100 mV to avss | offset trim = k·vofs/10 at the COMP2 input, k = 0.85..1 |
| ibias | in | 20 µA into the pin | reference current into a diode-connected NMOS |
| out | out | dvdd/dvss | rising edge at the crossing; 0.5 pF load |
| c1_mon, c2_mon | out | dvdd/dvss | COMP1 and COMP2 monitors for calibration, 0.1 pF each |
| avdd, avss | supply | 1.62..1.98 V | analog |
| dvdd, dvss | supply | 1.62..1.98 V | AND, driver, monitors |

Calibration of a die, at 27 C and 1.8 V, in this order:

1. **Threshold (vth).** With zero input, lower vth from its maximum (200 mV) until c1_mon
   rises, then add 50 mV. COMP1 has hysteresis (its falling threshold lies at least 2 mV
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
| `tools/` | `walk.tcl` (the walk measurement, product code) and the other benches' post scripts; `plot_walk.gp` draws the walk curve |
| `tests/` | the walk script's tests (tcltest) and its planted faults (`tests/faults/*.patch`) |
| `signoff/` | `fandcf.toml` (cells, benches, project rows, faults), the locked `fandcf.limits.toml`, and `pending` |
| `docs/` | the review table (`review.md`), design failures (`failures.md`), attempts on unmet rows (`attempts/`) |
| `doc/` | `design_review.rst`: cases from the second review of the plan |
