import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

TABLES = Path("build/tables")
CORNERS = (("tt", 1.8, "tt, 1.8 V, 27 C"), ("ss_cold", 1.62, "ss, 1.62 V, -40 C"))
DEVICES = (("n", 2, 3, "nfet_01v8"), ("n", 4, 5, "nfet_01v8_lvt"), ("p", 2, 3, "pfet_01v8"), ("p", 4, 5, "pfet_01v8_lvt"))


def main(output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    for corner, vdd, label in CORNERS:
        style = "-" if corner == "tt" else "--"
        for side, id_column, gmid_column, name in DEVICES:
            data = np.loadtxt(TABLES / f"table_gmid_{corner}_{side}_0.25.txt", skiprows=1)
            bias, current, gmid = data[:, 1], np.abs(data[:, id_column]), data[:, gmid_column]
            color = {"nfet_01v8": "C0", "nfet_01v8_lvt": "C1", "pfet_01v8": "C2", "pfet_01v8_lvt": "C3"}[name]
            right.semilogy(bias, current, style, color=color, label=f"{name}" if corner == "tt" else None)
            if corner == "tt":
                keep = current > 1e-9
                left.semilogx(current[keep], gmid[keep], color=color, label=name)
        right.axvline(vdd / 2, linestyle=style, color="grey", linewidth=0.8)
    left.set_xlabel("I_D / W (A/um)")
    left.set_ylabel("gm / I_D (1/V)")
    left.set_title("tt, L = 0.25 um (pfet lvt 0.35 um)", fontsize=9)
    left.set_ylim(0, 30)
    left.legend(fontsize=7)
    right.set_xlabel("|V_GS| (V), grey: vdd/2")
    right.set_ylabel("I_D / W (A/um)")
    right.set_title("solid tt 1.8 V, dashed ss 1.62 V -40 C", fontsize=9)
    right.set_ylim(1e-10, 1e-3)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "doc/table_gmid.png")
