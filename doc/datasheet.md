# Wurtrim datasheet

Trimmed single-ended driver amplifier for SKY130 (sky130A), gain 2, for the sampling input of a 10-bit
ADC.

Every figure below names the run that made it and the netlist it was read on. "Extracted" means the
core `wurtrim_core` as drawn, extracted by Magic with capacitance only, with the bias block and the
divider as schematics with estimated wire loads; "schematic" means all three blocks as schematics;
"model" means the Verilog-A model of the core (`doc/model.md`) on the schematic bias block and divider.
The runs:

- **W**: `signoff run signoff/wurtrim.toml`, whole, at commit 277e491: every row at the five corners
  of the specification (tt 1.8 V 27 C; ss_cold and ss_hot 1.62 V at -40 C and 105 C, resistors and
  capacitors high; ff_cold and ff_hot 1.98 V at -40 C and 105 C, low), the trim rows over 30 fixed-seed
  mismatch samples at tt, ss_hot and ff_cold, each read at 1.62 V and 1.98 V and at -40 C and 105 C
  after a trim at 27 C and 1.8 V. Extracted.
- **C**: `signoff run signoff/wurtrim_core.toml` at commit 527719d: DRC, LVS, extraction and the core's
  own phase margin (61.1 degrees at worst, ff_hot, with ideal bias currents). Layout.
- **S**: `signoff sim signoff/wurtrim.toml trim --corner tt --samples 300` (the recipe of
  `make trim-samples`) at commit 527719d. Extracted. Recorded in `doc/trim_samples.md`.
- **R**: `make model-records` at commit 527719d: the model fitted at tt, over all 64 trim codes and a
  100-step train. Model, with the extracted core at twelve codes.
- **X**: `make crossings` at commit e39ba5a: six crossings of process, supply, temperature and
  passives (`doc/crossings.md`). Extracted.

## What it is

Wurtrim buffers a resistive bridge sensor into a sampling ADC: it takes 0.2 V to 0.45 V at its input
and drives twice that, 0.4 V to 0.9 V, into the ADC's 2 pF sampling capacitor, settling to 0.1 %
within 80 ns. It is a two-stage Miller OTA (an LVT PMOS input pair on an LVT NMOS mirror, a cascoded
common-source second stage with a MIM Miller capacitor and a res_high_po nulling resistor) in a
non-inverting loop closed by a res_high_po divider of gain 2, biased by a beta multiplier with its
own start-up. A 6-bit sign-magnitude current DAC injects into the first stage's load to trim the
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

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| vin | input | 0.2 V to 0.45 V, from a source of up to 1 kOhm |
| vout | output | 2 x vin, 0.4 V to 0.9 V, into 2 pF |
| trim5 | input | trim sign, static CMOS level: 1 raises the output, 0 lowers it |
| trim4..trim0 | input | trim magnitude, static CMOS levels, trim4 the MSB; magnitude 0 of either sign injects nothing |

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

## Electrical characteristics

Input steps through 1 kOhm with 1 ns edges, 2 pF load, the trim at code 0 unless said. Minimum and
maximum are over the five corners of run W (the corner named); typical is tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Run, netlist |
|---|---|---|---|---|---|---|---|
| Feedback ratio fb/vout (gain 1/ratio) | over 300 mismatch samples at tt | 0.49808 | 0.49995 (mean) | 0.50186 | V/V | | S, extracted |
| Settling to 0.1 %, rising | 0.4 V to 0.9 V output step | 28.7 (ff_cold) | 44.6 | 66.2 (ss_cold) | ns | 80 max | W, extracted |
| Settling to 0.1 %, falling | 0.9 V to 0.4 V | 25.7 (ff_hot) | 35.8 | 58.9 (ss_cold) | ns | 80 max | W, extracted |
| Overshoot, rising step | past the final value | 0.05 (ss_hot) | 0.07 | 0.94 (ff_hot) | mV | | W, extracted |
| Undershoot, falling step | past the final value | 0.03 (ss_hot) | 1.6 | 32.5 (ff_hot) | mV | | W, extracted |
| Steepest slope, rising | on the settling step | 33.2 (ss_cold) | 49.7 | 69.7 (ff_hot) | V/us | | W (model bench), extracted |
| Steepest slope, falling | on the settling step | 36.1 (ss_cold) | 51.1 | 68.4 (ff_hot) | V/us | | W (model bench), extracted |
| Loop phase margin | gain 2, 2 pF, 0.4 V and 0.9 V out | 61.3 (ff_hot) | 69.2 | 75.2 (ss_cold) | deg | 55 min | W, extracted |
| Loop crossover | same | 15.9 (ss_cold) | 19.9 | 27.7 (ff_cold) | MHz | | W, extracted |
| Open-loop DC gain | lowest of 0.4, 0.65 and 0.9 V out | 70.0 (ff_hot) | 71.5 | 71.5 (ff_cold) | dB | 65 min | W, extracted |
| Open-loop DC gain at 1.62 V | ff_hot, 0.2 V in | | 67.5 | | dB | 65 min | W, extracted |
| Input offset before trim | at 27 C, 1.8 V, 30 samples a corner | -4.38 (ff_cold) | | 3.36 (ff_cold) | mV | | W, extracted |
| Input offset after trim | over mismatch, 1.62 to 1.98 V, -40 to 105 C | | 0.39 | 0.50 (ss_hot, -40 C, 1.98 V) | mV, magnitude | 1.5 max | W, extracted |
| Trim range left over the untrimmed offset | same | 13.25 (ss_hot) | | | mV | 0 min | W, extracted |
| Trim full scale, each sign | no mismatch | 18.03 (ss_hot) | 18.6 | 19.23 (ff_hot) | mV | 15 min | W, extracted |
| Trim LSB | over 30 samples a corner | 0.570 (tt) | 0.60 | 0.659 (ff_cold) | mV | | W, extracted |
| Supply current | tt, from a transient | | 0.472 | | mA | 1.2 max | W, extracted |
| Core supply current | the core alone, by corner | 0.319 (ss_cold) | 0.453 | 0.655 (ff_hot) | mA | | W (model bench), extracted |
| Bias start-up | bias within 2 % after a 10 us supply ramp ends | | 0 | 0 | us | 2 max | W, schematic bias |
| Input noise density at 1 MHz | source resistor excluded | 14.5 (ff_cold) | 18.9 | 23.0 (ss_hot) | nV/rtHz | 15 max, stretch | W, extracted |
| Supply rejection at 1 MHz | output-referred | 34.4 (ss_hot) | 36.4 | 38.8 (ff_cold) | dB | 40 min, stretch | W, extracted |
| Input capacitance at vin | in the loop, at the crossover | 506 (ff_cold) | 529 | 553 (ss_hot) | fF | | W (model bench), extracted |
| Output resistance of the core | at the crossover | 360 (ff_hot) | 400 | 460 (ss_cold) | Ohm | | W (model bench), extracted |

The noise and supply-rejection rows are the specification's stretch rows and are not met; they gate
nothing. Supply current is the specification's row at tt alone; the core's own current at the other
corners is what the model bench reads from its DC point.

## Curves

All generated by `make plots` (`python3 -m wurtrim.plots`), which runs the model, noise and psrr
benches through `signoff sim` at commit 69b9337 on the extracted core and reads runs S and R.

![Step response](step_response.png)

The settling step at tt, ss_cold and ff_hot, extracted core (solid) and model (dashed).

![Loop gain](loop_gain.png)

Tian's loop gain at 0.325 V in, tt, extracted core and model.

![Offset against the trim code](trim_offset.png)

Offset against the code at tt: the model over all 64 codes (run R) and the extracted core at twelve.

![Input noise](noise.png) ![Supply rejection](psrr.png)

Input-referred noise density and output-referred supply rejection at tt, extracted core.

![Trimmed offset over 300 samples](trim_samples.png)

The trimmed offset of 300 mismatch samples at tt (run S): at the trim, and the worst of the four
readings at the ends of supply and temperature.

## Trim procedure for the tester

1. Power the IP and let the supply settle; the bias starts within the supply ramp at every corner
   (run W, `powerup`).
2. Hold vin at 0.325 V (the middle of the input range) from a source of 1 kOhm or less, at 27 C and
   1.8 V, with the trim pins at code 0 (all low).
3. Read the offset as Vout/2 - Vin. The reading includes the divider's ratio error, which the trim
   cancels at this input. Wait for the output to settle (tens of microseconds is ample; the loop
   settles in under 0.1 us and the bias in under 2 us).
4. The sign of that reading picks the sign bit: a positive offset takes sign 0 (trim5 low), which
   lowers the output; a negative one takes sign 1.
5. Search the magnitude from its MSB, one reading a bit: set the bit, read, and keep it if the
   reading has the same sign as the first one (the correction has not yet gone past zero).
6. Of the six codes read, blow the fuses for the one with the smallest |reading|.

That is six readings in all. `python3 -m wurtrim.trim --netlist FILE` runs the same procedure in
simulation on any netlist of the blocks (`make trim`), and the trim row of run W runs it on every
mismatch sample before reading the offset at the ends of supply and temperature. One LSB is 0.56 to
0.66 mV at the input (runs S and W), so the residual at the trim is within about half an LSB (run S:
-0.31 mV to +0.32 mV), and it grows to at most 0.52 mV over supply and temperature (run S; 0.50 mV in
run W). The code magnitude used by 300 samples at tt stays at 8 or less of 31 (run S), so the range
covers the mismatch about three times over.

## Application notes

- **Source.** The input pin presents about 0.5 pF in the loop (run W), so a 1 kOhm source adds a
  pole near 300 MHz, well above the loop's crossover. Sources above 1 kOhm were not simulated.
- **Load.** The rows hold with 2 pF at vout; other loads were not simulated. The divider
  (2 x 8 kOhm) is inside the IP and is the output's only DC load, so an external DC load would lower
  the open-loop gain, whose lowest figure is 67.5 dB at ff_hot and 1.62 V (run W) against the 65 dB
  row. The phase margin with 2 pF is 61.3 degrees at its worst (ff_hot, run W); a larger load
  capacitance lowers the second pole and with it the margin.
- **Supply.** Supply rejection is only 34 to 39 dB at 1 MHz (run W), so the supply should be quiet
  during the ADC's sampling; the current draw is static (0.47 mA at tt).
- **Trim pins.** Tie them to static levels (fuses or a register outside the IP); they are read
  continuously and are not latched. Changing the code moves the offset by up to 19 mV.
- **Settling margin.** The slowest corner, ss_cold with 1.62 V, settles in 66.2 ns of the 80 ns
  (run W); no crossing of run X took longer.
- **Model.** `model/wurtrim_core.va` can stand for the core in system simulation: its phase margin is
  0.4 to 2.2 degrees above the transistors' and its settling time is within 13.1 % at tt, ss_cold
  and ss_hot but 16.7 % short at ff_cold and 30.9 % long at ff_hot (run W). The specification's 15 %
  row is not met at the fast corners (`signoff/pending`, `doc/notes/model_settling.md`).

## Layout

![Layout of wurtrim_core](wurtrim_core_layout.png)

The drawn block is the core `wurtrim_core` (the OTA and the trim DAC), 145.0 um x 69.9 um
(10136 um^2), drawn by `layout/wurtrim_core.tcl` from the kit's device generators: the input pair as
a common centroid with dummies, the mirror interdigitated, Cc and Rz beside the second stage, and the
DAC's 6 x 10 unit array with dummies, each block in its guard rings. DRC is clean in Magic and in the
kit's KLayout deck, LVS matches, and the extraction adds 1.39 pF of wiring capacitance (run C). Every
port is labelled on metal at the cell's edge: vdd and vss on metal1 rails, vbp and out on the left
edge (metal2 and metal3), inp and inn on metal3, vbt and trim5..trim0 on metal2.

The bias block `wurtrim_bias` and the divider `wurtrim_divider` are not drawn in this release: they
are delivered as schematics (with estimated wire loads in simulation), so the chip team draws them,
or takes a later release that does. The divider's resistors are sized at a width that Magic's
res_high_po generator draws (2.85 um).
