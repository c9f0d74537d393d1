# Trim over 300 mismatch samples

The tester procedure was run on 300 mismatch samples at tt with the recipe of `make trim-samples`,
`signoff sim signoff/wurtrim.toml trim --corner tt --samples 300`, at commit ada5084 (fixed seeds,
about 37 minutes on 8 cores beside other runs). The bias block, the core and the divider are each
their drawn layout, extracted by Magic with capacitance only. Each sample is trimmed at 27 C and 1.8 V,
and then read at both ends of the supply (1.62 V and 1.98 V) and of temperature (-40 C and 105 C), so
every figure below is taken over 1200 readings unless it belongs to the trim itself (300 values).

| Figure | Lowest | Highest | Sigma | Limit |
|---|---|---|---|---|
| Offset before trim, at trim (mV) | -3.89 | 6.05 | 1.68 | |
| Offset after trim, at trim (mV) | -0.31 | 0.31 | 0.16 | |
| Offset after trim, worst reading (mV, magnitude) | 0.0003 | 0.509 | 0.10 | 1.5 max |
| Offset after trim at 0.2 V in (mV) | -0.63 | 0.82 | 0.25 | |
| Offset after trim at 0.45 V in (mV) | -0.77 | 0.56 | 0.23 | |
| Trim range left over the untrimmed offset (mV) | 10.60 | 20.46 | 1.33 | 0 min |
| Full scale of the sign used (mV) | 16.78 | 19.52 | 0.53 | |
| LSB (mV) | 0.541 | 0.630 | 0.017 | |
| Feedback ratio, fb against vout | 0.4981 | 0.5016 | 0.0007 | |
| Feedback ratio, the tester's gain reading | 0.4985 | 0.5018 | 0.0007 | 0.5 within 0.6 % (the screen) |
| Code magnitude used | 0 | 11 | 1.9 | 31 |
| Rejected by the tester's screen | 0 | 0 | | |

No sample failed and the screen rejected none. The worst trimmed offset, 0.509 mV, is sample 107 at
-40 C and 1.62 V, and the least range margin, 10.60 mV, is sample 31 at 105 C and 1.98 V. At 0.2 V and
0.45 V in the trimmed offset stays within -0.77 mV and +0.82 mV, which holds the input range's bow and
the divider's ratio error (which the trim cancels at 0.325 V only). The untrimmed spread uses at most
11 of the 31 magnitude steps, so the DAC has about three times the range that this mismatch needs.

The same run at commit c678a80, before the margins work (vbp from the beta multiplier's own diode, no
divider lead, Cc 1.25 pF), gave a worst trimmed offset of 0.581 mV, a least range margin of 13.51 mV
and an untrimmed spread of -4.58 mV to 4.18 mV. The new sink and diode changed the instance names, so
each sample draws a different mismatch and the spreads are not sample-by-sample comparable.

## Correction drift

The correction of a sample is the offset that its code adds, read at the trim conditions and again at
the row's. The trim bench prints `correction_drift_pct` for the 620 readings whose correction is 2 LSB
or more (the other 580 are too small for a percentage to mean anything). It runs from -6.1 % to
+6.8 %, with means of +2.0 % (-40 C, 1.62 V), -3.2 % (-40 C, 1.98 V), -0.8 % (105 C, 1.62 V) and
-2.8 % (105 C, 1.98 V), and 205 of the 620 readings lie outside the 3 % budget; at commit c678a80 it
ran from -4.6 % to +3.2 %, with 44 of 612 outside. The supply now moves the correction more than
temperature does. The drift stays on `signoff/pending`. At the largest correction used here (11 LSB,
about 6.6 mV) it costs about 0.45 mV, inside the trimmed-offset row, and the tester's screen keeps 7 %
of the correction for it. The causes and attempts are in `doc/notes/trim_correction_drift.md`.
