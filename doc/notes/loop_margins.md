# Gain margin and the loop's retune

The stability bench printed only the phase margin. At ff_hot the loop's phase reached -180 degrees
at 75 MHz with 8.4 dB of gain margin at 0.9 V out and 8.8 dB at 0.4 V out (the blocks extracted at
commit 60a982d), and 3 pF of load took about another dB. The bench now prints `gain_margin_db` beside
`pm_deg`, and the project's row `gain_margin` holds it to 10 dB at every corner and both ends of the
output range.

## Where the phase goes

Above the 26 MHz crossover the phase falls by 60 degrees in the next 50 MHz. Three things cost it: the
feedback pole, where the divider's 4 kOhm meets about 0.3 pF of the input pair's gate at fb (about
11 degrees at the crossover, `doc/notes/drawn_values.md`), the mirror's pole-zero pair, and the pole
that Rz makes with n2's 2.6 pF (XM6 is wide, to sit at the mirror's Vgs). The plan's lever was more
gm6, but current into the output stage hardly moved the margin.

Scratch runs of the stability bench at ff_hot, on the extracted blocks of commit 60a982d with the
change added to the netlists (gain margin at 0.4 V and 0.9 V out):

| Change | Phase margin (deg) | Gain margin (dB) |
|---|---|---|
| As drawn | 61.9, 62.2 | 8.75, 8.36 |
| 60 uA more through the output stage (an ideal source into out) | 62.4, 62.9 | 8.89, 8.50 |
| 150 uA more | 62.9, 63.6 | 9.07, 8.67 |
| Cf 0.1 pF from out to fb | 66.0, 66.2 | 10.26, 9.66 |
| Cf 0.2 pF | 69.6, 69.9 | 10.64, 9.86 |
| Cf 0.3 pF | 72.9, 73.2 | 10.18, 9.33 |
| Cf 0.45 pF | 77.2, 77.4 | 9.16, 8.27 |
| Cf 0.2 pF, Rz 8 um (2.1 kOhm) | 66.8, 67.0 | 12.36, 11.66 |
| Cf 0.2 pF, Rz 12 um | 72.2, 72.6 | 9.07, 8.22 |
| Cf 0.2 pF, Rz 8 um, Cc 24 um (1.15 pF) | 63.5, 63.7 | 12.15, 11.45 |

A capacitor across the divider's top resistor matches the pair's capacitance at fb, so the feedback
ratio stays 0.5 well past the crossover and the feedback pole leaves the loop. 0.2 pF is near the
match; more than that lifts the loop gain at high frequency again and the gain margin falls. With the
feedback pole gone there is phase to spare, and a lower Rz trades it for gain margin: the zero moves
up and the pole at n2 with it.

The retune also sets the settling. A larger phase margin alone made ss_cold slower (Cf 0.2 pF with
the old Rz and Cc: 70.9 ns against 66.8 ns), because the tail of the step becomes overdamped. With
Rz 8 um and Cc 24 um it took 56.1 ns (code 0, same scratch runs), and the crossover at ss_cold stayed
near 16 MHz. Cc was first drawn at 23.5 um (1.1 pF), the middle of what these runs allow between the
phase margin at ff_hot and the settling at ss_cold. The model's row then failed at ss_hot (19 %), and
Cc is now 24.25 um (1.2 pF), which gives some of the settling back (`doc/notes/model_settling.md`).

## Result

Cf is a 10 um x 10 um MIM in the divider, with its top plate on fb (commit 3fec8cd); Rz is 8 um
(commit f7219ac) and Cc 24.25 um (commit 3f89401). The figures of the rows on the drawn blocks are in the README and the
datasheet.
