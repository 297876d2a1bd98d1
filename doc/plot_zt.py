"""Draws doc/zt.png from the ac runs of a sign-off run: python3 doc/plot_zt.py RUN_FOLDER."""
import os

import plotting
from measure.runs import channel_source, read_curve, run_root


def main(folder):
    figure, axis = plotting.new_figure()
    for corner in plotting.corners():
        frequency, zt = read_curve(os.path.join(run_root(folder), "spec", "ac", corner, "zt_curve.txt"), "zt")
        axis.semilogx(frequency, zt / 1e3, label=corner)
    axis.axhline(40, color="tab:red", linestyle=":", label="40 kOhm, least allowed")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Zt| at the low comparator input (kOhm)")
    axis.set_title("Transimpedance, 2 pF photodiode")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    plotting.save(figure, "zt.png", "plot_zt.py", folder, f"ac bench, {channel_source(folder)}")


if __name__ == "__main__":
    plotting.run(main, "plot_zt.py")
