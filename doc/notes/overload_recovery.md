# Overload recovery

An ADC driver sees inputs beyond its range. `benches/overload.sp` holds the input at 0.9 V through
1 kOhm for 300 ns, which drives the output to its rail (1.58 V at ss_cold), returns it to 0.325 V, and
times the last exit from 0.5 mV around the final value, read 1.1 us later. The project's row
`overload_recovery` holds that to 100 ns at every corner.

## Failure case

On the blocks extracted at commit 60a982d the recovery took 164.9 ns at ss_cold, 117.6 ns at tt and
44.3 ns at ff_hot (scratch runs of this bench, not kept). Three things add up at ss_cold:

- While the output sits on its rail, XM4 pulls n2 down to vss. After the input returns, the tail
  current has to lift n2 back to about 0.57 V through Cc and XM6's gate, about 2.7 pF, before the
  output moves at all: about 45 ns.
- The output then slews 0.93 V at the rate that the tail current and Cc allow, about 40 ns.
- The fast fall kicks vbp through XM7's gate-drain capacitance, from 0.313 V to 0.279 V. vbp was the
  beta multiplier's own diode, about 40 uS against 1.65 pF of gates, so it crept back over 150 ns and
  the output crept with it: 0.8 mV between 530 ns and 895 ns.

## Attempts

All on scratch copies of the extracted blocks of commit 60a982d at ss_cold, with the change added to
the netlists (a device line, or an ideal source to show a limit), unless said otherwise.

| Run | Recovery (ns) |
|---|---|
| As drawn | 164.9 |
| vbp held at its operating point by an ideal source | 131.0 |
| The loop retuned (Cf 0.2 pF, Rz 2.1 kOhm, Cc 1.15 pF) | 159.6 |
| The loop retuned, vbp held | 108.2 |

**1. A stiff vbp.** The core now holds vbp with its own diode XM12 (w 16, l 1, four fingers of XM7's
4 um), fed with 40 uA by a sink XMS in the bias block that copies XMN1. Its 0.4 mS is ten times the
beta multiplier's diode, so a kick recovers in a few ns and never reaches the multiplier's loop. With
the loop retuned this gave 98.7 ns, and the creep was gone. An 80 uA diode did no better once its
fingers matched XM7's.

**2. A clamp on n2.** The rest is the time to lift n2 off vss. XM13, an nfet from n1 to n2 with its
gate on vcn, turns on once n2 falls below about vcn less a threshold and passes n1's current into n2,
so the mirror stops pulling n2 down and the second stage restarts from there. An LVT clamp holds n2
higher and gave 92.6 ns (w 4) and 88.7 ns (w 16) with vbp held, but at ff_hot vcn sits 0.41 V above
n2 and the LVT device leaks 130 nA, which moved the offset by about 0.55 mV: a drift at 105 C that
the trim at 27 C can't take out. A regular device of w 4 leaks about 14 nA at ff_hot (0.07 mV)
and nothing at the cold corners. It was kept: it took 3 to 8 ns off at ss_cold in these runs.

**3. A stiffer vcn.** vcn dips 0.15 V as the output falls, through XM8's gate-drain capacitance, and
that slows XM8 during the slew. Two and four times the current in XM9, XM10 and XM11 gave 97.6 and
98.0 ns against 97.5 ns on the schematic of commit f7219ac, so vcn is not what limits the recovery
and the cascode bias stays as it was.

## Result

The circuit of commit f7219ac and after: XM12 and XMS for vbp, and XM13. On the schematic at ss_cold
the recovery is 97.5 ns, with vbp kicked by 17 mV and back within a few ns. What remains is the n2
lift and the slew, both set by the tail current against Cc and XM6's gate. The figures of the row on
the drawn blocks are in the README and the datasheet.
