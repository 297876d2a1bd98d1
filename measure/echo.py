import os

from measure.waves import MeasureError, run_post, stop_edges, supply_volts

# echo train, as in benches/echo.sp: a quiet window, then one echo a window
WINDOW = 1e-6
AMPLITUDES = (None, 2e-6, 10e-3, 2e-6, 20e-6, 1e-3, 2e-6)
STOP2_FROM = 20e-6


def expected_edges(amplitude):
    if amplitude is None:
        return []
    if amplitude >= STOP2_FROM:
        return ["stop1", "stop2", "stop3"]
    return ["stop1", "stop3"]


def window_edges(edges, start, end):
    """The names of the edges inside [start, end), in time order."""
    inside = [(time, name) for name, times in edges.items() for time in times if start <= time < end]
    return [name for _, name in sorted(inside)]


def correct_windows(edges):
    verdicts = []
    for index, amplitude in enumerate(AMPLITUDES):
        seen = window_edges(edges, index * WINDOW, (index + 1) * WINDOW)
        verdicts.append((amplitude, seen, seen == expected_edges(amplitude)))
    return verdicts


def main(folder):
    vdd = supply_volts()
    edges, end = stop_edges(os.path.join(folder, "echo.txt"), vdd)
    if end < len(AMPLITUDES) * WINDOW:
        raise MeasureError(f"the run ends at {end * 1e6:.2f} us, before the last window")

    verdicts = correct_windows(edges)
    for index, (amplitude, seen, good) in enumerate(verdicts):
        label = "quiet" if amplitude is None else f"{amplitude * 1e6:g} uA"
        print(f"window {index}  {label:>10}  {' '.join(seen) or '-':<20}  {'ok' if good else 'wrong'}")
    print(f"correct_windows = {sum(good for _, _, good in verdicts)}")
    return 0


if __name__ == "__main__":
    run_post(main, "echo")
