import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import mismatch  # noqa: E402

CELLS = """* two small cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=21n nfin=1 $ one fin
Nn y a vss vss nmos_lvt l=21n nfin=4
.ends
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends
"""


def draws(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_same_seed_same_values_and_new_seed_new_values():
    body = "Xa in out vdd 0 pair"
    first = mismatch.apply(CELLS, body, 7)
    again = mismatch.apply(CELLS, body, 7)
    other = mismatch.apply(CELLS, body, 8)
    assert first == again
    assert draws(first[0]) != draws(other[0])


def test_a_device_added_to_a_cell_leaves_the_other_draws():
    body = "Xa in out vdd 0 pair\nXb out in vdd 0 pair"
    grown = CELLS.replace("Np y a vdd vdd pmos_lvt l=21n nfin=1 $ one fin",
                          "Nt y a vss vss nmos_lvt l=21n nfin=1\nNp y a vdd vdd pmos_lvt l=21n nfin=1 $ one fin")
    before = mismatch.apply(CELLS, body, 5)[0]
    after = mismatch.apply(grown, body, 5)[0]
    kept = [line for line in after.splitlines() if not line.startswith("Nt")]
    assert [line for line in before.splitlines()] == kept
    assert len(draws(after)) == len(draws(before)) + 4


def test_every_instance_gets_its_own_copy_and_draw():
    cells, body = mismatch.apply(CELLS, "Xa in mid vdd 0 pair\nXb mid out vdd 0 pair", 3)
    names = re.findall(r"^\.subckt (\S+)", cells, re.M)
    assert len(names) == len(set(names)) == 6
    assert body.split("\n")[0].split()[-1] != body.split("\n")[1].split()[-1]
    values = draws(cells)
    assert len(values) == 8 and len(set(values)) == 8
    assert "$ one fin" in cells


def test_sigma_scales_with_area():
    assert mismatch.sigma(1, 1, 21e-9) == pytest.approx(0.015)
    assert mismatch.sigma(4, 1, 21e-9) == pytest.approx(0.0075)
    assert mismatch.sigma(2, 1, 42e-9) == pytest.approx(0.0075)
    assert mismatch.sigma(1, 2, 21e-9) == pytest.approx(0.015 / np.sqrt(2))


def test_drawn_spread_follows_fins():
    cells = ".subckt big a y vdd vss\nNp y a vdd vdd pmos_lvt l=21n nfin=1\nNn y a vss vss nmos_lvt l=21n nfin=4\n.ends\n"
    body = "\n".join(f"X{k} a y vdd 0 big" for k in range(2000))
    text, _ = mismatch.apply(cells, body, 11)
    one = draws("\n".join(line for line in text.split("\n") if "nfin=1 " in line))
    four = draws("\n".join(line for line in text.split("\n") if "nfin=4 " in line))
    assert np.std(one) == pytest.approx(0.015, rel=0.06)
    assert np.std(four) == pytest.approx(0.0075, rel=0.06)
    assert abs(np.mean(one)) < 0.0015


def test_numbers():
    assert mismatch.number("21n") == pytest.approx(21e-9)
    assert mismatch.number("4.2e-8") == pytest.approx(4.2e-8)
    assert mismatch.number("3") == 3
    with pytest.raises(mismatch.MismatchError):
        mismatch.number("{lunit}")


@pytest.mark.parametrize("line", [
    "Nn y a vss nmos_lvt l=21n nfin=1",
    "Nn y a vss vss nmos_lvt nfin=1",
    "Nn y a vss vss nmos_lvt l=21n",
    "Nn y a vss vss nmos_lvt l=abc nfin=1",
    "Nn y a vss vss nmos_lvt l=21n nfin=1 delvtrand=0.01",
    "Nn y a vss vss nmos_lvt l=21n nfin=0",
])
def test_garbled_device_fails(line):
    cells = f".subckt bad a y vdd vss\n{line}\n.ends\n"
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(cells, "X1 a y vdd 0 bad", 1)


def test_broken_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(".subckt open a y\nNn y a 0 0 nmos_lvt l=21n nfin=1\n", "X1 a y open", 1)


def test_no_seed_copies_without_a_draw():
    cells, body = mismatch.apply(CELLS, "Xa in out vdd 0 pair", None)
    assert "delvtrand" not in cells
    assert cells.count(".subckt") == 3 and body.endswith("pair__Xa")


def by_path_offsets(text):
    """{subcircuit/device: delvtrand} of a by_path text."""
    found, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            cell = words[1]
        elif words and words[0][0] in "Nn":
            found[f"{cell}/{words[0]}"] = float(words[-1].split("=")[1])
    return found


def named(cell, instance):
    return f"{cell}__{instance}"


def test_a_fixed_draw_replaces_only_the_devices_it_names():
    tops = {"xa": "pair", "xb": "pair"}
    drawn = by_path_offsets(mismatch.by_path(CELLS, tops, 4, named))
    fixed = by_path_offsets(mismatch.by_path(CELLS, tops, 4, named, {"xa/x2/Nn": -17.64e-3, "XB/X1/NP": 2.51e-3}))
    assert fixed["inv__xa_x2/Nn"] == pytest.approx(-0.01764)
    assert fixed["inv__xb_x1/Np"] == pytest.approx(0.00251)
    others = {key: value for key, value in fixed.items() if key not in ("inv__xa_x2/Nn", "inv__xb_x1/Np")}
    assert others == {key: drawn[key] for key in others} and len(others) == 6
    assert mismatch.by_path(CELLS, tops, 4, named, {}) == mismatch.by_path(CELLS, tops, 4, named)


def test_no_seed_by_path_draws_zero_but_the_fixed_devices():
    tops = {"xa": "pair", "xb": "pair"}
    fixed = by_path_offsets(mismatch.by_path(CELLS, tops, None, named, {"xb/x1/np": 2.51e-3}))
    assert fixed.pop("inv__xb_x1/Np") == pytest.approx(0.00251)
    assert set(fixed.values()) == {0.0} and len(fixed) == 7
    drawn = by_path_offsets(mismatch.by_path(CELLS, tops, 4, named))
    assert all(value != 0.0 for value in drawn.values())


@pytest.mark.parametrize("fixed", [
    {"xa/x3/nn": 1e-3},
    {"xc/x1/nn": 1e-3},
    {"xa/x1": 1e-3},
    {"xa/x1/nn": 17.64},
    {"xa/x1/nn": float("nan")},
    {"xa/x1/nn": "1e-3"},
    {"xa/x1/nn": True},
    {"xa/x1/nn": 1e-3, "XA/X1/NN": 2e-3},
    {"xa x1 nn": 1e-3},
])
def test_a_fixed_draw_that_names_no_device_or_no_offset_fails(fixed):
    with pytest.raises(mismatch.MismatchError):
        mismatch.by_path(CELLS, {"xa": "pair"}, 4, named, fixed)
