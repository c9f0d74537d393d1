# Behavioural model of the core

`model/wurtrim_core.va` stands for the subcircuit `wurtrim_core`, with the same thirteen ports, in
Verilog-A for OpenVAF (`make model` compiles it into `build/model/wurtrim_core.osdi`; ngspice loads it
with `pre_osdi`). It is continuous-time only: no `cross`, `timer`, `transition`, `idtmod` or
`absdelay`. The bias references vbp and vbt are ports of the model, but it draws nothing from them, so
a bias block that fails to start does not stop the model.

## Equations, in the order of the signal path

| Part | Equation | Parameters |
|---|---|---|
| Trim pins | each pin reads as 0.5 (1 + tanh((V(pin) - vdd/2) / vlogic)); sign = trim5, magnitude = 16 trim4 + ... + trim0 | `vlogic` (50 mV, fixed) |
| Offset | vos = vos0 + magnitude (sign lsb_raise - (1 - sign) lsb_lower) | `vos0`, `lsb_lower`, `lsb_raise` |
| Inputs | I(inp) = cinp dV(inp)/dt, I(inn) = cinn dV(inn)/dt | `cinp`, `cinn` |
| First stage into the Miller node | drive = 2 pi gbw / a0 (a0 (V(inp) - V(inn) + vos) - x1) | `a0`, `gbw` |
| Slew | dx1/dt = sr tanh(drive / sr), with sr = sr_rise for a rising drive and sr_fall for a falling one | `sr_rise`, `sr_fall` |
| Second stage | a pole pair, dx2/dt = w2 x3 and dx3/dt = w2 (x1 - x2 - x3 / q2), with w2 = 2 pi f2 | `f2`, `q2` |
| Nulling resistor's zero | y = x2 + (f2 / fz) x3, that is (1 + s / wz) on x2 | `fz` |
| Output | I(out) = (V(out) - y) / rout | `rout` |
| Supply | I(vdd, vss) = iq | `iq` |

The small-signal gain is a0 (1 + s/wz) / ((1 + s a0 / (2 pi gbw)) (1 + s / (q2 w2) + (s / w2)^2)) behind
rout. Beyond the two poles that the specification names, the second stage is a pole pair: with the
nulling resistor, the core's second and third poles sit close together, and the transistors' closed
loop rises and falls near 100 MHz in a way that two real poles do not follow.

## The fit (`python3 -m wurtrim.model`, the command bench `model`)

At each corner the bench simulates the blocks that signoff hands it (the core extracted, the bias
block and the divider schematic) and fits every parameter from two transistor simulations:

- `benches/model_fit.sp` holds the whole circuit in its closed loop at 0.325 V in, in six copies that
  share the operating point. Tian's voltage and current injections at inn give the loop gain and
  the gain from (inp - inn) to the core's output; a current into the output gives, with the voltage
  injection, the core's gain and output impedance as a two-port (out = A vd - Z i). `rout` is the
  real part of Z at the loop's crossover. `a0` is the DC gain that the model needs behind `rout` for
  its loaded gain to equal the transistors'. `cinn` is the capacitance at inn with inp held (the
  probe's current), `cinp` the capacitance that the source sees at inp in the closed loop, both at the
  crossover. The source's AC drive gives the closed loop's response from the core's input pin, and
  `gbw`, `f2`, `q2` and `fz` are the least-squares fit of the model's closed loop, A/(1 + A beta)
  with the transistors' own feedback factor and load, to that response from 0.05 to 1 times its
  -3 dB frequency (on a grid, then three finer grids). Two more copies at DC hold the full-scale
  code of each sign: `vos0`, `lsb_lower` and `lsb_raise`, corrected once for the model's own loop
  gain error. `iq` is the core's own supply current.
- `benches/model_step_large.sp` steps the input from 0.25 V to 0.40 V and back (a 0.3 V output step,
  smaller than the settling row's). The model's slew limits start at the transistors' steepest slope
  of each edge and are scaled three times by the transistors' slope over the model's.

It then checks the model on two benches that the fit does not read: the settling deck of the
specification (the 0.5 V output step) and the stability deck (Tian's phase margin at 0.2 V and
0.45 V in), each run on the transistors and again with the model in place of `wurtrim_core`. It prints
`settle_error_pct` = |t_model - t_transistor| / t_transistor for each edge (the row
`model_settling` holds both), both settling times, both steepest slopes, every fitted parameter, the
model's phase margins beside the transistors', and the fitted `.model` card.

The measurements in Python (`wurtrim/measure.py`) have their tests in `tests/test_model_measure.py`.

## Records on the model (`make model-records`)

`make model-records` runs the model bench at tt, keeps its folder in `build/model/fit_tt`, and runs
`python3 -m wurtrim.records` on the model fitted there. It writes `build/model/records/trim_sweep.csv`
(the offset Vout/2 - Vin at 0.325 V in for all 64 codes, with the extracted core beside it at twelve
codes) and `build/model/records/step_train.csv` (a fixed-seed train of 100 input steps between 0.2 V
and 0.45 V, 300 ns apart, with the time each takes to settle into a 0.5 mV band).

From `make model-records` at commit 527719d (the model fitted at tt on the extracted core):

- Offset over all 64 codes: from -18.29 mV (sign 0, magnitude 31) to +19.11 mV (sign 1, magnitude 31),
  +0.51 mV at magnitude 0 of either sign. At the twelve codes read on the extracted core as well
  (magnitudes 0, 4, 8, 16, 24 and 31 of each sign) the model is within 0.035 mV of the transistors;
  the model's steps are equal by construction, so that 0.035 mV is the largest deviation of the drawn
  DAC from a straight line through its end points at those codes.
- Step train: 100 steps from 1.6 mV to 0.465 V at the output, each settling into the 0.5 mV band in
  6.9 to 38.2 ns (median 34.4 ns); the four steps over 0.4 V take 36.7 to 38.2 ns. These are the
  model's times, which at tt read 13 % short of the transistors' on the rising edge and 12 % long on
  the falling one (below).

## How well it agrees

From the whole run `signoff run signoff/wurtrim.toml` at commit 277e491 (model bench, extracted core):

| Corner | Settling error, rising / falling | Phase margin, transistors at 0.2 / 0.45 V in, model | Fitted gbw, f2, q2, fz | Fitted slew, rising / falling |
|---|---|---|---|---|
| tt | 13.1 % / 11.6 % | 69.6 / 69.2, 70.7 deg | 41.2 MHz, 85.7 MHz, 1.25, 67.1 MHz | 36.5 / 34.0 V/us |
| ss_cold | 3.4 % / 9.4 % | 75.2 / 74.5, 75.6 deg | 32.3 MHz, 72.0 MHz, 1.13, 47.1 MHz | 23.7 / 22.9 V/us |
| ss_hot | 7.0 % / 3.8 % | 72.7 / 72.6, 73.9 deg | 32.4 MHz, 70.1 MHz, 1.36, 50.5 MHz | 34.9 / 32.4 V/us |
| ff_cold | 1.2 % / 16.7 % | 64.2 / 63.6, 65.8 deg | 56.0 MHz, 105.5 MHz, 1.08, 84.8 MHz | 40.2 / 37.6 V/us |
| ff_hot | 14.5 % / 30.9 % | 61.3 / 61.3, 63.3 deg | 53.6 MHz, 100.2 MHz, 1.52, 114.6 MHz | 49.3 / 44.8 V/us |

The row `model_settling` (15 % at most) is met at tt, ss_cold and ss_hot and missed at ff_cold and
ff_hot; it stands in `signoff/pending`, and `doc/notes/model_settling.md` records the four attempts.
The fitted slew limits are lower than the transistors' steepest slopes on the settling step
(49.7 / 51.1 V/us at tt) because the model reaches its limit only as tanh does; on the settling step
the model's steepest slopes come within 2 % (rising) and 10 % (falling) of the transistors' at tt.
