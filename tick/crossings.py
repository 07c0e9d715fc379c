import argparse
import csv
import sys
import tomllib
from pathlib import Path

CONFIG = "benches/crossings.toml"
RUNS = "build/crossings"


def read_config(path):
    """Crossing names and the rows as name -> (figure, min, max, unit), both in file order."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    crossings = [corner["name"] for corner in config.get("corner", [])]
    rows = {}
    for spec in config.get("spec", []):
        rows[spec["name"]] = (spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""))
    if not crossings or not rows:
        raise ValueError(f"{path} lists no crossings or no rows")
    return crossings, rows


def read_values(path):
    """(row, crossing) -> (value, netlist) from a sign-off values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no figures at {path}")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise ValueError(f"{path}: garbled line {record}") from error
            values[record["row"], record["where"]] = (value, record["netlist"])
    return values


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def table(crossings, rows, values, runs):
    """One line a row and crossing: bench, row, crossing, figure, limit, verdict, netlist, run folder."""
    lines = []
    for name, (figure, low, high, unit) in rows.items():
        bench = figure.split(".")[0]
        for crossing in crossings:
            run = f"{runs}/spec/{bench}/{crossing}"
            if (name, crossing) not in values:
                lines.append((bench, name, crossing, "missing", limit_text(low, high), "no figure", "", run))
                continue
            value, netlist = values[name, crossing]
            held = (low is None or value >= low) and (high is None or value <= high)
            lines.append((bench, name, crossing, f"{value:.4g} {unit}".strip(), limit_text(low, high),
                          "met" if held else "MISSED", netlist, run))
    return lines


def list_table(header, lines):
    """The table as a reStructuredText list-table, run folders as literals."""
    out = [".. list-table::", "   :header-rows: 1", "   :widths: 10 12 12 12 12 7 9 26", ""]
    for line in [header, *lines]:
        fields = list(line)
        if line is not header:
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
        values = read_values(Path(args.runs) / "spec" / "values.csv")
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    lines = table(crossings, rows, values, args.runs)
    header = ("Bench", "Row", "Crossing", "Figure", "Limit", "Verdict", "Netlist", "Run")
    if args.rst:
        print(list_table(header, lines))
        return 0 if all(line[5] == "met" for line in lines) else 3
    widths = [max(len(str(line[i])) for line in [header, *lines]) for i in range(len(header))]
    for line in [header, *lines]:
        print("  ".join(str(field).ljust(width) for field, width in zip(line, widths)).rstrip())
    return 0 if all(line[5] == "met" for line in lines) else 3


if __name__ == "__main__":
    sys.exit(main())
