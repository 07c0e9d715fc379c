import argparse
import csv
import sys
import tomllib
from pathlib import Path

CONFIG = "benches/crossings.toml"
RUNS = "build/crossings"
HEADER = ("Bench", "Row", "Crossing", "Figure", "Run")


def read_config(path):
    """Crossing names and the rows as name -> (figure, unit), both in file order."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    crossings = [corner["name"] for corner in config.get("corner", [])]
    rows = {spec["name"]: (spec["figure"], spec.get("unit", "")) for spec in config.get("spec", [])}
    if not crossings or not rows:
        raise ValueError(f"{path} lists no crossings or no rows")
    return crossings, rows


def read_values(path):
    """(row, crossing) -> value from a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no figures at {path}")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                values[record["row"], record["where"]] = float(record["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise ValueError(f"{path}: garbled line {record}") from error
    return values


def table(crossings, rows, values, runs):
    """One line a row and crossing: bench, row, crossing, figure, run folder. A missing figure fails."""
    lines = []
    for name, (figure, unit) in rows.items():
        bench = figure.split(".")[0]
        for crossing in crossings:
            if (name, crossing) not in values:
                raise ValueError(f"no figure of {name} at {crossing}")
            value = values[name, crossing]
            lines.append((bench, name, crossing, f"{value:.4g} {unit}".strip(), f"{runs}/spec/{bench}/{crossing}"))
    return lines


def list_table(lines):
    """The table as a reStructuredText list-table, run folders as literals."""
    out = [".. list-table::", "   :header-rows: 1", "   :widths: 12 14 14 14 34", ""]
    for line in [HEADER, *lines]:
        fields = list(line)
        if line is not HEADER:
            fields[-1] = f"``{fields[-1]}``"
        out.append(f"   * - {fields[0]}")
        out.extend(f"     - {field}".rstrip() for field in fields[1:])
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tick.crossings")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--rst", action="store_true", help="print a reStructuredText list-table")
    args = parser.parse_args(argv)
    try:
        crossings, rows = read_config(args.config)
        lines = table(crossings, rows, read_values(Path(args.runs) / "spec" / "values.csv"), args.runs)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if args.rst:
        print(list_table(lines))
        return 0
    widths = [max(len(str(line[i])) for line in [HEADER, *lines]) for i in range(len(HEADER))]
    for line in [HEADER, *lines]:
        print("  ".join(str(field).ljust(width) for field, width in zip(line, widths)).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
