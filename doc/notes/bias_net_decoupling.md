# Decoupling of vcn and vbp

Two bias nets of the core are soft enough for the output to move them. vcn, the gate of the cascode
XM8, is made by XM9's 10 uA copy of vbp running into the self-cascode XM10/XM11. vbp is the
reference from the bias block's diode XMPA and feeds XM5, XM7 and XM9 in the core. We tried a
capacitor on each net and kept neither, so the design is unchanged and the core stays at 10136 um².

## The two nets

The small-signal figures below are at ff_hot with the output at 0.4 V. Each net was driven in turn
by an AC current while the rest of the circuit sat as on the settling bench. The kicks and recovery
times are read from the settling bench's 0.5 V step.

| Net | Conductance | Capacitance | Pole | Moved by | Kick, rise and fall | Recovery |
|---|---|---|---|---|---|---|
| vcn | 85 uS | 0.22 pF | 63 MHz | out through XM8's gate-drain, cas through its gate-source | +75 mV, -59 mV | 4 to 7 ns |
| vbp | 45 uS | 1.65 pF | 4.3 MHz | out through XM7's gate-drain | +7.4 mV, -7.5 mV | 29 to 33 ns |

A kick on vcn moves the output current through XM8, and a kick on vbp moves XM7's 400 uA and the
tail current. Note that vbp is softer than its diode. XMPA alone has 77 uS at ff_hot, but the
multiplier's loop (XMPB, XMN1, XMN2) hands back part of the current that the diode takes. At tt and
ss_cold the net has 42 and 39 uS and takes 36 to 51 ns to recover.

## Failure case

At ff_hot the falling step undershoots by 29.1 mV, rings back about 3 mV above its final value and
enters the 0.5 mV band at 30.0 ns. At tt and the slow corners neither edge goes past its final value
by more than 0.2 mV. Every corner is well inside the 80 ns row, but the fast corners' ring is what
the model misses (`doc/notes/model_settling.md`).

Holding each net at its operating point with an ideal source shows how much comes in through it:

| Run at ff_hot | Rise | Fall | Undershoot |
|---|---|---|---|
| As drawn | 23.9 ns | 30.0 ns | 29.1 mV |
| vcn held | 23.6 ns | 23.5 ns | 13.0 mV |
| vbp held | 23.2 ns | 29.8 ns | 24.4 mV |

About half of the undershoot comes in through vcn and a sixth through vbp. The rest is the loop's
own response.

## Why a capacitor does not help

A capacitor does not remove the charge that the output couples into a net. It lowers the kick in
proportion to the net's total capacitance and stretches the recovery by the same factor, to
(C + Cd)/G. Without it, the kick lands mostly in the slew, where the tail current and Cc set the
slope. With it, the recovery lands in the linear tail, where the output must stay within 0.5 mV.

On vcn, 0.5 to 8 pF puts the recovery's time constant at about 8 to 100 ns at ff_hot. With the
1.77 pF gate capacitor the undershoot at ff_hot halves, but the output then creeps into the band
from about 1 mV below, and the fall settles 14 ns later. At ff_cold the rise loses 19 ns. At tt,
ss_cold and ss_hot the tail happens to push the output the way it is already going and saves 3 to
5 ns, so the sign of the change depends on the corner. The small-signal loop hardly sees the
capacitor. At ff_hot the loop gain below 5 MHz moves by less than 0.05 dB, and the margin gains 1 to
3 degrees over the corners. The tail is a large-signal effect of the charge that the step leaves on
vcn. Only about 30 pF (about 4000 um² of MOS gate, 40 % of the core) pushes the tail out of the
window and matches the ideal hold.

vbp already recovers in 29 to 51 ns, and its kick does no harm. With vbp held ideal, tt and ss_cold
settle 2.4 to 6.4 ns later, which suggests that its recovery pushes the output the way it is going
during the tail. An ideal 4 pF to vdd cuts the kick to about a third and stretches the recovery to
130 to 170 ns, into the next edge. With the 3.2 pF gate capacitor the slow corners settle 2.2 to
4.6 ns later (ss_cold at 69.0 ns is the worst), while ff_hot gains 0.4 ns and 3.4 mV of undershoot.

Neither capacitor pays, even though the vcn one would fit in the empty corner below XM10 and XM11
without growing the outline. If the undershoot at ff_hot must come down, vcn needs more conductance
rather than capacitance. With XM9, XM10 and XM11 four times as wide (40 uA at tt, and 42 uA more
supply current at ff_hot), the fall at ff_hot settled in 25.4 ns with 17.1 mV of undershoot. At
twice the width it settled in 31.8 ns with 19.5 mV.

## Results

The candidates were a MOS capacitor on each net, with these device lines:

| Net | Device line | Capacitance at tt |
|---|---|---|
| vcn, in the core | `XCVN vss xota_vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=10 nf=4 ad=2.88 as=4.32 pd=26.32 ps=39.48` | 1.77 pF at 0.86 V |
| vbp, in the bias block | `XCBP vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=8 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32` | 3.21 pF at 1.25 V |

Both sit in strong inversion at every corner's operating point, and the kit's models give them no
DC gate current. Settling on the extracted core:

| Corner | As drawn, rise and fall | Undershoot | vcn 1.77 pF | Undershoot | vbp 3.21 pF | Undershoot |
|---|---|---|---|---|---|---|
| tt | 45.3, 41.4 ns | 0.13 mV | 42.2, 36.7 ns | 0.46 mV | 47.5, 44.5 ns | 0.03 mV |
| ss_cold | 65.9, 58.9 ns | 0.13 mV | 63.1, 55.8 ns | 0.28 mV | 69.0, 63.6 ns | 0.04 mV |
| ss_hot | 59.8, 54.8 ns | 0.10 mV | 56.6, 51.2 ns | 0.28 mV | 62.2, 57.9 ns | 0.03 mV |
| ff_cold | 31.3, 35.2 ns | 19.0 mV | 49.9, 47.0 ns | 8.6 mV | 32.0, 34.7 ns | 16.4 mV |
| ff_hot | 23.9, 30.0 ns | 29.1 mV | 45.4, 44.1 ns | 15.7 mV | 23.5, 29.8 ns | 25.7 mV |

The overshoot of the rising step is at most 0.42 mV as drawn, 1.04 mV with the vcn capacitor and
0.40 mV with the vbp capacitor, each at ff_hot. The phase margin over the two output levels, and the
lowest DC gain:

| Figure | As drawn | vcn 1.77 pF | vbp 3.21 pF |
|---|---|---|---|
| Phase margin, tt | 70.2 to 70.6 deg | 71.8 to 72.7 deg | 70.5 to 70.9 deg |
| Phase margin, ss_cold | 75.8 to 76.7 deg | 76.8 to 78.1 deg | 76.0 to 76.9 deg |
| Phase margin, ff_hot | 61.7 to 62.0 deg | 64.5 to 65.1 deg | 62.1 to 62.4 deg |
| DC gain, ff_hot | 69.98 dB | 69.98 dB | 69.98 dB |
| DC gain, ff_hot at 1.62 V | 67.48 dB | 67.48 dB | 67.48 dB |

The vbp capacitor does not upset the start-up. On the power-up bench every corner still reads
t_bias_us = 0 with the same currents, and vbp reaches its 2 % band 0.06 to 0.13 us later than
without it:

| Corner | bias_vbp_ua | bias_vbt_ua | vbp within 2 %, as drawn | With the vbp capacitor |
|---|---|---|---|---|
| tt | 9.84 | 0.205 | 1.03 us before the ramp ends | 0.96 us before |
| ss_cold | 6.92 | 0.182 | 0.86 us before | 0.73 us before |
| ss_hot | 10.00 | 0.176 | 1.10 us before | 1.01 us before |
| ff_cold | 9.99 | 0.248 | 0.89 us before | 0.83 us before |
| ff_hot | 14.24 | 0.241 | 1.15 us before | 1.08 us before |

The power-up bench reads only vbp and vbt, so the vcn capacitor was not run on it.

Sweeps with ideal capacitors on the extracted core, settling rise and fall in ns:

| Capacitor | ff_hot | Undershoot at ff_hot | tt | ss_cold |
|---|---|---|---|---|
| none | 23.9, 30.0 | 29.1 mV | 45.3, 41.4 | 65.9, 58.9 |
| vcn 0.5 pF | 36.2, 35.1 | 21.3 mV | not run | not run |
| vcn 1 pF | 42.5, 41.7 | 17.8 mV | 42.0, 35.6 | 63.5, 56.0 |
| vcn 2 pF | 45.4, 44.0 | 15.3 mV | 42.4, 36.9 | 63.1, 55.9 |
| vcn 4 pF | 41.1, 38.3 | 14.1 mV | 43.2, 38.4 | 63.7, 56.9 |
| vcn 8 pF | 35.0, 31.0 | 13.5 mV | not run | not run |
| vcn 16 pF | 23.5, 28.8 | 13.2 mV | not run | not run |
| vcn 32 pF | 23.5, 23.6 | 13.1 mV | not run | not run |
| vbp 1 pF | 23.7, 29.8 | 27.0 mV | not run | not run |
| vbp 2 pF | 23.6, 29.8 | 26.2 mV | 47.1, 44.1 | 68.4, 62.4 |
| vbp 4 pF | 23.5, 29.8 | 25.4 mV | 47.6, 44.7 | 69.2, 64.0 |
| vbp 8 pF | 23.4, 29.8 | 25.0 mV | not run | not run |

## Runs

All figures are from a state of the tree that landed in commit dfad63b, before vbp became the
core's own diode (commit f7219ac); the note on overload recovery has what that diode changed.

- As drawn, and the vbp capacitor: `signoff sim signoff/wurtrim.toml BENCH --corner CORNER` for the
  settling, stability, openloop and powerup benches, with `--at vdd=1.62` for the low supply. For the
  vbp capacitor, its device line was added to `netlist/wurtrim_bias.spice` after XMPA.
- The vcn capacitor: the run folders that those commands leave in
  `build/signoff/wurtrim.sim.BENCH/spec/BENCH/CORNER`, with its device line added to the extracted
  core in `cells.spice` and rerun with `ngspice -b run.sp`. The capacitor's own wiring is not in
  these runs.
- Ideal holds, ideal capacitor sweeps, the branch-current trials (`m=2` and `m=4` on the extracted
  XM9, XM10 and XM11) and the small-signal figures: scratch runs on copies of the same folders. The
  device capacitances are from an AC check of each device alone with the tt models. None of these
  runs were kept.
