# The model's settling time against the transistors

**Failure.** The row `model_settling` holds |t_model - t_transistor| / t_transistor to 15 % at every
corner, for both edges of the settling row's 0.5 V output step. The model of a few poles met its phase
margin (within 2.2 degrees of the transistors' at both ends of the range) and its steepest slopes, yet
its settling time to 0.1 % missed at the fast corners through four attempts. The fifth to eighth,
below, replace it with the core drawn as it is built, which meets the row at every corner.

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

After attempt 4 the row stood in `signoff/pending`: at ff_hot the model's steepest slopes on the
settling step were 10 % and 15 % below the transistors' (the 0.15 V fit step under-read the slew of
the full step), and its pole pair (q2 about 1.5) rang by about 1 mV between 25 and 30 ns, where the
transistors were already inside the band.

**Analysis before the next attempts.** Two levers were weighed: the model, and the circuit.

- *The circuit.* The pair (w=140 l=2) has an fT of about 73 MHz, three times the 25 MHz crossover at
  ff_hot, and its drain current lags its gate by 0.6 ns. A shorter pair raises fT and cuts both. We
  tried w=70 l=1 on the schematics of commit 32fa186 at ff_hot (`signoff sim ... model --corner ff_hot
  --schematic` on a scratch copy): the input capacitance fell from 500 to 125 fF and the phase margin
  rose from 63.0 to 84.1 degrees, but the DC gain fell from 72.0 to 68.1 dB at 1.98 V (the pair's
  output conductance doubles), which leaves about 63.5 dB at 1.62 V against the 65 dB row, and the
  over-damped loop settled in 43.9 ns against 22.5 ns. The pair would need a new compensation and a
  longer mirror, whose pole would then sit near the crossover. Not taken.
- *The model.* The review's trials showed that a model whose first stage is drawn as it is built,
  with node capacitances read from AC admittances rather than from `.op`, comes within 5 to 21 % of
  the transistors. We took that route and drew the whole core as it is built.

5. *The core drawn as it is built* (an intermediate state, folded into commit dfad63b when the work landed). The model has the core's own nets: the tail,
   n1, n2, nz, the cascode node cas and the cascode gate vcn, with vbp as a port, so that the output's
   swing reaches the tail and XM7 through the bias reference as it does in the transistors. A new deck,
   `benches/model_stages.sp`, holds the closed loop's ten nets at their operating point with sources
   and drives each in turn with AC: the admittance matrix at the crossover gives every capacitance and
   transcapacitance, and at 100 kHz every conductance and transconductance. Slow ramps of the held
   copies (the pair's input, n1, n2 and cas) give the large-signal laws of the pair, the mirror, XM6
   and XM8 (EKV-style, is ln(1 + exp(x))^2, through the operating point's current and slope). Nothing
   is read from a step. The drain-current lags of the pair (0.5 to 0.7 ns), the mirror and XM6 are
   first-order states. On the extracted core of that intermediate commit, `signoff sim signoff/wurtrim.toml model`
   at each corner: tt 1.7 % / 8.5 % (rising / falling), ss_cold 1.6 % / 1.4 %, ss_hot 0.5 % / 0.6 %,
   ff_cold 3.0 % / 2.5 %, ff_hot 31.5 % / 3.3 %. At ff_hot the transistors' rising step overshoots by
   0.42 mV, just inside the 0.5 mV band, and settles at 23.9 ns, while the model's overshoots by
   0.83 mV and leaves the band at 31.5 ns. The node waveforms agreed closely, except that the
   transistors' fb node rebounds by about 15 mV while the falling step slews and the model's does not.
6. *The pair's gate charge follows its inversion* (an intermediate state, folded into commit dfad63b when the work landed). The rebound is the charge that an
   input device gives back as it turns off. A copy of the core with the pair switched (inp 0.3 V high,
   tail held for AC by 1 nF) gives the gate-to-tail capacitance of an idle device and of one carrying
   the whole tail current: at ff_hot 86 fF, 623 fF at the operating point and 899 fF. The model's
   gate-to-tail charge is now cgs_pair 2 nu w softplus((x - centre) / w), a capacitance that rises as a
   sigmoid of the device's inversion x through those three points. tt 1.4 % / 4.5 %, ss_cold
   0.3 % / 4.8 %, ss_hot 2.3 % / 6.3 %, ff_cold 1.4 % / 15.3 %, ff_hot 9.1 % / 2.5 %. At ff_cold the
   transistors' falling step undershoots by 19 mV and rings to -1.3 mV at 32 ns, the model's by 5.7 mV
   and -0.45 mV, which is inside the band: cas falls to 70 mV while the step slews, so XM6 leaves
   saturation, which the model's XM6 (a law on n2 times 1 + lambda cas) could not do.
7. *XM6 into triode* (an intermediate state, folded into commit dfad63b when the work landed). XM6 and XM8 take the EKV reverse term, F(x_forward) -
   F(x_reverse) with x_reverse on n2 - n cas, and a sweep of cas with n2 at its operating point sets
   XM6's n (1.3 to 1.4). The first run of it failed at four corners: the model's loop came to rest at a
   false operating point (the output at -1.5 V or at vdd), where the reverse terms conduct backwards
   below vss and the current sources push a net past vdd, and the one offset correction then moved vos0
   by 1.6 V. The sources, the pair and XM4 now fade as the voltage across them falls to a few 20 mV
   (tanh(softplus(v / vknee))), the reverse terms see no drain below their source, and the bench fails
   when the model's offset misses the transistors' by more than 10 mV before the correction. tt
   1.4 % / 4.3 %, ss_cold 0.3 % / 4.7 %, ss_hot 2.3 % / 6.2 %, ff_cold 1.4 % / 5.4 %, ff_hot
   8.6 % / 1.8 %: met at every corner.
8. *The first stage's output conductance in XM4* (an intermediate state, folded into commit dfad63b when the work landed). The loop-gain plot showed the
   model's DC loop gain 6 dB under the transistors'. Its output conductance g_n2 was a conductor from n2
   to n1, so the current it carried went back into the diode: the mirror then passed on none of the
   pair's signal and the first stage had half its gain (20 against 40 at tt, with the output held). XM4
   now carries g_n2 as its own output conductance. The DC loop gains agree within 0.1 dB, and the
   settling errors are those of the table below.

**Result.** On the extracted core of the tree that landed as commit dfad63b, `signoff sim signoff/wurtrim.toml model --corner C`
at each corner (the same bench in the whole run):

| Corner | Rising: transistors, model, error | Falling: transistors, model, error | Phase margin at 0.2 / 0.45 V in, transistors and model |
|---|---|---|---|
| tt | 45.3 ns, 46.1 ns, 1.7 % | 41.4 ns, 42.9 ns, 3.8 % | 70.6 / 70.2, 71.7 / 70.7 |
| ss_cold | 65.9 ns, 66.0 ns, 0.2 % | 58.9 ns, 61.1 ns, 3.7 % | 76.7 / 75.8, 77.3 / 76.0 |
| ss_hot | 59.8 ns, 61.2 ns, 2.4 % | 54.8 ns, 57.9 ns, 5.6 % | 73.8 / 73.6, 75.1 / 74.4 |
| ff_cold | 31.3 ns, 32.0 ns, 2.0 % | 35.2 ns, 34.3 ns, 2.4 % | 65.0 / 64.6, 66.1 / 64.7 |
| ff_hot | 23.9 ns, 26.0 ns, 8.6 % | 30.0 ns, 29.5 ns, 1.8 % | 61.7 / 62.0, 63.6 / 62.9 |

The row is met at every corner with 6 % of room at its worst (ff_hot, rising). That edge stays the
most fragile: the transistors' overshoot of 0.42 mV lies 0.08 mV inside the band, so a model whose
overshoot is 0.1 mV larger leaves the band about 5 ns later. The phase margins agree within 1.9
degrees.

## After the loop's retune

The retune of commit f7219ac (the divider's lead Cf, Rz 2.1 kOhm, a smaller Cc, vbp held by the core's
own diode; `doc/notes/loop_margins.md`) made the step faster and less damped, and the model of attempt 8
missed again: 16.6 % at tt (rising) and 22.2 % at ss_hot (falling) in the whole run of commit c9e80f1,
with Cc at 23.5 um. At tt the transistors overshoot by 0.59 mV, just outside the band, and the model by
0.19 mV; at ss_hot the transistors' fall undershoots by 0.35 mV inside the band and arrives 7 ns sooner.
The loop gains still agree (phase within 1 degree to 50 MHz), so the miss is in the response to the
input and in the large signal.

9. *Transcapacitance in place of lags* (commit 8742fbb, not kept). The transistors' transfer admittances
   (the pair, the mirror, XM6) are gm - j w C with no droop of their real part up to 500 MHz, where the
   model's first-order lags lose 9 % of the pair's gm by 100 MHz. With each device's current carrying
   its transcapacitance, i - tau di/dt, the closed-loop gain from the input moved halfway to the
   transistors' (0.49 dB under them at 50 MHz, from 0.76 dB): tt 14.9 %, ss_hot 25.0 % (falling). It
   was taken out again (commit 84433ae): on the circuit with the bias-resistor fault its transient
   could not start at ff_cold (timestep too small on its implicit equations), where the lags run.
10. *The gate-to-well capacitance of a device that turns off* (commits 8742fbb and 84433ae). On the fall,
    XM1 turns off and fb, which the divider's Cf now couples to the output, sees its gate. The switched
    copy of the stage deck showed the idle gate at 496 fF against 387 fF in the model at tt: the well
    takes over the channel's charge. The gate-to-well charge now follows the same sigmoid as cgs below
    the operating point's inversion, through the idle device's value, and stays at the operating
    point's value above it, without moving the operating point's small-signal capacitances. With the
    transcapacitance of attempt 9, tt 14.4 %, ss_hot 19.0 %.

Neither closed the gap at Cc 23.5 um. The rest is in the off device's coupling to the falling tail
(the fb spike reads -40 mV in the transistors, -48 mV in the model of attempt 8 and -55 mV with attempt
10), which a two-terminal charge law on the gate can't reproduce. The circuit was then given a little
more damping: Cc 24.25 um (1.2 pF), commit 3f89401. Scratch runs of the model bench on copies of the tree
with Cc at 24, 24.25 and 25 um:

| Cc | Worst model error | Settling at ss_cold, code 0 | Full-scale codes at ss_cold | Overload at ss_cold |
|---|---|---|---|---|
| 23.5 um | 19.0 % (ss_hot, falling) | 54.5 ns | 62.2 ns | 96.1 ns |
| 24 um | 23.9 % (tt, falling), and ff_cold did not converge | 59.4 ns | 66.8 ns | 97.2 ns |
| 24.25 um | 11.6 % (ss_hot, falling); 13.4 % (tt, falling) with the lags of the final model | 61.7 ns | 69.1 ns | 106.3 ns |
| 25 um | 9.6 % (tt, falling) | 68.5 ns | not run | not run |

The model's error jumps between neighbouring values because each corner's transistor step sits near a
band edge, so the row is met with little room (13.4 % at tt, falling, with the final model) and stays
fragile. The cost is recorded where it falls:
the full-scale codes settle within the 70 ns aimed for at 69.1 ns, and the overload recovery misses its
100 ns (`doc/notes/overload_recovery.md`). The figures of the row on the drawn blocks are in the README.
