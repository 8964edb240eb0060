# Review table

The design review of the plan found R1..R12 (the design review, its table). Each finding
has a bench, a row or a test here; the figure and the run that made it stand beside it.
"Sign-off run" means `signoff run signoff/fandcf.toml` on the commit named in the README's
results table (schematic netlists: no layout is drawn yet); other figures name their
`signoff sim` command and corner. Second-review cases are in `doc/design_review.rst`.

| ID | Finding, short | Bench, row or test | Figure and run | Status |
|---|---|---|---|---|
| R1 | COMP2 idle in either state may let a runt through at 600 mV | `arming` bench (20, 30, 600 mV; vofs = trim ± 3.5 mV forces each idle state, `arm_idle_high`/`arm_idle_low` confirm it), rows `arm_no_runt`, `arm_edge`, `c2_ready` | one OUT edge in every case at every corner; c2_ready_ns least 0.70 (ff_hot), at least 0.2 needed; sign-off run | met at every corner (schematic) |
| R2 | gain to the COMP2 input lower than planned; follower R_o and C_in in τ | `lattice` bench: g_m, g_f, τ, t*, lobe | tt: g_m 0.872, g_f 1.023, τ 3.65 ns, t* 6.19 ns (20 mV) and 6.10 ns (600 mV) after the edge starts, lobe 1.90 mV at 20 mV, front-end noise at m 198 uV; ss_hot: g_m 0.835, τ 2.80 ns, t* 4.81 ns, lobe 1.39 mV; `signoff sim signoff/fandcf.toml lattice --corner tt` and `--corner ss_hot` (a 0.25 pF stand-in for COMP2's input in that bench) | figures printed; no row |
| R3 | inamp tail headroom at ss_cold; common tail | `inamp` bench, row `inamp_tail_headroom` (tail_v ≥ 0.2 V, gates at 1.4/0.8 V) | tail_v 0.212 V at ss_cold (least), 0.454 V at ff_hot; compression at 600 mV 8.6 % tt, 13.9 % ss_hot; sign-off run and `signoff sim ... inamp` | met. The pair's halves now have their bodies on their own sources (each in its own p-well), not on the common tail as the architecture says: it removes the body effect and bootstraps the gate-to-body capacitance (input pole, noise); the tail is still common |
| R4 | noise budget over the limit | `noise` bench: inoise_uv, jitter_ps and the ten largest contributors (post script) | 306.6 uV tt, 284.8 ss_cold, 324.7 ss_hot (limit 400); sign-off run | met (schematic) |
| R5 | COMP2 offset budget missed the injection pair; chain offset vs trim range | row `comp2_offset_sigma` (30 samples); `trim` bench prints chain_vos_mv per sample and gives no figure for a sample whose trim falls outside the vofs pin's range | sigma 2.10 mV (limit 3); sign-off run | met; the architecture's 2 mV target for COMP2 alone is missed by 0.1 mV |
| R6 | vth range could not reach 5 mV on every die | row `vth_cal_in_range`: the walk bench's trimmed mode calibrates vth as the datasheet says (zero input, vth lowered from 200 mV until c1 rises, + 50 mV) on mismatch samples | vth_cal_mv -8.2..+167.3 mV over 40 samples (10 a corner, each corner's process); sign-off run | met |
| R7 | arming margin at ss_hot with a legal residual | row `arm_margin` (≥ 0.5 ns at every corner, ± 0.3 mV at COMP2) | least 0.697 ns (ff_hot; ss_hot 0.93); sign-off run | met at every corner; thin at ff_hot and ss_hot |
| R8 | a missing or double OUT edge, late arming or a failed measure could shrink the walk | walk script tests (`tests/walk.test`: known crossing, halved slope, swapped edges, truncated waveform, double edge, missing edge, late arming, unparsed value, missing amplitude); two planted faults (`tests/faults/`) that remove the swapped-edge and truncation guards, caught by the tests (signoff's faults check) | 16 of 16 tests pass; both faults caught; `make unit` and the sign-off run | met |
| R9 | COMP1 chatter on the trailing edge | `chatter` bench: 20 pulses of 20 mV with 400 uV rms seeded input noise (trrandom), rows `chatter_no_extra_edge`, `chatter_edge`; COMP1 hysteresis ≥ 2 mV (`comp1` bench) | one OUT edge per pulse at every corner; hysteresis 2.8..3.5 mV (`signoff sim ... comp1`, all corners) | met |
| R10 | lattice memory after a large pulse | `pileup` bench: 600 mV, then 20 mV 20/30/50/80 ns after its trailing edge; stretch row `pileup_recovery` prints recovery_ns | 30..50 ns over the corners (50 at tt); sign-off run | a datasheet figure; the walk bench runs one transient per amplitude |
| R11 | drift at the slow corners; comparator bias should hold gm | row `edge_drift` at every corner; the drift bench prints its lattice and comparator parts | drift 0.71..3.05 ps/C over the corners (sign-off run) (limit 10, per-corner budget 8), worst at tt; comparator part at tt -0.08, ss_cold -1.35, ss_hot -1.84, ff_hot +0.32 ps/C (`signoff sim signoff/fandcf.toml drift` at each corner on commit 89387b8's constant-gm bias, before COMP1's branch went to 16 uA); the bias block's comparator branches come from a constant-gm reference: a weak-inversion pair's gm holds within +2.1/-2.9 % over 0..70 C at every corner (`signoff sim signoff/fandcf.toml bias`) | met; stretch 3 ps/C missed at tt (3.05) |
| R12 | COMP2's input capacitance moves t* and costs walk | row `comp2_cin` (C_in ≤ 300 fF a side, alpha ≤ 0.15 against 2 pF); t* at 20 and 600 mV in the lattice bench | C_in 293 fF at ss_cold (most), 268 at ff_hot; sign-off run | met, with 2 % margin at ss_cold |

Headroom (the architecture's budgets): an operating-point listing of every device in the
whole circuit (ngspice `show all : vds vdsat` on the power bench's circuit, idle, at ss_cold
1.62 V and ff_hot 1.98 V) finds every biasing and signal device at least 50 mV above Vdsat
but three kinds of device: the bias block's start-up devices (off or in triode by design),
COMP1's decision pair XD1/XD2 (a decided comparator at idle: one side carries the whole
tail current in triode), and COMP2's cascode XK10 at ss_cold (Vds 80 mV against 69 mV, weak
inversion). The last is on the pending list as `headroom_comp2_cascode`.
