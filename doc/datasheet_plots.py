import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tick import closed_loop, inject, model, nist, tdc  # noqa: E402

DOC = ROOT / "doc"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$", re.MULTILINE)
MARGINS = (3.0, 3.5, 4.0, 4.5, 5.0)
SWEEP_CYCLES = 30000
SWEEP_SEED = 20264
SIZE = (5.0, 3.2)


def run_folder(spec, bench, corner):
    """The first BENCH/CORNER folder under one spec folder or a list of them."""
    folders = [spec] if isinstance(spec, (str, Path)) else list(spec)
    for base in folders:
        folder = Path(base) / bench / corner
        if folder.is_dir():
            return folder
    raise FileNotFoundError(f"no run folder {bench}/{corner} under {', '.join(str(base) for base in folders)}")


def printed(folder, log):
    path = folder / log
    if not path.is_file():
        raise FileNotFoundError(f"no log {path}")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text())}


def save(figure, name, caption):
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(DOC / name, dpi=110)
    plt.close(figure)
    print(f"wrote doc/{name}")


# PLOTS

def resolution(spec, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in (("tt", "C0"), ("ss_cold", "C3"), ("ff_cold", "C2")):
        values = printed(run_folder(spec, "agree", corner), "command.log")
        for side, marker in (("plus", "o"), ("minus", "s")):
            points = [(abs(values[f"{side}_{mv}mv_dvi_mv"]), values[f"{side}_{mv}mv_td_ps"],
                       values[f"{side}_{mv}mv_model_ps"]) for mv in (1, 2, 5, 10, 20)]
            dvi, transistors, modelled = np.array(points).T
            axes.plot(dvi, transistors, marker, color=colour, mfc="none",
                      label=f"{corner} transistors" if side == "plus" else None)
            axes.plot(dvi, modelled, "-", color=colour, lw=0.8,
                      label=f"{corner} model" if side == "plus" else None)
    axes.set_xscale("log")
    axes.set_xlabel("|dVi| (mV)")
    axes.set_ylabel("start to stop (ps)")
    axes.legend(fontsize=6)
    save(figure, "datasheet_td_dvi.png", f"agree bench, {run}; transistors noise off, model from its own block runs")


def staircase(spec, run):
    rows = inject.read_staircase(run_folder(spec, "inject", "tt") / inject.RECORD)
    differential = np.array([row[0] for row in rows])
    step = inject.lsb(list(differential))
    error = np.diff(differential) / step - 1
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    upper.plot(np.arange(inject.CODES), differential * 1e3, lw=0.8)
    upper.set_ylabel("q - qb held (mV)")
    lower.plot(np.arange(1, inject.CODES), error, lw=0.8)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    save(figure, "datasheet_staircase.png", f"inject bench at tt, {run}; extracted arrays")


def transfer(spec, run):
    folder = run_folder(spec, "tdc_bin", "tt")
    steps, (period, delay) = tdc.read_bench(folder / tdc.RECORD)
    n = len(steps[0][0])
    codes = [tdc.decode(fine, a, b, n) for fine, a, b, _ in steps]
    bin_time = period / (2 * n)
    times = [(delay + k * bin_time / 4) * 1e9 for k in range(len(codes))]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.step(times, codes, where="post", lw=0.8)
    axes.set_xlabel("start to stop (ns)")
    axes.set_ylabel("decoded t_d (TDC units)")
    save(figure, "datasheet_tdc.png", f"tdc_bin bench at tt, {run}; stop in quarter-bin steps")


def margin_sweep(spec, run):
    values = printed(run_folder(spec, "model", "tt"), "command.log")
    parameters = model.with_point(model.uniform(lsb_v=values["lsb_mv"] * 1e-3, tau_s=values["tau_ps"] * 1e-12,
                                                bin_s=values["bin_ps"] * 1e-12, noise_v=values["noise_mv"] * 1e-3,
                                                t0_s=values["t0_ns"] * 1e-9, origin_units=values["origin_units"],
                                                range_s=values["range_ns"] * 1e-9), 127.4)
    kept, passing = [], []
    for margin in MARGINS:
        cycles = closed_loop.run(model.Plant(parameters, seed=SWEEP_SEED), SWEEP_CYCLES, margin=margin,
                                 seed=SWEEP_SEED)
        bits = [cycle.bit_out for cycle in cycles if cycle.valid and cycle.keep]
        kept.append(len(bits) / len(cycles))
        sequences = [bits[k * 128:(k + 1) * 128] for k in range(min(100, len(bits) // 128))]
        passing.append(nist.proportion(sequences)[1] if sequences else float("nan"))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(MARGINS, kept, "o-", label="kept fraction")
    axes.plot(MARGINS, passing, "s-", label="least NIST proportion")
    axes.axhline(0.25, color="0.6", lw=0.6, ls=":")
    axes.axhline(0.96, color="0.6", lw=0.6, ls=":")
    axes.set_xlabel("margin K (natural-log units)")
    axes.legend(fontsize=6)
    save(figure, "datasheet_margin.png", f"model with the tt parameters of the model bench, {run}; ideal array, "
         f"uniform bins, {SWEEP_CYCLES} bit cycles a point")


def convergence(spec, run):
    figure, (codes_axes, td_axes) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold"):
        path = run_folder(spec, "cosim", corner) / "sets.txt"
        rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
        sets = [int(row[0]) for row in rows]
        codes = [np.mean([int(code) for code in row[1].split(",")]) for row in rows]
        codes_axes.plot(sets, codes, ".-", lw=0.8, label=corner)
        td_axes.plot(sets, [float(row[2]) for row in rows], ".-", lw=0.8)
    codes_axes.set_ylabel("mean code")
    codes_axes.legend(fontsize=6)
    td_axes.set_ylabel("mean t_d (units)")
    td_axes.set_xlabel("set (4 samples)")
    save(figure, "datasheet_loop.png", f"cosim bench, {run}; transistors with tick_ctrl through d_cosim")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's plots from the run folders of a signoff run")
    parser.add_argument("spec", help="the run's spec folder, holding BENCH/CORNER run folders")
    parser.add_argument("--run", required=True, help="the run's name, printed under each plot")
    parser.add_argument("--long", action="append", default=[], metavar="SPEC",
                        help="spec folders of the long benches' runs (agree, cosim, model), searched in order")
    parser.add_argument("--long-run", help="the long runs' name, printed under their plots")
    args = parser.parse_args(argv)
    for plot in (staircase, transfer):
        plot(args.spec, args.run)
    long = args.long or [args.spec]
    for plot in (resolution, convergence, margin_sweep):
        plot(long, args.long_run or args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
