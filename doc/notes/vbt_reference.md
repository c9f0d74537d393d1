# Slow and starved trim reference

## What failed

In the first assembly (the working tree before the first commit, 291e435; the run was not kept) the
`powerup` bench gave 2.93 us at tt against the specification's 2 us, all of it from the trim
reference. The reference vbt was a diode-connected pfet_01v8 of w 1 l 4 carrying 2 uA, and the DAC's
units were that device widened to w 1.1 and stacked nine high.

## Cause

Two things followed from the narrow reference. Its current density needed a Vsg of 1.46 V at tt and
1.53 V at ss_cold, which left the vbt sinks in the bias block about 90 mV at 1.62 V. And the 279
stacked unit devices put about 6.5 pF of gate on vbt, which a 2 uA diode at a gm/ID near 4 settles
with a time constant of about 0.8 us, so vbt needed about 3.3 us to come within 2 %. These figures
are from the same uncommitted assembly.

## Fix

The reference is now ten fingers of w 0.5 l 4 (w 5 nf 10), and each DAC unit is one such finger, so
the 1:10 ratio holds across corners by construction. The unit's gate area fell from 40 um2 to 2 um2
and the current density per square by more than half. With the blocks extracted, `powerup` gives
0 us (settled before the ramp ended) at all five corners, and `trim_range` 18.0 mV of each sign at
worst (ff_cold), 18.6 mV at tt (run W of the datasheet: `signoff run signoff/wurtrim.toml` at commit
a5729cb).

An operating point of the whole circuit with 0.45 V in and the full-scale code, at each corner with
the kit's models (the three blocks' schematics at commit 7356ed2, which holds the circuits of
a5729cb; a scratch deck, not kept), puts vbt at 0.424 V at ss_cold (about 0.13 V before the fix),
0.587 V at ss_hot, 0.682 V at tt, 0.790 V at ff_cold and 0.947 V at ff_hot. The vbt sinks XMSP and
XMSC have saturation voltages of 0.054 V to 0.110 V there, so they keep more than 0.3 V to spare.
