import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.runs import read_config, run_name  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

CONFIG = "signoff/tokstop.toml"


def corners():
    return [corner["name"] for corner in read_config(CONFIG, ROOT)["corners"]]


def new_figure():
    return plt.subplots(figsize=(6.6, 5.0))


def save(figure, name, script, folder, source):
    """Writes doc/NAME at 90 dpi with a grey caption naming the script, the run and the netlist."""
    command, date = run_name(folder)
    caption = f"python3 doc/{script} from {command} of {date},\n{source}"
    figure.text(0.01, 0.01, caption, fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(os.path.join(ROOT, "doc", name), dpi=90)


def run(main, script):
    """Runs main on the one argument, the sign-off run folder; a measure error exits 1 with its reason."""
    if len(sys.argv) != 2:
        sys.exit(f"usage: python3 doc/{script} RUN_FOLDER")
    try:
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"{script}: {error}")
