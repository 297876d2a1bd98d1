import shutil
from pathlib import Path

import pytest

from measure import light_step
from measure.waves import MeasureError
from tests.synthetic import printed_figures, swap_stop1_and_stop3, write_stops

CASES = Path(__file__).parent / "cases"
DELAY = 1.9e-9
WIDTH = 3e-9


def run(shifts=None, skip=(), skip_dark=False, extra_stop1=()):
    """Transitions of stop1, stop2 and stop3 in the light step run; shifts and skip are keyed by echo name."""
    shifts = shifts or {}
    starts = [("dark", light_step.DARK_ECHO)] + [(name, start) for name, _, start in light_step.echoes()]
    stop1, stop3 = [], []
    for name, start in starts:
        if name in skip or (name == "dark" and skip_dark):
            continue
        edge = start + DELAY + shifts.get(name, 0.0)
        stop1 += [edge, edge + WIDTH]
        stop3 += [edge, edge + WIDTH]
    for time in extra_stop1:
        stop1 += [time, time + 2e-9]
    return stop1, [], stop3


def write_run(folder, stops, end=light_step.RUN_END):
    write_stops(folder / "light_step.txt", *stops, end)


def figures(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert light_step.main(str(folder)) == 0
    return printed_figures(capsys.readouterr().out)


def test_names_follow_the_edges():
    assert [name for name, _, _ in light_step.echoes()] == ["on +10 us", "on +50 us", "off +10 us", "off +50 us"]
    assert [start for _, _, start in light_step.echoes()] == pytest.approx([15e-6, 55e-6, 70e-6, 110e-6])


def test_good_run(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, run({"on +10 us": 6e-12, "off +10 us": -4e-12, "on +50 us": 12e-12, "off +50 us": -3e-12}))
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["light_step_detected"] == 4
    assert found["light_step_shift_ps"] == pytest.approx(12.0, abs=0.5)
    assert found["light_step_shift_10us_ps"] == pytest.approx(6.0, abs=0.5)


def test_largest_shift_keeps_its_sign_in_either_order(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, run({"on +50 us": 12e-12, "off +50 us": -15e-12}))
    assert figures(tmp_path, capsys, monkeypatch)["light_step_shift_ps"] == pytest.approx(-15.0, abs=0.5)
    write_run(tmp_path, run({"on +50 us": -12e-12, "off +50 us": 15e-12}))
    assert figures(tmp_path, capsys, monkeypatch)["light_step_shift_ps"] == pytest.approx(15.0, abs=0.5)


def test_shift_is_against_the_dark_echo(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, run({"dark": 20e-12, "on +50 us": 30e-12, "off +50 us": 25e-12}))
    assert figures(tmp_path, capsys, monkeypatch)["light_step_shift_ps"] == pytest.approx(10.0, abs=0.5)


def test_missed_echo_after_an_edge(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, run(skip=("off +10 us",)))
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["light_step_detected"] == 3
    assert "light_step_shift_10us_ps" not in found
    assert found["light_step_shift_ps"] == pytest.approx(0.0, abs=0.5)


def test_no_shift_without_a_late_echo(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, run(skip=("on +50 us",)))
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["light_step_detected"] == 3
    assert "light_step_shift_ps" not in found


def test_no_shift_without_the_dark_echo(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, run(skip_dark=True))
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["light_step_detected"] == 4
    assert "light_step_shift_ps" not in found


def test_second_stop1_spoils_the_echo(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, run(extra_stop1=(55e-6 + 200e-9,)))
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["light_step_detected"] == 3
    assert "light_step_shift_ps" not in found


def test_swapped_stop1_and_stop3_columns(tmp_path, capsys, monkeypatch):
    write_run(tmp_path, run())
    swap_stop1_and_stop3(tmp_path / "light_step.txt")
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["light_step_detected"] == 0
    assert "light_step_shift_ps" not in found


def test_short_run_fails(tmp_path, monkeypatch):
    write_run(tmp_path, run(skip=("off +50 us",)), end=100e-6)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        light_step.main(str(tmp_path))


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        light_step.main(str(tmp_path))


def test_garbled_run_fails(tmp_path, monkeypatch):
    shutil.copy(CASES / "garbled_wrdata.txt", tmp_path / "light_step.txt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        light_step.main(str(tmp_path))
