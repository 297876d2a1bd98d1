import shutil
from pathlib import Path

import pytest

from measure import echo_pair, walk
from measure.waves import MeasureError
from tests.synthetic import printed_figures, swap_stop1_and_stop3, write_stops

CASES = Path(__file__).parent / "cases"

# lone echoes: the second is 100 ps earlier and 500 ps wider, a slope of -0.2
LONE = ((1.0e-9, 3.0e-9), (0.9e-9, 3.5e-9))
STRONG_STOP1 = walk.ECHO_HALF_RISE + 0.2e-9
STRONG_WIDTH = 14e-9


def echo_stops(start, delay, width):
    stop1 = start + walk.ECHO_HALF_RISE + delay
    return [stop1, stop1 + width], [stop1, stop1 + width]


def write_run(path, lag, delay, width, strong=True):
    stop1, stop3 = ([STRONG_STOP1, STRONG_STOP1 + STRONG_WIDTH], [STRONG_STOP1, STRONG_STOP1 + STRONG_WIDTH]) \
        if strong else ([], [])
    stop2 = [STRONG_STOP1 + 0.3e-9, STRONG_STOP1 + 10e-9] if strong else []
    if delay is not None:
        weak1, weak3 = echo_stops(lag * 1e-9, delay, width)
        stop1, stop3 = stop1 + weak1, stop3 + weak3
    write_stops(path, stop1, stop2, stop3, lag * 1e-9 + echo_pair.RUN_AFTER_ECHO)


def write_bench(folder, pairs=None, lone=LONE):
    """Every run of the bench; pairs maps (strong, lag) to the weak echo's (delay, width) or None."""
    pairs = pairs or {}
    for strong in echo_pair.STRONG_MA:
        for lag in echo_pair.LAGS_NS:
            delay, width = pairs.get((strong, lag), LONE[0]) or (None, None)
            write_run(folder / echo_pair.pair_file(strong, lag), lag, delay, width)
    for k, timing in enumerate(lone):
        delay, width = timing or (None, None)
        write_run(folder / f"lone_{k:02d}.txt", echo_pair.LONE_LAG_NS, delay, width, strong=False)


def figures(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert echo_pair.main(str(folder)) == 0
    captured = capsys.readouterr()
    return printed_figures(captured.out), captured.err


def shifted(shift, widening):
    return LONE[0][0] + shift, LONE[0][1] + widening


def test_pairs_like_the_lone_echo_have_no_walk(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    found, _ = figures(tmp_path, capsys, monkeypatch)
    assert found["pair_detected"] == 10
    assert found["pair_outside_table"] == 0
    assert found["pair_walk_ps"] == pytest.approx(0.0, abs=0.1)
    assert found["pair_walk_50_ps"] == pytest.approx(0.0, abs=0.1)


def test_residual_takes_the_width_shift_at_the_lone_slope(tmp_path, capsys, monkeypatch):
    # 50 ps late and 100 ps wider: 50 + 0.2 x 100 = 70 ps
    write_bench(tmp_path, {(1, 200): shifted(50e-12, 100e-12)})
    found, _ = figures(tmp_path, capsys, monkeypatch)
    assert found["pair_walk_ps"] == pytest.approx(70.0, abs=0.5)
    assert found["pair_walk_50_ps"] == pytest.approx(70.0, abs=0.5)


def test_narrow_pair_is_looked_up_at_the_first_entry(tmp_path, capsys, monkeypatch):
    # 115 ps late and 0.2 ns narrower: the slope would take 40 ps back, the table's rule none
    write_bench(tmp_path, {(10, 100): shifted(115e-12, -0.2e-9)})
    found, _ = figures(tmp_path, capsys, monkeypatch)
    assert found["pair_walk_ps"] == pytest.approx(115.0, abs=0.5)
    assert found["pair_outside_table"] == 1
    assert found["pair_outside_table_50"] == 1


def test_narrow_early_pair_keeps_its_sign_and_size(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, {(1, 200): shifted(-60e-12, -0.5e-9)})
    found, _ = figures(tmp_path, capsys, monkeypatch)
    assert found["pair_walk_ps"] == pytest.approx(60.0, abs=0.5)


def test_narrow_pairs_before_100_ns_count_only_from_50_ns(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, {(10, 50): shifted(300e-12, -1.0e-9), (1, 70): shifted(150e-12, -0.4e-9)})
    found, _ = figures(tmp_path, capsys, monkeypatch)
    assert found["pair_outside_table"] == 0
    assert found["pair_outside_table_50"] == 2
    assert found["pair_walk_ps"] == pytest.approx(0.0, abs=0.1)
    assert found["pair_walk_50_ps"] == pytest.approx(300.0, abs=0.5)


@pytest.mark.parametrize("narrow, inside", [((10, 100), (1, 400)), ((1, 400), (10, 100))])
def test_worst_of_a_narrow_and_an_inside_pair_in_either_order(tmp_path, capsys, monkeypatch, narrow, inside):
    # narrow: 40 ps late, 0.3 ns narrower; inside: 20 ps late and 250 ps wider, 20 + 0.2 x 250 = 70 ps
    write_bench(tmp_path, {narrow: shifted(40e-12, -0.3e-9), inside: shifted(20e-12, 250e-12)})
    found, _ = figures(tmp_path, capsys, monkeypatch)
    assert found["pair_walk_ps"] == pytest.approx(70.0, abs=0.5)
    assert found["pair_outside_table"] == 1


def test_pair_wider_than_the_last_lone_echo_is_not_judged(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, {(10, 200): shifted(-30e-12, 0.6e-9)})
    found, err = figures(tmp_path, capsys, monkeypatch)
    assert "pair_walk_ps" not in found
    assert "pair_walk_50_ps" not in found
    assert "next table amplitude" in err
    assert found["pair_outside_table"] == 0


def test_lone_widths_that_do_not_rise_leave_the_residual_uncomputed(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, lone=(LONE[0], (0.9e-9, 2.9e-9)))
    found, err = figures(tmp_path, capsys, monkeypatch)
    assert found["pair_detected"] == 10
    assert "pair_walk_ps" not in found
    assert "do not rise" in err


@pytest.mark.parametrize("first, second", [(-45e-12, 30e-12), (30e-12, -45e-12)])
def test_pair_walk_is_the_largest_magnitude_from_100_ns(tmp_path, capsys, monkeypatch, first, second):
    pairs = {(10, 100): shifted(first, 0.0), (1, 400): shifted(second, 0.0), (10, 50): shifted(-90e-12, 0.0)}
    write_bench(tmp_path, pairs)
    found, _ = figures(tmp_path, capsys, monkeypatch)
    assert found["pair_walk_ps"] == pytest.approx(45.0, abs=0.5)
    assert found["pair_walk_50_ps"] == pytest.approx(90.0, abs=0.5)


def test_missed_weak_echo_is_not_detected_and_enters_no_residual(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, {(10, 50): None, (10, 100): None, (1, 200): shifted(20e-12, 0.0)})
    found, err = figures(tmp_path, capsys, monkeypatch)
    assert found["pair_detected"] == 8
    assert found["pair_walk_ps"] == pytest.approx(20.0, abs=0.5)
    assert "pair_walk_50_ps" not in found
    assert "pair_walk_50_ps not computed" in err


def test_second_stop1_in_the_weak_window_is_not_detected(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    lag = 70
    stop1, stop3 = echo_stops(lag * 1e-9, *LONE[0])
    stop1 += [lag * 1e-9 + 20e-9, lag * 1e-9 + 21e-9]
    write_stops(tmp_path / echo_pair.pair_file(1, lag), [STRONG_STOP1, STRONG_STOP1 + STRONG_WIDTH] + stop1, [],
                [STRONG_STOP1, STRONG_STOP1 + STRONG_WIDTH] + stop3, lag * 1e-9 + echo_pair.RUN_AFTER_ECHO)
    found, _ = figures(tmp_path, capsys, monkeypatch)
    assert found["pair_detected"] == 9


def test_strong_echo_ending_inside_the_weak_window_is_not_detected(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    lag = 50
    late_end = lag * 1e-9 + walk.ECHO_START + 0.5e-9
    stop1, stop3 = echo_stops(lag * 1e-9, *LONE[0])
    write_stops(tmp_path / echo_pair.pair_file(10, lag), [STRONG_STOP1, late_end] + stop1, [],
                [STRONG_STOP1, late_end] + stop3, lag * 1e-9 + echo_pair.RUN_AFTER_ECHO)
    found, _ = figures(tmp_path, capsys, monkeypatch)
    assert found["pair_detected"] == 9


def test_missing_lone_echo_leaves_the_residual_uncomputed(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, lone=(LONE[0], None))
    found, err = figures(tmp_path, capsys, monkeypatch)
    assert found["pair_detected"] == 10
    assert "pair_walk_ps" not in found
    assert "pair_walk_50_ps" not in found
    assert "pair_outside_table" not in found
    assert "not computed" in err


def test_swapped_stop1_and_stop3_are_not_detected(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    for path in tmp_path.glob("*.txt"):
        swap_stop1_and_stop3(path)
    found, _ = figures(tmp_path, capsys, monkeypatch)
    assert found["pair_detected"] == 0
    assert "pair_walk_ps" not in found


def test_short_run_fails(tmp_path, monkeypatch):
    write_bench(tmp_path)
    write_stops(tmp_path / echo_pair.pair_file(1, 400), [], [], [], 300e-9)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        echo_pair.main(str(tmp_path))


def test_garbled_run_fails(tmp_path, monkeypatch):
    write_bench(tmp_path)
    shutil.copy(CASES / "garbled_wrdata.txt", tmp_path / "lone_01.txt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        echo_pair.main(str(tmp_path))


def test_missing_run_fails(tmp_path, monkeypatch):
    write_bench(tmp_path)
    (tmp_path / echo_pair.pair_file(10, 200)).unlink()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        echo_pair.main(str(tmp_path))
