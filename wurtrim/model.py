"""Model bench: fit the Verilog-A model of wurtrim_core to the blocks' transistors, then compare settling.

One run at one corner, on the netlist that signoff hands over (the extracted core wherever it is drawn).
The fit reads two transistor simulations:
  benches/model_fit.sp         AC and DC in the closed loop: gain, output resistance, input capacitances,
                               the closed loop's response, the offsets at three codes, the supply current;
  benches/model_step_large.sp  a 0.15 V input step and back: the steepest slope of each edge.
It then checks the model against two others that the fit does not read:
  benches/settling.sp          the 0.5 V output step of the specification's settling row;
  benches/stability.sp         the loop's phase margin at both ends of the range.
Each runs again with the model in place of wurtrim_core, on the same bias and divider transistors.
"""

import argparse
import math
import re
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from . import kit, measure
from .kit import SimulationError
from .trim import FULL_SCALE, subcircuits

BENCHES = kit.ROOT / "benches"
TOP = kit.ROOT / "netlist" / "wurtrim.spice"
PROBE = BENCHES / "loop_probe.inc"
MODEL_CELL = "wurtrim_core_model"
WAVE_LINES = ["set wr_singlescale", "set wr_vecnames", "wrdata wave.txt v(vout)"]
# The edges of each step deck: start, and the end of the window in which its slope is read.
STEP_EDGES = {"rise": (20e-9, 165e-9), "fall": (170e-9, 315e-9)}
SETTLING_EDGES = {"rise": (100e-9, 395e-9), "fall": (400e-9, 695e-9)}
# Slew passes on the fit step, each scaling a slew limit by the transistors' slope over the model's.
SLEW_PASSES = 3


@dataclass(frozen=True)
class Parameters:
    """The model's parameters, in the units of model/wurtrim_core.va."""

    a0: float
    gbw: float
    f2: float
    q2: float
    fz: float
    sr_rise: float
    sr_fall: float
    cinp: float
    cinn: float
    rout: float
    vos0: float
    lsb_lower: float
    lsb_raise: float
    iq: float

    def card(self, name="wurtrim_core_fit"):
        values = " ".join(f"{key}={value:.6g}" for key, value in asdict(self).items())
        return f".model {name} wurtrim_core_va {values}"

    def report(self):
        return [
            f"fit_a0_db = {20 * math.log10(self.a0):.3f}",
            f"fit_gbw_mhz = {self.gbw / 1e6:.4f}",
            f"fit_f2_mhz = {self.f2 / 1e6:.4f}",
            f"fit_q2 = {self.q2:.4f}",
            f"fit_fz_mhz = {self.fz / 1e6:.4f}",
            f"fit_sr_rise_v_per_us = {self.sr_rise / 1e6:.4f}",
            f"fit_sr_fall_v_per_us = {self.sr_fall / 1e6:.4f}",
            f"fit_cinp_ff = {self.cinp * 1e15:.3f}",
            f"fit_cinn_ff = {self.cinn * 1e15:.3f}",
            f"fit_rout_ohm = {self.rout:.2f}",
            f"fit_vos0_mv = {self.vos0 * 1e3:.4f}",
            f"fit_lsb_lower_mv = {self.lsb_lower * 1e3:.4f}",
            f"fit_lsb_raise_mv = {self.lsb_raise * 1e3:.4f}",
            f"fit_iq_ma = {self.iq * 1e3:.4f}",
        ]


class Runner:
    """Builds each bench's deck on the given netlist, with the transistors or with the model, and runs it."""

    def __init__(self, netlist, header, osdi, folder):
        self.netlist, self.header, self.osdi = Path(netlist).resolve(), Path(header).resolve(), Path(osdi).resolve()
        for path, what in ((self.netlist, "netlist"), (self.header, "model header"), (self.osdi, "compiled model")):
            if not path.is_file():
                raise SimulationError(f"the {what} {path} does not exist")
        if "wurtrim" in subcircuits(self.netlist):
            raise SimulationError(f"{self.netlist} defines the top level wurtrim; give the blocks alone")
        self.folder = Path(folder)

    def deck(self, bench, parameters=None, extra=()):
        """bench: a deck's name in benches/, or the path of a deck elsewhere."""
        title, *lines = (bench if isinstance(bench, Path) else BENCHES / bench).read_text().split("\n")
        body = []
        for line in lines:
            if re.match(r"\s*\.include\s+\.\./netlist/wurtrim\.spice\s*$", line):
                body += TOP.read_text().split("\n")
            elif re.match(r"\s*\.include\s+loop_probe\.inc\s*$", line):
                body += PROBE.read_text().split("\n")
            elif re.match(r"\s*\.param\s+vdd\s*=", line):
                continue  # the header sets the supply of the corner or the row
            elif re.match(r"\s*\.endc\b", line):
                body += [*extra, line]
                extra = ()
            else:
                body.append(line)
        head = [title]
        if parameters is not None:
            # the bench's own lines and the top level take the model; the netlist keeps its core, unused
            body = [re.sub(r"\bwurtrim_core\b", MODEL_CELL, line) for line in body]
            head += [".control", f"pre_osdi {self.osdi}", ".endc"]
        head += [f".include {self.header}", f".include {self.netlist}"]
        if parameters is not None:
            head += [parameters.card(),
                     f".subckt {MODEL_CELL} vdd vss inp inn out vbp vbt trim5 trim4 trim3 trim2 trim1 trim0",
                     "nmodel vdd vss inp inn out vbp vbt trim5 trim4 trim3 trim2 trim1 trim0 wurtrim_core_fit",
                     f".ends {MODEL_CELL}"]
        return "\n".join(head + body) + "\n"

    def run(self, bench, name, parameters=None, extra=()):
        folder = self.folder / name
        log = kit.run(self.deck(bench, parameters, extra), folder, name)
        return folder, kit.values(log)


def only(found, name, count=1):
    values = found.get(name, [])
    if len(values) != count:
        raise SimulationError(f"expected {count} value(s) of {name}, found {len(values)}")
    return values if count > 1 else values[0]


@dataclass
class FitReading:
    """What one run of benches/model_fit.sp says about the core in its loop."""

    frequency: object
    loaded_gain: object
    load_admittance: object
    impedance: object
    loop_gain: object
    closed_loop: object
    beta: object
    inn_admittance: object
    inp_admittance: object
    offsets_mv: tuple
    core_supply: float

    @property
    def crossover_and_margin(self):
        return measure.phase_margin(self.frequency, self.loop_gain)


def read_fit(folder, found):
    data = measure.read_wrdata(folder / "model_fit_ac.txt")
    try:
        vd_v = data["v(vin_v)"] - data["v(inn_v)"]
        vd_o = data["v(vin_o)"] - data["v(fb_o)"]
        _, impedance = measure.two_port(vd_v, data["i(vsense_v)"], data["v(cout_v)"],
                                           vd_o, data["i(vsense_o)"], data["v(cout_o)"])
        return FitReading(
            frequency=data["frequency"].real,
            loaded_gain=data["v(cout_v)"] / vd_v,
            load_admittance=data["i(vsense_v)"] / data["v(cout_v)"],
            impedance=impedance,
            loop_gain=measure.tian_loop_gain(data["v(inn_v)"], data["v(fb_v)"], data["i(vprobe_i)"]),
            # from the core's input pin, so that the source resistor and cinp stay out of it
            closed_loop=data["v(cout_s)"] / data["v(vin_s)"],
            beta=data["v(fb_s)"] / data["v(cout_s)"],
            # the probe's branch current flows out of inn, so the gate takes its negative
            inn_admittance=-data["i(vprobe_v)"] / data["v(inn_v)"],
            # in the closed loop, as the source sees it
            inp_admittance=(data["v(source_s)"] - data["v(vin_s)"]) / 1e3 / data["v(vin_s)"],
            offsets_mv=tuple(only(found, name) for name in ("offset_code0_mv", "offset_lower_mv", "offset_raise_mv")),
            core_supply=only(found, "core_supply_ma") * 1e-3,
        )
    except KeyError as error:
        raise SimulationError(f"model_fit_ac.txt lacks the vector {error}") from None


def small_signal_fit(reading):
    """Every parameter but the slew limits, from one run of benches/model_fit.sp on the transistors."""
    crossover, _ = reading.crossover_and_margin
    rout = measure.at(reading.frequency, reading.impedance, crossover).real
    if rout <= 0:
        raise SimulationError(f"the core's output resistance at the crossover is {rout:g} Ohm")
    # what the model must have behind rout for its loaded gain to equal the transistors'
    behind = reading.loaded_gain * (1 + rout * reading.load_admittance)
    a0 = measure.dc_gain(reading.frequency, behind)
    gbw = measure.gain_bandwidth(reading.frequency, behind, a0)
    gbw, f2, q2, fz, _ = measure.fit_closed_loop(reading.frequency, reading.closed_loop, reading.beta,
                                                 reading.load_admittance, a0, gbw, rout, crossover)
    code0, lower, raise_ = (value * 1e-3 for value in reading.offsets_mv)

    def capacitance(admittance):
        return measure.capacitance(reading.frequency, admittance, crossover)

    return Parameters(
        a0=a0, gbw=gbw, f2=f2, q2=q2, fz=fz, sr_rise=math.inf, sr_fall=math.inf,
        cinp=max(capacitance(reading.inp_admittance), 0.0),
        cinn=max(capacitance(reading.inn_admittance), 0.0),
        rout=rout, vos0=code0, lsb_lower=(code0 - lower) / FULL_SCALE,
        lsb_raise=(raise_ - code0) / FULL_SCALE, iq=reading.core_supply)


def corrected_offsets(parameters, wanted_mv, got_mv):
    """The offset and LSBs moved by what the model's loop read against what the transistors' did."""
    (want0, want_lower, want_raise), (got0, got_lower, got_raise) = ((value * 1e-3 for value in mv) for mv in (wanted_mv, got_mv))
    return replace(parameters, vos0=parameters.vos0 + want0 - got0,
                   lsb_lower=parameters.lsb_lower + ((want0 - want_lower) - (got0 - got_lower)) / FULL_SCALE,
                   lsb_raise=parameters.lsb_raise + ((want_raise - want0) - (got_raise - got0)) / FULL_SCALE)


def slopes(folder, edges):
    wave = measure.read_wrdata(folder / "wave.txt")
    time, vout = wave["time"].real, wave["v(vout)"].real
    return {edge: measure.max_slope(time, vout, start, stop, edge == "rise") for edge, (start, stop) in edges.items()}


def settling_times(found):
    return {"rise": only(found, "t_settle_rise_ns"), "fall": only(found, "t_settle_fall_ns")}


def fit(runner):
    """The fitted parameters and the transistors' fit reading, from the two fit benches alone."""
    folder, found = runner.run("model_fit.sp", "fit_transistors")
    transistors = read_fit(folder, found)
    parameters = small_signal_fit(transistors)
    folder, _ = runner.run("model_step_large.sp", "step_transistors", extra=WAVE_LINES)
    wanted = slopes(folder, STEP_EDGES)
    parameters = replace(parameters, sr_rise=wanted["rise"], sr_fall=wanted["fall"])
    for index in range(SLEW_PASSES):
        folder, _ = runner.run("model_step_large.sp", f"step_model_{index}", parameters, WAVE_LINES)
        got = slopes(folder, STEP_EDGES)
        parameters = replace(parameters, sr_rise=parameters.sr_rise * wanted["rise"] / got["rise"],
                             sr_fall=parameters.sr_fall * wanted["fall"] / got["fall"])
    # the model's own loop moves its offsets a little (its gain error): one correction
    folder, found = runner.run("model_fit.sp", "fit_model_offsets", parameters)
    parameters = corrected_offsets(parameters, transistors.offsets_mv, read_fit(folder, found).offsets_mv)
    return parameters, transistors, wanted


def compare(runner):
    """The whole bench; returns the lines to print."""
    parameters, transistors, step_slopes = fit(runner)
    folder, found = runner.run("model_fit.sp", "fit_model", parameters)
    model_reading = read_fit(folder, found)
    folder, found = runner.run("settling.sp", "settling_transistors", extra=WAVE_LINES)
    t_transistor, slope_transistor = settling_times(found), slopes(folder, SETTLING_EDGES)
    folder, found = runner.run("settling.sp", "settling_model", parameters, WAVE_LINES)
    t_model, slope_model = settling_times(found), slopes(folder, SETTLING_EDGES)
    _, found = runner.run("stability.sp", "stability_transistors")
    pm_transistor = only(found, "pm_deg", 2)
    _, found = runner.run("stability.sp", "stability_model", parameters)
    pm_model = only(found, "pm_deg", 2)

    errors = {edge: measure.settle_error_pct(t_model[edge], t_transistor[edge]) for edge in SETTLING_EDGES}
    edge, error = measure.worst(errors)
    lines = [f"settle_error_pct = {errors[edge]:.3f}" for edge in SETTLING_EDGES]
    lines += [f"settle_error_{edge}_pct = {errors[edge]:.3f}" for edge in SETTLING_EDGES]
    lines += [f"worst edge: {edge}, {error:.2f} %"]
    for edge in SETTLING_EDGES:
        lines += [f"t_transistor_{edge}_ns = {t_transistor[edge]:.3f}", f"t_model_{edge}_ns = {t_model[edge]:.3f}",
                  f"slope_transistor_{edge}_v_per_us = {slope_transistor[edge] / 1e6:.3f}",
                  f"slope_model_{edge}_v_per_us = {slope_model[edge] / 1e6:.3f}",
                  f"fit_step_slope_{edge}_v_per_us = {step_slopes[edge] / 1e6:.3f}"]
    lines += parameters.report()
    for name, reading in (("transistor", transistors), ("model", model_reading)):
        crossover, margin = reading.crossover_and_margin
        lines += [f"fit_point_crossover_{name}_mhz = {crossover / 1e6:.3f}", f"fit_point_pm_{name}_deg = {margin:.3f}",
                  f"fit_point_offset_code0_{name}_mv = {reading.offsets_mv[0]:.4f}",
                  f"fit_point_offset_lower_{name}_mv = {reading.offsets_mv[1]:.4f}",
                  f"fit_point_offset_raise_{name}_mv = {reading.offsets_mv[2]:.4f}"]
    for level, ours, theirs in zip(("0v2", "0v45"), pm_model, pm_transistor):
        lines += [f"pm_transistor_{level}_deg = {theirs:.3f}", f"pm_model_{level}_deg = {ours:.3f}",
                  f"pm_difference_{level}_deg = {abs(ours - theirs):.3f}"]
    lines.append(parameters.card())
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wurtrim-model", description="Fit Wurtrim's core model and compare it with the transistors.")
    parser.add_argument("--netlist", required=True, help="SPICE file with wurtrim_bias, wurtrim_core and wurtrim_divider, without the top level")
    parser.add_argument("--header", help="model header to include (default: the models of --corner)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--osdi", default=str(kit.ROOT / "build" / "model" / "wurtrim_core.osdi"))
    parser.add_argument("--out", default="build/model/bench")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        header = Path(args.header) if args.header else out / "header.spice"
        if not args.header:
            header.write_text(kit.header(kit.corner(args.corner)))
        lines = compare(Runner(args.netlist, header, args.osdi, out))
        print("\n".join(lines))
        (out / "model_result.txt").write_text("\n".join(lines) + "\n")
    except (SimulationError, KeyError, ValueError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
