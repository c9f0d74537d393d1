# Trim over 300 mismatch samples

The tester procedure was run on 300 mismatch samples at tt with the recipe of `make trim-samples`,
`signoff sim signoff/wurtrim.toml trim --corner tt --samples 300`, at commit 527719d (fixed seeds,
33 minutes on 8 cores while other runs shared them). The core is its drawn layout, extracted by Magic
with capacitance only; the bias block and the divider are schematics. Each sample is trimmed at 27 C
and 1.8 V, and then read at both ends of the supply (1.62 V and 1.98 V) and of temperature (-40 C
and 105 C), so every figure below is taken over 1200 readings unless it belongs to the trim itself
(300 values).

| Figure | Lowest | Highest | Sigma | Limit |
|---|---|---|---|---|
| Offset before trim, at trim (mV) | -4.28 | 4.84 | 1.63 | |
| Offset after trim, at trim (mV) | -0.31 | 0.32 | 0.18 | |
| Offset after trim, worst reading (mV, magnitude) | 0.0001 | 0.524 | 0.11 | 1.5 max |
| Trim range left over the untrimmed offset (mV) | 13.01 | 19.61 | 1.2 | 0 min |
| Full scale of the sign used (mV) | 17.45 | 20.01 | 0.52 | |
| LSB (mV) | 0.563 | 0.645 | 0.017 | |
| Feedback ratio | 0.49808 | 0.50186 | 0.00055 | |
| Code magnitude used | 0 | 8 | 1.7 | 31 |

No sample failed. The worst trimmed offset, 0.524 mV, is sample 153 at -40 C and 1.98 V, and the
least range margin, 13.01 mV, is sample 87 at 105 C and 1.62 V. At 0.2 V and 0.45 V in the trimmed
offset stays within -0.85 mV and +0.76 mV, which holds the input range's bow. The untrimmed spread
uses at most 8 of the 31 magnitude steps, so the DAC has about three times the range that this
mismatch needs.

The same run on the schematic core at commit 4a13adb gave a worst trimmed offset of 0.473 mV, a least
range margin of 13.05 mV and an untrimmed spread of -3.60 mV to 5.22 mV: the drawn core moves the
figures by less than their spread.

## Correction drift

The correction of a sample is the offset that its code adds, read at the trim conditions and again at
the row's. The trim bench prints `correction_drift_pct` for the 596 readings whose correction is 2 LSB
or more (the other 604 are too small for a percentage to mean anything). It runs from -5.2 % to
+2.6 %, with means of -0.7 % to -1.9 % at the four conditions, and 43 of the 596 readings lie outside
the 3 % budget. The drift therefore stays on `signoff/pending`; it costs at most about 0.1 mV at the
largest correction used here, well inside the trimmed-offset row. The causes and attempts are in
`doc/notes/trim_correction_drift.md`.
