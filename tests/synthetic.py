import numpy as np

EDGE = 40e-12


def logic_wave(edges, start_high, end):
    """Time and volts of a 1.2 V logic signal that toggles at each time in edges, with 40 ps linear edges."""
    points = [(0.0, start_high)]
    level = start_high
    for time in sorted(edges):
        points.append((time - EDGE / 2, level))
        level = not level
        points.append((time + EDGE / 2, level))
    points.append((end, level))
    time = np.array([p[0] for p in points])
    volts = np.array([1.2 if p[1] else 0.0 for p in points])
    return time, volts


def write_stops(path, stop1, stop2, stop3, end, stop3_at_rest_high=True):
    """A wrdata-style file of stop1..stop3, each given as the times of its transitions."""
    waves = [logic_wave(stop1, False, end), logic_wave(stop2, False, end), logic_wave(stop3, stop3_at_rest_high, end)]
    grid = np.unique(np.concatenate([np.linspace(0, end, 601)] + [time for time, _ in waves]))
    columns = [np.interp(grid, time, volts) for time, volts in waves]
    with open(path, "w") as handle:
        handle.write("time v(stop1) v(stop2) v(stop3)\n")
        for row in zip(grid, *columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def swap_stop1_and_stop3(path):
    """Rewrites a wrdata-style stop file with its stop1 and stop3 columns exchanged."""
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    path.write_text("\n".join([lines[0]] + [" ".join([row[0], row[3], row[2], row[1]]) for row in rows]) + "\n")


def printed_figures(text):
    """The 'name = number' lines of a post script's output."""
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found
