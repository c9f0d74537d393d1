# The model's settling time against the transistors

**Failure.** The row `model_settling` holds |t_model - t_transistor| / t_transistor to 15 % at every
corner, for both edges of the settling row's 0.5 V output step. The model meets its phase margin
(within 2.2 degrees of the transistors' at both ends of the range) and its steepest slopes, yet its
settling time to 0.1 % misses at the fast corners.

**Cause.** Settling to 0.1 % of a 0.5 V step is the last exit from a 0.5 mV band, so it is set by
features of the waveform a thousandth of the step high. The transistors' loop has a second and a
third pole close together, the nulling resistor's zero near 70 to 115 MHz, and a large-signal
recovery after the slew that differs between the edges (on the extracted core at tt the rising edge
settles in 44.6 ns and the falling one in 35.8 ns, with equal slopes). A model of a few poles fitted
to small-signal responses follows the loop, but a 1 mV ring or shelf that the transistors do not
have (or the reverse) moves the last exit by several nanoseconds.

**Attempts.** Each ran the model bench (`python3 -m wurtrim.model`) on the blocks' netlists; the
first three on the schematics of all three blocks at the working tree before commit 277e491, with
their runs kept out of the repository; the fourth on the extracted core at the content of 277e491.

1. *Two real poles and a zero from the open-loop phase.* The second pole and the zero were fitted to
   the phase of the core's open-loop gain around the crossover, the second pole then moved until the
   model's phase margin equalled the transistors', and the slew limits were the steepest slopes of
   the settling step. At tt: 58.0 and 58.1 ns against 45.7 and 42.2 ns, +27 % and +38 %. The phase-only
   fit put a pole-zero doublet at 18.5 and 22.6 MHz, near the crossover, which gave the model a slow
   tail that the transistors do not have.
2. *One pole, and the second pole made by the output resistance with the load*, as in a textbook
   Miller amplifier, with the same slew limits. tt -18 % and -11 %, ss_cold -30 % and -25 %, ff_hot
   +75 % and +76 %. The model's settling stayed within 37 to 47 ns over the corners while the
   transistors' ran from 22 to 66 ns: the transistors' closed loop is shaped by the pole pair and the
   zero, which this model has not got.
3. *A dominant pole, a pole pair and a zero fitted to the closed loop.* `gbw`, `f2`, `q2` and `fz`
   were fitted to the transistors' closed-loop response (from the core's input pin, with their own
   feedback factor and load) over 0.1 to 1.5 times its -3 dB frequency, and the slew limits moved to
   a separate 0.15 V input step so that the settling step is no longer read by the fit. The phase
   margins came within 1.5 degrees. tt 28.0 % and 15.1 %, ss_cold 5.6 % and 3.2 %, ss_hot 25.5 % and
   19.0 %, ff_cold 17.3 % and 17.2 %, ff_hot 29.5 % and 33.3 %. Tried beside it and not kept: the input
   capacitance split into a part to vss and a part between the inputs, read with both inputs driven
   together (worst 39.5 %, and the margins 2.6 degrees apart); a slow pole-zero doublet on top of the
   fit (the least-squares fit put its pole and zero together, so it changed nothing); and a state for
   the input pair's common source, which in the transistors follows the lower gate and so does not
   starve the pair.
4. *The same model with the closed loop fitted over 0.05 to 1 times its bandwidth*, the band in which
   settling to 0.1 % is made (kept). On the schematics: tt 8.5 % and 1.3 %, ss_cold 2.7 % and 6.2 %,
   ss_hot 14.5 % and 7.2 %, ff_cold 12.1 % and 12.1 %, ff_hot 38.2 % and 41.4 %. On the extracted core,
   `signoff sim signoff/wurtrim.toml model --corner C` at each corner:

   | Corner | Rising: transistors, model, error | Falling: transistors, model, error | Phase margin, transistors and model at 0.2 / 0.45 V in |
   |---|---|---|---|
   | tt | 44.6 ns, 38.8 ns, 13.1 % | 35.8 ns, 39.9 ns, 11.6 % | 69.6 / 69.2, 70.7 |
   | ss_cold | 66.2 ns, 64.0 ns, 3.4 % | 58.9 ns, 64.5 ns, 9.4 % | 75.2 / 74.5, 75.6 |
   | ss_hot | 60.3 ns, 56.0 ns, 7.0 % | 54.1 ns, 56.1 ns, 3.8 % | 72.7 / 72.6, 73.9 |
   | ff_cold | 28.7 ns, 28.4 ns, 1.2 % | 34.9 ns, 29.1 ns, 16.7 % | 64.2 / 63.6, 65.8 |
   | ff_hot | 28.9 ns, 33.1 ns, 14.5 % | 25.7 ns, 33.6 ns, 30.9 % | 61.3 / 61.3, 63.3 |

**What is left.** At ff_hot the model's steepest slopes on the settling step are 10 % and 15 % below
the transistors' (the 0.15 V fit step under-reads the slew of the full step), and its pole pair
(q2 about 1.5) rings by about 1 mV between 25 and 30 ns, where the transistors are already inside
the band. Giving the model the transistors' slopes on the settling step (tried on the schematic at
ff_hot) left it at 30.4 and 31.0 ns against 22.5 ns, so the ring, not the slew, holds the fast
corners out. The row stays in `signoff/pending` with these figures; the model is fit for the loop's
small-signal behaviour, the offset against the code and the slew, and its settling times at the
fast corners are off by up to 17 % (ff_cold, short) and 31 % (ff_hot, long).
