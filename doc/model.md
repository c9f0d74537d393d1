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

RESULTS_RECORDS

## How well it agrees

RESULTS_AGREEMENT
