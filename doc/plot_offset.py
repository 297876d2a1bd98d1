"""Draws doc/offset.png from the offset samples of a sign-off run: python3 doc/plot_offset.py RUN_FOLDER."""
import os

import numpy as np

import plotting
from measure.runs import channel_source, read_config, read_values, run_root, sample_figures
from measure.waves import MeasureError

ROWS = ("offset_low", "offset_high")


def run_sigma(folder, row, corners):
    """The row's sigma as the run printed it in values.csv."""
    values = [value for value in read_values(os.path.join(run_root(folder), "spec", "values.csv"), corners)
              if value["row"] == row and value["corner"] == "tt" and value["condition"].startswith("sigma")]
    if len(values) != 1:
        raise MeasureError(f"values.csv holds {len(values)} sigma values of {row} at tt, expected 1")
    return values[0]["value"]


def main(folder):
    config = read_config(plotting.CONFIG, plotting.ROOT)
    corners = [corner["name"] for corner in config["corners"]]
    rows = {row["name"]: row for row in config["rows"]}
    bench = os.path.join(run_root(folder), "spec", "offset")

    samples = {row: sample_figures(bench, "tt", rows[row]["figure"].split(".", 1)[1], rows[row]["samples"])
               for row in ROWS}
    reach = max(6.0, np.ceil(max(np.max(np.abs(offsets)) for offsets in samples.values())) + 1)
    edges = np.arange(-reach, reach + 0.5, 1.0)

    figure, axis = plotting.new_figure()
    for row, colour in zip(ROWS, ("tab:blue", "tab:orange")):
        offsets = samples[row]
        sigma = np.std(offsets, ddof=1)
        printed = run_sigma(folder, row, corners)
        if not np.isclose(sigma, printed, rtol=1e-3):
            raise MeasureError(f"{row}: sigma {sigma:.4f} mV of the samples, {printed:.4f} mV in values.csv")
        side = row.split("_")[1]
        axis.hist(offsets, bins=edges, alpha=0.6, color=colour, edgecolor="black",
                  label=f"{side} comparator, sigma {sigma:.2f} mV, mean {np.mean(offsets):+.2f} mV")
    axis.set_xlabel("input-referred offset at code 0 (mV)")
    axis.set_ylabel(f"samples of {rows[ROWS[0]]['samples']}")
    axis.set_title("Comparator offset in its threshold network, tt, fixed seeds")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    plotting.save(figure, "offset.png", "plot_offset.py", folder, f"offset bench, {channel_source(folder)}")


if __name__ == "__main__":
    plotting.run(main, "plot_offset.py")
