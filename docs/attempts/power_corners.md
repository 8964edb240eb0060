# power_corners: attempts

Row: power from both supplies with one 600 mV pulse in 200 ns, at most 12 mW at every locked
corner (`power_corners`, a project row; the specification bounds power at typical only).
Binding corner: ff_hot (1.98 V, 70 C, res and cap low). At 1.98 V the row allows 6.06 mA.

The comparators' bias is a constant-gm reference (the design review, R11): its current
follows T/R, so COMP1 and COMP2 draw 1.4 times their tt current at ff_hot (COMP2 3.63 against
2.54 mA, power bench). The inamp and followers, fed from the ibias pin, move by 4 %.

## Attempt 1: the released design of the crossings and wire loads
Run: the sign-off run of commit 6a90beb's circuit (`signoff sim ... power --corner ff_hot`).
Figure: 14.87 mW at ff_hot.

## Attempt 2: COMP1 at its share, COMP2's injection tails at 46 units
Run: `signoff sim signoff/fandcf.toml power --corner ff_hot --samples 0`, commit 7641ca4.
Figure: 14.41 mW at ff_hot (7.25 mA), 10.68 mW at tt.

## Attempt 3: COMP2's injection pair at twice the width on its old current
Run: the clean-clone CI run of commit cd98f69.
Figure: 13.98 mW at ff_hot (7.04 mA; COMP2 3.42, COMP1 0.48 mA), 10.41 mW at tt.

## Where it stands
Unmet at ff_hot. Meeting it needs COMP1 and COMP2 at 2.07 mA together at tt, against 2.74 mA
after attempt 3, and COMP2's stage 1 and 2 carry the noise at ss_hot, where the same bias is
also high: a bias that held current, not gm, at the fast corner would need its own row on
drift and on the comparators' gain at ff_hot.
