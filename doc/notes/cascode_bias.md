# Cascode bias of the second stage

The second stage is XM6 (nfet_01v8_lvt w 640 l 0.5) under the cascode XM8 (nfet_01v8 w 200 l 0.5).
XM8's gate vcn is made by a 10 uA copy of vbp (XM9) running into XM10, a diode-connected replica of
XM8 at the same current density. The cascode node cas therefore sits level with XM10's source rep,
and whatever holds rep up decides how the bottom 0.4 V of the output range is shared between XM6
and XM8.

## Failure

rep used to sit on a res_high_po resistor (two pieces of 17 um at 0.69 um, about 16 kOhm). At 0.4 V
out, XM8 kept only 67 mV above its Vdsat at ff_hot and 99 mV at ss_hot, while XM6 kept 77 to 116 mV
over the corners.

## Cause

The bias current is about kT/q over a res_high_po resistor, which makes I*Rc PTAT. cas ran from
123 mV at ss_cold to 203 mV at ff_hot, 2.3 to 2.6 times XM6's Vdsat at every corner. Both Vdsats grow
with temperature (XM6's from 47 to 88 mV, XM8's from 63 to 130 mV). At the hot corners the extra
margin that the resistor gave XM6 was therefore taken from XM8.

## Fix

The resistor is replaced by XM11, an nfet_01v8 of w 1.05 l 0.5 under XM10 with its gate on vcn. XM11
runs in triode and forms a self-cascode with XM10. Near weak inversion, rep is then a few kT/q set by
the ratio of the two devices' W/L, which is how XM6's Vdsat behaves at its gm/ID of 21. cas follows
XM6 without the PTAT multiple, and XM6's margin at 0.4 V out now spans 69 to 93 mV instead of 77 to
116 mV. We chose the width so that XM6 and XM8 keep about the same margin at ff_hot, where XM8 has
least. XM6's margin falls by about 11 mV for each 10 % of extra width.

XM11 is a regular device like XM10 on purpose. With an LVT device in its place, the gap of about
110 mV between the two thresholds enters the self-cascode's voltage, which then climbs with
temperature much faster than XM6's Vdsat (XM6's margin spread over 63 to 133 mV at w 0.5). We also
tried an LVT replica of XM6 at its current density with its gate on n1. Its current then fights
XM9's, and cas moved by hundreds of millivolts from corner to corner. A replica biased from its own
diode-connected copy of XM6 tracked about as well as XM11 (84 to 98 mV), but it needs 10 uA and two
devices more and has more mismatch. These trials were scratch runs of the sizing script's operating
point on the schematic and were not kept.

The stack is a diode load on XM9's current and has no zero-current state of its own. At power-up,
vcn comes within 2 % of its final value before the 10 us supply ramp ends at tt, ss_cold, ss_hot and
ff_hot (a scratch transient on the schematic of the state that landed in commit dfad63b).

## Results

Headroom (Vds - Vdsat) from `python3 gmid/size.py --tables build/gmid`, the script of the state that landed in commit dfad63b,
run on the netlists of commit 32fa186 (with `--netlist`) and of that state:

| Corner | Output | XM6 before | XM6 after | XM8 before | XM8 after |
|---|---|---|---|---|---|
| tt | 0.4 V | 94 mV | 80 mV | 152 mV | 166 mV |
| tt | 0.9 V | 105 mV | 92 mV | 648 mV | 662 mV |
| ss_cold | 0.4 V | 77 mV | 74 mV | 215 mV | 218 mV |
| ss_cold | 0.9 V | 87 mV | 85 mV | 710 mV | 713 mV |
| ss_hot | 0.4 V | 105 mV | 93 mV | 99 mV | 111 mV |
| ff_cold | 0.4 V | 86 mV | 69 mV | 195 mV | 211 mV |
| ff_hot | 0.4 V | 116 mV | 91 mV | 67 mV | 93 mV |
| ff_hot | 0.9 V | 130 mV | 104 mV | 563 mV | 589 mV |
| ff_hot, 1.62 V | 0.4 V | 107 mV | 88 mV | 80 mV | 99 mV |
| ff_hot, 1.62 V | 0.9 V | 121 mV | 102 mV | 575 mV | 595 mV |

Over 30 mismatch samples at 0.4 V out (scratch runs, schematic), XM8's lowest margin at ff_hot rose
from 31 to 73 mV, and the standard deviation of XM6's margin fell from 10 to 5 mV at tt and ff_hot.

Benches on the extracted core, `signoff sim signoff/wurtrim.toml BENCH --corner tt,ss_cold,ff_hot`
and `--corner ff_hot --at vdd=1.62` for openloop, stability and settling, at commits 32fa186 (before)
and the state of dfad63b (after):

| Corner | Run | Gain at 0.4 V out | Lowest gain | Phase margin | Settling rise, fall | Undershoot |
|---|---|---|---|---|---|---|
| tt | before | 71.96 dB | 71.45 dB | 69.2 to 69.6 deg | 44.6 ns, 35.8 ns | 1.57 mV |
| tt | after | 71.87 dB | 71.40 dB | 70.2 to 70.6 deg | 45.3 ns, 41.4 ns | 0.13 mV |
| ss_cold | before | 71.77 dB | 70.47 dB | 74.5 to 75.2 deg | 66.2 ns, 58.9 ns | 0.05 mV |
| ss_cold | after | 71.75 dB | 70.46 dB | 75.8 to 76.7 deg | 65.9 ns, 58.9 ns | 0.13 mV |
| ff_hot | before | 69.97 dB | 69.97 dB | 61.3 deg | 28.9 ns, 25.7 ns | 32.5 mV |
| ff_hot | after | 69.98 dB | 69.98 dB | 61.7 to 62.0 deg | 23.9 ns, 30.0 ns | 29.1 mV |
| ff_hot, 1.62 V | before | 67.54 dB | 67.54 dB | 61.0 to 61.1 deg | 31.4 ns, 35.5 ns | 34.8 mV |
| ff_hot, 1.62 V | after | 67.48 dB | 67.48 dB | 61.8 deg | 29.8 ns, 32.5 ns | 29.7 mV |

The DC gain at 0.4 V out did not rise. At ff_hot, XM8's gm/gds went from 19.6 to 26.1, but XM6's
fell from 31.9 to 26.4 as its margin shrank, and the cascoded output resistance hardly changed. It is
far above the divider's 16 kOhm either way, and at ff_hot with 1.62 V the figure is set by the first
stage (A1 is 28.1 dB in the sizing script). A scratch sweep at ff_hot with vcn held by an ideal
source on the schematic gave 69.9 to 70.0 dB for XM6 margins of 79 to 128 mV, 69.6 dB at 54 mV and
68.7 dB at 29 mV. XM6 cannot give XM8 much more than it does now.

The falling step at ff_hot still undershoots by about 29 mV. With vcn held by an ideal source, the
same scratch runs gave 4 to 6 mV, which puts most of it down to out coupling into vcn through XM8
while the output slews. A bypass capacitor on vcn would reduce it. We left it out because every corner settles well
inside the 80 ns row, the slowest being ss_cold at 65.9 ns.

`signoff run signoff/wurtrim_core.toml` on the state that landed in commit dfad63b ended SIGNOFF PASS, with the core's loop
margin at 62.7 degrees or more (ff_cold).
