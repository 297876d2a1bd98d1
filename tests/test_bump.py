import shutil
from pathlib import Path

import pytest

from measure import bump
from measure.waves import MeasureError
from tests.synthetic import printed_figures, swap_stop1_and_stop3, write_stops

CASES = Path(__file__).parent / "cases"


def write_run(path, amplitudes, fired=(), stop2_fired=(), stuck=None):
    """Stops of a bump run: a stop1 and stop3 pulse in each window of fired, a stop2 pulse in each of stop2_fired.

    stuck is a window whose stop1 rises after its bump and stays high to the end of the run.
    """
    stop1, stop2, stop3 = [], [], []
    for index in fired:
        start = index * bump.WINDOW + bump.LEAD + 2e-9
        stop1 += [start, start + 3e-9]
        stop3 += [start, start + 3e-9]
    for index in stop2_fired:
        start = index * bump.WINDOW + bump.LEAD + 2.5e-9
        stop2 += [start, start + 1e-9]
    if stuck is not None:
        stop1.append(stuck * bump.WINDOW + bump.LEAD + 2e-9)
    write_stops(path, stop1, stop2, stop3, len(amplitudes) * bump.WINDOW)


def write_bench(folder, matched=(), mismatched=None, **faults):
    mismatched = mismatched or {}
    write_run(folder / "bump_matched.txt", bump.MATCHED_MV, matched, **faults)
    for run in bump.MISMATCH_RUNS:
        write_run(folder / f"bump_{run}.txt", bump.MISMATCHED_MV, mismatched.get(run, ()))


def figures(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bump.main(str(folder)) == 0
    return printed_figures(capsys.readouterr().out)


def index(amplitude):
    return bump.MATCHED_MV.index(amplitude)


def test_quiet_runs_are_clean_to_the_largest_bump(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    found = figures(tmp_path, capsys, monkeypatch)
    assert found == {"bump_stops_matched": 0, "bump_stops_mismatched": 0, "bump_clean_mv": 80}


def test_only_the_10_mv_bumps_are_judged_in_the_matched_run(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, matched=(index(-10), index(40), index(-80)))
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["bump_stops_matched"] == 2
    assert found["bump_clean_mv"] == 0


def test_every_stop_counts(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, matched=(index(10),), stop2_fired=(index(10),))
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["bump_stops_matched"] == 3


@pytest.mark.parametrize("failing", [20, -20])
def test_clean_amplitude_stops_at_either_sign(tmp_path, capsys, monkeypatch, failing):
    write_bench(tmp_path, matched=(index(failing),))
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["bump_clean_mv"] == 10


def test_clean_amplitude_is_the_last_before_the_first_failure(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, matched=(index(40), index(-80)))
    assert figures(tmp_path, capsys, monkeypatch)["bump_clean_mv"] == 20


@pytest.mark.parametrize("mismatched, expected", [({"110": (0,)}, 2), ({"090": (0, 1), "110": (1,)}, 6)])
def test_mismatched_stops_sum_both_runs(tmp_path, capsys, monkeypatch, mismatched, expected):
    write_bench(tmp_path, mismatched=mismatched)
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["bump_stops_mismatched"] == expected
    assert found["bump_stops_matched"] == 0


def test_output_left_high_counts_as_a_stop(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, stuck=index(-10))
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["bump_stops_matched"] == 2
    assert found["bump_clean_mv"] == 0


def test_swapped_stop1_and_stop3_count_as_stops(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path)
    swap_stop1_and_stop3(tmp_path / "bump_matched.txt")
    found = figures(tmp_path, capsys, monkeypatch)
    assert found["bump_stops_matched"] == 4


def test_short_run_fails(tmp_path, monkeypatch):
    write_bench(tmp_path)
    write_stops(tmp_path / "bump_090.txt", [], [], [], 500e-9)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        bump.main(str(tmp_path))


def test_garbled_run_fails(tmp_path, monkeypatch):
    write_bench(tmp_path)
    shutil.copy(CASES / "garbled_wrdata.txt", tmp_path / "bump_matched.txt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        bump.main(str(tmp_path))


def test_missing_run_fails(tmp_path, monkeypatch):
    write_bench(tmp_path)
    (tmp_path / "bump_110.txt").unlink()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        bump.main(str(tmp_path))


def pair_figures(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert bump.pair(str(folder)) == 0
    return printed_figures(capsys.readouterr().out)


def test_quiet_pair_is_clean(tmp_path, capsys, monkeypatch):
    write_run(tmp_path / "bump_pair.txt", bump.PAIR_MV)
    assert pair_figures(tmp_path, capsys, monkeypatch) == {"bump_pair_stops": 0}


@pytest.mark.parametrize("fired, stop2_fired, expected", [((0,), (), 2), ((1,), (1,), 3), ((0, 1), (0,), 5)])
def test_pair_counts_each_sign(tmp_path, capsys, monkeypatch, fired, stop2_fired, expected):
    write_run(tmp_path / "bump_pair.txt", bump.PAIR_MV, fired, stop2_fired)
    assert pair_figures(tmp_path, capsys, monkeypatch)["bump_pair_stops"] == expected


def test_pair_output_left_high_counts(tmp_path, capsys, monkeypatch):
    write_run(tmp_path / "bump_pair.txt", bump.PAIR_MV, stuck=1)
    assert pair_figures(tmp_path, capsys, monkeypatch)["bump_pair_stops"] == 2


def test_pair_swapped_stop1_and_stop3_count(tmp_path, capsys, monkeypatch):
    write_run(tmp_path / "bump_pair.txt", bump.PAIR_MV)
    swap_stop1_and_stop3(tmp_path / "bump_pair.txt")
    assert pair_figures(tmp_path, capsys, monkeypatch)["bump_pair_stops"] == 4


@pytest.mark.parametrize("case", ["short", "garbled", "missing"])
def test_pair_bad_run_fails(tmp_path, monkeypatch, case):
    path = tmp_path / "bump_pair.txt"
    if case == "short":
        write_stops(path, [], [], [], 500e-9)
    elif case == "garbled":
        shutil.copy(CASES / "garbled_wrdata.txt", path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        bump.pair(str(tmp_path))
