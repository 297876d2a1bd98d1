import pytest

from measure import echo
from measure.waves import MeasureError
from tests.synthetic import printed_figures, swap_stop1_and_stop3, write_stops

END = 7e-6


def train(skip=(), extra_stop1=(), late_stop2=False, shifts=None, widening=None):
    """stop1, stop2 and stop3 transitions of a good echo train, with optional faults."""
    shifts, widening = shifts or {}, widening or {}
    stop1, stop2, stop3 = [], [], []
    for index, amplitude in enumerate(echo.AMPLITUDES):
        if amplitude is None or index in skip:
            continue
        start = index * 1e-6 + 0.1e-6 + 1e-9 + shifts.get(index, 0.0)
        width = 3e-9 + (20e-9 if amplitude > 1e-4 else 0.0) + widening.get(index, 0.0)
        stop1 += [start, start + width]
        stop3 += [start, start + width]
        if amplitude >= echo.STOP2_FROM:
            rise = width + 1e-9 if late_stop2 else 0.4e-9
            stop2 += [start + rise, start + rise + 1e-9]
    for time in extra_stop1:
        stop1 += [time, time + 2e-9]
    return stop1, stop2, stop3


def figures(tmp_path, capsys, monkeypatch, stops, end=END):
    write_stops(tmp_path / "echo.txt", *stops, end)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert echo.main(str(tmp_path)) == 0
    return printed_figures(capsys.readouterr().out)


def run(tmp_path, capsys, monkeypatch, stops, end=END):
    return int(figures(tmp_path, capsys, monkeypatch, stops, end)["correct_windows"])


def test_good_train_has_seven_correct_windows(tmp_path, capsys, monkeypatch):
    assert run(tmp_path, capsys, monkeypatch, train()) == 7


def test_expected_edges():
    assert echo.expected_edges(None) == []
    assert echo.expected_edges(2e-6) == ["stop1", "stop3"]
    assert echo.expected_edges(20e-6) == ["stop1", "stop2", "stop3"]


def test_missed_echo_and_false_stop_in_the_quiet_window(tmp_path, capsys, monkeypatch):
    assert run(tmp_path, capsys, monkeypatch, train(skip=(3,), extra_stop1=(0.5e-6,))) == 5


def test_second_stop1_after_a_large_echo(tmp_path, capsys, monkeypatch):
    assert run(tmp_path, capsys, monkeypatch, train(extra_stop1=(2.3e-6,))) == 6


def test_stop2_after_stop3_is_out_of_order(tmp_path, capsys, monkeypatch):
    assert run(tmp_path, capsys, monkeypatch, train(late_stop2=True)) == 4


def test_swapped_stop1_and_stop3_columns(tmp_path, capsys, monkeypatch):
    write_stops(tmp_path / "echo.txt", *train(), END)
    swap_stop1_and_stop3(tmp_path / "echo.txt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    echo.main(str(tmp_path))
    out = capsys.readouterr().out
    assert "correct_windows = 1" in out


@pytest.mark.parametrize("shifts", [{3: -125e-12, 6: 60e-12}, {3: 60e-12, 6: -125e-12}])
def test_recovery_shift_is_the_largest_magnitude_in_either_order(tmp_path, capsys, monkeypatch, shifts):
    widening = {index: -2 * shift for index, shift in shifts.items()}
    found = figures(tmp_path, capsys, monkeypatch, train(shifts=shifts, widening=widening))
    assert found["correct_windows"] == 7
    assert found["recovery_shift_ps"] == pytest.approx(-125.0, abs=0.5)
    assert found["recovery_widening_ps"] == pytest.approx(250.0, abs=0.5)


def test_first_echo_late_reads_as_later_echoes_early(tmp_path, capsys, monkeypatch):
    found = figures(tmp_path, capsys, monkeypatch, train(shifts={1: 40e-12}))
    assert found["recovery_shift_ps"] == pytest.approx(-40.0, abs=0.5)


def test_no_recovery_shift_without_a_weak_echo(tmp_path, capsys, monkeypatch):
    found = figures(tmp_path, capsys, monkeypatch, train(skip=(6,)))
    assert found["correct_windows"] == 6
    assert "recovery_shift_ps" not in found


def test_short_run_fails(tmp_path, monkeypatch):
    write_stops(tmp_path / "echo.txt", *train(), 5e-6)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        echo.main(str(tmp_path))


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        echo.main(str(tmp_path))
