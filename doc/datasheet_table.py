import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CONFIGS = {
    "tick": "whole circuit, latch and arrays extracted",
    "tick_latch": "extracted latch",
    "tick_inject": "extracted array",
}
MODEL_BENCHES = {"model": "model", "loop_bench": "RTL in Icarus against the model", "flow": "OpenROAD flow"}
# main measures the supply with tick_ctrl in d_cosim, which draws nothing
NOTES = {("tick", "power"): "analog blocks only, not met with tick_ctrl counted"}


def rows_of(config):
    """(name, figure, min, max, unit, about, stretch) of every row a configuration and its include hold."""
    path = ROOT / "signoff" / f"{config}.toml"
    text = tomllib.loads(path.read_text())
    specs = list(text.get("spec", []))
    if "include" in text:
        specs = tomllib.loads((ROOT / text["include"]).read_text()).get("spec", []) + specs
    if not specs:
        raise ValueError(f"{path} and its include hold no rows")
    return specs


def read_values(path):
    """{row: [(where, value)]} from a values.csv; a missing file, column or number fails."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no values file {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: expected the columns row, where, value")
        values = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError) as error:
                raise ValueError(f"{path}: line {number} holds no number: {record}") from error
            if not math.isfinite(value):
                raise ValueError(f"{path}: line {number} is not finite")
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def worst(spec, values):
    """The value nearest the row's limit: the least against a min, the greatest against a max."""
    if not values:
        raise ValueError(f"row {spec['name']} has no values")
    if "min" in spec:
        return min(values)
    if "max" in spec:
        return max(values)
    raise ValueError(f"row {spec['name']} has no limit")


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return text + (" (stretch)" if spec.get("stretch") else "")


def source(config, spec):
    bench = spec["figure"].split(".")[0]
    return MODEL_BENCHES.get(bench, CONFIGS[config])


def table(runs, extras=()):
    """RST list-table lines from {config: values}, with rows of the whole circuit that a run left out
    taken from extras, a list of (run name, values) whose names are given in the row's source."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS] + ["     - Source"]
    missing = []
    for config, values in runs.items():
        for spec in rows_of(config):
            found = values.get(spec["name"], [])
            named = []
            if not found and config == "tick":
                for name, extra in extras:
                    if spec["name"] in extra:
                        found = found + extra[spec["name"]]
                        named.append(name)
            if not found:
                missing.append(f"{config}:{spec['name']}")
                continue
            cells = []
            for corner in CORNERS:
                at_corner = [value for where, value in found if where.split()[0] == corner]
                cells.append(f"{worst(spec, at_corner):.4g}" if at_corner else "")
            note = NOTES.get((config, spec["name"]))
            if note:
                cells = [f"{cell} ({note})" if cell else cell for cell in cells]
            origin = source(config, spec) + (f", {'; '.join(named)}" if named else "")
            lines += [f"   * - {spec.get('about', spec['name'])}", f"     - {limit_text(spec)}",
                      f"     - {spec.get('unit', '')}"]
            lines += [f"     - {cell}" for cell in cells] + [f"     - {origin}"]
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's table of rows from the values of signoff runs")
    parser.add_argument("build", help="signoff's build folder of the run, holding CONFIG/spec/values.csv")
    parser.add_argument("--run", required=True, help="the run's name, printed above the table")
    parser.add_argument("--extra", action="append", default=[], metavar="NAME=VALUES",
                        help="a values.csv of another run for the rows the main run left out, and its name")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_rows.rst"))
    args = parser.parse_args(argv)

    runs = {config: read_values(Path(args.build) / config / "spec" / "values.csv") for config in CONFIGS}
    extras = []
    for entry in args.extra:
        name, separator, path = entry.rpartition("=")
        if not separator or not name:
            raise SystemExit(f"--extra needs NAME=VALUES, got {entry}")
        extras.append((name, read_values(path)))
    lines, missing = table(runs, extras)
    header = [f".. Generated by doc/datasheet_table.py from the values of the {args.run}; do not edit.", "",
              f"Figures from the {args.run}. Each row shows the value nearest its limit at each corner.", ""]
    if missing:
        header += ["Rows with no value in that run: " + ", ".join(missing) + ".", ""]
    Path(args.out).write_text("\n".join(header + lines) + "\n")
    print(f"wrote {args.out}, {len(missing)} rows without a value")
    return 0


if __name__ == "__main__":
    sys.exit(main())
