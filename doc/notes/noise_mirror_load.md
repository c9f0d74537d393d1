# Input-referred noise above the stretch row

## What failed

On the first circuit, run on the working tree before the first commit (291e435) and not kept, the
`noise` bench gave 23.5 nV/rtHz at 1 MHz at tt and 27.2 nV/rtHz at ss_hot against the
specification's 15 nV/rtHz stretch row (the plan's estimate was 13 nV/rtHz at tt). The circuit as it
stands gives 18.9 nV/rtHz at tt and 23.0 nV/rtHz at ss_hot, 14.5 nV/rtHz at ff_cold, with the blocks
extracted (run W of the datasheet: `signoff run signoff/wurtrim.toml` at commit a5729cb).

## Cause

The noise bench's deck, run once more at tt with a summary of every device's output noise at 1 MHz
(`noise v(vout) vsource lin 1 1meg 1meg 1`, on the three blocks' schematics at commit 7356ed2, which
holds the circuits of a5729cb; a scratch run, not kept), gives 18.86 nV/rtHz in all, the same as
the extracted blocks in `signoff sim signoff/wurtrim.toml noise --corner tt` at that commit. Its
shares of the output noise power:

| Devices | Share of the power | Each, referred to the input |
|---|---|---|
| NMOS mirror load, XM3 and XM4 | 58.5 % | 10.1 and 10.3 nV/rtHz |
| input pair, XM1 and XM2 | 22.7 % | 6.4 nV/rtHz |
| divider, its two resistors | 18.6 % | 5.8 nV/rtHz |
| everything else | 0.2 % | |

Flicker noise is 0.4 % of the mirror's power and 2 % of the pair's at 1 MHz, so the row is set by
channel thermal noise. The mirror was put in weak inversion (gm/ID 20.9 in the whole circuit at tt,
`doc/sizing.md`) to leave the pair its headroom at 0.2 V in, and the pair runs at a gm/ID of 14.2,
so the load's noise reaches the input through gm3/gm1 of about 1.47 instead of the planned 0.75.

## Next

The noise and the low-input gain both ask for a first stage whose load does not set the pair's
headroom. The divider alone cannot close the row (`doc/notes/drawn_values.md`). It is a stretch row,
so it gates nothing and is reported as it falls, in `signoff/pending`.
