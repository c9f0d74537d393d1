# Currents through vias and straps

A review of commit 60a982d found the output stage's current passing single cuts: at ff_hot XM7's
0.557 mA went through one via2 from its drain strap to the out column and one more where the column
lands on XM8, XM6's 0.53 mA through one via2 at each end of the cas column, and about 0.28 mA through
one via1 on the vdd stub between XM7's halves. The kit's technology LEF allows 0.48 mA a via2 cut
and 0.29 mA a via1 cut, and those limits hold at 90 C.

## Limits at 105 C

The kit gives its electromigration limits at a junction temperature of 90 C only. We derate them to
105 C with Black's law (current exponent 2, activation energy 0.9 eV), which gives 0.565, and use
0.55. The derated limits, from `sky130_fd_sc_hd__nom.tlef`:

| Layer | Limit at 90 C | At 105 C |
|---|---|---|
| mcon | 0.36 mA a cut | 0.198 mA |
| via1 | 0.29 mA a cut | 0.160 mA |
| via2, via3 | 0.48 mA a cut | 0.264 mA |
| met1, met2 | 2.8 mA/um | 1.54 mA/um |
| met3, met4 | 6.8 mA/um | 3.74 mA/um |

## Core

Currents at ff_hot (1.98 V, 105 C), from the DC operating point. The output at 0.4 V is the worst
case for the output stage: the divider takes less, so XM6 and XM8 carry more. The peak during the
settling step is given where it is higher. The 40 uA that the bias block sinks from XM12 is 60 uA
at ff_hot, which lifts XM7 to 0.609 mA. Figures from the extracted core of commit 1c0f321, which
carries no wire resistance, so its DC currents equal the schematic's.

| Strap or via | Current (mA) | Cuts or width | Limit at 105 C (mA) | Use |
|---|---|---|---|---|
| XM7 drain strap to the out column, via2 | 0.609 (peak 0.620) | 6 cuts | 1.58 | 38 % |
| XM7 drain strap beside the column, met2 | 0.41 | 1.0 um | 1.54 | 27 % |
| Out column, met3 | 0.609 | 0.6 um | 2.24 | 27 % |
| Out column to XM8's drain strap, via2 | 0.581 (peak 0.787) | 6 cuts | 1.58 | 37 % (peak 50 %) |
| XM8 drain strap, met2, worst segment | 0.34 | 1.0 um | 1.54 | 22 % |
| XM6's cas strap to the cas column, via2 | 0.581 (peak 0.787) | 6 cuts | 1.58 | 37 % (peak 50 %) |
| XM6's cas strap, met2, worst segment | 0.52 | 1.0 um | 1.54 | 34 % |
| Cas column, met3 | 0.581 | 0.6 um | 2.24 | 26 % |
| Cas column to XM8's source strap, via2 | 0.581 | 6 cuts | 1.58 | 37 % |
| XM8 source strap, met2, worst segment | 0.47 | 1.0 um | 1.54 | 31 % |
| Each diffusion strip's via1 (XM8 drain, XM8 source, XM7, XM6) | 0.058, 0.053, 0.030, 0.029 | 1 cut | 0.160 | 36 % at most |
| vdd stub between XM7's halves, via1 to the rail | 0.30 | 6 cuts | 0.96 | 32 % |
| The same stub, met2 | 0.30 | 0.5 um | 0.77 | 40 % |
| Other vdd stubs of the vbp row (XM12, XM9, XM7, XM5) | 0.19 at most | 6 via1 cuts, 0.5 um met2 | 0.96, 0.77 | 25 % at most |
| XM6's vss stubs, via1 to the rail | 0.22 each at most | 6 cuts each | 0.96 | 23 % |
| XM12 at the vbp pin, via1 | 0.060 | 2 cuts | 0.32 | 19 % |
| Mirror's vss to its ring (XM3 and XM4), via1 | 0.075 | 2 cuts | 0.32 | 24 % |
| Tail XM5, via2 | 0.075 | 1 cut | 0.264 | 28 % |
| Supply rails, met1 | 0.77 at most | 2.0 um | 3.08 | 25 % |

## Bias block and divider

No path in the bias block carries 0.1 mA. The most is XMS's 60.8 uA at ff_hot, spread over eight
via1 cuts, where one alone would be under the limit. The divider carries 56 uA at tt (0.9 V across its
16 kOhm string), somewhat more with the resistors low, well under any limit.

## Top level

The supply via stacks and straps of the top cell are in `doc/notes/top_level_drawing.md`: one stack
a supply, each sized for the whole IP's 0.9 mA at ff_hot.
