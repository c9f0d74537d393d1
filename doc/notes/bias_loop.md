# The bias block's Vsg/R loop

The CTAT share of the trim reference comes from a local loop: XMA's Vsg across the resistor XRC sets
its current, and XMB, a source follower driven from XMA's drain dc, closes the loop at gc. XMI1 loads
dc with a fraction of a microamp. A review of commit 60a982d found it with no compensation and no
bench: Tian's probe at XMB's gate gave 47.5 degrees at ff_hot (48.6 at ss_hot, 60.4 at ss_cold),
crossing at 14 to 24 MHz.

## Analysis

The loop gain at DC is gm(XMA) (2.9 to 6.7 uS over the corners) times XMB's follower gain (about 0.8)
over dc's conductance (XMA's and XMI1's output conductances, 0.05 to 0.1 uS): 34 to 36 dB. dc is the
only high-impedance node, with about 14 fF on it, so its pole sits at 0.8 to 1.6 MHz. The next poles
are at gc, where XMB's 13 to 36 uS meets XMA's gate, XMB's source and XRC, at roughly 15 to 30 MHz.
With gm(XMA)/C_dc near 60 MHz the loop crossed up among the gc poles. On the schematic of commit
f7219ac it crossed at 26 to 49 MHz with 27 to 35 degrees; the review's own deck is not in the
project, so the gap to its 47.5 degrees is not explained.

A capacitor on dc makes that pole dominant and puts the crossover at gm(XMA) x 0.8 / (2 pi (C_dc + C)),
well below the gc poles. Miller compensation across XMA was not used: pole splitting would put the
second pole near gm(XMA)/(C_dc + C_gc), about 5 MHz, and add a right-half-plane zero.

Ideal capacitors from dc to vdd on the schematic, worst corner ff_hot:

| C (pF) | 0.05 | 0.1 | 0.15 | 0.2 | 0.3 |
|---|---|---|---|---|---|
| Phase margin (deg) | 68.3 | 78.3 | 82.4 | 84.6 | 86.7 |
| Crossover (MHz) | 12.2 | 7.2 | 5.1 | 3.9 | 2.7 |

0.1 pF leaves about 20 degrees above the row. It is a MIM (XCLOOP, 7 um x 7 um, top plate on dc)
drawn over XMA, because vdd - dc runs from 0.45 V at ff_hot to 1.31 V at ss_cold: a PMOS gate would be
below threshold at ff_hot, and an LVT one would change its value with the corner. It goes to vdd
because dc follows vdd, so a supply step does not move XMB's Vsg.

## Bench

Tian's probe needs a point where the loop can be cut, and an extracted block has no such point
inside it. RLINK, a 0.3 um square of metal1 marked as the kit's metal resistor (about 0.1 Ohm), joins
dc to XMB's gate, and `benches/bias_loop.sp` puts the probe across it on two copies of the whole IP.
The copy that takes the current injection holds the link at 0 V, so the link carries no AC current
of its own and the reading is exact. The project's row `bias_loop_phase_margin` in
`signoff/wurtrim_bias.toml` holds the margin to 55 degrees at every corner.

## Result

On the drawn block, `signoff sim signoff/wurtrim_bias.toml bias_loop` at commit a1bf910:

| Corner | Phase margin (deg) | Crossover (MHz) |
|---|---|---|
| tt | 82.6 | 4.58 |
| ss_cold | 87.0 | 2.77 |
| ss_hot | 82.2 | 3.57 |
| ff_cold | 82.5 | 6.33 |
| ff_hot | 75.8 | 6.33 |
| ff_hot at 1.62 V | 76.5 | 5.98 |

Power-up is unchanged: every corner settles before the ramp ends (t_bias_us 0), also at ss_cold and
ff_hot with 1.62 V. At ss_cold vbt reaches its 2 % band 0.06 us before the ramp ends, the least of
any corner.
