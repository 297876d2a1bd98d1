import os
import sys

import numpy as np

from measure.waves import STOP_COLUMNS, MeasureError, read_waves, rising_edges, run_post, supply_volts

# bump placement, as in benches/bump.sp: one bump a window, LEAD into it
WINDOW = 300e-9
LEAD = 50e-9
MATCHED_MV = (10, -10, 20, -20, 40, -40, 80, -80)
MISMATCHED_MV = (4, -4)
MISMATCH_RUNS = ("110", "090")
PAIR_MV = (10, -10)
JUDGED_MV = 10


def window_stops(path, amplitudes, vdd):
    """Stop edges seen in each bump's window, counting an output left off its rest level at the window's end."""
    waves = read_waves(path, STOP_COLUMNS)
    time = waves["time"]
    if time[-1] < len(amplitudes) * WINDOW - 1e-12:
        raise MeasureError(f"{path}: the run ends at {time[-1] * 1e9:.0f} ns, before its last window")

    counts = []
    for index in range(len(amplitudes)):
        start, end = index * WINDOW, (index + 1) * WINDOW
        seen = 0
        for name, rest_high in (("stop1", False), ("stop2", False), ("stop3", True)):
            wave = waves[f"v({name})"]
            edges = rising_edges(time, wave, vdd)
            seen += int(np.sum((edges >= start) & (edges < end)))
            level = np.interp(end - LEAD / 2, time, wave)
            at_rest = level > 0.7 * vdd if rest_high else level < 0.3 * vdd
            seen += 0 if at_rest else 1
        counts.append(seen)
    return counts


def clean_amplitude(amplitudes, counts):
    """The largest magnitude up to which every bump, of either sign, gave no stop; 0 when the smallest did."""
    clean = 0
    for magnitude in sorted({abs(amplitude) for amplitude in amplitudes}):
        if any(count for amplitude, count in zip(amplitudes, counts) if abs(amplitude) == magnitude):
            break
        clean = magnitude
    return clean


def main(folder):
    vdd = supply_volts()
    matched = window_stops(os.path.join(folder, "bump_matched.txt"), MATCHED_MV, vdd)
    mismatched = {run: window_stops(os.path.join(folder, f"bump_{run}.txt"), MISMATCHED_MV, vdd)
                  for run in MISMATCH_RUNS}

    print("photodiode   bump_mv   stops")
    for amplitude, count in zip(MATCHED_MV, matched):
        print(f"{'matched':>10}  {amplitude:+8d}  {count:6d}")
    for run, counts in mismatched.items():
        for amplitude, count in zip(MISMATCHED_MV, counts):
            print(f"{int(run):9d}%  {amplitude:+8d}  {count:6d}")

    judged = sum(count for amplitude, count in zip(MATCHED_MV, matched) if abs(amplitude) == JUDGED_MV)
    print(f"bump_stops_matched = {judged}")
    print(f"bump_stops_mismatched = {sum(sum(counts) for counts in mismatched.values())}")
    print(f"bump_clean_mv = {clean_amplitude(MATCHED_MV, matched)}")
    return 0


def pair(folder):
    counts = window_stops(os.path.join(folder, "bump_pair.txt"), PAIR_MV, supply_volts())
    for amplitude, count in zip(PAIR_MV, counts):
        print(f"matched  {amplitude:+4d} mV  {count} stops")
    print(f"bump_pair_stops = {sum(counts)}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["pair"]:
        run_post(pair, "bump_pair")
    else:
        run_post(main, "bump")
