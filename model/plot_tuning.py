# ----------------------------------------------------------------------------
# plot_tuning.py  vco band and fine-tuning curves
# ----------------------------------------------------------------------------
"""Plot the tuning curves that bench/vco.sp writes into its run folder.

Usage: python model/plot_tuning.py RUN_FOLDER [RUN_FOLDER ...] [-o PNG]
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("bandcode", "control", "frequency")


def read_tuning(folder):
    path = Path(folder) / "vco_tuning.txt"
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names, rows = lines[0], np.array(lines[1:], dtype=float)

    if rows.shape[1] != len(names) or any(name not in names for name in COLUMNS):
        raise ValueError(f"{path}: expected columns {', '.join(COLUMNS)}, found {' '.join(names)}")
    table = {name: rows[:, names.index(name)] for name in COLUMNS}
    if np.any(table["frequency"] <= 0):
        raise ValueError(f"{path}: a band did not oscillate")
    return table


def corner_name(folder):
    return Path(folder).resolve().name


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+")
    parser.add_argument("-o", "--output", default="doc/plots/vco_tuning.png")
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(1, len(args.folders), figsize=(4.2 * len(args.folders), 4.8),
                                sharey=True, squeeze=False)
    for axis, folder in zip(axes[0], args.folders):
        table = read_tuning(folder)
        for code in np.unique(table["bandcode"]):
            pick = table["bandcode"] == code
            order = np.argsort(table["control"][pick])
            axis.plot(table["control"][pick][order], table["frequency"][pick][order], marker=".",
                      color=plt.cm.viridis(code / 15), linewidth=1)
        axis.axhspan(7.0, 8.0, color="0.85", zorder=0)
        axis.axvspan(0.25, 0.40, color="0.93", zorder=0)
        axis.set_title(f"vco bench, {corner_name(folder)}, schematic")
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("frequency (GHz), codes 0 (top) to 15")
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=120)
    return 0


if __name__ == "__main__":
    sys.exit(main())
