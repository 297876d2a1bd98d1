"""Draws doc/walk_tt.png from the files of one walk run: python3 doc/plot_walk.py RUN_FOLDER [VDD]."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from measure import walk


def timings(folder, kind, count, vdd):
    return np.array([walk.echo_timing(walk.echo_edges(os.path.join(folder, f"walk_{kind}_{k:02d}.txt"), vdd))[:2]
                     for k in range(count)])


def main(folder, vdd):
    table = timings(folder, "table", 13, vdd)
    checks = timings(folder, "check", 12, vdd)
    residual = checks[:, 0] - walk.pchip(table[:, 1], table[:, 0], checks[:, 1])

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    upper.semilogx(walk.table_amplitudes() * 1e6, table[:, 0] * 1e12, "o-", label="stop1 delay")
    upper.set_ylabel("stop1 delay (ps)")
    width_axis = upper.twinx()
    width_axis.semilogx(walk.table_amplitudes() * 1e6, table[:, 1] * 1e9, "s--", color="tab:orange", label="width")
    width_axis.set_ylabel("width, stop1 to stop3 (ns)")
    upper.set_title("Walk_vs_Width table, 13 amplitudes")
    upper.grid(True, which="both", alpha=0.3)

    lower.semilogx(walk.check_amplitudes() * 1e6, residual * 1e12, "o-")
    lower.axhline(50, color="tab:red", linestyle=":")
    lower.axhline(-50, color="tab:red", linestyle=":")
    lower.set_xlabel("echo amplitude (uA)")
    lower.set_ylabel("residual walk (ps)")
    lower.set_title("after compensation, 12 interleaved amplitudes")
    lower.grid(True, which="both", alpha=0.3)

    figure.tight_layout()
    figure.savefig(os.path.join(os.path.dirname(__file__), "walk_tt.png"), dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], float(sys.argv[2]) if len(sys.argv) > 2 else 1.2)
