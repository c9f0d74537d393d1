# Trim over 300 mismatch samples

The tester procedure was run on 300 mismatch samples at tt with the recipe of `make trim-samples`,
`signoff sim signoff/wurtrim.toml trim --corner tt --samples 300`, at commit c678a80 (fixed seeds,
16.5 minutes on 8 cores). The bias block, the core and the divider are each their drawn layout,
extracted by Magic with capacitance only. Each sample is trimmed at 27 C and 1.8 V, and then read at
both ends of the supply (1.62 V and 1.98 V) and of temperature (-40 C and 105 C), so every figure
below is taken over 1200 readings unless it belongs to the trim itself (300 values).

| Figure | Lowest | Highest | Sigma | Limit |
|---|---|---|---|---|
| Offset before trim, at trim (mV) | -4.58 | 4.18 | 1.63 | |
| Offset after trim, at trim (mV) | -0.32 | 0.31 | 0.17 | |
| Offset after trim, worst reading (mV, magnitude) | 0.0005 | 0.581 | 0.10 | 1.5 max |
| Offset after trim at 0.2 V in (mV) | -0.67 | 0.71 | 0.23 | |
| Offset after trim at 0.45 V in (mV) | -0.78 | 0.85 | 0.25 | |
| Trim range left over the untrimmed offset (mV) | 13.51 | 20.29 | 1.2 | 0 min |
| Full scale of the sign used (mV) | 17.12 | 20.22 | 0.55 | |
| LSB (mV) | 0.552 | 0.652 | 0.018 | |
| Feedback ratio | 0.49799 | 0.50145 | 0.00064 | |
| Code magnitude used | 0 | 7 | 1.7 | 31 |

No sample failed. The worst trimmed offset, 0.581 mV, is sample 43 at -40 C and 1.98 V, and the least
range margin, 13.51 mV, is sample 54 at 105 C and 1.62 V. At 0.2 V and 0.45 V in the trimmed offset
stays within -0.78 mV and +0.85 mV, which holds the input range's bow and the divider's ratio error
(which the trim cancels at 0.325 V only). The untrimmed spread uses at most 7 of the 31 magnitude
steps, so the DAC has about four times the range that this mismatch needs.

The same run on the state that landed in commit dfad63b, with the bias block and the divider as schematics, gave a worst
trimmed offset of 0.571 mV, a least range margin of 11.62 mV and an untrimmed spread of -4.56 mV to
5.47 mV. Drawing the two blocks changed every device's instance name, so each sample draws a
different mismatch and the spreads are not sample-by-sample comparable.

## Correction drift

The correction of a sample is the offset that its code adds, read at the trim conditions and again at
the row's. The trim bench prints `correction_drift_pct` for the 612 readings whose correction is 2 LSB
or more (the other 588 are too small for a percentage to mean anything). It runs from -4.6 % to
+3.2 %, with means of -0.8 % to -1.7 % at the four conditions, and 44 of the 612 readings lie outside
the 3 % budget. The drift therefore stays on `signoff/pending`. At the largest correction used here
(7 LSB, about 4.2 mV) it costs about 0.2 mV, well inside the trimmed-offset row. The causes and
attempts are in `doc/notes/trim_correction_drift.md`.
