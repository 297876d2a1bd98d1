"""Draws doc/walk_tt.png from the files of one walk run: python3 doc/plot_walk.py RUN_FOLDER [VDD]."""
import os
import sys

import numpy as np

import plotting
from measure import walk
from measure.runs import channel_source, read_config
from measure.waves import MeasureError


def corner_volts(folder):
    corner = os.path.basename(os.path.normpath(folder))
    for entry in read_config(plotting.CONFIG, plotting.ROOT)["corners"]:
        if entry["name"] == corner:
            return entry["vdd"]
    raise MeasureError(f"{folder}: not the folder of a corner of {plotting.CONFIG}; give VDD")


def main(folder, vdd):
    table, checks = walk.run_timings(folder, vdd)
    if None in table or None in checks:
        raise MeasureError(f"{folder}: an echo lacks exactly one stop1 and one stop3")
    table = np.array([timing[:2] for timing in table])
    residual = walk.residuals(table, [timing[:2] for timing in checks])

    figure, (upper, lower) = plotting.plt.subplots(2, 1, figsize=(6.6, 5.6), sharex=True)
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

    corner = os.path.basename(os.path.normpath(folder))
    plotting.save(figure, "walk_tt.png", "plot_walk.py", folder, f"walk bench at {corner}, {channel_source(folder)}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 doc/plot_walk.py RUN_FOLDER [VDD]")
    try:
        main(sys.argv[1], float(sys.argv[2]) if len(sys.argv) == 3 else corner_volts(sys.argv[1]))
    except (ValueError, MeasureError) as error:
        sys.exit(f"plot_walk: {error}")
