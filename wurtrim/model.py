"""Model bench: take the Verilog-A model of wurtrim_core from the core's transistors, then compare settling.

One run at one corner, on the netlist that signoff hands over (the extracted core wherever it is drawn).
The model's values come from two transistor simulations:
  benches/model_fit.sp     the closed loop at 0.325 V in: its operating point, the offsets at three codes,
                           the core's supply current, and the loop gain for the crossover;
  benches/model_stages.sp  the core's nets held at that operating point: their admittances at the crossover
                           and DC sweeps of each stage (wurtrim/stages.py turns both into element values).
It then checks the model against two benches that the fit does not read:
  benches/settling.sp      the 0.5 V output step of the specification's settling row;
  benches/stability.sp     the loop's phase margin at both ends of the range.
Each runs again with the model in place of wurtrim_core, on the same bias and divider transistors.
"""

import argparse
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from . import kit, measure, stages
from .kit import SimulationError
from .trim import FULL_SCALE, subcircuits

BENCHES = kit.ROOT / "benches"
PROBE = BENCHES / "loop_probe.inc"
MODEL_CELL = "wurtrim_core_model"
WAVE_LINES = ["set wr_singlescale", "set wr_vecnames", "wrdata wave.txt v(vout)"]
# The settling deck's edges: start, and the end of the window in which its slope is read.
SETTLING_EDGES = {"rise": (100e-9, 395e-9), "fall": (400e-9, 695e-9)}
# The most that the model's offset at code 0 may miss the transistors' before its one correction; a
# larger miss means that its loop came to rest somewhere else.
MOST_OFFSET_MISS_MV = 10.0
# The closed loop's nets in model_fit.sp's copy v, whose operating point the stage deck holds.
OPERATING_POINT = {"inp": "v(vin_v)", "inn": "v(inn_v)", "tail": "v(xv.xcore.xota.tail)", "n1": "v(xv.xcore.n1)",
                   "n2": "v(xv.xcore.n2)", "nz": "v(xv.xcore.xota.nz)", "out": "v(cout_v)", "vbp": "v(xv.vbp)",
                   "vcn": "v(xv.xcore.xota.vcn)", "cas": "v(xv.xcore.xota.cas)"}
OPERATING_LINES = ["setplot op1", *(f"let op_{net} = {vector}" for net, vector in OPERATING_POINT.items()),
                   *(f"print op_{net}" for net in OPERATING_POINT)]


STAGE_FIELDS = (
    "vbp0", "vout0", "vcn0", "cas0",
    "is_pair", "vth_pair", "nu_pair", "eta_pair", "tau_pair",
    "cgs_pair", "cgs_centre", "cgs_width", "cgd_pair", "cgb_pair", "cgb_inversion", "cgb_share", "c_inputs", "c_tail",
    "i_tail", "gm_tail",
    "is_mirror", "vth_mirror", "nu_mirror", "ratio_mirror", "tau_mirror", "c_n1", "c_n1n2", "g_n2", "c_n2",
    "rz", "cc", "c_nz",
    "is_stage", "vth_stage", "nu_stage", "n_stage", "lambda_stage", "tau_stage", "c_n2cas", "c_cas",
    "is_cascode", "vth_cascode", "nu_cascode", "eta_cascode", "g_cascode", "c_vcncas", "c_outvcn", "c_outcas",
    "i_source", "gm_source", "g_out", "c_out", "c_outvbp", "cx_outvbp",
    "g_vcn", "gm_vcn", "c_vcn", "i_vbp", "g_vbp", "vsg_vbp0", "c_vbp",
)


@dataclass(frozen=True)
class Parameters:
    """The model's parameters, in the units of model/wurtrim_core.va: the stages' elements and the offsets."""

    stage: dict
    vos0: float
    lsb_lower: float
    lsb_raise: float
    iq: float

    def __post_init__(self):
        missing = set(STAGE_FIELDS) ^ set(self.stage)
        if missing:
            raise SimulationError(f"the model's stage values differ from its parameters in {sorted(missing)}")

    @classmethod
    def from_card(cls, values):
        """From the name=value pairs of a .model card."""
        values = dict(values)
        offsets = {name: values.pop(name) for name in ("vos0", "lsb_lower", "lsb_raise", "iq")}
        return cls(values, **offsets)

    def values(self):
        return {**{name: self.stage[name] for name in STAGE_FIELDS}, "vos0": self.vos0, "lsb_lower": self.lsb_lower,
                "lsb_raise": self.lsb_raise, "iq": self.iq}

    def card(self, name="wurtrim_core_fit"):
        values = " ".join(f"{key}={value:.7g}" for key, value in self.values().items())
        return f".model {name} wurtrim_core_va {values}"

    def report(self):
        return [f"fit_{key} = {value:.6g}" for key, value in self.values().items()]


class Runner:
    """Builds each bench's deck on the given netlist, with the transistors or with the model, and runs it."""

    def __init__(self, netlist, header, osdi, folder):
        self.netlist, self.header, self.osdi = Path(netlist).resolve(), Path(header).resolve(), Path(osdi).resolve()
        for path, what in ((self.netlist, "netlist"), (self.header, "model header"), (self.osdi, "compiled model")):
            if not path.is_file():
                raise SimulationError(f"the {what} {path} does not exist")
        if "wurtrim" in subcircuits(self.netlist):
            raise SimulationError(f"{self.netlist} defines the top level wurtrim; give the blocks alone")
        # an extracted core is flat, and the OTA's nets are named xota_tail rather than xota.tail
        self.flat = not re.search(r"(?im)^\s*x\S*\s.*\bwurtrim_ota\s*$", self.netlist.read_text(errors="replace"))
        self.folder = Path(folder)

    def deck(self, bench, parameters=None, extra=(), values=None):
        """bench: a deck's name in benches/, or the path of a deck elsewhere; values replace the deck's .param values."""
        title, *lines = (bench if isinstance(bench, Path) else BENCHES / bench).read_text().split("\n")
        body = []
        for line in lines:
            if re.match(r"\s*\.include\s+\.\./netlist/wurtrim\.spice\s*$", line):
                body += kit.top_wiring()
            elif re.match(r"\s*\.include\s+loop_probe\.inc\s*$", line):
                body += PROBE.read_text().split("\n")
            elif re.match(r"\s*\.param\s+vdd\s*=", line):
                continue  # the header sets the supply of the corner or the row
            elif re.match(r"\s*\.endc\b", line):
                body += [*extra, line]
                extra = ()
            elif values and re.match(r"\s*\.param\s", line):
                body.append(re.sub(r"(\w+)=(\S+)", lambda match: f"{match[1]}={values.get(match[1], match[2])}", line))
            else:
                body.append(line)
        if self.flat:
            body = [re.sub(r"\bxota\.", "xota_", line) for line in body]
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

    def vdd(self):
        """The supply that the header sets."""
        found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", self.header.read_text())
        if len(found) != 1:
            raise SimulationError(f"{self.header} sets the supply {len(found)} times, not once")
        return float(found[0])

    def run(self, bench, name, parameters=None, extra=(), values=None):
        folder = self.folder / name
        log = kit.run(self.deck(bench, parameters, extra, values), folder, name)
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
    loop_gain: object
    offsets_mv: tuple
    core_supply: float

    @property
    def crossover_and_margin(self):
        return measure.phase_margin(self.frequency, self.loop_gain)


def read_fit(folder, found):
    data = measure.read_wrdata(folder / "model_fit_ac.txt")
    try:
        return FitReading(
            frequency=data["frequency"].real,
            loop_gain=measure.tian_loop_gain(data["v(inn_v)"], data["v(fb_v)"], data["i(vprobe_i)"]),
            offsets_mv=tuple(only(found, name) for name in ("offset_code0_mv", "offset_lower_mv", "offset_raise_mv")),
            core_supply=only(found, "core_supply_ma") * 1e-3,
        )
    except KeyError as error:
        raise SimulationError(f"model_fit_ac.txt lacks the vector {error}") from None


def stage_fit(runner, reading, found):
    """Every parameter from the transistors' fit reading and a run of the stage deck at its operating point."""
    point = {net: only(found, f"op_{net}") for net in OPERATING_POINT}
    folder, held = runner.run("model_stages.sp", "stages_transistors", values={f"v_{net}": f"{value:.10g}" for net, value in point.items()})
    crossover, _ = reading.crossover_and_margin
    stage = stages.extract(folder, point, runner.vdd(), crossover, only(held, "switched_tail"))
    code0, lower, raise_ = (value * 1e-3 for value in reading.offsets_mv)
    return Parameters(stage, vos0=code0, lsb_lower=(code0 - lower) / FULL_SCALE, lsb_raise=(raise_ - code0) / FULL_SCALE,
                      iq=reading.core_supply)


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
    """The model's parameters and the transistors' fit reading, from the two fit benches alone."""
    folder, found = runner.run("model_fit.sp", "fit_transistors", extra=OPERATING_LINES)
    transistors = read_fit(folder, found)
    parameters = stage_fit(runner, transistors, found)
    # the model's own loop moves its offsets a little (its mirror ratio and gain): one correction
    folder, found = runner.run("model_fit.sp", "fit_model_offsets", parameters)
    offsets_mv = read_fit(folder, found).offsets_mv
    if abs(offsets_mv[0] - transistors.offsets_mv[0]) > MOST_OFFSET_MISS_MV:
        raise SimulationError(f"the model's loop reads {offsets_mv[0]:.3g} mV at code 0 against the transistors' "
                              f"{transistors.offsets_mv[0]:.3g} mV, so it did not reach their operating point")
    parameters = corrected_offsets(parameters, transistors.offsets_mv, offsets_mv)
    return parameters, transistors


def compare(runner):
    """The whole bench; returns the lines to print."""
    parameters, transistors = fit(runner)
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
                  f"slope_model_{edge}_v_per_us = {slope_model[edge] / 1e6:.3f}"]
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
