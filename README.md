# Wurtrim

Wurtrim is a trimmed single-ended driver amplifier IP for SKY130 (sky130A). It buffers a resistive
bridge sensor into a 10-bit sampling ADC with a closed-loop gain of 2, driving the ADC's 2 pF sampling
capacitor, from 1.62 V to 1.98 V and from -40 C to 105 C. Its main figure is settling: a 0.4 V to
0.9 V output step settles to 0.1 % within 80 ns. A 6-bit sign-magnitude current DAC trims its offset,
and the chip's tester finds the code with a binary search (`make trim`). The datasheet for the chip
team that places it is `doc/datasheet.md`.

The IP has no on-chip logic: its trim pins are static levels from the chip's fuses, with no clock,
register or state machine behind them, so the logic items of the sign-off check (a self-checking
logic bench, a reset test, the digital flow and a logic fault) do not apply.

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

## Results

The figures below come from five whole runs over the five corners of the specification, all at
commit 81ec056. `signoff run signoff/wurtrim.toml` holds every row of the specification with each
of the three blocks as its drawn layout, extracted by Magic with capacitance only and wired by the
top netlist (signoff's table says "configured" for these netlists), and the project's own rows for a
part away from its nominal point. `signoff run signoff/wurtrim_top.toml` extracts the whole IP as
drawn, with the straps between its blocks, and holds the settling row on it and its LEF to the
layout. The blocks' own runs (`wurtrim_bias.toml`, `wurtrim_core.toml`, `wurtrim_divider.toml`) hold
each drawn block to DRC and LVS and to its own rows. The worst corner is named. Trim rows are the
worst of 30 mismatch samples at tt, ss_hot and ff_cold, each read at 1.62 V and 1.98 V and at -40 C
and 105 C after a trim at 27 C and 1.8 V. The model's row compares the Verilog-A model with the
extracted core.

| Row | Limit | Worst (where) | Typical (tt) | Run (signoff run on) | Netlist | Status |
|---|---|---|---|---|---|---|
| Settling to 0.1 %, typical corner | 80 ns max | 35.5 ns (tt, rising) | 35.5 ns | `wurtrim.toml` | blocks extracted | met |
| Settling to 0.1 %, every corner | 80 ns max | 61.7 ns (ss_cold, rising) | 35.5 ns | `wurtrim.toml` | blocks extracted | met |
| Settling to 0.1 %, every corner, the whole IP as drawn (the project's row) | 80 ns max | 61.3 ns (ss_cold) | | `wurtrim_top.toml` | whole extraction | met |
| Settling to 0.1 % at both full-scale trim codes (the project's row; 70 ns aimed for) | 80 ns max | 69.1 ns (ss_cold, sign 0, rising) | 40.2 ns | `wurtrim.toml` | blocks extracted | met |
| Overload recovery to 0.5 mV after the input is held at 0.9 V (the project's row) | 100 ns max | 106.3 ns (ss_cold) | 69.0 ns | `wurtrim.toml` | blocks extracted | missed, pending after three attempts |
| Phase margin, outputs 0.4 V and 0.9 V | 55 deg min | 63.7 deg (ff_hot) | 71.9 deg | `wurtrim.toml` | blocks extracted | met |
| Gain margin, outputs 0.4 V and 0.9 V (the project's row) | 10 dB min | 11.2 dB (ff_hot) | 12.0 dB | `wurtrim.toml` | blocks extracted | met |
| Open-loop DC gain, outputs 0.4 to 0.9 V | 65 dB min | 69.4 dB (ff_hot) | 71.7 dB | `wurtrim.toml` | blocks extracted | met |
| Open-loop DC gain at ff_hot and 1.62 V (the project's row) | 65 dB min | 67.0 dB | | `wurtrim.toml` | blocks extracted | met |
| Offset after trim, over mismatch, supply and temperature | 1.5 mV max | 0.41 mV (ss_hot, -40 C, 1.62 V) | | `wurtrim.toml` | blocks extracted | met |
| Trim range left over the untrimmed offset | 0 mV min | 11.4 mV (ff_cold, -40 C, 1.98 V) | | `wurtrim.toml` | blocks extracted | met |
| Trim range of each sign | 15 mV min | 17.2 mV (ff_cold) | 18.0 mV | `wurtrim.toml` | blocks extracted | met |
| Bias within 2 % after the supply ramp | 2 us max | 0 us (settled before the ramp ended, every corner) | 0 us | `wurtrim.toml` | blocks extracted | met |
| Bias current after power-up (the project's row) | 5.5 to 17 uA | 6.90 uA (ss_cold), 15.4 uA (ff_hot) | 10.3 uA | `wurtrim.toml`, `wurtrim_bias.toml` | blocks extracted; bias alone in its own run | met |
| Trim reference after power-up (the project's row) | 0.15 to 0.29 uA | 0.182 uA (ss_hot), 0.240 uA (ff_cold) | 0.205 uA | `wurtrim.toml` | blocks extracted | met |
| Bias block's Vsg/R loop, phase margin (the project's row) | 55 deg min | 75.8 deg (ff_hot) | 82.6 deg | `wurtrim_bias.toml` | bias extracted | met |
| Supply current, typical | 1.2 mA max | | 0.533 mA | `wurtrim.toml` | blocks extracted | met |
| Model settling against the transistors | 15 % max | 13.4 % (tt, falling) | 13.4 % | `wurtrim.toml` | model against the extracted core | met |
| Noise at 1 MHz (stretch) | 15 nV/rtHz max | 22.9 nV/rtHz (ss_hot) | 18.7 nV/rtHz | `wurtrim.toml` | blocks extracted | missed, stretch |
| PSRR at 1 MHz, input-referred (stretch) | 40 dB min | 41.0 dB (ss_hot) | 43.0 dB | `wurtrim.toml` | blocks extracted | met, stretch |
| Core: phase margin with the drawn bias block and divider (the project's row) | 55 deg min | 63.7 deg (ff_hot) | 71.9 deg | `wurtrim_core.toml` | all three blocks extracted | met |
| Divider alone: ratio error, mean plus three standard deviations of the magnitude (about 2.6 sigma of Rtop/Rbottom - 1) over 30 samples at tt (the project's row) | 1.2 % max | 0.61 % | | `wurtrim_divider.toml` | divider extracted | met |
| Each block and the whole IP: DRC in Magic's full rules and the kit's KLayout deck, LVS | 0 errors, match | 0 errors, match | | each of the five | layout | met; antenna and density rules are not run |
| Whole IP: LEF abstract true of its layout | true | true | | `wurtrim_top.toml` | layout and LEF | met |

The core, bias, divider and top runs end SIGNOFF PASS. `wurtrim.toml` ends SIGNOFF OPEN: its two
failures, the overload recovery and the model-row fault, stand on the pending list. The whole IP is 245.3 um x 72.9 um
(17882 um^2, against 23155 um^2 before its blocks were packed): bias 3992 um^2, core 10136 um^2,
divider 1253 um^2, with 1.85 pF of extracted wiring capacitance. Its LEF obstructs met1 to met5 over
the whole outline, pins excepted, and gives the chip's power grid vdd and vss straps on met4.
The planted faults are caught: the DAC's sign switches drawn onto the wrong load nodes fail LVS;
the start-up device's gate tied off, in the bias block's schematic and layout alike, fails `powerup`;
and the beta multiplier's resistor segments strapped in parallel fail `supply_current` and the bias
current's window. The same slip moves the model's row past 15 % at four corners, but at ff_hot the
model bench refuses the faulty circuit, so signoff does not count that entry as caught; it stands in
`signoff/pending`. Three project figures are not met: the overload recovery (above), and two that stand
in `signoff/pending` without a row, the trim correction's drift budget and the noise stretch row.
PSRR is the signal gain over the supply gain, input-referred, as op-amp datasheets give it.

A part away from its nominal point was the last round of work. Settling holds at either full-scale
trim code (`doc/notes/trim_code_settling.md`), the loop has its gain margin printed and 11 dB of it
(`doc/notes/loop_margins.md`), the bias block's own loop is compensated (`doc/notes/bias_loop.md`),
the output stage's vias carry its current at 105 C within the kit's limits
(`doc/notes/layout_currents.md`), and the overload recovery came down from 165 ns to 106 ns at
ss_cold (`doc/notes/overload_recovery.md`). The 1.2 pF of Cc that the model's row needs costs that
recovery its last 6 ns and the full-scale codes about 7 ns (`doc/notes/model_settling.md`).

The model (`model/wurtrim_core.va`, `doc/model.md`) is the core drawn as it is built, with every value
read from the transistors' admittances and DC sweeps at each corner. Its settling time is within
13.4 % of the transistors' at every corner and its phase margin within 2 degrees (commit 84433ae).
Its card at each corner is committed in `model/wurtrim_core_cards.lib`, with `model/example.sp` to
show how to use it.
Beyond CI, `make crossings` holds every row at six crossings of process, supply, temperature and
passives (`doc/crossings.md`), `make trim-samples` trims 300 mismatch samples at tt
(`doc/trim_samples.md`), and `make model-records` runs the model over all 64 trim codes and a
100-step train (`doc/model.md`). The OTA's chosen and simulated operating points are in
`doc/sizing.md`, the review of the plan and of the finished design in `doc/design_review.rst`, and
each design failure met has a note in `doc/notes/`.

![Layout of the whole IP](doc/wurtrim_layout.png)

The whole IP as drawn (`doc/wurtrim_layout.png`, rendered from the GDS by `make layout-png`): the
bias block on the left, the divider standing upright in the column beside it, and the core (the OTA
and the trim DAC, `doc/wurtrim_core_layout.png`) on the right, with every signal pin on the bottom
edge and the supplies on met4 straps along the top and bottom. Its pins, layers and places, from the
LEF, are in the datasheet.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |
| vin | input | 0.2 V to 0.45 V, from a source of up to 1 kOhm |
| vout | output | 2 x vin, 0.4 V to 0.9 V, into up to 2 pF |
| trim5 | input | trim sign, static CMOS level: 1 raises the output, 0 lowers it |
| trim4..trim0 | input | trim magnitude, static CMOS levels, trim4 the MSB; code 0 of either sign injects nothing |

One LSB of trim is about 0.60 mV at the input at tt, and the full scale of each sign runs from 18.0 mV
(ff_cold) to 19.4 mV (ss_cold) in the same run. The drawn IP's pins, with their layers and places from
its LEF, are in the datasheet.

## Use

`make` runs the main job, the settling bench at the typical corner. `make test` runs the tests of the
tester procedure, the sizing script, the benches' own measurements and the model's.

| Command | What it does |
|---|---|
| `make` | settling bench at tt through `signoff sim` (`make CORNER=ss_hot` for another corner), on the extracted blocks |
| `make test` | the tests in `tests/`, after building the compiled model and the LEF that they read |
| `make gmid` | gm/ID tables of nfet_01v8 and pfet_01v8_lvt at every corner, in `build/gmid` |
| `make size` | the OTA's chosen and simulated operating points, stage gains and headroom |
| `make trim NETLIST=path` | the tester procedure on any netlist that defines `wurtrim_bias`, `wurtrim_core` and `wurtrim_divider`, with or without the top level `wurtrim` (the default, `netlist/wurtrim.spice`, includes the three blocks' schematics); writes the code, the offsets before and after trim, the feedback ratio and the verdict to `build/trim/trim_result.txt`, and removes that file first, so a failed trim leaves none; exits 3 on a rejected part and 1 on an error |
| `make layout` | draws each block with Magic from its script in `layout/` into `build/layout/BLOCK.gds`, and the whole IP `wurtrim` from `layout/wurtrim.tcl` into `build/layout/wurtrim.gds` with its LEF abstract |
| `make lef` | the LEF abstract of the whole IP, `build/layout/wurtrim.lef`, written by Magic in the same run as its GDS |
| `make layout-png` | renders the core's GDS and the whole IP's with KLayout into `doc/wurtrim_core_layout.png` and `doc/wurtrim_layout.png`, with a scale and the blocks named |
| `make crossings` | each block's shortest benches at six crossings of process, supply, temperature and passives, outside CI (about 10 minutes on 8 cores) |
| `make trim-samples` | the tester procedure on 300 mismatch samples at tt, outside CI (about 17 minutes on 8 cores); each sample's result is kept in `build/trim_samples` |
| `make model` | compiles the Verilog-A model `model/wurtrim_core.va` with OpenVAF into `build/model/wurtrim_core.osdi` |
| `make model-cards` | fits the model at the five corners and writes their cards into `model/wurtrim_core_cards.lib` |
| `make model-example` | runs `model/example.sp`, the settling step at tt with the core's card in place of its transistors |
| `make model-records` | fits the model at tt and runs it over all 64 trim codes and a 100-step train, outside CI (about 5 minutes) |
| `make plots` | the datasheet's curves in `doc/*.png`, after `make trim-samples` and `make model-records` (about 15 minutes) |
| `make signoff` | every sign-off run, as CI runs them |
| `make pending` | the open items |

The tester procedure reads the closed-loop offset as Vout/2 - Vin at 0.325 V in, with one reading per
step. The reading at code 0 gives the sign, five readings search the magnitude from its MSB, and the
code is the read code with the smallest reading. Two more readings at 0.2 V and 0.45 V give the gain.
It rejects a part whose trimmed reading leaves too little of 1.5 mV for the drift, whose code is at
full scale, or whose feedback ratio misses 0.5 by more than 0.6 % (the datasheet's test flow). It runs
at 27 C and 1.8 V, and it refuses a missing or broken netlist with an error and a non-zero exit.

## Tools

The project needs ngspice 45 with libngspice, the SKY130 PDK (sky130A under `$PDK_ROOT`), Magic,
netgen and KLayout (Magic draws the blocks, the whole IP and its LEF, and signoff runs all three for
DRC, LVS and extraction),
OpenVAF (it compiles the Verilog-A model for ngspice), Python 3.11 with NumPy, matplotlib and pytest
(the plot generator's PSRR reading is tested), the klayout Python module for the layout pictures and
`make plots` alone, GNU make, and `signoff`,
the project's sign-off command. `PDK_ROOT` must name the folder that holds sky130A; the scripts refuse
to run without it. `signoff run` prints a verdict on its last line, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending
list. `.ci/run` installs the Python packages (pytest, NumPy, matplotlib) and make, checks that the other tools are there, builds
the tables, the layouts with the LEF and the compiled model, runs `make test` and then `make signoff`,
which runs `signoff run` on every configuration in `signoff/` and stops unless each ends in SIGNOFF
PASS or OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one hand-written subcircuit a block, the top level `wurtrim`, which includes them, and `make_trimdac.py`, which types out the DAC's 31 unit sources |
| `benches/` | ngspice decks, one a row of the specification or of the project (`settling_trim.sp`, `overload.sp`, `bias_loop.sp`), `divider.sp` for the divider's ratio, and the model fit's two decks (`model_fit.sp`, `model_stages.sp`) |
| `model/` | `wurtrim_core.va`, the Verilog-A model of the core, its generated cards `wurtrim_core_cards.lib` and the example `example.sp` |
| `layout/` | one Magic script a drawn block (`wurtrim_bias.tcl`, `wurtrim_core.tcl`, `wurtrim_divider.tcl`) built from the kit's device generators, `wurtrim.tcl`, which places and straps them into the whole IP, `draw.tcl`, the drawing helpers that every script sources, `render.py` for the pictures and `pins.py` for the pin tables |
| `gmid/` | the gm/ID sweep and the sizing script |
| `wurtrim/` | Python: model headers, the tester procedure and its ngspice session, the crossings run, the model bench and its measurements, the model records, and the plot generator |
| `signoff/` | the sign-off configurations (`wurtrim.toml` for every row of the specification, one for each drawn block, `wurtrim_top.toml` for the whole IP with its LEF), the locked limits and the pending list |
| `tests/` | tests of the tester procedure, the sizing script, the model fit's measurements and the LEF pin table, with inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its curves (generated by `make plots`), the model, design review, sizing, crossings, the 300-sample trim run, the layout pictures, and notes on each design failure and on the values settled before drawing |
