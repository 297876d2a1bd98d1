import os
import sys

from measure.echo import WINDOW, correct_windows
from measure.walk import ECHO_START, echo_timing
from measure.waves import MeasureError, run_post, stop_edges, supply_volts

# echo train under background, as in benches/background.sp
AMPLITUDES = (None, 2e-6, 10e-3, 2e-6)
WEAK = 1
ECHO_AT = 0.1e-6


def window_timing(edges, index):
    """Delay, width and rise of the echo in one window, its edges moved to the walk bench's echo start."""
    start, end = index * WINDOW, (index + 1) * WINDOW
    offset = start + ECHO_AT - ECHO_START
    window = {name: [time - offset for time in times if start <= time < end] for name, times in edges.items()}
    return echo_timing(window)


def main(folder):
    vdd = supply_volts()
    edges, end = stop_edges(os.path.join(folder, "background.txt"), vdd)
    if end < len(AMPLITUDES) * WINDOW:
        raise MeasureError(f"the background run ends at {end * 1e6:.2f} us, before the last window")
    dark, dark_end = stop_edges(os.path.join(folder, "background_dark.txt"), vdd)
    if dark_end < WINDOW:
        raise MeasureError(f"the dark run ends at {dark_end * 1e6:.2f} us, before its window")

    verdicts = correct_windows(edges, AMPLITUDES)
    for index, (amplitude, seen, good) in enumerate(verdicts):
        label = "quiet" if amplitude is None else f"{amplitude * 1e6:g} uA"
        print(f"window {index}  {label:>10}  {' '.join(seen) or '-':<20}  {'ok' if good else 'wrong'}")
    print(f"background_windows = {sum(good for _, _, good in verdicts)}")

    lit, unlit = window_timing(edges, WEAK), window_timing(dark, 0)
    if lit is None or unlit is None:
        print("background shift not computed: a 2 uA echo lacks its stops", file=sys.stderr)
        return 0
    print(f"weak echo  stop1 {lit[0] * 1e12:8.1f} ps  width {lit[1] * 1e12:8.1f} ps  under background")
    print(f"weak echo  stop1 {unlit[0] * 1e12:8.1f} ps  width {unlit[1] * 1e12:8.1f} ps  in the dark")
    print(f"background_shift_ps = {(lit[0] - unlit[0]) * 1e12:.1f}")
    print(f"background_narrowing_ps = {(unlit[1] - lit[1]) * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    run_post(main, "background")
