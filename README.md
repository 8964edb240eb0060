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

RESULTS_TABLE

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
2. **Offset (vofs).** With zero input, move vofs until c2_mon toggles, and hold it there.

The walk bench's trimmed mode (`trimmed = 1`, rows `trimmed_walk` and `vth_cal_in_range`)
sets up each mismatch sample in just this way.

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
