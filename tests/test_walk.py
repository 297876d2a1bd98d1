import numpy as np
import pytest

from measure import walk
from measure.waves import MeasureError
from tests.synthetic import printed_figures, swap_stop1_and_stop3, write_stops

END = 60e-9


def line_delay(width):
    # walk falls by 25 ps for each ns of width, an exact line through the table
    return 400e-12 - 25e-3 * (width - 3e-9)


def table_width(k):
    return 3e-9 + 0.8e-9 * k


def write_echo(path, delay, width, rise=None, swap=False):
    stop1 = walk.ECHO_HALF_RISE + delay
    stop3 = stop1 + width
    stop2 = [stop1 + rise, stop3 - 0.1e-9] if rise is not None else []
    write_stops(path, [stop1, stop3], stop2, [stop1, stop3], END)
    if swap:
        swap_stop1_and_stop3(path)


def make_run(folder, check_offsets=None, table_widths=None, swap_table=None):
    check_offsets = check_offsets or {}
    for k in range(13):
        width = table_widths[k] if table_widths else table_width(k)
        write_echo(folder / f"walk_table_{k:02d}.txt", line_delay(width), width, rise=0.3e-9, swap=(k == swap_table))
    for k in range(12):
        width = table_width(k + 0.5)
        write_echo(folder / f"walk_check_{k:02d}.txt", line_delay(width) + check_offsets.get(k, 0.0), width)


def figures(capsys, folder, monkeypatch, vdd="1.2", temperature="27"):
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    assert walk.main(str(folder)) == 0
    return printed_figures(capsys.readouterr().out)


def test_amplitudes_span_two_microamps_to_ten_milliamps():
    table = walk.table_amplitudes()
    assert table[0] == pytest.approx(2e-6)
    assert table[-1] == pytest.approx(10e-3)
    assert walk.check_amplitudes()[0] == pytest.approx(2e-6 * 5000 ** (0.5 / 12))
    assert np.all(np.diff(np.log(walk.check_amplitudes())) > 0)


def test_pchip_is_exact_on_a_line_and_monotone():
    x = np.array([0.0, 1.0, 3.0, 4.0, 7.0])
    assert walk.pchip(x, 2 * x + 1, [0.5, 2.0, 6.9]) == pytest.approx([2.0, 5.0, 14.8])
    y = np.array([0.0, 0.1, 2.0, 2.05, 5.0])
    fine = walk.pchip(x, y, np.linspace(0, 7, 200))
    assert np.all(np.diff(fine) >= -1e-12)
    assert walk.pchip(x, y, x) == pytest.approx(y)


def test_exact_line_leaves_no_residual(tmp_path, capsys, monkeypatch):
    make_run(tmp_path)
    found = figures(capsys, tmp_path, monkeypatch)
    assert found["table_stops"] == 13
    assert found["width_rising"] == 12
    assert found["residual_walk_ps"] == pytest.approx(0.0, abs=0.05)
    assert found["walk_range_ps"] == pytest.approx(25e-3 * 9.6e-9 * 1e12, abs=0.1)


@pytest.mark.parametrize("offsets", [{3: 37e-12, 8: -52e-12}, {3: -52e-12, 8: 37e-12},
                                     {3: 52e-12, 8: -37e-12}, {3: -37e-12, 8: 52e-12}])
def test_worst_residual_is_the_largest_magnitude_in_either_order(tmp_path, capsys, monkeypatch, offsets):
    make_run(tmp_path, check_offsets=offsets)
    assert figures(capsys, tmp_path, monkeypatch)["residual_walk_ps"] == pytest.approx(52.0, abs=0.05)


def test_swapped_stop1_and_stop3_are_caught(tmp_path, capsys, monkeypatch):
    make_run(tmp_path, swap_table=5)
    found = figures(capsys, tmp_path, monkeypatch)
    assert found["table_stops"] == 12
    assert found["width_rising"] == 10
    assert "residual_walk_ps" not in found


def test_falling_width_is_counted_and_stops_the_residual(tmp_path, capsys, monkeypatch):
    widths = [table_width(k) for k in range(13)]
    widths[6] = widths[5] - 0.5e-9
    make_run(tmp_path, table_widths=widths)
    found = figures(capsys, tmp_path, monkeypatch)
    assert found["table_stops"] == 13
    assert found["width_rising"] == 11
    assert "residual_walk_ps" not in found


def test_missing_echo_file_fails(tmp_path, monkeypatch):
    make_run(tmp_path)
    (tmp_path / "walk_check_04.txt").unlink()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasureError):
        walk.main(str(tmp_path))


def test_garbled_echo_file_fails(tmp_path, monkeypatch):
    make_run(tmp_path)
    path = tmp_path / "walk_table_02.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasureError):
        walk.main(str(tmp_path))


def test_missing_supply_fails(tmp_path, monkeypatch):
    make_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasureError):
        walk.main(str(tmp_path))


def test_missing_temperature_fails(tmp_path, monkeypatch):
    make_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError):
        walk.main(str(tmp_path))


@pytest.mark.parametrize("vdd, temperature", [("1.14", "-40"), ("1.26", "85"), ("1.2", "85"), ("1.14", "27")])
def test_other_corners_judge_the_table_without_check_echoes(tmp_path, capsys, monkeypatch, vdd, temperature):
    make_run(tmp_path)
    for k in range(12):
        (tmp_path / f"walk_check_{k:02d}.txt").unlink()
    found = figures(capsys, tmp_path, monkeypatch, vdd, temperature)
    assert found["table_stops"] == 13
    assert found["width_rising"] == 12
    assert "residual_walk_ps" not in found


def test_missing_check_echo_at_the_typical_corner_fails(tmp_path, monkeypatch):
    make_run(tmp_path)
    for k in range(12):
        (tmp_path / f"walk_check_{k:02d}.txt").unlink()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasureError):
        walk.main(str(tmp_path))
