import pytest

from measure import walk, weak_echo
from measure.waves import MeasureError
from tests.synthetic import printed_figures, swap_stop1_and_stop3, write_stops

END = 30e-9
STOP1 = walk.ECHO_HALF_RISE + 0.9e-9


def figures(tmp_path, capsys, monkeypatch, stop1, stop3, swap=False):
    path = tmp_path / "weak_echo.txt"
    write_stops(path, stop1, [], stop3, END)
    if swap:
        swap_stop1_and_stop3(path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert weak_echo.main(str(tmp_path)) == 0
    return printed_figures(capsys.readouterr().out)


def test_one_echo_gives_its_delay_and_width(tmp_path, capsys, monkeypatch):
    found = figures(tmp_path, capsys, monkeypatch, [STOP1, STOP1 + 2.7e-9], [STOP1, STOP1 + 2.7e-9])
    assert found["weak_echo_ok"] == 1
    assert found["weak_delay_ps"] == pytest.approx(900.0, abs=0.5)
    assert found["weak_width_ps"] == pytest.approx(2700.0, abs=0.5)


def test_second_stop1_fails_the_sample(tmp_path, capsys, monkeypatch):
    stop1 = [STOP1, STOP1 + 2.7e-9, STOP1 + 8e-9, STOP1 + 9e-9]
    found = figures(tmp_path, capsys, monkeypatch, stop1, [STOP1, STOP1 + 2.7e-9])
    assert found["weak_echo_ok"] == 0


def test_missed_echo_fails_the_sample(tmp_path, capsys, monkeypatch):
    assert figures(tmp_path, capsys, monkeypatch, [], [])["weak_echo_ok"] == 0


def test_swapped_stop1_and_stop3_fail_the_sample(tmp_path, capsys, monkeypatch):
    found = figures(tmp_path, capsys, monkeypatch, [STOP1, STOP1 + 2.7e-9], [STOP1, STOP1 + 2.7e-9], swap=True)
    assert found["weak_echo_ok"] == 0


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        weak_echo.main(str(tmp_path))
