"""Each block's shortest benches at the crossings that the specification's ranges allow, outside CI."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import kit

CONFIG = kit.ROOT / "signoff" / "wurtrim.toml"

# name, process, vdd, temp, res and cap
CROSSINGS = [
    ("ss_cold_1v62", "ss", 1.62, -40, "high"),
    ("ff_hot_1v62", "ff", 1.62, 105, "low"),
    ("ss_passives_low_cold", "ss", 1.62, -40, "low"),
    ("ss_passives_low_hot", "ss", 1.62, 105, "low"),
    ("ff_passives_high_cold", "ff", 1.98, -40, "high"),
    ("ff_passives_high_hot", "ff", 1.98, 105, "high"),
]

# the block each bench stands for, and the figures read from it
BENCHES = {
    "powerup": ("bias", ["t_bias_us", "bias_vbp_ua"]),
    "stability": ("OTA", ["pm_deg", "crossover_mhz"]),
    "openloop": ("OTA", ["dc_gain_db"]),
    "settling": ("whole circuit", ["t_settle_ns", "undershoot_mv"]),
    "trim_range": ("trim DAC", ["range_mv"]),
    "supply": ("whole circuit", ["idd_ma"]),
}

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# keys of a row that name its own corners and conditions, left out at the crossings
ROW_CONDITIONS = {"corners", "at", "samples", "statistic", "reason", "out_of_reach"}


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(entry) for entry in value) + "]"
    return repr(value)


def configuration():
    """The project's configuration with the crossings as its corners, and the rows of these benches."""
    project = tomllib.loads(CONFIG.read_text())
    rows = tomllib.loads(kit.LIMITS.read_text()).get("spec", []) + project.get("spec", [])
    lines = ['kind = "models"', 'kit = "sky130"', ""]
    for name, process, vdd, temp, passives in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{passives}"', f'cap = "{passives}"', ""]
    for table in ("models", "library", "spice"):
        if table in project:
            lines.append(f"[{table}]")
            lines += [f"{key} = {toml_value(value)}" for key, value in project[table].items()]
            lines.append("")
    for cell in project.get("cell", []):
        lines.append("[[cell]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in cell.items()]
        lines.append("")
    for bench in project["bench"]:
        if bench["name"] in BENCHES:
            lines.append("[[bench]]")
            lines += [f"{key} = {toml_value(value)}" for key, value in bench.items()]
            lines.append("")
    for row in rows:
        if row["figure"].split(".")[0] in BENCHES and not row.get("stretch"):
            lines.append("[[spec]]")
            lines += [f"{key} = {toml_value(value)}" for key, value in row.items() if key not in ROW_CONDITIONS]
            lines.append("")
    return "\n".join(lines)


def figures(output, names):
    """{name: (lowest, highest)} of the figures that signoff sim printed."""
    found = {}
    for name in names:
        match = re.search(rf"\b{name}=({NUMBER})(?:\.\.({NUMBER}))?", output)
        if not match:
            raise SystemExit(f"signoff sim printed no {name}:\n{output}")
        low = float(match[1])
        found[name] = (low, float(match[2]) if match[2] else low)
    return found


def misses(output):
    """signoff's own lines on the rows that a figure missed."""
    return [line.strip() for line in output.splitlines() if re.match(r"\s*row \S+, missed", line)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "wurtrim_crossings.toml"
    path.write_text(configuration())

    rows, missed = [], []
    for name, *_ in CROSSINGS:
        for bench, (block, names) in BENCHES.items():
            # one bench at a time: signoff sim empties a bench's folder at every call
            done = subprocess.run(["signoff", "sim", str(path), bench, "--corner", name], cwd=kit.ROOT,
                                  capture_output=True, text=True)
            output = done.stdout + done.stderr
            (folder / f"{bench}_{name}.log").write_text(output)
            if done.returncode:
                raise SystemExit(f"signoff sim {bench} at {name} failed; see {folder / f'{bench}_{name}.log'}")
            for figure, (low, high) in figures(output, names).items():
                shown = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
                rows.append(f"| {name} | {block} | {bench}.{figure} | {shown} |")
                print(rows[-1], flush=True)
            missed += [f"{name}: {line}" for line in misses(output)]

    table = ["| Crossing | Block | Figure | Value |", "|---|---|---|---|"] + rows
    table += ["", "Rows that signoff reported missed:", ""] + [f"- {line}" for line in missed or ["none"]]
    (folder / "crossings.md").write_text("\n".join(table) + "\n")
    print("\n".join(table[len(rows) + 2:]))
    print(f"table in {folder / 'crossings.md'}")


if __name__ == "__main__":
    sys.exit(main())
