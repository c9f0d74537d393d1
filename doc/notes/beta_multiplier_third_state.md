# Beta multiplier with a third operating point

While the bias block was drawn up, its first version had the diode-connected NMOS on the resistor
side of the multiplier. Its DC operating point at ss_cold (on the working tree before the first
commit, 291e435; the run was not kept) landed in a third, high-current state with vbp at 23 mV and
about 40 uA in the branch, which neither the start-up nor the zero-current check would have caught.

## Cause

With the diode on the degenerated side, the loop has a second crossing of the two branch curves at
high current, where the wide device leaves weak inversion.

## Fix

The wide, degenerated device (w 128, 8 times the density ratio) now takes the resistor in its source
and the diode sits on the other side.

## Check

The operating point of the whole circuit (0.325 V in, code 0) was run at each of the five corners
from a free start, from a `.nodeset` on the zero-current state (vbp at vdd, vbn and the degenerated
source at 0 V) and from a `.nodeset` on the old third state (vbp at 23 mV, vbn at vdd), on the three
blocks' schematics at commit 7356ed2, which holds the circuits of a5729cb (a scratch deck, not
kept). All three starts land on the same state at every corner, within 0.015 %: XMPA carries
9.75 uA at tt, 6.87 uA at ss_cold, 9.96 uA at ss_hot, 9.84 uA at ff_cold and 14.08 uA at ff_hot.

In sign-off the `powerup` bench ramps the supply at every corner and holds the bias current to the
project's window of 5.5 uA to 17 uA (`bias_current` in `signoff/wurtrim.toml` and
`signoff/wurtrim_bias.toml`), so a start-up into a high-current state fails a row: 6.88 uA at
ss_cold to 14.3 uA at ff_hot with the blocks extracted (run W of the datasheet, commit a5729cb).
