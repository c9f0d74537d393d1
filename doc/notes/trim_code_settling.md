# Settling at the trim DAC's full-scale codes

Until now every settling figure was taken at trim code 0, where the DAC injects nothing. A production
part runs at whatever code its tester found, and at ss_cold the rising step took 77.7 ns with sign 0
and magnitude 31, against 66.8 ns at code 0 (68.9 ns at magnitude 7, 58.0 ns with sign 1 at full
scale). That left 2.3 ns of the specification's 80 ns. `benches/settling_trim.sp` now runs the step at
both full-scale codes, and the project's row `settle_trim_full_scale` holds it to 80 ns at every
corner. We design for 70 ns or less at every code.

## Cause

The DAC's current D into n2 must be carried by the input pair, so the loop settles with the pair off
its balance: i1 = (I + D)/2 and i2 = (I - D)/2 for a tail current I. On the rising edge XM2 turns off
and the whole tail slews through XM1 and the mirror, so the current left to charge Cc is I - D, not I.
At ss_cold the full-scale D is 5.8 uA of a 33.4 uA tail. The loss is not only in the slew: the pair's
transfer is a tanh about a shifted point, so it leaves its linear range sooner on that edge, and the
whole large-signal approach runs slower. The small-signal loop hardly moves (crossover 16.5 against
16.9 MHz).

A part trimmed to full scale carries an offset that the code cancels, so its output still spans
0.4 V to 0.9 V. The bench reproduces that by moving the input by the code's own offset, read at the
tester's 0.325 V. Whether the input is moved or not made no difference at ss_cold (77.79 against
77.81 ns), so the slowdown is the DAC's current and not the output level.

More tail current alone does not cure it. The trim range is D/gm1, so D is a fixed share of the tail
(31 x 0.205 uA against 48.1 uA at tt) however the stage is scaled.

## What was tried

All on scratch copies of the blocks extracted at commit 60a982d, at ss_cold unless said, with the
changes added to the netlists and not kept except where the last section says so.

| Change | Code 0, rise and fall (ns) | Sign 0 full scale | Sign 1 full scale |
|---|---|---|---|
| As drawn at 60a982d | 66.8, 59.8 | 77.8, 64.8 | 57.9, 59.9 |
| An ideal 5.5 uA into the tail whenever the DAC is on | | 65.6, 53.4 | 51.8, 52.9 |
| Divider lead Cf 0.2 pF, Rz 2.1 kOhm, Cc 1.15 pF | 56.1, 48.2 | 68.8, 54.7 | 80.3, 77.9 |
| The same with vbp held by an ideal source | 58.9, 53.3 | | 54.1, 57.5 |
| The same with a 40 uA diode on vbp in the core | 55.4, 49.6 | 61.8, 49.6 | 50.5, 52.5 |

Adding the DAC's current to the tail restores the slewing side's headroom on both edges and both
signs, because the extra current splits evenly across the pair. It was not kept: the pair's gm then
grows with the code, so the full scale shrinks by about 11 % (16.7 against 18.8 mV in that run), and
the trim range row, at 18.0 mV at its worst corner, would have been left with little room. It would
also have doubled the DAC's unit count.

The lever that was kept is the loop itself. The divider's new lead capacitor and a lower Rz make the
step faster at every corner (`doc/notes/loop_margins.md`), but on the soft vbp of 60a982d sign 1
then rang for 80 ns: the DAC's current into n1 shifts the mirror, and the recovery of vbp after its
kick pulled the output back across the band. With vbp held, sign 1 settled within 57.5 ns, so the fix
was a stiff vbp: a local 40 uA diode in the core fed by a sink in the bias block, which also serves
the overload recovery (`doc/notes/overload_recovery.md`).

## Result

The circuit of commit 3f89401: Cf 0.2 pF across the top resistor, Rz 2.1 kOhm, Cc 1.2 pF, vbp from the
core's own diode XM12. Cc was 1.1 pF until the model's row asked for more damping (`doc/notes/model_settling.md`),
which cost about 7 ns at the full-scale codes (62.2 ns at ss_cold with 1.1 pF). The figures of the row
on the drawn blocks are in the README and the datasheet.
