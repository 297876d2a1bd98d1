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


def table_rise(k):
    # rise falls by 0.1 ns a step from 1.3 ns at k = 2, so delay is an exact line in rise too
    return 1.5e-9 - 0.1e-9 * k if k >= 2 else None


def swap_stop1_and_stop2(path):
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    path.write_text("\n".join([lines[0]] + [" ".join([row[0], row[2], row[1], row[3]]) for row in rows]) + "\n")


def make_rise_run(folder, rise_offsets=None, delay_offsets=None, no_stop2=(), rises=None, swap_check=None):
    rise_offsets, delay_offsets, rises = rise_offsets or {}, delay_offsets or {}, rises or {}
    for k in range(13):
        width = table_width(k)
        write_echo(folder / f"walk_table_{k:02d}.txt", line_delay(width), width, rise=table_rise(k))
    for k in range(12):
        width = table_width(k + 0.5)
        rise = table_rise(k + 0.5)
        if rise is not None:
            rise += rise_offsets.get(k, 0.0)
        rise = rises.get(k, rise)
        path = folder / f"walk_check_{k:02d}.txt"
        write_echo(path, line_delay(width) + delay_offsets.get(k, 0.0), width, rise=None if k in no_stop2 else rise)
        if k == swap_check:
            swap_stop1_and_stop2(path)


def test_exact_lines_leave_no_rise_or_combined_residual(tmp_path, capsys, monkeypatch):
    make_rise_run(tmp_path)
    found = figures(capsys, tmp_path, monkeypatch)
    assert found["rise_checks"] == 10
    assert found["residual_walk_rise_ps"] == pytest.approx(0.0, abs=0.05)
    assert found["residual_walk_combined_ps"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("offsets", [{4: 50e-12, 7: -20e-12}, {4: -20e-12, 7: 50e-12}])
def test_rise_error_moves_the_rise_and_combined_modes_alone(tmp_path, capsys, monkeypatch, offsets):
    # 0.2 ps of delay for each ps of rise, so 50 ps of rise reads 10 ps
    make_rise_run(tmp_path, rise_offsets=offsets)
    found = figures(capsys, tmp_path, monkeypatch)
    assert found["residual_walk_ps"] == pytest.approx(0.0, abs=0.05)
    assert found["residual_walk_rise_ps"] == pytest.approx(10.0, abs=0.1)
    assert found["residual_walk_combined_ps"] == pytest.approx(10.0, abs=0.1)


def test_echo_without_stop2_takes_the_width_table(tmp_path, capsys, monkeypatch):
    make_rise_run(tmp_path, delay_offsets={6: 30e-12}, no_stop2=(6,))
    found = figures(capsys, tmp_path, monkeypatch)
    assert found["rise_checks"] == 9
    assert found["residual_walk_rise_ps"] == pytest.approx(0.0, abs=0.05)
    assert found["residual_walk_combined_ps"] == pytest.approx(30.0, abs=0.05)


def test_rise_beyond_the_longest_takes_the_width_table(tmp_path, capsys, monkeypatch):
    make_rise_run(tmp_path, rises={1: 1.6e-9}, delay_offsets={1: -12e-12})
    found = figures(capsys, tmp_path, monkeypatch)
    assert found["rise_checks"] == 10
    assert found["residual_walk_combined_ps"] == pytest.approx(12.0, abs=0.05)


def test_rise_below_the_shortest_is_looked_up_at_its_entry(tmp_path, capsys, monkeypatch):
    # the shortest entry is 0.3 ns at k = 12 with delay line_delay(table_width(12)); check 11 sits half a step above it
    make_rise_run(tmp_path, rises={11: 0.1e-9})
    found = figures(capsys, tmp_path, monkeypatch)
    expected = line_delay(table_width(11.5)) - line_delay(table_width(12))
    assert found["residual_walk_rise_ps"] == pytest.approx(expected * 1e12, abs=0.05)


def test_swapped_stop1_and_stop2_stop_the_rise_modes(tmp_path, capsys, monkeypatch):
    make_rise_run(tmp_path, swap_check=5)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert walk.main(str(tmp_path)) == 0
    captured = capsys.readouterr()
    found = printed_figures(captured.out)
    assert "residual_walk_combined_ps" not in found
    assert "residual_walk_rise_ps" not in found
    assert "stop2 comes before its stop1" in captured.err


def test_rise_table_that_does_not_fall_stops_the_rise_modes(tmp_path):
    table = [(1e-9, 3e-9, np.nan), (0.8e-9, 4e-9, 1.0e-9), (0.6e-9, 5e-9, 1.1e-9), (0.4e-9, 6e-9, 0.5e-9)]
    with pytest.raises(MeasureError):
        walk.rise_table(table)


@pytest.mark.parametrize("flag", ["1", "1.0"])
def test_allchecks_runs_the_checks_at_another_temperature(tmp_path, capsys, monkeypatch, flag):
    make_rise_run(tmp_path, delay_offsets={2: 7e-12})
    monkeypatch.setenv("SIGNOFF_ALLCHECKS", flag)
    found = figures(capsys, tmp_path, monkeypatch, "1.2", "85")
    assert found["residual_walk_ps"] == pytest.approx(7.0, abs=0.05)


@pytest.mark.parametrize("flag", ["yes", "2", ""])
def test_garbled_allchecks_fails(tmp_path, monkeypatch, flag):
    make_rise_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_ALLCHECKS", flag)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    with pytest.raises(MeasureError):
        walk.main(str(tmp_path))
