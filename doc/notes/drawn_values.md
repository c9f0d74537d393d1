# Divider and bias values, settled before drawing

Both blocks were schematics until now, and their values were set early in the design. Before each was
drawn we checked the values against the three things they set, using the operating points of `make
size` and the whole runs on the state that landed in commit dfad63b. Both stay as they were.

## Divider, 2 x 8 kOhm

The divider's resistance sets three things at once.

- **Noise.** Its Thevenin resistance of 4 kOhm adds 8.1 nV/rtHz (4kTR at 300 K) at the input, 66
  (nV/rtHz)^2 of the 357 at tt (18.9 nV/rtHz), about 18 %. With no divider at all the total would still
  be 17.1 nV/rtHz, so the stretch row of 15 nV/rtHz cannot be reached through the divider. The mirror
  load and the pair carry the rest (`doc/notes/noise_mirror_load.md`).
- **Second-stage gain.** The divider is the output's only DC load. At tt xm7's output resistance is
  about 109 kOhm (gm/gds 309 at 2.84 mS) and the cascoded xm6 about 340 kOhm, so the 16 kOhm divider
  sets most of the 13.4 kOhm load and A2 = 7.5 mS x 13.4 kOhm, 40 dB. Halving the divider to
  2 x 4 kOhm drops the load to 7.3 kOhm and A2 by 5.3 dB, which takes the gain at fast, hot and 1.62 V
  from 67.5 dB to about 62 dB, under the specification's 65 dB.
- **Feedback pole.** The Thevenin resistance and the capacitance at fb (about 0.3 pF with the pair's
  gate) put a pole at 133 MHz, which costs 10.6 degrees at the 25 MHz crossover of ff_hot. Doubling the
  divider to 2 x 16 kOhm moves that pole to 66 MHz and costs 20.7 degrees, so ff_hot's margin of
  61.7 degrees would fall to about 52, under the specification's 55. It would also raise the noise to
  20.6 nV/rtHz at tt.

Lower costs the gain row and higher costs the phase margin row, so 8 kOhm a side stays. The drawn
divider keeps each resistor at its value at tt with the heads of its series units counted.

## Bias, beta multiplier as it is

The beta multiplier runs its 8x device in weak inversion, so its current is about n Ut ln 8 / R, PTAT
over the res_high_po resistor, and the pair's gm (about I / n Ut in moderate inversion) stays nearly
constant over temperature. The crossover then follows gm1/Cc, that is 1/(R Cc), and its spread comes
from the passives' corners: high resistors and capacitors at ss give the slowest loop (settling
65.9 ns at ss_cold), low ones at ff the fastest (phase margin 61.7 degrees at ff_hot).

We weighed two changes.

- **A current that does not rise with temperature.** The pair's gm would then fall as 1/T, by about
  24 % either way over -40 C to 105 C. That helps ss_cold and ff_hot but moves the worst cases to
  ss_hot (slower) and ff_cold (less margin), and adds the temperature spread to the passives' spread.
  It would also undo the trim reference's PTAT share, which is matched to the pair's Id/gm.
- **The same circuit at another current.** Settling has 14 ns (18 %) of room at ss_cold and the phase
  margin 6.7 degrees at ff_hot. About 10 % more current would buy roughly 5 % of settling at ss_cold
  for 2 to 3 degrees at ff_hot, and the trim reference would have to be re-tuned. No row is short, so
  there is nothing to buy.

The bias keeps its sizes. It is drawn with its resistors in equal series segments whose lengths keep
each resistor's value at tt.
