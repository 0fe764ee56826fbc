#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_psrr.py  Supply rejection against frequency, three corners
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")


def read_columns(path, names):
    """The first two columns of an ngspice wrdata file, finite, at least two rows."""
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise ValueError(f"{path}: fewer than two rows of {names}")
    if not np.all(np.isfinite(data[:, :2])):
        raise ValueError(f"{path}: a {names.replace(' and ', ' or ')} is not a finite number")
    return data[:, 0], data[:, 1]


def read_curve(path):
    """Frequency and rejection in dB from an ngspice wrdata file."""
    frequency, rejection = read_columns(path, "frequency and value")
    if np.any(frequency <= 0):
        raise ValueError(f"{path}: frequency or rejection is not a finite number")
    return frequency, rejection


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="psrr run folder holding one folder per corner")
    parser.add_argument("--out", type=Path, default=Path("doc/img/psrr.png"))
    args = parser.parse_args()

    curves = {}
    try:
        for corner in CORNERS:
            curves[corner] = read_curve(args.folder / corner / "psrr_curve.txt")
    except ValueError as error:
        sys.exit(f"plot_psrr: {error}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, (frequency, rejection) in curves.items():
        axes.semilogx(frequency, rejection, label=corner)
    axes.axhline(40, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
