"""The 27 C walk tables applied to walk runs at other temperatures (make walk-temperature).

python3 -m measure.walk_temperature [--model FILE] [--out FILE] FOLDER_27 FOLDER_M40 FOLDER_85
"""
import argparse
import os
import re
import sys

import numpy as np

from measure.walk import (check_amplitudes, combined_residuals, residuals, rise_residuals, run_timings,
                          table_amplitudes)
from measure.waves import MeasureError

MODES = ("width", "rise", "combined")
MODEL_HEADER = "temp_c amplitude_ua delay_ps width_ps rise_ps"


def run_temperature(folder):
    """The temperature of a walk run, from the one .temp line of its deck."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as handle:
            found = re.findall(r"^\.temp\s+(\S+)\s*$", handle.read(), flags=re.M)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} .temp lines, expected one")
    try:
        return float(found[0]), folder
    except ValueError:
        raise MeasureError(f"{path}: .temp {found[0]} is not a number") from None


def echoes(folder, vdd):
    """(amplitude, delay, width, rise) of the 13 table and 12 check echoes of one run, in amplitude order."""
    table, checks = run_timings(folder, vdd)
    amplitudes = np.concatenate([table_amplitudes(), check_amplitudes()])
    timings = table + checks
    if None in timings:
        missing = [f"{amplitude * 1e6:.3f} uA" for amplitude, timing in zip(amplitudes, timings) if timing is None]
        raise MeasureError(f"{folder}: echoes without one stop1 and one stop3 at {', '.join(missing)}")
    order = np.argsort(amplitudes)
    return [(amplitudes[k], *timings[k]) for k in order], table


def mode_residuals(table, found):
    """Width, rise-time and combined residuals of each echo against the 27 C table (rise: None where the
    rule takes the width table); widths outside the table are looked up at its end entries."""
    checks = [echo[1:] for echo in found]
    return {"width": residuals([entry[:2] for entry in table], [check[:2] for check in checks], clip=True),
            "rise": rise_residuals(table, checks),
            "combined": combined_residuals(table, checks, clip=True)}


def worst(amplitudes, values):
    """Largest magnitude and its amplitude, over the values that are not None."""
    pairs = [(abs(value), amplitude, value) for amplitude, value in zip(amplitudes, values) if value is not None]
    if not pairs:
        raise MeasureError("no residual to take the largest of")
    _, amplitude, value = max(pairs, key=lambda pair: pair[0])
    return value, amplitude


def read_model(path):
    """{temperature: [(amplitude, delay)]} from model_walk's table echoes."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != MODEL_HEADER:
        raise MeasureError(f"{path}: not a model table file")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            temperature, amplitude, delay = float(fields[0]), float(fields[1]) * 1e-6, float(fields[2]) * 1e-12
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number}: unreadable line '{line}'") from None
        found.setdefault(temperature, []).append((amplitude, delay))
    return found


def model_agreement(model, temperature, table):
    """Largest |model - transistor| stop1 delay over the 13 table amplitudes at one temperature."""
    entries = model.get(temperature)
    if entries is None or len(entries) != 13:
        raise MeasureError(f"the model file has no 13 table echoes at {temperature:g} C")
    differences = []
    for (amplitude, delay), expected, timing in zip(entries, table_amplitudes(), table):
        if abs(amplitude / expected - 1) > 1e-3:
            raise MeasureError(f"model amplitude {amplitude * 1e6:.3f} uA is not a table amplitude")
        differences.append(delay - timing[0])
    return worst(table_amplitudes(), differences)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.walk_temperature",
                                     description="27 C width, rise-time and combined tables applied to walk runs at other "
                                                 "temperatures; the first run gives the tables")
    parser.add_argument("runs", nargs="+", metavar="FOLDER", help="walk run folders, run with allchecks=1")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--model", metavar="FILE", help="model_walk_table.txt of make model-walk, for the model's agreement")
    parser.add_argument("--out", metavar="FILE", help="residual of each echo in each mode")
    options = parser.parse_args(arguments)
    try:
        runs = [run_temperature(folder) for folder in options.runs]
        if len(runs) < 2:
            raise MeasureError("give the table's run and at least one other")
        reference = runs[0][0]
        found = {temperature: echoes(folder, options.vdd) for temperature, folder in runs}
        table = found[reference][1]
        model = read_model(options.model) if options.model else None

        lines = ["temp_c amplitude_ua delay_ps width_ps rise_ps width_residual_ps rise_residual_ps combined_residual_ps"]
        print(f"walk_temperature: tables of the {reference:g} C run; widths outside the width table take its end entries")
        for temperature, (echoes_here, table_here) in found.items():
            curves = mode_residuals(table, echoes_here)
            amplitudes = [echo[0] for echo in echoes_here]
            for index, echo in enumerate(echoes_here):
                cells = [f"{curves[mode][index] * 1e12:.2f}" if curves[mode][index] is not None else "-" for mode in MODES]
                rise = f"{echo[3] * 1e12:.1f}" if np.isfinite(echo[3]) else "-"
                lines.append(f"{temperature:g} {echo[0] * 1e6:.4f} {echo[1] * 1e12:.1f} {echo[2] * 1e12:.1f} {rise} {' '.join(cells)}")
            for mode in MODES:
                value, amplitude = worst(amplitudes, curves[mode])
                print(f"walk_temperature: {temperature:g} C {mode} mode largest residual {value * 1e12:.1f} ps at "
                      f"{amplitude * 1e6:.1f} uA")
            if model is not None:
                value, amplitude = model_agreement(model, temperature, table_here)
                print(f"walk_temperature: {temperature:g} C model stop1 minus transistor, largest {value * 1e12:.1f} ps at "
                      f"{amplitude * 1e6:.1f} uA")
    except MeasureError as error:
        print(f"walk_temperature: {error}", file=sys.stderr)
        return 1
    if options.out:
        with open(options.out, "w") as handle:
            handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
