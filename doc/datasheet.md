# Wurtrim datasheet

Trimmed single-ended driver amplifier for SKY130 (sky130A), gain 2, for the sampling input of a 10-bit
ADC.

## What it is

Wurtrim buffers a resistive bridge sensor into a sampling ADC: it takes 0.2 V to 0.45 V at its input
and drives twice that, 0.4 V to 0.9 V, into the ADC's 2 pF sampling capacitor, settling to 0.1 %
within 80 ns. It is a two-stage Miller OTA (an LVT PMOS input pair on an LVT NMOS mirror, a cascoded
common-source second stage with a MIM Miller capacitor and a res_high_po nulling resistor) in a
non-inverting loop closed by a res_high_po divider of gain 2 with a 0.2 pF lead capacitor across its
top half, biased by a beta multiplier with its own start-up, which feeds the core's own vbp diode with
40 uA. A 6-bit sign-magnitude current DAC injects into the first stage's load to trim the
input offset. The trim pins are static levels, set once from the chip's fuses after the tester has
found the code; the IP has no clock, no register and no other on-chip logic.

```
                +-----------------+  vbp  +------------------------------+
  vdd --------->| wurtrim_bias    |------>| wurtrim_core                 |
                | beta multiplier |  vbt  |  wurtrim_ota: LVT pair,      |   vout
                | start-up        |------>|  NMOS mirror, CS stage,      |---------+----> 2 pF (ADC)
                | CTAT branch     |       |  Cc and Rz                   |         |
                +-----------------+       |  wurtrim_trimdac into n1/n2  |    +----+----------+
                                          +------------------------------+    | wurtrim_divider |
  vin ------------------------------------> inp      inn <---- fb ------------+ 2 x 8 kOhm      |
                                                          ^                   +----+------------+
                                             trim5..trim0 (static code)            vss
```

## Pins of the IP

The whole IP is the drawn cell `wurtrim`, 245.3 um x 72.9 um (17882 um^2) with its origin at the
lower left corner. Its GDS and LEF are not delivered as files: `make layout` draws every block and
the top cell with Magic from the scripts in `layout/` and the kit's device generators, into
`build/layout/wurtrim.gds`, and writes the LEF abstract `build/layout/wurtrim.lef` in the same run
(`make lef`). Every signal pin is a 0.5 um stub on metal at the bottom edge, and the supplies are
met4 straps across the whole width. The layers and rectangles below are the LEF's, printed by
`python3 layout/pins.py --lef build/layout/wurtrim.lef` at commit 81ec056. The levels and loads are
from run W, and the supply current at the other corners from run P.

| Pin | Direction | Level | Current or load | Layer | Rectangle x1, y1, x2, y2 (um) |
|---|---|---|---|---|---|
| vdd | inout, power | 1.62 V to 1.98 V | 0.533 mA at tt, 0.360 mA (ss_cold) to 0.795 mA (ff_hot) | met4 | 0.00, 70.90, 245.30, 72.90 |
| vss | inout, ground | 0 V | returns the same | met4 | 0.00, 3.00, 245.30, 5.00 |
| vin | input, analog | 0.2 V to 0.45 V | gate only; 0.27 to 0.38 pF is its gate-to-well part alone, and in the loop the gate-to-drain and wiring capacitance add to it | met3 | 153.15, 0.00, 153.45, 0.50 |
| vout | output, analog | 0.4 V to 0.9 V | drives the inner divider (16 kOhm with 0.2 pF across its top half) and up to 2 pF | met3 | 99.30, 0.00, 99.70, 0.50 |
| trim5 | input, signal | static vss or vdd | gate of one minimum inverter | met2 | 186.36, 0.00, 186.64, 0.50 |
| trim4 | input, signal | same | same | met2 | 196.36, 0.00, 196.64, 0.50 |
| trim3 | input, signal | same | same | met2 | 206.36, 0.00, 206.64, 0.50 |
| trim2 | input, signal | same | same | met2 | 216.36, 0.00, 216.64, 0.50 |
| trim1 | input, signal | same | same | met2 | 226.36, 0.00, 226.64, 0.50 |
| trim0 | input, signal | same | same | met2 | 236.36, 0.00, 236.64, 0.50 |

| Pin | Function |
|---|---|
| vin | the non-inverting input, from a source of up to 1 kOhm |
| vout | 2 x vin into the ADC's sampling capacitor |
| trim5 | trim sign: 1 raises the output, 0 lowers it |
| trim4..trim0 | trim magnitude, trim4 the MSB; magnitude 0 of either sign injects nothing |

The bias references vbp and vbt and the feedback tap fb are inner nets, strapped between the blocks
inside the cell. The blocks' own cells keep their pins as labels on metal, and `python3
layout/pins.py --gds build/layout/BLOCK.gds` prints them.

### Pins of the core `wurtrim_core`

The core (the OTA and the trim DAC) is the block that the model `model/wurtrim_core.va` stands for,
with the same ports; a team that wires the core to its own bias and feedback, or simulates with the
model, needs these. `make layout` draws it into `build/layout/wurtrim_core.gds` from
`layout/wurtrim_core.tcl`; the cell is 145.0 um x 69.9 um with its origin at the lower left corner.
Layers and label places were printed by `python3 layout/pins.py --gds build/layout/wurtrim_core.gds`
at commit 81ec056. Currents, levels and the load on vbp are the model cards' values
(`model/wurtrim_core_cards.lib`, fitted on the extracted blocks at commit 84433ae) at tt and at the
corners named; the unit current is from run W.

| Port | Direction | Level | Current or load | Layer | Label at x, y (um) | Edge |
|---|---|---|---|---|---|---|
| vdd | supply | 1.62 V to 1.98 V | 0.514 mA at tt, 0.345 mA (ss_cold) to 0.769 mA (ff_hot), the vbp diode's current included | met1 | 2.00, 68.90 | top rail |
| vss | supply | 0 V | returns all but the vbp diode's current, which leaves through vbp | met1 | 2.00, 1.00 | bottom rail |
| inp | input | 0.2 V to 0.45 V | gates of XM2 (w 140 l 2) | met3 | 53.00, 0.25 | bottom |
| inn | input | follows inp (the divider's tap) | gates of XM1, as inp | met3 | 51.00, 0.25 | bottom |
| out | output | 0.4 V to 0.9 V | drives the divider (16 kOhm) and 2 pF; XM7's source is 0.406 mA at tt, 0.272 mA (ss_cold) to 0.610 mA (ff_hot) | met3 | 0.25, 49.00 | left |
| vbp | current sink | the core's own diode XM12: 0.540 V at tt, 0.313 V (ss_cold) to 0.761 V (ff_hot) | sink 40.7 uA at tt, 27.4 uA (ss_cold) to 60.8 uA (ff_hot) from it; 1.08 to 1.14 pF of gates on it | met2 | 0.25, 62.28 | left |
| vbt | input | from the bias block's diode XMPT: 0.42 V (ss_cold) to 0.95 V (ff_hot) with 0.45 V in and the full-scale code (`doc/notes/vbt_reference.md`) | no DC current (gates of the DAC's unit sources); the bias block's 2 uA at tt sets it, 0.205 uA a unit (0.182 to 0.240 uA) | met2 | 144.25, 0.25 | bottom right |
| trim5..trim0 | input | static vss or vdd | gate of one minimum inverter each | met2 | 86.20, 96.20, ... 136.20 for trim5 to trim0, at y 0.25 | bottom |

## Operating conditions

| Condition | Min | Max | Unit |
|---|---|---|---|
| Supply vdd | 1.62 | 1.98 | V |
| Temperature | -40 | 105 | C |
| Input vin | 0.2 | 0.45 | V |
| Source resistance | | 1 | kOhm |
| Load capacitance at vout | | 2 | pF |
| Trim pins | static vss or vdd | | |

The rows are held at the five corners of run W. Run X adds six crossings that pair the other way:
fast transistors at 105 C with 1.62 V, and slow and fast transistors with the resistors and
capacitors at the other end, at both ends of temperature (`doc/crossings.md`); no row was missed
there.

## Runs behind the figures

Every figure below names the run that made it and the netlist it was read on. "Blocks extracted"
means each of the three drawn blocks (`wurtrim_bias`, `wurtrim_core`, `wurtrim_divider`) extracted by
Magic with capacitance only and wired by the top netlist; "whole extraction" means the drawn top cell
`wurtrim`, extracted flat with the straps between its blocks; "model" means the Verilog-A model of the
core (`doc/model.md`) in place of its transistors. The runs:

- **W**: `signoff run signoff/wurtrim.toml`, whole, at commit 81ec056: every row at the five corners
  of the specification (tt 1.8 V 27 C; ss_cold and ss_hot 1.62 V at -40 C and 105 C, resistors and
  capacitors high; ff_cold and ff_hot 1.98 V at -40 C and 105 C, low), the trim rows over 30 fixed-seed
  mismatch samples at tt, ss_hot and ff_cold, each read at 1.62 V and 1.98 V and at -40 C and 105 C
  after a trim at 27 C and 1.8 V. Blocks extracted. Its model row comes from M.
- **M**: `signoff sim signoff/wurtrim.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` at commit
  84433ae, the model of the committed cards. Model against the extracted core.
- **T**: `signoff run signoff/wurtrim_top.toml` at commit 81ec056: DRC, LVS and extraction of the
  whole IP, the truth of its LEF, and the settling row at the five corners. Whole extraction.
- **B**, **D**, **C**: `signoff run` on `signoff/wurtrim_bias.toml`, `signoff/wurtrim_divider.toml` and
  `signoff/wurtrim_core.toml` at commit 81ec056: each block's DRC, LVS and extraction, with its own
  rows (the bias current and the bias loop's margin at the five corners, the divider's ratio over 30
  mismatch samples at tt, the core's phase margin with the drawn bias block and divider).
- **P**: `signoff sim signoff/wurtrim.toml supply --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` at commit
  e99ef66: the whole IP's supply current at every corner. Blocks extracted.
- **S**, **R**, **X**: `make trim-samples` (300 mismatch samples at tt, `doc/trim_samples.md`),
  `make model-records` (the model over all 64 trim codes and a 100-step train) and `make crossings`
  (six crossings of process, supply, temperature and passives, `doc/crossings.md`), at commit ada5084.

Commits 81ec056 to e99ef66 hold the same circuits and layouts; the later ones changed the model, its
cards, the tester's screen and documents.

## Electrical characteristics

Input steps through 1 kOhm with 1 ns edges, 2 pF load, the trim at code 0 unless said. Minimum and
maximum are over the five corners of run W (the corner named); typical is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run, netlist |
|---|---|---|---|---|---|---|---|
| Settling to 0.1 %, rising | 0.4 V to 0.9 V output step | 31.6 (ff_cold) | 35.5 | 61.7 (ss_cold) | ns | 80 max | W, blocks extracted |
| Settling to 0.1 %, falling | 0.9 V to 0.4 V | 29.3 (ff_hot) | 34.2 | 55.8 (ss_cold) | ns | 80 max | W, blocks extracted |
| Settling to 0.1 %, either edge | same, the whole IP as drawn | 29.8 | | 61.3 (ss_cold) | ns | 80 max | T, whole extraction |
| Settling to 0.1 %, full-scale trim codes | magnitude 31 of either sign, input moved by the code's offset | 27.8 (tt) | 27.8 to 40.2 | 69.1 (ss_cold, sign 0, rising) | ns | 80 max | W, blocks extracted |
| Overshoot, rising step | past the final value | 0.00 (ss_cold) | 0.08 | 6.3 (ff_hot) | mV | | W, blocks extracted |
| Undershoot, falling step | past the final value | 0.00 (ss_cold) | 0.62 | 24.0 (ff_hot) | mV | | W, blocks extracted |
| Overload recovery to 0.5 mV | input held at 0.9 V for 300 ns, output at its rail, then 0.325 V | 43.6 (ff_cold) | 69.0 | 106.3 (ss_cold) | ns | 100 max (the project's), missed | W, blocks extracted |
| Steepest slope, rising | on the settling step | 31.9 (ss_cold) | 51.1 | 75.0 (ff_hot) | V/us | | M (transistors), blocks extracted |
| Steepest slope, falling | on the settling step | 35.0 (ss_cold) | 51.6 | 71.1 (ff_hot) | V/us | | M (transistors), blocks extracted |
| Loop phase margin | gain 2, 2 pF, 0.4 V and 0.9 V out | 63.7 (ff_hot) | 71.9 to 72.5 | 78.3 (ss_cold) | deg | 55 min | W, blocks extracted |
| Loop gain margin | same | 11.2 (ff_hot) | 12.0 to 12.1 | 12.9 (ss_cold) | dB | 10 min (the project's) | W, blocks extracted |
| Loop crossover | same | 16.3 (ss_cold) | 21.1 to 21.8 | 29.8 (ff_cold) | MHz | | W, blocks extracted |
| Open-loop DC gain | lowest of 0.4, 0.65 and 0.9 V out | 69.4 (ff_hot) | 71.7 | 71.9 (ff_cold) | dB | 65 min | W, blocks extracted |
| Open-loop DC gain at 1.62 V | ff_hot, 0.2 V in | | 67.0 | | dB | 65 min | W, blocks extracted |
| Feedback ratio from the tester's gain reading | over 30 mismatch samples at each of tt, ss_hot and ff_cold | 0.4988 | | 0.5015 | V/V | 0.5 within 0.6 % (the tester's screen) | W, blocks extracted |
| Divider ratio error, Rtop/Rbottom - 1 | 30 mismatch samples at tt, mean plus three standard deviations of the magnitude (about 2.6 sigma of Rtop/Rbottom - 1) | | | 0.61 | % | 1.2 max (the project's) | D, divider extracted |
| Input offset before trim | at 27 C, 1.8 V, 30 samples a corner | -2.77 | | 4.94 | mV | | W, blocks extracted |
| Input offset after trim, at 0.325 V in | over mismatch, 1.62 to 1.98 V, -40 to 105 C | | | 0.41 (ss_hot, -40 C, 1.62 V) | mV, magnitude | 1.5 max | W, blocks extracted |
| Input offset after trim, at 0.2 V in | same, signed | -0.52 | | 0.62 | mV | | W, blocks extracted |
| Input offset after trim, at 0.45 V in | same, signed | -0.62 | | 0.58 | mV | | W, blocks extracted |
| Trim range left over the untrimmed offset | same | 11.4 (ff_cold) | | | mV | 0 min | W, blocks extracted |
| Trim full scale, each sign | no mismatch | 17.19 (ff_cold) | 18.0 to 18.2 | 19.40 (ss_cold) | mV | 15 min | W, blocks extracted |
| Trim LSB | over 30 samples a corner | 0.542 | 0.60 | 0.639 | mV | | W, blocks extracted |
| Supply current, the whole IP | from a transient, 0.325 V in | 0.360 (ss_cold) | 0.533 | 0.795 (ff_hot) | mA | 1.2 max at tt | W (tt), P (the other corners), blocks extracted |
| Core supply current | the core alone, by corner, the 40 uA of its vbp diode included | 0.345 (ss_cold) | 0.514 | 0.769 (ff_hot) | mA | | M, blocks extracted |
| Bias start-up | bias within 2 % after a 10 us supply ramp ends | | 0 | 0 | us | 2 max | W, blocks extracted |
| Bias current after start-up | through a w 4 copy of vbp | 6.90 (ss_cold) | 10.3 | 15.4 (ff_hot) | uA | 5.5 to 17 | W and B, bias extracted |
| Trim reference after start-up | through one DAC unit | 0.182 (ss_hot) | 0.205 | 0.240 (ff_cold) | uA | 0.15 to 0.29 | W, blocks extracted |
| Bias block's Vsg/R loop, phase margin | Tian's probe at XMB's gate, in the whole IP | 75.8 (ff_hot) | 82.6 | 87.0 (ss_cold) | deg | 55 min (the project's) | B, bias extracted |
| Input noise density at 1 MHz | source resistor excluded | 14.3 (ff_cold) | 18.7 | 22.9 (ss_hot) | nV/rtHz | 15 max, stretch | W, blocks extracted |
| Supply rejection at 1 MHz | input-referred: signal gain over supply gain | 41.0 (ss_hot) | 43.0 | 45.4 (ff_cold) | dB | 40 min, stretch | W, blocks extracted |
| Supply rejection at 1 MHz | output-referred: the supply's gain to vout | 35.0 (ss_hot) | 37.0 | 39.3 (ff_cold) | dB | | W, blocks extracted |
| Model settling against the transistors | both edges | 0.3 (ff_cold, falling) | 6.1, 13.4 | 13.4 (tt, falling) | % | 15 max | M, model against the extracted core |

The noise row is the specification's stretch row and is not met; it gates nothing. The overload
recovery is the project's own row and is missed at ss_cold after three recorded attempts
(`doc/notes/overload_recovery.md`); it stands in `signoff/pending`. The supply rejection follows
op-amp datasheets: the gain from vin to vout over the gain from vdd to vout, both in the same closed
loop at 1 MHz, so it is the output-referred figure plus the closed-loop gain of 2 (6.0 dB). Supply
current is the specification's row at tt alone; the worst over every corner is 0.795 mA, at ff_hot
with 1.98 V (run P).

## Curves

All generated by `make plots` (`python3 -m wurtrim.plots`), which runs the model, noise and psrr
benches through `signoff sim` at commit eca2517 with the blocks extracted and reads runs S and R.

![Step response](step_response.png)

The settling step at tt, ss_cold and ff_hot, transistors (solid, the blocks extracted) and model
(dashed).

![Loop gain](loop_gain.png)

Tian's loop gain at 0.325 V in, tt, transistors and model, with the crossover and the phase margin of
the transistors marked. The phase is wrapped into -360 to 0 degrees, so the margin is read from -180
degrees.

![Offset against the trim code](trim_offset.png)

Offset against the code at tt: the model over all 64 codes (run R) and the transistors, blocks extracted, at twelve.

![Input noise](noise.png) ![Supply rejection](psrr.png)

Input-referred noise density and input-referred supply rejection at tt, blocks extracted.

![Trimmed offset over 300 samples](trim_samples.png)

The trimmed offset of 300 mismatch samples at tt (run S): at the trim, and the worst of the four
readings at the ends of supply and temperature.

## Trim procedure for the tester

1. Power the IP and let the supply settle; the bias starts within the supply ramp at every corner
   (`powerup` in run W).
2. Hold vin at 0.325 V (the middle of the input range) from a source of 1 kOhm or less, at 27 C and
   1.8 V, with the trim pins at code 0 (all low).
3. Read the offset as Vout/2 - Vin. The reading includes the divider's ratio error, which the trim
   cancels at this input. Wait for the output to settle (tens of microseconds is ample; the loop
   settles in under 0.1 us and the bias in under 2 us).
4. The sign of that reading picks the sign bit: a positive offset takes sign 0 (trim5 low), which
   lowers the output; a negative one takes sign 1.
5. Search the magnitude from its MSB, one reading a bit: set the bit, read, and keep it if the
   reading has the same sign as the first one (the correction has not yet gone past zero).
6. Of the six codes read, take the one with the smallest |reading|.
7. With that code, read vout at vin = 0.2 V and at 0.45 V. The gain is the change of vout over
   0.25 V, and the feedback ratio its inverse.
8. Judge the part (below). A rejected part gets no fuses.
9. Blow the fuses for the code, power the part again, and read the offset at 0.325 V once more with
   the fused code. It must equal the reading of step 6 to within the tester's resolution and pass the
   same screen; otherwise the fuses did not take and the part is rejected.

That is eight readings before the fuses and one after. `python3 -m wurtrim.trim --netlist FILE`
(`make trim`) runs steps 2 to 8 in simulation on any netlist that defines the three blocks, writes
the code, the readings and the verdict to its result file, and exits with status 3 on a reject (1 on
an error). The trim row of run W runs it on every mismatch sample before reading the offset at the
ends of supply and temperature.

**Screen.** A part is rejected for any of these, each with its reason in the result file:

| Reject | Limit | Why |
|---|---|---|
| The trimmed reading | above 1.0 mV less 7 % of the correction (0.72 mV for a 4 mV correction) | after trim the offset must stay within the specification's 1.5 mV at every supply and temperature; 0.5 mV is kept for the amplifier's own drift, the supply and the change of gain, and 7 % of the correction for the DAC's drift over supply and temperature (at most 6.8 % over the 300 samples of run S) |
| The code | magnitude 31 of either sign | a full-scale code means the offset may lie beyond the trim range |
| The feedback ratio | more than 0.6 % from 0.5 | half the divider's ratio tolerance (the project's 1.2 % on Rtop / Rbottom - 1), so an open, shorted or mismatched divider is caught |

**Resolution of the reading.** One LSB is 0.542 to 0.639 mV at the input (run W), 1.1 to 1.3 mV at
vout. The search is exact only if each reading resolves the offset to well under half an LSB, so the
tester should read Vout/2 - Vin to 0.1 mV or better at the input: vout and vin each to about 0.1 mV,
or better, their difference directly, with vout halved by the tester and not by another divider. A
reading error e adds up to e to the residual, which is within half an LSB at the trim without it
(run S: -0.31 mV to +0.31 mV), and the budget of the specification's 1.5 mV row leaves about 1.0 mV of
room at its worst reading (0.51 mV, run S). The IP's own noise is no limit here: 18.7 nV/rtHz at 1 MHz
is a few microvolts over any meter's bandwidth.

The code magnitude used by 300 samples at tt stays at 11 or less of 31 (run S), so the range covers
the mismatch about three times over. Over those 300 samples the trimmed offset stays within 0.51 mV at
0.325 V in and within -0.77 mV to +0.82 mV at 0.2 V and 0.45 V in, at every supply and temperature, and
the screen rejects none of them (run S).

## Application notes

- **Source.** Each input gate presents 0.70 to 0.94 pF with the other nets held (the model bench's
  admittances of run M). In the loop the tail follows the inputs, so the source sees the gate-to-well
  part, 0.27 to 0.38 pF (the model's cgb_pair at the five corners), plus the pair's gate-to-drain and
  the vin wiring capacitance, which that figure leaves out. Sources above 1 kOhm were not simulated.
- **Load.** The rows hold with 2 pF at vout; other loads were not simulated. The divider
  (2 x 8 kOhm, with 0.2 pF across its top half) is inside the IP and is the output's only DC load, so an
  external DC load would lower the open-loop gain, whose lowest figure is 67.0 dB at ff_hot and 1.62 V
  (run W) against the 65 dB row. The phase margin with 2 pF is 63.7 degrees and the gain margin 11.2 dB
  at their worst (ff_hot, run W); a larger load capacitance lowers the second pole and both margins.
- **Supply.** Supply rejection is 41.0 to 45.4 dB input-referred at 1 MHz (run W), so the supply
  should be quiet during the ADC's sampling; the current draw is static (0.53 mA at tt).
- **Bias nets.** vbt is a high-impedance reference. vbp is the core's own 40 uA diode, stiff enough
  that the output's swing kicks it by 8 to 25 mV only during an overload and it recovers within a few
  ns (`doc/notes/overload_recovery.md`). Do not load either or run fast nets beside them.
- **Trim pins.** Tie them to static levels (fuses or a register outside the IP); they are read
  continuously and are not latched. Changing the code moves the offset by up to 19 mV.
- **Settling margin.** The slowest corner, ss_cold with 1.62 V, settles in 61.7 ns of the 80 ns with
  the blocks extracted (run W) and in 61.3 ns on the whole extraction (run T); at the full-scale trim
  codes it takes 69.1 ns.
- **Overload.** After the input has been driven beyond the range, the output is back within 0.5 mV
  in 44 to 69 ns at most corners and in 106 ns at ss_cold (run W), above the project's 100 ns.
- **Model.** `model/wurtrim_core.va` can stand for the core in system simulation, with the card of
  each corner in `model/wurtrim_core_cards.lib` and `model/example.sp` as the instance to copy. Its
  settling time is within 13.4 % of the transistors' at every corner and its phase margin within 1.9
  degrees (run M, `doc/model.md`).

## Layout

![Layout of the whole IP](wurtrim_layout.png)

The whole IP `wurtrim` is 245.3 um x 72.9 um (17882 um^2). `layout/wurtrim.tcl` places the three
drawn blocks and draws the straps between them: the bias block on the left with its top level with
the core's, the divider standing upright in a column between them next to the core's out pin, and the
core on the right. vbt and vbp run down the column's left side, out down its right side to the vout
pin, and fb from the divider's foot along the channel under the core to inn. The blocks' supply rails
are joined in metal1 and tied up through via stacks of 16 or more cuts to two met4 straps. Each
block is drawn by its own short script from the kit's device generators, and every script sources
the same small file of drawing helpers (`layout/draw.tcl`).

| Block | Cell | Size (um) | Area (um^2) | Matching |
|---|---|---|---|---|
| Bias | `wurtrim_bias` | 71.8 x 55.6 | 3992 | the beta multiplier's 1:8 pair as a common centroid with dummies (D B A B B A B D); the 40 uA sink XMS above it, centred on XMN1's fingers with end dummies; each mirror's reference beside its copies; XRB in five and XRC in ten equal series segments |
| Core | `wurtrim_core` | 145.0 x 69.9 | 10136 | the input pair ABBA over BAAB and the mirror load D A B B A A B B A D, both common centroids with dummies; the vbp diode XM12 in the row of XM5, XM7 and XM9 with their 4 um fingers; Cc and Rz beside the second stage; the DAC's 6 x 10 unit array with dummies |
| Divider | `wurtrim_divider` | 51.56 x 24.3 | 1253 | each resistor four equal units in series, interleaved D B A A B A B B A D, with equal strap lengths for both; Cf past the end of the row, its top plate on fb |

The picture is generated from the GDS by `layout/render.py` (`make layout-png`), with its axes in
microns, and `doc/wurtrim_core_layout.png` shows the core alone with its inner blocks named.

### Keep-out and supply straps

The LEF abstract obstructs met1, met2, met3, met4 and met5 over the whole outline, pins excepted, so
a chip router must not run any wire over the IP: Cc's top plate, fb, nz and the bias nets lie under
it, and a single met5 wire across the OTA was found to move the settled output by 13 mV. No metal layer
is free over the outline. The signal pins are 0.5 um stubs on the bottom edge; route to them from
below. The supplies are two met4 straps across the whole width, which the chip's power grid lands on:

| Pin | Layer | Rectangle x1, y1, x2, y2 (um) |
|---|---|---|
| vdd | met4 | 0.00, 70.90, 245.30, 72.90 |
| vss | met4 | 0.00, 3.00, 245.30, 5.00 |

Drop vias from met5 onto these straps anywhere along them. Each strap's via stack into the blocks is
sized for the whole IP's 0.80 mA at ff_hot against the kit's limits derated to 105 C
(`doc/notes/top_level_drawing.md`), and every via on the output, cascode and supply paths inside the
blocks is listed with its current in `doc/notes/layout_currents.md`.

### What was checked

Every run above is clean in DRC (Magic's full rules and the kit's KLayout deck) and matches in LVS,
and the LEF is true of the layout (run T). Extraction finds 1.85 pF of wiring capacitance in the
whole IP, of which the blocks hold 0.35 pF (bias), 1.40 pF (core) and 0.04 pF (divider), and the
straps between them about 0.06 pF (runs T and C). Signoff does not check everything, and says so:

- antenna rules are not run;
- density rules are not run, because no cell is marked as a finished tile;
- the blocks' and the whole IP's own runs simulate no mismatch (the trim rows of run W hold the
  extracted blocks over 30 mismatch samples at three corners, and run D the divider at tt);
- voltages across devices are not checked;
- the extraction is capacitance only, so wire resistance is not in any figure.
