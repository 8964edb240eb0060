# Datasheet: integration runs and curves (fragment)

Runs on the whole circuit that no sign-off row covers, for the milestone-3 datasheet. The
circuit is that of commit eb2dea3, unchanged: mix and COMP2 simulated from their extracted
layout (capacitance only, COMP2's fingers merged), every other block from its schematic, the
c2 route an estimated 20 fF (the design review, R13). Benches and scripts are those of commit
568466c. Every figure below comes from one job, `make datasheet-runs` at that commit (after
`make layout`), which runs, one bench at a time, with fixed seeds and no mismatch:

    signoff sim -j 2 signoff/fandcf.toml BENCH --corner CORNERS --samples 0

and keeps signoff's summary of each in `build/ds/BENCH.txt` (every figure is in the run's
`post.log` or `run.log`, `build/signoff/fandcf.sim.BENCH/spec/BENCH/CORNER/`). BENCH and
CORNERS per section below. The
benches `ds_walk`, `ds_power`, `ds_noise` and `ds_pileup` are the walk, power, noise and
pileup decks (and post scripts) under names that no row reads, so that a figure outside a
row's corners (power at ff_hot) does not fail the job; their figures are the decks' own and
equal those of the rows' benches (walk, power, noise at tt and ss_hot, pileup at tt and
ss_cold: the same numbers as the clean-clone CI run of eb2dea3 in the README's results).

Corners: tt 1.8 V 27 C; ss_cold 1.62 V 0 C, res and cap high; ss_hot 1.62 V 70 C, res and cap
low; ff_hot 1.98 V 70 C, res and cap low; dvdd = avdd.

## Power-up

Bench `powerup`, all four corners. avdd and dvdd rise together, linearly, from 0 V to the
corner's supply in 100 ns, 1 us or 10 us; the inputs sit at 1.1 V through the shaper's 1 kOhm
from t = 0 (zero input), vth = 50 mV, vofs = 0, and the 20 uA into ibias flow from t = 0.
10 us is a soft-started regulator or power switch, the integrator's usual case; 100 ns is a
hard switch, taken as the fastest ramp an integrator meets. One 20 mV pulse follows 1 us
after the ramp's end. "Bias up" is when the gate of the bias block's constant-gm core (n1,
whose sinks feed both comparators) reaches 90 % of its settled value; OUT edges are its
rising dvdd/2 crossings while dvdd ≥ 0.4 V (below that no gate of the driver switches; OUT
stays under 96 mV there at every corner).

| corner | ramp | bias up at (avdd then) | OUT high during power-up | OUT edges in ramp / after | c1_mon, c2_mon before the pulse | 20 mV pulse: OUT edges |
|---|---|---|---|---|---|---|
| tt | 100 ns | 159 ns (1.80 V) | 75.9..261.2 ns (from avdd 1.37 V) | 1 / 0 | 0, 0 | 1 |
| tt | 1 us | 852 ns (1.53 V) | 650..996 ns (avdd 1.17..1.79 V) | 1 / 0 | 0, 0 | 1 |
| tt | 10 us | 6.73 us (1.21 V) | 6.13..6.89 us (avdd 1.10..1.24 V) | 1 / 0 | 0, 0 | 1 |
| ss_cold | 100 ns | 197 ns (1.62 V) | 90..349 ns (from avdd 1.46 V) | 1 / 0 | 0, 0 | 1 |
| ss_cold | 1 us | 955 ns (1.55 V) | 762..1127 ns (avdd 1.23..1.62 V) | 1 / 0 | 0, 0 | 1 |
| ss_cold | 10 us | 7.66 us (1.24 V) | 6.67..7.92 us (avdd 1.08..1.28 V) | 1 / 0 | 0, 0 | 1 |
| ss_hot | 100 ns | 208 ns (1.62 V) | 87..320 ns (from avdd 1.41 V) | 1 / 0 | 0, 0 | 1 |
| ss_hot | 1 us | 956 ns (1.55 V) | 803..1070 ns (avdd 1.30..1.62 V) | 1 / 0 | 0, 0 | 1 |
| ss_hot | 10 us | 7.26 us (1.18 V) | never | 0 / 0 | 0, 0 | 1 |
| ff_hot | 100 ns | 140 ns (1.98 V) | never | 0 / 0 | 0, 0 | 1 |
| ff_hot | 1 us | 777 ns (1.54 V) | never | 0 / 0 | 0, 0 | 1 |
| ff_hot | 10 us | 5.91 us (1.17 V) | never | 0 / 0 | 0, 0 | 1 |

The bias always starts (n1 settles at 0.649..0.679 V at every corner and ramp), and after the
ramp the part works: OUT, c1_mon and c2_mon are low at idle and the 20 mV pulse gives one
edge. **OUT is not held low during power-up**: at tt, ss_cold and ss_hot it gives one false
rising edge and stays high for 0.19 to 1.25 us. Cause (the 10 us ramp at tt, waveforms of the
run): the bias core starts late, its gate n1 leaving zero only at avdd = 1.1 V (consistent
with its start-up path, three PMOS in series with their gates at avss that conduct only above
a PMOS threshold, driving an NMOS that needs its own threshold); until the comparators have
their current, COMP1's output sits high (c1_mon already follows avdd at 1.0 V), and as
COMP2's bias comes up c2 goes high too, so the AND passes it; OUT falls when COMP1's bias is
up (n1 = 0.62 V at tt). Until the circuit is changed, the integrator must ignore OUT, c1_mon
and c2_mon until 1 us after the supplies reach their final value: the last high interval ends
at most 0.25 us after the ramp's end (ss_cold, 100 ns ramp). A fix belongs in the circuit (say, a bias-good signal
from a copy of a comparator sink that holds the AND's NAND off, or COMP1's output pulled low
while its bias is absent); it is the lead's to decide, not done here.

## Pulses beyond 600 mV

Bench `overrange`, all four corners: one transient per amplitude as the walk bench (20 ns of
idle, 10 ns edge, 30 ns top), nominal pins. At 1400 mV each input swings 1.1 V ± 0.7 V, to
within 0.1 V of the 1.8 V supply. Edge = OUT's dvdd/2 crossing minus the input's own 50 %
crossing; shift = edge minus the 600 mV edge (which equals the walk bench's 600 mV edge at
every corner, to 0.1 ps). Every amplitude at every corner gives exactly one OUT edge, c1 and
c2 each rise once, and the walk script's checks hold on every pulse (c1_d rises before c2's
crossing edge; its measure run by hand on the bench's waveforms).

| mV | tt shift, ps | ss_cold | ss_hot | ff_hot | inamp gain o/A, tt (ss_cold) |
|---|---|---|---|---|---|
| 600 | 0 (edge 4327.2) | 0 (6397.0) | 0 (2772.5) | 0 (2502.0) | 1.02 (1.10) |
| 700 | -68.6 | -125.5 | -47.2 | -31.2 | 0.95 (1.03) |
| 800 | -149.5 | -283.2 | -100.2 | -68.7 | 0.87 (0.94) |
| 1000 | -353.8 | -671.6 | -223.9 | -162.6 | 0.72 (0.78) |
| 1200 | -600.5 | -1073.9 | -368.4 | -282.3 | 0.62 (0.65) |
| 1400 | -850.9 | -1426.4 | -523.3 | -423.1 | 0.54 (0.56) |

Walk full width from 20 mV up to the largest amplitude (walk bench 20..600 mV plus these):

| up to | 600 | 700 | 800 | 1000 | 1200 | 1400 mV |
|---|---|---|---|---|---|---|
| tt | 190.9 | 259 | 340 | 545 | 791 | 1042 ps |
| ss_cold | 326.8 | 452 | 610 | 998 | 1401 | 1753 ps |
| ss_hot | 247.9 | 295 | 348 | 472 | 616 | 771 ps |
| ff_hot | 146.3 | 177 | 215 | 309 | 429 | 569 ps |

No block breaks; the input stage saturates. The inamp's differential output flattens (peak
615 mV at 600 mV in, 692 at 800, 725 at 1000, 753 at 1400, tt: its tail current through the
loads), the followers follow it (f peak 582..695 mV), and the lattice sees a ramp whose top
is clipped: its zero crossing, 1.594 τ after the start for a pure ramp, comes earlier, so the
edge moves earlier, by about 0.35 ns at 1000 mV and 0.85 ns at 1400 mV at tt. m's positive
lobe grows (57 mV at 600, 127 mV at 1400, tt) while its undershoot grows only from -0.63 to
-0.73 V; COMP2 and COMP1 still decide once each. The walk stays within the 1 ns of the specification up to
1000 mV at every corner (998 ps at ss_cold, the worst) and exceeds it beyond (1200 mV at
ss_cold, 1400 mV at tt). The recovery after such a pulse is longer than after 600 mV (the
undershoot is larger); it was not run (see the pileup curve for 600 mV).

## Pins at the ends of their ranges

Bench `pinends`, tt and ss_cold: one pin moved at a time from the nominal (vth = 50 mV, vofs
= 0, ibias = 20 uA); pulses of 20, 100 and 600 mV, one transient each; COMP1's effective
rising threshold from a DC sweep of the positive input (inn at 1.1 V). Shift = edge minus the
nominal edge at the same amplitude (nominal edges tt 4487.2 / 4509.4 / 4327.2 ps, ss_cold
6714.7 / 6715.9 / 6397.0 ps at 20 / 100 / 600 mV).

COMP1's threshold, input-referred: tt -9.13 mV at vth = -100 mV, 4.48 at 50 mV, 18.08 at
+200 mV; ss_cold -8.58, 4.23, 17.08 mV. It is linear in the pin, 0.091 × vth at tt and 0.086
at ss_cold, within 0.06 mV of zero at vth = 0: a little under the divider's 1/10, which is why
the die's calibration (the README, "Using the IP") sets vth from c1_mon, not from the ratio.

| case | tt: OUT edges 20/100/600 mV, shift ps | ss_cold | what happens |
|---|---|---|---|
| vth = -100 mV | 1/1/1; -0.9, -0.2, +0.2 | 1/1/1; -1.1, -0.3, 0.0 | COMP1 armed at idle (threshold -9 mV): c1 high, and OUT idles **high** (c2 idles near its trip point, 0.896 V at tt, which the AND reads as high). Each pulse pulls OUT low during m's positive lobe and gives the rising edge at COMP2's crossing, on time; this is the trim's set-up (COMP1 held armed), not a timing mode: OUT is high between pulses |
| vth = +200 mV | 1/1/1; +3491, +0.1, -0.2 | 1/1/1; +1178, +0.1, -0.2 | threshold 18 mV (tt): the 20 mV pulse passes it only at its top, COMP1 fires 12.1 ns after the edge starts (4.5 ns nominal), after COMP2's crossing, and OUT rises with c1_d, late (the walk script calls it late arming); 100 and 600 mV unchanged. A die whose COMP1 offset adds 2 mV puts the threshold at the 20 mV pulse's top |
| vofs = -100 mV | 1/1/2; OUT rises at 322, -1966 ps, and at -2748 and +3983 ps (600 mV), after the input's 50 % | 1/2/2; 917 ps; -1330 and +4479 ps; -2121 and +6086 ps | COMP2 idles high (c2 1.61 V at tt): OUT rises at COMP1's firing, ns early (the runt of R1); where m's positive lobe exceeds the 8.5..10 mV injected offset (600 mV at tt, 100 and 600 mV at ss_cold) c2 falls and OUT gives a second rise, still early, where m falls back through the offset |
| vofs = +100 mV | 1/1/1; +5417, +1624, +362 | 1/1/1; +4859, +1619, +462 | COMP2 idles low (c2 0.19 V at tt) and decides only when m falls below minus the offset, late by an amount that falls with the amplitude (m's slope): a walk of about 5 ns. One edge each |
| ibias = 18 uA | 1/1/1; +20.9, +19.3, -10.7 | 1/1/1; +24.1, +23.1, -42.3 | inamp and followers lose 10 % of their current: the edge later by about 20 ps at small pulses; the spread of the three edges up by 29.9 ps (tt, 212.1 against 182.2) and 65.5 ps (ss_cold, 384.4 against 318.9) |
| ibias = 22 uA | 1/1/1; -17.7, -16.5, +3.8 | 1/1/1; -19.8, -19.4, +20.1 | the opposite, smaller: the spread down by 20.3 ps (tt) and 39.5 ps (ss_cold) |

The comparators' currents come from the bias block's constant-gm core, not from ibias (the
bias block's R11 design), so ibias moves only the inamp's and the followers' currents; COMP1
fires 0.09 ns later at 20 mV with 18 uA (tt). The vofs pin's ends are far outside any trim (the
trims over 30 mismatch samples lie within -51.6..+65.2 mV, review table R5): at either end the
part is mis-trimmed by 8.5 to 10 mV at COMP2 (k · vofs / 10, k = 0.85..1), as expected.

## Power per block and at every corner

Bench `ds_power` (the power deck), all four corners. power_mw: both supplies' average over
200 ns holding one 600 mV pulse (the row's figure, bound at tt only); idle_mw from the same
transient; block currents at idle from the deck's copy of the top level with one supply pin a
block (the bias block's sinks pull the comparators' 20 uA out of the comparators' own pins, so
each current is the block's own supply pin; the ibias pin's 20 uA is counted apart). Budget:
the architecture's Blocks table, about 3.3 mA in all (the specification's statement of work).

| block | budget, mA | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| inamp | 1.0 | 1.791 | 1.718 | 1.781 | 1.857 |
| diff (followers) | 0.7 | 1.095 | 1.057 | 1.080 | 1.128 |
| mix | 0 | 0 | 0 | 0 | 0 |
| comp1 | 0.35 | 0.663 | 0.505 | 0.887 | 0.929 |
| comp2 | 1.05 | 2.468 | 1.884 | 3.311 | 3.450 |
| bias | 0.15 | 0.101 | 0.090 | 0.115 | 0.119 |
| ibias pin | (in bias) | 0.020 | 0.020 | 0.020 | 0.020 |
| andout (idle) | dynamic | 0.00001 | 0.0000 | 0.00001 | 0.0023 |
| div10 (from the vth and vofs pins) | ≤ 0.02 | not from the supplies | | | |
| **total at idle** | **3.3** | **6.138** | **5.275** | **7.193** | **7.504** |
| avdd + dvdd average, mA | | 6.146 | 5.284 | 7.204 | 7.509 |
| power_mw (one 600 mV pulse in 200 ns) | ≤ 12 at tt | **11.08** | 8.57 | 11.69 | **14.90** |
| idle_mw | | 11.05 | 8.54 | 11.65 | 14.86 |

The design is over the specification's budget of about 3.3 mA: 6.14 mA at tt (1.86 times),
7.5 mA at ff_hot. Every active block is over its share except the bias block: inamp 1.8x
(its tail was raised for gain and headroom, the design failures, front end), followers 1.6x
(0.55 mA a side for R2's bound), COMP1 1.9x and COMP2 2.4x (COMP2's four preamps and output
OTA). The comparators' currents follow the constant-gm bias, which rises with temperature
and falls with the resistor corner: COMP2 1.88 mA at ss_cold, 3.31 at ss_hot. The power row
(≤ 12 mW at typical) is still met, 11.08 mW (7.7 % margin); at ff_hot the part takes 14.9 mW
and at ss_hot 11.7 mW, which the datasheet must state, since no row binds there.

## Curves

Each PNG names its bench, corners and the commit its runs were made at (568466c); the job's
plots were redrawn from the same runs with shorter titles, `make datasheet-plots
DSCOMMIT=568466c`. Tables: `build/ds/*.dat` (tools/ds_data.tcl) and the comp1curve run's
own table.

- `docs/ds_walk_corners.png`: edge time against amplitude, 20 to 600 mV, at the four corners,
  each less its own edge at 100 mV (the key gives that edge: tt 4509, ss_cold 6716, ss_hot
  2856, ff_hot 2526 ps). Bench `ds_walk` (the walk deck and its walk script), corners tt,
  ss_cold, ss_hot, ff_hot; walk full width 190.9, 326.8, 247.9, 146.3 ps (146.25). At ss_hot and
  ff_hot the 20 mV edge is the latest; at tt and ss_cold the 600 mV edge is the earliest.
- `docs/ds_noise.png`: input-referred noise density, 1 kHz to 1 GHz, tt and ss_hot. Bench
  `ds_noise` (the noise deck, which now also writes its input-referred spectrum), output at
  the input of COMP2's differential-to-single-ended stage; 168 nV/√Hz at 1 kHz (tt and
  ss_hot alike), 8.1 (tt) and 8.7 nV/√Hz (ss_hot) at 100 MHz; integrated 338.2 uV (tt) and 355.1 uV (ss_hot), limit 400.
- `docs/ds_comp1walk.png`: COMP1's firing time (c1 at avdd/2) less its 600 mV time, against
  amplitude, beside the peaking-time walk equation of the bipolar DCFD paper (section 4.2),
  dt = (Vth/A - Vth/600 mV) · T_peak with T_peak = 10 ns, at Vth = 5 mV and at the measured
  effective threshold 4.475 mV. Bench `comp1curve`, tt. Measured 3.08 ns at 20 mV (as the
  comp1walk bench), 0.79 ns at 100 mV, against 2.42 and 0.42 ns from the equation: COMP1's own
  overdrive-dependent delay adds 0.9 ns at 20 mV, which the equation (a zero-delay
  comparator) leaves out (0.92 ns against the equation at the effective threshold). COMP1's
  walk does not reach OUT while COMP1 arms before COMP2's crossing (the arming rows).
- `docs/ds_pileup.png`: the size of the 20 mV pulse's edge error against the gap after a
  600 mV pulse's trailing edge (20, 30, 50, 80 ns; every error is an early edge), tt and
  ss_cold, with the 120 ps that the recovery figure allows. Bench `ds_pileup` (the pileup
  deck and script). tt: -4541, -809, -84, -18.6 ps (recovery 50 ns); ss_cold: no edge at 20 ns,
  -5973, -121, -22.3 ps (recovery 80 ns). At 20 and 30 ns the edge comes nanoseconds early,
  the lattice's memory of the design review, R10.

## Not run

- Power-up with the inputs' common mode ramping with the supplies (a shaper on the same
  supply), with ibias arriving late, or with avdd and dvdd ramping apart; power-down and
  supply dips.
- Pulses beyond 600 mV at more than 1400 mV, their pileup recovery, and overrange with
  mismatch.
- The pin ends at ss_hot and ff_hot; with mismatch (the vth calibration's spread is the R6
  row's); ibias beyond ±10 %.
- Power at the supply extremes apart from the corners', and OUT's dynamic power at a pulse
  rate (the power row's window holds one pulse).
- Any mismatch run: every run here is the nominal design (--samples 0).
