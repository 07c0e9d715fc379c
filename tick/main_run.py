import os
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tick.toml"
LIMITS = ROOT / "signoff/tick.limits.toml"
TOOLS = ("signoff", "ngspice", "iverilog", "vvp")
KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
BITS = 96
POLL_SECONDS = 20


def corners():
    with LIMITS.open("rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def check_setup(corner):
    """Names of what is missing, before anything runs or anything is removed."""
    problems = [f"tool {tool} is not on PATH" for tool in TOOLS if shutil.which(tool) is None]
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        problems.append("PDK_ROOT is not set")
    elif not (Path(kit) / KIT_LIB).is_file():
        problems.append(f"PDK_ROOT={kit} holds no {KIT_LIB}")
    known = corners()
    if corner not in known:
        problems.append(f"corner {corner!r} is not in {CONFIG} (corners: {', '.join(known)})")
    return problems


def count_records(path):
    try:
        return sum(1 for line in path.read_text().splitlines() if line.strip())
    except OSError:
        return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    check_only = argv[:1] == ["--check"]
    if check_only:
        argv = argv[1:]
    if len(argv) != 1:
        print("usage: python3 -m tick.main_run [--check] CORNER", file=sys.stderr)
        return 2
    corner = argv[0]
    problems = check_setup(corner)
    if problems:
        for problem in problems:
            print(f"error: {problem}", file=sys.stderr)
        return 2
    if check_only:
        return 0

    result = ROOT / "build/main" / corner
    simulation = result / "sim"
    records = simulation / "spec/main" / corner / "records.txt"
    result.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, "main", "--corner", corner, "--out", str(simulation)]
    print(" ".join(command), flush=True)
    with (result / "sim.log").open("w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        reported = -1
        while process.poll() is None:
            time.sleep(POLL_SECONDS)
            done = min(count_records(records), BITS)
            if done != reported:
                print(f"{corner}: {done} of {BITS} bits done", flush=True)
                reported = done
    output = (result / "sim.log").read_text()
    table = simulation / "spec/main" / corner / "bits.txt"
    if process.returncode != 0 or not table.is_file():
        print(output, end="")
        print(f"error: the main run at {corner} failed; its log is {result / 'sim.log'}", file=sys.stderr)
        return 1

    shutil.copyfile(table, result / "bits.txt")
    print(output, end="")
    print(f"per-bit table: {result / 'bits.txt'}")
    print(f"run folder: {simulation / 'spec/main' / corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
