import shutil
from pathlib import Path

import pytest

from measure import background
from measure.waves import MeasureError
from tests.synthetic import printed_figures, swap_stop1_and_stop3, write_stops

CASES = Path(__file__).parent / "cases"
END = 4e-6
DELAY = 0.9e-9
WIDTH = 3e-9


def train(skip=(), extra_stop1=(), no_stop2=False, shift=0.0, narrowing=0.0):
    """stop1, stop2 and stop3 transitions of the background run, with optional faults."""
    stop1, stop2, stop3 = [], [], []
    for index, amplitude in enumerate(background.AMPLITUDES):
        if amplitude is None or index in skip:
            continue
        start = index * 1e-6 + background.ECHO_AT + DELAY + (shift if index == background.WEAK else 0.0)
        width = WIDTH + (20e-9 if amplitude > 1e-4 else -narrowing if index == background.WEAK else 0.0)
        stop1 += [start, start + width]
        stop3 += [start, start + width]
        if amplitude > 1e-4 and not no_stop2:
            stop2 += [start + 0.4e-9, start + 1.4e-9]
    for time in extra_stop1:
        stop1 += [time, time + 2e-9]
    return stop1, stop2, stop3


def dark(present=True):
    start = background.ECHO_AT + DELAY
    edges = [start, start + WIDTH] if present else []
    return edges, [], edges


def write_run(folder, lit, unlit, end=END, dark_end=1e-6):
    write_stops(folder / "background.txt", *lit, end)
    write_stops(folder / "background_dark.txt", *unlit, dark_end)


def figures(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert background.main(str(folder)) == 0
    return printed_figures(capsys.readouterr().out)


def test_good_run(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, train(shift=15e-12, narrowing=40e-12), dark())
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["background_windows"] == 4
    assert found["background_shift_ps"] == pytest.approx(15.0, abs=0.5)
    assert found["background_narrowing_ps"] == pytest.approx(40.0, abs=0.5)


def test_early_echo_under_background_gives_a_negative_shift(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, train(shift=-40e-12), dark())
    assert figures(tmp_path, capsys, monkeypatch)["background_shift_ps"] == pytest.approx(-40.0, abs=0.5)


def test_delay_is_taken_from_the_echo_start(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, train(), dark())
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    background.main(str(tmp_path))
    out = capsys.readouterr().out
    expected = (DELAY - 0.75e-9) * 1e12
    assert f"stop1 {expected:8.1f} ps" in out


def test_missed_echo_and_false_stop_in_the_quiet_window(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, train(skip=(3,), extra_stop1=(0.5e-6,)), dark())
    assert figures(tmp_path, capsys, monkeypatch)["background_windows"] == 2


def test_large_echo_without_stop2(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, train(no_stop2=True), dark())
    assert figures(tmp_path, capsys, monkeypatch)["background_windows"] == 3


def test_swapped_stop1_and_stop3_columns(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, train(), dark())
    swap_stop1_and_stop3(tmp_path / "background.txt")
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["background_windows"] == 1
    assert "background_shift_ps" not in found


def test_no_shift_without_the_dark_echo(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, train(), dark(present=False))
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["background_windows"] == 4
    assert "background_shift_ps" not in found


def test_no_shift_without_the_weak_echo(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, train(skip=(1,)), dark())
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["background_windows"] == 3
    assert "background_shift_ps" not in found


def test_short_background_run_fails(tmp_path, monkeypatch):
    write_run(tmp_path, train(), dark(), end=3.5e-6)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        background.main(str(tmp_path))


def test_short_dark_run_fails(tmp_path, monkeypatch):
    write_run(tmp_path, train(), dark(), dark_end=0.5e-6)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        background.main(str(tmp_path))


def test_missing_dark_run_fails(tmp_path, monkeypatch):
    write_stops(tmp_path / "background.txt", *train(), END)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        background.main(str(tmp_path))


def test_garbled_dark_run_fails(tmp_path, monkeypatch):
    write_stops(tmp_path / "background.txt", *train(), END)
    shutil.copy(CASES / "garbled_wrdata.txt", tmp_path / "background_dark.txt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        background.main(str(tmp_path))
