import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] == "X":
            params = dict(w.split("=") for w in words[6:])
            found[words[0]] = (words[1:5], {k: merge_fingers.value(v) for k, v in params.items()})
    return found


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge((CASES / "fingers_parallel.spice").read_text().splitlines()))
    assert sorted(merged) == ["X0", "X2"]
    nodes, params = merged["X0"]
    assert nodes == ["D", "G", "S", "B"]
    assert params["m"] == 2
    assert params["ad"] == pytest.approx(0.2e-12)
    assert params["as"] == pytest.approx(0.5e-12)
    assert params["pd"] == pytest.approx(1e-6)
    assert params["ps"] == pytest.approx(2.5e-6)
    assert merged["X2"][1]["m"] == 1


def test_swapped_finger_first_keeps_areas_on_their_nets():
    lines = (CASES / "fingers_parallel.spice").read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    merged = devices(merge_fingers.merge(lines))
    nodes, params = merged["X1"]
    assert nodes == ["S", "G", "D", "B"]
    assert params["ad"] == pytest.approx(0.5e-12)
    assert params["as"] == pytest.approx(0.2e-12)


def test_other_lines_are_kept():
    merged = merge_fingers.merge((CASES / "fingers_parallel.spice").read_text().splitlines())
    assert "C0 D S 1f" in merged
    assert merged[-1] == ".ends"


@pytest.mark.parametrize("case", ["fingers_garbled.spice", "fingers_no_ends.spice", "fingers_empty.spice",
                                  "no_such_netlist.spice"])
def test_broken_netlist_fails(case, tmp_path):
    assert merge_fingers.main([str(CASES / case), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
