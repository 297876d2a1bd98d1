import pytest

from layout import merge_fingers
from layout.merge_fingers import NetlistError

CASE = "tests/cases/fingers.spice"


def devices(path):
    found = {}
    for line in open(path):
        fields = line.split()
        if merge_fingers.is_mos(fields):
            params = dict(field.split("=") for field in fields[6:])
            found[tuple(fields[1:5]) + (params["w"],)] = params
    return found


def test_parallel_fingers_merge_with_their_mean_junctions(tmp_path):
    merge_fingers.main(CASE, tmp_path / "merged.spice")
    found = devices(tmp_path / "merged.spice")
    assert len(found) == 3
    pair = found[("a", "g", "b", "vss", "1u")]
    assert pair["m"] == "3"
    # X1 is drawn b to a, so its 0.5p outer diffusion is on a, the drain side
    assert merge_fingers.number(pair["ad"]) == pytest.approx(0.3e-12)
    assert merge_fingers.number(pair["as"]) == pytest.approx(0.2e-12)
    assert merge_fingers.number(pair["pd"]) == pytest.approx(1.8e-6)


def test_other_gate_or_width_stays_apart(tmp_path):
    merge_fingers.main(CASE, tmp_path / "merged.spice")
    found = devices(tmp_path / "merged.spice")
    assert found[("a", "vss", "b", "vss", "1u")]["m"] == "1"
    assert found[("a", "g", "b", "vss", "2u")]["m"] == "1"


def test_resistors_capacitors_and_ends_are_kept(tmp_path):
    merge_fingers.main(CASE, tmp_path / "merged.spice")
    text = (tmp_path / "merged.spice").read_text()
    assert "R0 a b rppd w=0.5u l=10u" in text
    assert "C0 a g 1.5e-15" in text
    assert text.rstrip().endswith(".ends pair")


def test_number_prefixes():
    assert merge_fingers.number("57f") == pytest.approx(57e-15)
    assert merge_fingers.number("1.38u") == pytest.approx(1.38e-6)
    assert merge_fingers.number("0.19p") == pytest.approx(0.19e-12)
    assert merge_fingers.number("2e-6") == pytest.approx(2e-6)


@pytest.mark.parametrize("bad, replacement", [("w=1u l=8u pre_layout=0", "l=8u pre_layout=0"),
                                              ("ad=0.2p", "ad=0.2q"),
                                              ("pre_layout=0", "pre_layout=0 stray")])
def test_garbled_finger_fails(tmp_path, bad, replacement):
    path = tmp_path / "garbled.spice"
    path.write_text(open(CASE).read().replace(bad, replacement, 1))
    with pytest.raises(NetlistError):
        merge_fingers.main(path, tmp_path / "merged.spice")


def test_merged_netlist_is_refused(tmp_path):
    merge_fingers.main(CASE, tmp_path / "merged.spice")
    with pytest.raises(NetlistError):
        merge_fingers.main(tmp_path / "merged.spice", tmp_path / "twice.spice")


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        merge_fingers.main(tmp_path / "absent.spice", tmp_path / "merged.spice")
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(NetlistError):
        merge_fingers.main(tmp_path / "empty.spice", tmp_path / "merged.spice")
