# Trim correction drift over temperature

The trim is taken at 27 C and must hold from -40 C to 105 C, so the DAC's correction I/gm1 should move
by 3 % or less over temperature at every process corner. The trim bench prints
`correction_drift_pct` for every sample whose correction is 2 LSB or more. With the first circuit the
whole run (commit ebf10a1) gave -7.9 % at -40 C to +6.7 % at 105 C over tt, ss_hot and ff_cold. The
trimmed offset still met the specification's 1.5 mV (worst 1.10 mV), so no row failed, but the budget
was missed and stays on `signoff/pending` as `correction_drift`.

## Where it stands

With all three blocks extracted, the whole run (run W of the datasheet: `signoff run
signoff/wurtrim.toml` at commit a5729cb; 30 samples at tt, ss_hot and ff_cold, each read at both ends
of supply and temperature) gives -4.4 % to +2.2 %, and 300 samples at tt (run S: `make
trim-samples` at commit c678a80, `doc/trim_samples.md`) give -4.6 % to +3.2 %, with means of -0.8 %
to -1.7 % at the four conditions and 44 of 612 readings outside 3 %. The worst trimmed offset there
is 0.581 mV. The attempts below quote the runs of their own commits.

## Cause

The CTAT part of vbt is an LVT device's Vsg over a res_high_po resistor, so it follows the LVT
threshold's process corner: its share of the trim current rises at ss and falls at ff, while gm1 at a
fixed current hardly depends on the process. One PTAT and CTAT mix therefore leaves opposite tilts at
ss and ff of about 2 %, plus about 1 % of curvature, when taken on a replica of one pair device with
the bias block alone. In the whole circuit the pair's gm/ID also moves with its headroom, which adds
the rest.

## Attempts

1. The first mix (commit ebf10a1), tuned on a replica of the l 1 pair with the bias block alone:
   -7.9 % to +6.7 % in the whole run.
2. The mix re-tuned for the w 140 l 2 pair of the cascoded OTA (XMSP w 3.65, XMSC w 5.55, commit
   4a13adb). On the whole circuit with a fixed correction of 16 LSB (a scratch sweep, not kept) it moved
   by 2.1 % at worst over tt, ss_hot and ff_cold, without mismatch. Over 300 mismatch samples at tt
   (`make trim-samples` on the schematics of commit 4a13adb) it ran from -4.7 % to +3.4 %, with
   means of -0.4 % to -2.2 %, so the mismatch of the small corrections that these samples need adds
   about 2 % of spread. The trimmed offset there is 0.473 mV at worst. The whole run on the
   extracted core (commit e39ba5a, 30 samples at tt, ss_hot and ff_cold, 184 readings) gave -5.4 %
   to +3.3 %, with means from -2.9 % (ss_hot, 105 C, 1.62 V) to +0.2 % (ff_cold, 105 C, 1.98 V); the trimmed
   offset there is 0.50 mV at worst.

3. The PTAT share moved both ways, to test whether a tilt brings the spread inside 3 % (not kept).
   `signoff sim signoff/wurtrim.toml trim --corner C --schematic` at tt, ss_hot and ff_cold (30 samples
   each, read at both ends of supply and temperature) on copies of commit a7d67db with only XMSP's
   width changed, all three blocks as schematics:

   | XMSP width | Drift, lowest to highest | Outside 3 % | Means at tt, ss_hot, ff_cold | Worst trimmed offset |
   |---|---|---|---|---|
   | 3.65 um (as built) | -5.27 % to +3.25 % | 22 of 120 | -1.27, -1.54, -0.84 % | 0.483 mV |
   | 3.80 um (more PTAT) | -4.90 % to +2.92 % | 24 of 112 | -1.20, -1.50, -0.79 % | 0.519 mV |
   | 3.50 um (less PTAT) | -7.78 % to +3.79 % | 22 of 132 | -1.31, -1.74, -0.91 % | 0.447 mV |

   Neither tilt brings the readings inside 3 %, and the means hardly move, as the curvature below
   predicts; the width stays at 3.65 um.

The means are low at both ends of temperature (run S, 300 samples at tt: -0.8 % and -1.7 % at -40 C
with 1.62 V and 1.98 V, -1.5 % and -0.8 % at 105 C), so what is left is curvature with its top near
the trim point, plus up to 0.9 % between the ends of the supply. A linear PTAT and CTAT mix only tilts the curve: a larger PTAT share raises one end and
lowers the other, and cannot lift both.

## Next

A CTAT current from a substrate PNP's Vbe over a resistor would take the MOS threshold out of it, at
the cost of a small amplifier in the bias block. The mix itself is two sink widths in `wurtrim_bias`
(XMSP and XMSC); attempt 3 moved the PTAT share both ways and, as the curvature predicts, only traded
one end against the other, and it cannot take out the spread from mismatch either. The drift costs
about 0.2 mV of trimmed offset at the largest correction that the samples of run S use (7 LSB, about
4.2 mV), so the budget stays pending while the trimmed-offset row holds with about 0.9 mV to spare
(0.581 mV at worst in run S against the specification's 1.5 mV).
