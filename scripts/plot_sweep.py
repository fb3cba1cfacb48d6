#!/usr/bin/env python3
"""Plots code against input from a sweep run's log: plot_sweep.py RUN_LOG PNG."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import figures  # noqa: E402
from figures import FigureError  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print("usage: plot_sweep.py RUN_LOG PNG", file=sys.stderr)
        return 2
    log, png = map(Path, argv)
    try:
        if not log.is_file():
            raise FigureError(f"{log} is missing")
        items = [figures.conversion(record) for record in figures.records(log.read_text(), "frame")]
        if not items:
            raise FigureError(f"{log} holds no frame records")
    except FigureError as error:
        print(f"plot_sweep.py: {error}", file=sys.stderr)
        return 1

    t_in = np.array([item.t_in for item in items]) * 1e9
    codes = np.array([item.code for item in items])
    valid = np.array([item.valid for item in items])
    ideal = np.linspace(t_in.min(), t_in.max(), 400)

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    axes.step(ideal, np.floor(ideal / 0.1), where="post", color="0.6", label="ideal, 100 ps LSB")
    axes.plot(t_in[valid], codes[valid], "o", color="C0", label="converter, valid")
    if not valid.all():
        axes.plot(t_in[~valid], codes[~valid], "x", color="C3", label="not valid")
    axes.set_xlabel("T_in (ns)")
    axes.set_ylabel("code")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    for item in items:
        print(item.reading())
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
