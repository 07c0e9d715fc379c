import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "table_delay.sp"
FOLDER = ROOT / "build" / "table_delay"
PLOT = ROOT / "doc" / "table_delay.png"

CORNERS = {"tt": ("tt", 27, 1.8), "ss_cold": ("ss", -40, 1.62), "ff_cold": ("ff", -40, 1.98)}
SIZES = {"s1": 0.42, "s2": 0.65, "s3": 1.0, "s4": 1.5}  # nfet width, um
LOADS = (1, 2, 3, 4)  # minimum inverter gates on each stage output
CHAINS = [f"{size}l{load}" for size in SIZES for load in LOADS] + ["r1", "r2", "r3"]
NANDS = ("n1", "n2", "n3")


def corner_deck(text, process, temp, vdd):
    """The deck with its model section, temperature and supply set for one corner."""
    replaced, count = re.subn(r"(?m)^(\.lib \S+sky130\.lib\.spice) tt$", rf"\1 {process}", text)
    replaced, found_temp = re.subn(r"(?m)^\.temp .*$", f".temp {temp}", replaced)
    replaced, found_vdd = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd}", replaced)
    if (count, found_temp, found_vdd) != (1, 1, 1):
        raise ValueError("the deck needs one .lib line at tt, one .temp and one .param vdd")
    return replaced


def parse_table(text):
    """Rows 'row NAME stage rise fall' and 'nand NAME nand inverter' of a log, in ps, every chain present."""
    rows, nands = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] not in ("row", "nand"):
            continue
        want = 5 if words[0] == "row" else 4
        if len(words) != want:
            raise ValueError(f"garbled table line: {line!r}")
        values = [float(word) for word in words[2:]]
        if not all(0 < value < 1000 for value in values):
            raise ValueError(f"delay out of range: {line!r}")
        (rows if words[0] == "row" else nands)[words[1]] = values
    missing = [name for name in CHAINS if name not in rows] + [name for name in NANDS if name not in nands]
    if missing:
        raise ValueError(f"the table lacks {' '.join(missing)}")
    return rows, nands


def run(corner):
    process, temp, vdd = CORNERS[corner]
    FOLDER.mkdir(parents=True, exist_ok=True)
    deck = FOLDER / f"{corner}.sp"
    deck.write_text(corner_deck(DECK.read_text(), process, temp, vdd))
    log = FOLDER / f"{corner}.log"
    with log.open("w") as out:
        subprocess.run(["ngspice", "-b", deck.name], cwd=FOLDER, stdout=out, stderr=subprocess.STDOUT, check=True)
    return parse_table(log.read_text())


def plot(tables):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    rows = tables["tt"][0]
    for size, width in SIZES.items():
        left.plot(LOADS, [rows[f"{size}l{load}"][0] for load in LOADS], marker="o", label=f"wn {width:g} um")
    left.set_xlabel("load, minimum inverter gates")
    left.set_ylabel("stage delay at tt, ps")
    left.set_xticks(LOADS)
    left.grid(alpha=0.3)
    left.legend(fontsize=8)

    widths = list(SIZES.values())
    for corner in ("ss_cold", "ff_cold"):
        ratio = [tables[corner][0][f"{size}l1"][0] / rows[f"{size}l1"][0] for size in SIZES]
        right.plot(widths, ratio, marker="o", label=corner)
    right.axhline(1, color="grey", lw=0.8)
    right.set_xlabel("nfet width, um (pfet 2x, one load gate)")
    right.set_ylabel("delay over tt")
    right.grid(alpha=0.3)
    right.legend(fontsize=8)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=110)


def main():
    tables = {corner: run(corner) for corner in CORNERS}
    print("| chain | " + " | ".join(f"{corner} ps" for corner in CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name in CHAINS:
        print(f"| {name} | " + " | ".join(f"{tables[corner][0][name][0]:.1f}" for corner in CORNERS) + " |")
    for name in NANDS:
        print(f"| nand {name} | " + " | ".join(f"{tables[corner][1][name][0]:.1f}" for corner in CORNERS) + " |")
    plot(tables)
    return 0


if __name__ == "__main__":
    sys.exit(main())
