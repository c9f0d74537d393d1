"""Production offset trim: the tester's binary search over the trim pins, run on any netlist of Wurtrim."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .kit import SimulationError
from .session import Session

BLOCKS = ("wurtrim_bias", "wurtrim_core", "wurtrim_divider")
TRIM_VIN = 0.325
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
MAGNITUDE_BITS = 5
FULL_SCALE = (1 << MAGNITUDE_BITS) - 1
# Sign 0 steers the DAC into n2, which pulls the output down, so it corrects a positive offset.
LOWERING_SIGN = 0
# Below this the bias has not started, and the reading would be meaningless.
LEAST_SUPPLY_CURRENT = 50e-6

# Screening. After trim the offset must stay within the specification's 1.5 mV at every supply and
# temperature, so the reading at trim may use only what the drift leaves of it: 0.5 mV for the
# amplifier's own drift, the supply and the change of gain (0.3, 0.06 and 0.15 mV in the residual
# budget), and 7 % of the correction for the DAC's drift over supply and temperature (-6.1 % to +6.8 %
# over 300 samples at tt).
OFFSET_LIMIT_MV = 1.5
DRIFT_FLOOR_MV = 0.5
DRIFT_SHARE = 0.07
# The gain is read from two inputs at the trimmed code. Its feedback ratio may miss 0.5 by half the
# divider's ratio tolerance (the project's 1.2 % on Rtop / Rbottom - 1).
GAIN_INPUTS = (0.2, 0.45)
FEEDBACK_RATIO = 0.5
RATIO_TOLERANCE = 0.006
# a rejected part exits with this status, an error with 1
REJECT_STATUS = 3


def code_of(sign, magnitude):
    return sign << MAGNITUDE_BITS | magnitude


def split(code):
    return code >> MAGNITUDE_BITS, code & FULL_SCALE


def sign_for(offset_mv):
    """The sign that moves this offset towards zero."""
    return LOWERING_SIGN if offset_mv > 0 else 1 - LOWERING_SIGN


@dataclass
class Search:
    code: int
    readings: dict = field(default_factory=dict)

    @property
    def untrimmed_mv(self):
        return self.readings[0]

    @property
    def trimmed_mv(self):
        return self.readings[self.code]


def search(read):
    """Binary search from the magnitude's MSB, one reading a step; read(code) gives Vout/2 - Vin in mV."""
    readings = {0: read(0)}
    sign = sign_for(readings[0])
    magnitude = 0
    for bit in reversed(range(MAGNITUDE_BITS)):
        trial = code_of(sign, magnitude | 1 << bit)
        readings[trial] = read(trial)
        if (readings[trial] > 0) == (readings[0] > 0):
            magnitude |= 1 << bit
    return Search(min(readings, key=lambda code: abs(readings[code])), readings)


def subcircuits(path, seen=()):
    """Names of the subcircuits that a SPICE file defines, through its own .include files."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"netlist {path} does not exist")
    text = path.read_text(errors="replace")
    names = [name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)]
    for included in re.findall(r"""(?im)^\s*\.include\s+['"]?([^'"\s]+)""", text):
        other = (path.parent / included).resolve()
        if other not in seen and other.is_file():
            names += subcircuits(other, (*seen, path.resolve()))
    return names


class Bench:
    """The tester's set-up around one sample: 1 kOhm source, 2 pF load, static trim pins."""

    def __init__(self, netlist, header, folder, name="trim"):
        netlist = Path(netlist)
        defined = subcircuits(netlist)
        if not defined:
            raise SimulationError(f"netlist {netlist} holds no subcircuit")
        missing = [name for name in BLOCKS if name not in defined]
        if missing:
            raise SimulationError(f"netlist {netlist} does not define {', '.join(missing)}; the trim needs the blocks "
                                  f"{', '.join(BLOCKS)}, with or without the top level wurtrim "
                                  f"(netlist/wurtrim.spice includes them all)")
        folder = kit.spiceinit(folder)
        lines = [f"* Wurtrim offset trim on {netlist}", f".include {Path(header).resolve()}", f".include {netlist.resolve()}"]
        if "wurtrim" not in defined:
            lines += kit.top_wiring()
        lines += [
            f".param vin_dc={TRIM_VIN} " + " ".join(f"t{bit}=0" for bit in range(MAGNITUDE_BITS + 1)),
            "vsupply vdd 0 {vdd}",
            "vsource source 0 {vin_dc}",
            "rsource source vin 1k",
            "xdut vdd 0 vin vout trim5 trim4 trim3 trim2 trim1 trim0 wurtrim",
            "cload vout 0 2p",
            *(f"vtrim{bit} trim{bit} 0 {{t{bit}*vdd}}" for bit in range(MAGNITUDE_BITS + 1)),
            ".end",
        ]
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        self.session = Session(deck, folder / f"{name}.log")

    def set(self, vdd, temp, vin=TRIM_VIN, code=0):
        changes = {"vdd": vdd, "vin_dc": vin} | {f"t{bit}": code >> bit & 1 for bit in range(MAGNITUDE_BITS + 1)}
        for name, value in changes.items():
            self.session.command(f"alterparam {name}={value}")
        self.session.command("reset")
        # reset brings back the deck's .temp, so the temperature is set after it
        self.session.command(f"option temp={temp}")

    def read(self, code, vdd=TRIM_VDD, temp=TRIM_TEMP, vin=TRIM_VIN):
        """One closed-loop reading of Vout/2 - Vin, in mV."""
        self.set(vdd, temp, vin, code)
        self.session.command("op")
        supply = -self.session.value("vsupply#branch")
        if supply < LEAST_SUPPLY_CURRENT:
            raise SimulationError(f"the supply draws {supply * 1e6:.3g} uA at code {code}, so the bias did not start")
        return (self.session.value("vout") / 2 - self.session.value("vin")) * 1e3

    def ratio(self):
        return self.session.value("xdut.fb") / self.session.value("vout")

    def close(self):
        self.session.close()


@dataclass
class Sample:
    """What the tester and the row need of one trimmed sample."""

    code: int
    untrimmed_mv: float
    trimmed_mv: float
    full_scale_mv: float
    ratio: float
    feedback_ratio: float = FEEDBACK_RATIO
    row_untrimmed_mv: float = 0.0
    row_trimmed_mv: float = 0.0
    row_range_mv: float = 0.0
    row_low_input_mv: float = 0.0
    row_high_input_mv: float = 0.0

    @property
    def lsb_mv(self):
        return self.full_scale_mv / FULL_SCALE

    @property
    def range_margin_mv(self):
        return self.row_range_mv - abs(self.row_untrimmed_mv)

    @property
    def correction_mv(self):
        return self.trimmed_mv - self.untrimmed_mv

    @property
    def row_correction_mv(self):
        return self.row_trimmed_mv - self.row_untrimmed_mv

    @property
    def screening_limit_mv(self):
        return OFFSET_LIMIT_MV - DRIFT_FLOOR_MV - DRIFT_SHARE * abs(self.correction_mv)


def verdict(sample):
    """The reasons to reject a trimmed part; none means that it passes."""
    reasons = []
    if abs(sample.trimmed_mv) > sample.screening_limit_mv:
        reasons.append(f"the trimmed reading {sample.trimmed_mv:.3f} mV is beyond the screening limit of "
                       f"{sample.screening_limit_mv:.3f} mV for a {sample.correction_mv:.2f} mV correction")
    if split(sample.code)[1] == FULL_SCALE:
        reasons.append(f"the code {sample.code} is at full scale, so the offset may lie beyond the trim range")
    if abs(sample.feedback_ratio / FEEDBACK_RATIO - 1) > RATIO_TOLERANCE:
        reasons.append(f"the feedback ratio {sample.feedback_ratio:.5f} misses {FEEDBACK_RATIO} by more than "
                       f"{RATIO_TOLERANCE:.1%}")
    return reasons


def shift(bench, sign, base_mv, **conditions):
    """How far the full-scale code of this sign moves the offset, counted positive in the direction it asks."""
    moved = bench.read(code_of(sign, FULL_SCALE), **conditions) - base_mv
    return -moved if sign == LOWERING_SIGN else moved


def trim_sample(bench, vdd=None, temp=None):
    found = search(bench.read)
    full_scale = shift(bench, sign_for(found.untrimmed_mv), found.untrimmed_mv)
    sample = Sample(found.code, found.untrimmed_mv, found.trimmed_mv, full_scale, 0.0)
    bench.read(found.code)
    sample.ratio = bench.ratio()
    # the closed-loop gain from two inputs, as the tester reads it at the pins
    low, high = (bench.read(found.code, vin=vin) for vin in GAIN_INPUTS)
    gain = 2 * (1 + (high - low) / ((GAIN_INPUTS[1] - GAIN_INPUTS[0]) * 1e3))
    sample.feedback_ratio = 1 / gain
    if vdd is not None:
        row = {"vdd": vdd, "temp": temp}
        sample.row_untrimmed_mv = bench.read(0, **row)
        sample.row_trimmed_mv = bench.read(found.code, **row)
        sample.row_range_mv = shift(bench, sign_for(sample.row_untrimmed_mv), sample.row_untrimmed_mv, **row)
        sample.row_low_input_mv = bench.read(found.code, vin=0.2, **row)
        sample.row_high_input_mv = bench.read(found.code, vin=0.45, **row)
    return sample


def report(sample, row=True):
    """Lines 'name = value'. Figures that a row holds to a lone limit are magnitudes; signed values have their own names."""
    lines = [
        f"code = {sample.code}",
        f"code_sign = {split(sample.code)[0]}",
        f"code_magnitude = {split(sample.code)[1]}",
        f"offset_before_mv = {sample.untrimmed_mv:.4f}",
        f"offset_after_mv = {sample.trimmed_mv:.4f}",
        f"full_scale_mv = {sample.full_scale_mv:.4f}",
        f"lsb_mv = {sample.lsb_mv:.4f}",
        f"fb_ratio = {sample.ratio:.6f}",
        f"feedback_ratio = {sample.feedback_ratio:.6f}",
        f"screening_limit_mv = {sample.screening_limit_mv:.4f}",
    ]
    reasons = verdict(sample)
    lines.append(f"verdict: {'reject' if reasons else 'pass'}")
    lines += [f"reject: {reason}" for reason in reasons]
    lines.append(f"rejected = {int(bool(reasons))}")
    if row:
        lines += [
            f"offset_untrimmed_mv = {abs(sample.row_untrimmed_mv):.4f}",
            f"offset_trimmed_mv = {abs(sample.row_trimmed_mv):.4f}",
            f"range_margin_mv = {sample.range_margin_mv:.4f}",
            f"row_offset_before_mv = {sample.row_untrimmed_mv:.4f}",
            f"row_offset_after_mv = {sample.row_trimmed_mv:.4f}",
            f"row_range_mv = {sample.row_range_mv:.4f}",
            f"row_offset_at_0v2_mv = {sample.row_low_input_mv:.4f}",
            f"row_offset_at_0v45_mv = {sample.row_high_input_mv:.4f}",
        ]
        # The drift means little for a correction of a few LSB, where rounding dominates.
        if abs(sample.correction_mv) >= 2 * abs(sample.lsb_mv) > 0:
            lines.append(f"correction_drift_pct = {(sample.row_correction_mv / sample.correction_mv - 1) * 100:.3f}")
        else:
            lines.append(f"correction drift not computed: the correction is {sample.correction_mv:.3f} mV, under 2 LSB")
    return lines


def worst(samples):
    """The sample with the largest trimmed offset at the row's conditions, or at trim when none was read there."""
    return max(samples, key=lambda sample: (abs(sample.row_trimmed_mv), abs(sample.trimmed_mv)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wurtrim-trim", description="Trim Wurtrim's offset the way the tester does.")
    parser.add_argument("--netlist", required=True, help="SPICE file with wurtrim_bias, wurtrim_core and wurtrim_divider, and perhaps the top level wurtrim")
    parser.add_argument("--header", help="model header to include (default: the models of --corner)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, action="append", default=[], help="mismatch sample; repeat for more")
    parser.add_argument("--vdd", type=float, help="supply of the reading after trim")
    parser.add_argument("--temp", type=float, help="temperature of the reading after trim")
    parser.add_argument("--out", default="build/trim")
    parser.add_argument("--no-reject-exit", action="store_true",
                        help="exit 0 on a rejected part (the sign-off's trim bench, which holds every sample to its rows)")
    args = parser.parse_args(argv)
    if (args.vdd is None) != (args.temp is None):
        parser.error("--vdd and --temp go together")
    out = Path(args.out)
    result = out / "trim_result.txt"
    try:
        # a failed run must not leave an earlier run's code behind
        result.unlink(missing_ok=True)
        out.mkdir(parents=True, exist_ok=True)
        samples, written = [], []
        for index, seed in enumerate(args.seed or [None]):
            header = Path(args.header) if args.header else out / f"header_{index}.spice"
            if not args.header:
                header.write_text(kit.header(kit.corner(args.corner), seed))
            elif not header.is_file():
                raise SimulationError(f"model header {header} does not exist")
            bench = Bench(args.netlist, header, out / f"sample_{index}")
            sample = trim_sample(bench, args.vdd, args.temp)
            bench.close()
            samples.append(sample)
            lines = [f"sample {index} (seed {seed}):"] * (len(args.seed) > 1) + report(sample, args.vdd is not None)
            print("\n".join(lines))
            written += lines
        if len(samples) > 1:
            chosen = worst(samples)
            written += [f"worst_sample = {samples.index(chosen)}",
                        f"worst_offset_after_mv = {chosen.row_trimmed_mv if args.vdd is not None else chosen.trimmed_mv:.4f}"]
            print("\n".join(written[-2:]))
        result.write_text("\n".join(written) + "\n")
    except (SimulationError, KeyError, OSError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    rejected = [index for index, sample in enumerate(samples) if verdict(sample)]
    if rejected and not args.no_reject_exit:
        print(f"trim: rejected: sample {', '.join(map(str, rejected))}; the reasons are in {result}", file=sys.stderr)
        return REJECT_STATUS
    return 0


if __name__ == "__main__":
    sys.exit(main())
