# Behavioural model of the core

`model/wurtrim_core.va` stands for the subcircuit `wurtrim_core`, with the same thirteen ports, in
Verilog-A for OpenVAF (`make model` compiles it into `build/model/wurtrim_core.osdi`; ngspice loads it
with `pre_osdi`). It is continuous-time only: no `cross`, `timer`, `transition`, `idtmod` or
`absdelay`.

The model is the core drawn as it is built, at the level of its devices and nets rather than of its
poles. A model of a few poles fitted to the loop (the first four attempts in
`doc/notes/model_settling.md`) held the phase margin but not the settling time at the fast corners,
because the last 0.1 % of a step is made by the large-signal recovery of each stage: the tail node
following the lower input, a pair device giving back its gate charge as it turns off, XM6 leaving
saturation as the cascode node falls, and the output's swing kicking the bias reference vbp.

## Nets and elements

The model has the core's own nets: the pair's common source `tail`, the mirror diode `n1`, the first
stage's output `n2`, `nz` between Rz and Cc, the cascode node `cas` and the cascode gate `vcn`, and
four lag states. vbp is a port with the core's own diode XM12 on it, linear about its operating point,
which the bias block's sink feeds: the tail current and XM7's current follow it, and the output couples
back into it, so a bias block in the loop sees the core as it would see the transistors. vbt only sets
the DAC, whose effect is the offset.

| Part | Equation | Parameters |
|---|---|---|
| Trim pins | each pin reads as 0.5 (1 + tanh((V(pin) - vdd/2) / vlogic)); sign = trim5, magnitude = 16 trim4 + ... + trim0 | `vlogic` (50 mV, fixed) |
| Offset | vos = vos0 + magnitude (sign lsb_raise - (1 - sign) lsb_lower), on inp's gate | `vos0`, `lsb_lower`, `lsb_raise` |
| Laws | F(v) = is ln(1 + exp((v - vth) / 2 nu))^2, weak to strong inversion | `is_*`, `vth_*`, `nu_*` |
| Tail and XM7 | i_tail (1 - tanh(gm_tail (V(vbp) - vbp0) / i_tail)), and the same for i_source | `i_tail`, `gm_tail`, `i_source`, `gm_source`, `vbp0` |
| Input pair | each side F(vsg + eta (V(tail) - vdd)), the control lagged by tau_pair, from tail into n1 or n2 | `*_pair`, `eta_pair`, `tau_pair` |
| Pair gate charge | gate to tail cgs_pair sigmoid((x - cgs_centre) / cgs_width), x the device's inversion; gate to drain cgd_pair; gate to n-well cgb_pair + cgb_inversion (cgb_share - sigmoid) below the operating point's inversion and cgb_pair above it | `cgs_pair`, `cgs_centre`, `cgs_width`, `cgd_pair`, `cgb_pair`, `cgb_inversion`, `cgb_share`, `c_inputs`, `c_tail` |
| Mirror | XM3 = F(V(n1)); XM4 = ratio_mirror F(V(n1) lagged by tau_mirror) plus g_n2 V(n2, n1) | `*_mirror`, `g_n2`, `c_n1`, `c_n1n2`, `c_n2` |
| Miller | Rz from n2 to nz, Cc from nz to out | `rz`, `cc`, `c_nz` |
| XM6 | [F(V(n2)) - F(V(n2) - n_stage V(cas))] (1 + lambda_stage (V(cas) - cas0)), V(n2) lagged by tau_stage | `*_stage`, `n_stage`, `lambda_stage`, `tau_stage`, `c_n2cas`, `c_cas` |
| XM8 | F(V(vcn) - (1 + eta_cascode) V(cas)) - F(V(vcn) - (1 + eta_cascode) V(out)), plus g_cascode | `*_cascode`, `g_cascode`, `c_vcncas`, `c_outvcn`, `c_outcas` |
| Output | XM7's conductance and the output's own capacitance; XM7's gate-drain charge to vbp | `g_out`, `c_out`, `c_outvbp`, `cx_outvbp`, `vout0` |
| Cascode gate | g_vcn (V(vcn) - vcn0) + gm_vcn (V(vbp) - vbp0) | `g_vcn`, `gm_vcn`, `c_vcn`, `vcn0` |
| Bias reference | XM12: i_vbp + g_vbp (V(vdd, vbp) - vsg_vbp0) from vdd into vbp; the gates of XM5, XM7, XM9 and XM12 to vdd | `i_vbp`, `g_vbp`, `vsg_vbp0`, `c_vbp` |
| Supply | iq less the tail's, XM7's and XM12's currents, which the model draws from vdd itself | `iq` |

Every current source, the pair and XM4 fade out as the voltage across them falls to a few `vknee`
(20 mV), and the reverse terms of XM6 and XM8 see no drain below their source. Without that the model
has false operating points (the output at vdd or 1.5 V below vss) into which ngspice's operating point
search can fall.

## Where each value comes from (`python3 -m wurtrim.model`, the command bench `model`)

At each corner the bench simulates the blocks that signoff hands it (the core extracted, the bias block
and the divider schematic). Nothing is read from a step.

- `benches/model_fit.sp` holds the whole circuit in its closed loop at 0.325 V in. It gives the
  operating point of the ten nets, the loop gain by Tian's probe (whose crossover is the frequency at
  which capacitances are read), the offset at code 0 and at the full scale of each sign (`vos0`,
  `lsb_lower`, `lsb_raise`) and the core's supply current (`iq`).
- `benches/model_stages.sp` holds those ten nets at that operating point with sources, in copies of
  the core with its own bias block.
  - One copy for each net drives it with AC. The currents that the held nets take are the core's
    admittance matrix. Its real part at 100 kHz gives every conductance and transconductance, and its
    imaginary part at the crossover every capacitance and the drain-current lags
    (`wurtrim/stages.py`).
  - Slow ramps of the held copies sweep the pair's input, n1, n2 and cas (the last with n2 at 0 V and
    at its operating point). They give the stage currents and the large-signal laws, each passing
    exactly through the operating point's current and slope, with nu chosen to follow the sweep.
  - A copy with the pair switched (inp 0.3 V high) gives the gate-to-tail capacitance of an idle
    device and of one carrying the whole tail current, which with the operating point's set the
    sigmoid of `cgs_pair`, and the idle gate's whole capacitance, whose gate-to-well part sets
    `cgb_inversion` (the well takes over the channel's charge as a device turns off). At the cold corners the three capacitances do not bend over, so the ceiling
    stops at its search limit (about 0.5 nF) and the law is an exponential over the range the pair
    covers.
- The model's own closed loop is then read once at DC, and `vos0` and the LSBs are moved by what it
  misses. The bench fails if the model's offset misses the transistors' by more than 10 mV before
  that, which would mean that its loop came to rest somewhere else.

It then checks the model on two benches that the fit does not read: the settling deck of the
specification (the 0.5 V output step) and the stability deck (Tian's phase margin at 0.2 V and
0.45 V in), each run on the transistors and again with the model in place of `wurtrim_core`. It prints
`settle_error_pct` = |t_model - t_transistor| / t_transistor for each edge (the row `model_settling`
holds both), both settling times and steepest slopes, the margins, every parameter, and the card.

The measurements in Python (`wurtrim/measure.py`, `wurtrim/stages.py`) have their tests in
`tests/test_model_measure.py` and `tests/test_model_stages.py`; the second rebuilds each element from
an admittance matrix stamped from known values.

## How well it agrees

From `signoff sim signoff/wurtrim.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` at commit
84433ae (run M of the datasheet; the core, the bias block and the divider each extracted):

| Corner | Error, rising / falling | Phase margin difference at 0.2 / 0.45 V in |
|---|---|---|
| tt | 6.1 % / 13.4 % | 1.0 / 0.6 deg |
| ss_cold | 1.2 % / 3.1 % | 0.5 / 0.3 deg |
| ss_hot | 5.4 % / 10.0 % | 1.2 / 0.9 deg |
| ff_cold | 7.0 % / 0.3 % | 1.0 / 0.2 deg |
| ff_hot | 2.3 % / 3.2 % | 1.9 / 0.9 deg |

The row `model_settling` (15 % at most) is met at every corner, with little room at tt on the falling
edge. The loop's retune (the divider's lead Cf, a lower Rz) left the transistors' step less damped,
with overshoots near the 0.5 mV band's edge, and the model then missed by up to 22 %; two more
attempts and 1.2 pF of Cc brought it back (`doc/notes/model_settling.md`). The phase margins agree
within 1.9 degrees.

## Using the model without signoff

`model/wurtrim_core_cards.lib` holds the fitted card of every corner (`wurtrim_core_tt`,
`wurtrim_core_ss_cold` and so on). It is generated by `make model-cards`, which runs the model bench at
the five corners and then `python3 -m wurtrim.cards`. `model/example.sp` shows how to put a card in
place of the core's subcircuit: it loads the compiled model, defines `wurtrim_core` as one instance
of the card and runs the settling step with the bias block and the divider as transistors.
`make model-example` runs it at tt on the committed cards (its settling time is tested to lie between
20 and 80 ns by `tests/test_model_cards.py`). A card holds
at its own corner's process, supply and temperature only, and carries no mismatch.

## Records on the model (`make model-records`)

`make model-records` runs the model bench at tt, keeps its folder in `build/model/fit_tt`, and runs
`python3 -m wurtrim.records` on the model fitted there. It writes `build/model/records/trim_sweep.csv`
(the offset Vout/2 - Vin at 0.325 V in for all 64 codes, with the extracted core beside it at twelve
codes) and `build/model/records/step_train.csv` (a fixed-seed train of 100 input steps between 0.2 V
and 0.45 V, 300 ns apart, with the time each takes to settle into a 0.5 mV band).

From `make model-records` at commit ada5084 (the model fitted at tt, with the bias block, the core and
the divider each extracted):

- Offset over all 64 codes: from -17.67 mV (sign 0, magnitude 31) to +18.53 mV (sign 1, magnitude 31),
  +0.52 mV at magnitude 0 of either sign. At the twelve codes read on the extracted core as well
  (magnitudes 0, 4, 8, 16, 24 and 31 of each sign) the model is within 0.032 mV of the transistors;
  the model's steps are equal by construction, so that 0.032 mV is the largest deviation of the drawn
  DAC from a straight line through its end points at those codes.
- Step train: 100 steps from a few mV to 0.465 V at the output, each settling into the 0.5 mV band in
  8.1 to 35.2 ns (median 28.0 ns); the slowest is a 0.406 V step. These are the model's times, which
  at tt read 6.1 % off the transistors' on the rising edge and 13.4 % on the falling one (run M).
