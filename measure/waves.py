import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_waves(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    header = lines[0].split()
    if header != list(names):
        raise MeasureError(f"{path}: columns {header}, expected {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if len(values) != len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} values, expected {len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_edges(time, wave, vdd):
    """Times where wave rises from below 30% to above 70% of vdd, taken at the 50% crossing."""
    low, middle, high = 0.3 * vdd, 0.5 * vdd, 0.7 * vdd
    edges = []
    armed = wave[0] < low
    for index in range(1, len(wave)):
        if armed and wave[index] >= high:
            start = index
            while wave[start - 1] >= middle:
                start -= 1
            before, after = wave[start - 1], wave[start]
            share = (middle - before) / (after - before)
            edges.append(time[start - 1] + share * (time[start] - time[start - 1]))
            armed = False
        elif not armed and wave[index] < low:
            armed = True
    return np.array(edges)


STOP_COLUMNS = ("time", "v(stop1)", "v(stop2)", "v(stop3)")


def stop_edges(path, vdd):
    """Rising edges of stop1, stop2 and stop3 in a wrdata file, and the time the run ends."""
    waves = read_waves(path, STOP_COLUMNS)
    time = waves["time"]
    edges = {name: rising_edges(time, waves[f"v({name})"], vdd) for name in ("stop1", "stop2", "stop3")}
    return edges, time[-1]


def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def run_post(main, name):
    """Runs main on the bench's run folder; a measure error exits 1, so the run counts as failed."""
    try:
        sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
