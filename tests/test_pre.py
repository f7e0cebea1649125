import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pre  # noqa: E402
import precharge  # noqa: E402


def test_starts_are_the_ends_of_the_range_at_nominal_supply():
    assert pre.starts(0.70) == pytest.approx([0.20, 0.50])


def test_starts_scale_with_supply():
    assert pre.starts(0.665) == pytest.approx([0.19, 0.475])
    assert pre.starts(0.735) == pytest.approx([0.21, 0.525])


def test_every_start_lies_beyond_every_tap():
    for vdd in (0.665, 0.70, 0.735):
        low, high = pre.starts(vdd)
        levels = [precharge.tap_level(code, vdd) for code in precharge.CODES]
        assert low < min(levels) and high > max(levels)


def test_bench_reaches_the_end_taps_and_the_outer_levels():
    nodes = {precharge.tap_node(code) for code in precharge.CODES}
    assert {"t0", "t7", "v1", "v5", "mid"} <= nodes
