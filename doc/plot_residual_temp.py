"""Draws doc/residual_temp.png from the model_walk run of a sign-off run: python3 doc/plot_residual_temp.py RUN_FOLDER."""
import os

import plotting
from measure.runs import read_residual, run_root
from measure.waves import MeasureError


def main(folder):
    path = os.path.join(run_root(folder), "spec", "model_walk", "tt", "model_walk_residual.txt")
    if not os.path.exists(path):
        raise MeasureError(f"no model_walk run at tt, {path} is missing")
    curves = read_residual(path)
    combined = read_residual(path.replace("model_walk_residual.txt", "model_walk_combined.txt"))
    figure, axis = plotting.new_figure()
    for temperature, (amplitudes, residuals) in curves.items():
        line, = axis.semilogx(amplitudes, residuals, label=f"{temperature:g} C, width")
        if temperature != 27:
            axis.semilogx(*combined[temperature], color=line.get_color(), linestyle="--", label=f"{temperature:g} C, combined")
    for bound in (100, -100):
        axis.axhline(bound, color="tab:red", linestyle=":")
    axis.set_xlabel("echo amplitude (uA)")
    axis.set_ylabel("residual walk (ps)")
    axis.set_title("Residual walk with the 27 C tables, tt, 116 amplitudes")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    plotting.save(figure, "residual_temp.png", "plot_residual_temp.py", folder, "model_walk bench, model")


if __name__ == "__main__":
    plotting.run(main, "plot_residual_temp.py")
