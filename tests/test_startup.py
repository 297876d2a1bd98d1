import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import startup
from measure.waves import MeasureError
from tests.synthetic import logic_wave, printed_figures

CASES = Path(__file__).parent / "cases"
STOP1_DELAY = 2.6e-9
WIDTH = 3e-9
RUN_END = startup.ECHO_AT + startup.RUN_AFTER_ECHO


def echo(shift=0.0):
    """stop1 and stop3 transitions of a 2 uA echo at ECHO_AT, stop1 moved by shift."""
    start = startup.ECHO_AT + STOP1_DELAY + shift
    return [start, start + WIDTH]


def write_run(path, end, stop1=(), stop2=(), stop3=(), track=(), hold=(), arm=(), released=True, arm_high=None):
    """A wrdata-style file of the ready bench, each signal given as the times of its transitions.

    A released run starts from the held operating point, with stop1 and stop2 high until 50 ns; a steady run
    starts at rest with the hold armed.
    """
    if released:
        stop1 = [50e-9] + list(stop1)
        stop2 = [50e-9] + list(stop2)
    waves = [logic_wave(stop1, released, end), logic_wave(stop2, released, end), logic_wave(stop3, True, end),
             logic_wave(track, True, end), logic_wave(hold, False, end),
             logic_wave(arm, not released if arm_high is None else arm_high, end)]
    grid = np.unique(np.concatenate([np.linspace(0, end, 2001)] + [time for time, _ in waves]))
    columns = [np.interp(grid, time, volts) for time, volts in waves]
    with open(path, "w") as handle:
        handle.write(" ".join(startup.COLUMNS) + "\n")
        for row in zip(grid, *columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_arm(path, arm=(0.8e-6,), arm_high=False, end=startup.DARK_RUN):
    """A wrdata-style file of the startup bench, arm given as the times of its transitions."""
    time, volts = logic_wave(arm, arm_high, end)
    grid = np.unique(np.concatenate([np.linspace(0, end, 2001), time]))
    with open(path, "w") as handle:
        handle.write(" ".join(startup.ARM_COLUMNS) + "\n")
        for row in zip(grid, np.interp(grid, time, volts)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_case(folder, case, shift=0.0, ready=0.3e-6, steady=True, **changes):
    """A released run of the ready bench that rests from ready on and ranges its echo, and its steady run."""
    released, end, steady_name = {name: (released, end, steady) for name, released, end, steady in startup.CASES}[case]
    run = {"stop1": [ready - 0.1e-6, ready] + echo(shift), "stop3": [ready - 0.1e-6, ready] + echo(shift),
           "arm": [0.8e-6]}
    run.update(changes)
    write_run(folder / released, end, **run)
    if steady:
        write_run(folder / steady_name, RUN_END, stop1=echo(), stop3=echo(), released=False)


def figures(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert startup.ready_cases(str(folder)) == 0
    return printed_figures(capsys.readouterr().out)


def arm_figure(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert startup.main(str(folder)) == 0
    return printed_figures(capsys.readouterr().out)["arm_us"]


def test_both_cases_ready(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, "dark", shift=-10e-12, ready=0.3e-6)
    write_case(tmp_path, "light", shift=6e-12, ready=0.5e-6)
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["channel_ready"] == 2
    assert found["ready_shift_dark_ps"] == pytest.approx(-10.0, abs=0.5)
    assert found["ready_shift_light_ps"] == pytest.approx(6.0, abs=0.5)
    assert found["ready_dark_us"] == pytest.approx(0.3, abs=0.001)
    assert found["ready_light_us"] == pytest.approx(0.5, abs=0.001)
    assert found["ready_us"] == pytest.approx(0.5, abs=0.001)
    assert "arm_us" not in found


def test_later_ready_in_the_dark_is_the_worst(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, "dark", ready=0.7e-6)
    write_case(tmp_path, "light", ready=0.2e-6)
    assert figures(tmp_path, capsys, monkeypatch)["ready_us"] == pytest.approx(0.7, abs=0.001)


@pytest.mark.parametrize("shift, good", [(25e-12, False), (-25e-12, False), (19e-12, True), (-19e-12, True)])
def test_stop1_within_20_ps_of_the_steady_run(tmp_path, capsys, monkeypatch, shift, good):
    write_case(tmp_path, "dark", shift=shift)
    write_case(tmp_path, "light")
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["ready_shift_dark_ps"] == pytest.approx(shift * 1e12, abs=0.5)
    assert found["channel_ready"] == (2 if good else 1)


def test_missed_echo_under_background(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, "dark")
    write_case(tmp_path, "light", stop1=[0.2e-6, 0.3e-6], stop3=[0.2e-6, 0.3e-6])
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["channel_ready"] == 1
    assert "ready_shift_light_ps" not in found


@pytest.mark.parametrize("late", [2.02e-6, 6e-6])
def test_second_stop1_after_the_echo_in_the_dark_run(tmp_path, capsys, monkeypatch, late):
    write_case(tmp_path, "dark", stop1=[0.2e-6, 0.3e-6] + echo() + [late, late + 2e-9])
    write_case(tmp_path, "light")
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["channel_ready"] == 1
    assert "ready_shift_dark_ps" not in found


@pytest.mark.parametrize("case, unready", [("dark", startup.DARK_RUN), ("light", RUN_END)])
def test_hold_open_when_the_echo_arrives(tmp_path, capsys, monkeypatch, case, unready):
    write_case(tmp_path, "dark", **({"track": [0.1e-6], "hold": [0.1e-6]} if case == "dark" else {}))
    write_case(tmp_path, "light", **({"track": [0.1e-6], "hold": [0.1e-6]} if case == "light" else {}))
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["channel_ready"] == 1
    assert found[f"ready_{case}_us"] == pytest.approx(unready * 1e6, abs=0.001)
    assert found["ready_us"] == pytest.approx(unready * 1e6, abs=0.001)


def test_hold_that_opened_and_closed_sets_the_ready_time(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, "dark", ready=0.2e-6, track=[0.1e-6, 0.45e-6], hold=[0.1e-6, 0.45e-6])
    write_case(tmp_path, "light")
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["ready_dark_us"] == pytest.approx(0.45, abs=0.001)
    assert found["channel_ready"] == 2


def test_swapped_stop1_and_stop3_columns(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, "dark")
    write_case(tmp_path, "light")
    path = tmp_path / "release_dark.txt"
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    path.write_text("\n".join([lines[0]] + [" ".join([row[0], row[3], row[2], row[1]] + row[4:]) for row in rows]))
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["channel_ready"] == 1
    assert "ready_shift_dark_ps" not in found


def test_steady_run_without_its_echo_fails_the_case(tmp_path, capsys, monkeypatch):
    write_case(tmp_path, "dark")
    write_case(tmp_path, "light", steady=False)
    write_run(tmp_path / "steady_light.txt", RUN_END, released=False)
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["channel_ready"] == 1
    assert "ready_shift_light_ps" not in found


@pytest.mark.parametrize("name, end", [("release_dark.txt", RUN_END), ("release_light.txt", 2.003e-6),
                                       ("steady_dark.txt", 2.003e-6), ("steady_light.txt", 2.003e-6)])
def test_short_ready_run_fails(tmp_path, monkeypatch, name, end):
    write_case(tmp_path, "dark")
    write_case(tmp_path, "light")
    write_run(tmp_path / name, end, stop1=echo(), stop3=echo(), released=name.startswith("release"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        startup.ready_cases(str(tmp_path))


@pytest.mark.parametrize("name", ["release_dark.txt", "release_light.txt", "steady_dark.txt", "steady_light.txt"])
def test_missing_ready_run_fails(tmp_path, monkeypatch, name):
    write_case(tmp_path, "dark")
    write_case(tmp_path, "light")
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        startup.ready_cases(str(tmp_path))


@pytest.mark.parametrize("name", ["release_dark.txt", "steady_light.txt"])
@pytest.mark.parametrize("case", ["garbled_wrdata.txt", "empty.txt"])
def test_garbled_ready_run_fails(tmp_path, monkeypatch, name, case):
    write_case(tmp_path, "dark")
    write_case(tmp_path, "light")
    shutil.copy(CASES / case, tmp_path / name)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        startup.ready_cases(str(tmp_path))


def test_hold_armed(tmp_path, capsys, monkeypatch):
    write_arm(tmp_path / "startup_dark.txt", arm=[0.8e-6])
    assert arm_figure(tmp_path, capsys, monkeypatch) == pytest.approx(0.8, abs=0.001)


@pytest.mark.parametrize("arm, arm_high", [([], True), ([], False), ([0.8e-6, 0.9e-6], False), ([0.8e-6], True)])
def test_hold_armed_at_the_release_or_never(tmp_path, capsys, monkeypatch, arm, arm_high):
    write_arm(tmp_path / "startup_dark.txt", arm=arm, arm_high=arm_high)
    assert arm_figure(tmp_path, capsys, monkeypatch) == pytest.approx(startup.DARK_RUN * 1e6)


def test_arm_needs_no_ready_runs(tmp_path, capsys, monkeypatch):
    write_arm(tmp_path / "startup_dark.txt")
    write_case(tmp_path, "dark", steady=False, track=[0.1e-6], hold=[0.1e-6])
    assert arm_figure(tmp_path, capsys, monkeypatch) == pytest.approx(0.8, abs=0.001)


def test_short_dark_run_fails(tmp_path, monkeypatch):
    write_arm(tmp_path / "startup_dark.txt", end=10e-6)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        startup.main(str(tmp_path))


def test_missing_dark_run_fails(tmp_path, monkeypatch):
    write_case(tmp_path, "dark")
    write_case(tmp_path, "light")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        startup.main(str(tmp_path))


@pytest.mark.parametrize("case", ["garbled_wrdata.txt", "empty.txt"])
def test_garbled_dark_run_fails(tmp_path, monkeypatch, case):
    shutil.copy(CASES / case, tmp_path / "startup_dark.txt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        startup.main(str(tmp_path))


def test_dark_run_with_the_ready_columns_fails(tmp_path, monkeypatch):
    write_run(tmp_path / "startup_dark.txt", startup.DARK_RUN, arm=[0.8e-6])
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        startup.main(str(tmp_path))


def test_unknown_post_name_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.startup", "reday"], cwd=Path(__file__).parent.parent, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert done.returncode != 0
    assert "unknown post" in done.stderr
