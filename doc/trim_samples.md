# Trim over 300 mismatch samples

The tester procedure was run on 300 mismatch samples at tt with `make trim-samples`, which calls
`signoff sim signoff/wurtrim.toml trim --corner tt --samples 300` on the schematic netlists of commit
4a13adb (fixed seeds, 9.5 minutes on 8 cores). Each sample is trimmed at 27 C and 1.8 V, and then read
at both ends of the supply (1.62 V and 1.98 V) and of temperature (-40 C and 105 C), so every figure
below is taken over 1200 readings unless it belongs to the trim itself.

| Figure | Lowest | Highest | Sigma | Limit |
|---|---|---|---|---|
| Offset before trim, at trim (mV) | -3.60 | 5.22 | 1.72 | |
| Offset after trim, at trim (mV) | -0.31 | 0.34 | 0.18 | |
| Offset after trim, worst reading (mV, magnitude) | 0.0001 | 0.473 | 0.11 | 1.5 max |
| Trim range left over the untrimmed offset (mV) | 13.05 | 19.35 | 1.2 | 0 min |
| Full scale of the sign used (mV) | 17.23 | 19.94 | 0.52 | |
| LSB (mV) | 0.556 | 0.643 | 0.017 | |
| Feedback ratio | 0.49862 | 0.50152 | 0.00055 | |
| Code magnitude used | 0 | 9 | 1.8 | 31 |

No sample failed. The worst trimmed offset, 0.473 mV, is sample 149 at -40 C and 1.98 V, and the
least range margin, 13.05 mV, is sample 247 at the same conditions. At 0.2 V and 0.45 V in the trimmed
offset stays within -0.74 mV and +0.86 mV, which holds the input range's bow. The untrimmed spread uses
at most 9 of the 31 magnitude steps, so the DAC has about three times the range that this mismatch
needs.

## Correction drift

The correction of a sample is the offset that its code adds, read at the trim conditions and again at
the row's. The trim bench prints `correction_drift_pct` for the 628 readings whose correction is 2 LSB
or more (the other 572 are too small for a percentage to mean anything). It runs from -4.7 % to
+3.4 %, with means of -0.4 % to -2.2 % at the four conditions, and 56 of the 628 readings lie outside
the 3 % budget. The drift therefore stays on `signoff/pending`; it costs at most about 0.1 mV at the
largest correction used here, well inside the trimmed-offset row. The causes and attempts are in
`doc/notes/trim_correction_drift.md`.
