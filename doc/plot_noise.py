"""Draws doc/noise.png from the noise runs of a sign-off run: python3 doc/plot_noise.py RUN_FOLDER."""
import os

import plotting
from measure.runs import channel_source, read_curve, run_root


def main(folder):
    figure, axis = plotting.new_figure()
    for corner in plotting.corners():
        path = os.path.join(run_root(folder), "spec", "noise", corner, "noise_density.txt")
        frequency, density = read_curve(path, "input_density")
        axis.semilogx(frequency, density * 1e12, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (pA/sqrt(Hz))")
    axis.set_ylim(bottom=0)
    axis.set_title("Output noise at the low comparator input over midband Zt")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    plotting.save(figure, "noise.png", "plot_noise.py", folder, f"noise bench, {channel_source(folder)}")


if __name__ == "__main__":
    plotting.run(main, "plot_noise.py")
