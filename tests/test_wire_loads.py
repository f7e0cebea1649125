import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import wire_loads  # noqa: E402
from measure import MeasureError  # noqa: E402

LIMITS = """
[[spec]]
name = "ring_high"
figure = "ring.fmax_ghz"
min = 3.9

[[spec]]
name = "preset_error"
figure = "preset.err_pct"
max = 10

[[spec]]
name = "static_phase"
figure = "pfdcp.spe_ps"
max = 20
corners = ["ss"]
"""


def write(folder, bench, corner, cwire, text):
    run = folder / bench / f"{corner}_cwire_{cwire}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def sweep(tmp_path, ring=(5.0, 4.5), preset=(6.0, 7.0)):
    for cwire, fmax, err in (("1.5e-16", ring[0], preset[0]), ("3e-16", ring[1], preset[1])):
        write(tmp_path, "ring", "tt", cwire, f"* ring\nfmax_ghz = {fmax}\nwindow_margin_pct = 6.0\ncpu_s = 60\n")
        write(tmp_path, "preset", "tt", cwire, f"err_pct = {err}\nswing_mv = 160\n")
    return tmp_path


def test_margins_at_both_loads(tmp_path):
    runs = wire_loads.collect(sweep(tmp_path))
    assert runs[("ring", "tt", 2.0)]["fmax_ghz"] == 4.5
    lines, moves = wire_loads.row_table(runs, wire_loads.bounds(LIMITS))
    # the change of margin over the row's bound: -1 of 10 and -0.5 of 3.9
    assert sorted(moves) == [pytest.approx((-0.5 / 3.9, "ring_high", "tt")), pytest.approx((-0.1, "preset_error", "tt"))]
    # converter path first
    assert lines[2].startswith("| preset_error | tt | 6 | 7 | 4 | 3 | -1 |")
    assert lines[3].startswith("| ring_high | tt | 5 | 4.5 | 1.1 | 0.6 | -0.5 |")


def test_worst_move_in_either_order(tmp_path):
    one = wire_loads.report(wire_loads.collect(sweep(tmp_path / "a", ring=(5.0, 3.0))), LIMITS, "test")
    two = wire_loads.report(wire_loads.collect(sweep(tmp_path / "b", preset=(6.0, 9.5))), LIMITS, "test")
    assert "bound: ring_high at tt (-51.28 % of the bound); preset_error at tt (-10.00 % of the bound)." in one
    assert "bound: preset_error at tt (-35.00 % of the bound); ring_high at tt (-12.82 % of the bound)." in two


def test_window_margin_leads_the_ring(tmp_path):
    lines = wire_loads.figure_table(wire_loads.collect(sweep(tmp_path)))
    ring = [line for line in lines if line.startswith("| ring |")]
    assert ring[0].startswith("| ring | window_margin_pct | tt | 6 | 6 | +0.00 % |")
    assert lines.index(ring[0]) > max(lines.index(line) for line in lines if line.startswith("| preset |"))


def test_a_missing_load_fails(tmp_path):
    write(tmp_path, "ring", "tt", "1.5e-16", "fmax_ghz = 5\n")
    with pytest.raises(MeasureError):
        wire_loads.collect(tmp_path)


def test_a_garbled_figure_fails(tmp_path):
    write(tmp_path, "ring", "tt", "1.5e-16", "fmax_ghz = 5\n")
    write(tmp_path, "ring", "tt", "3e-16", "fmax_ghz = fast\n")
    with pytest.raises(MeasureError):
        wire_loads.collect(tmp_path)
    with pytest.raises(MeasureError):
        wire_loads.parse_figures("fmax_ghz = nan\n")


def test_a_bench_that_never_ran_fails(tmp_path):
    with pytest.raises(MeasureError):
        wire_loads.collect(sweep(tmp_path), ["ring", "preset", "noise"])


def test_an_empty_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        wire_loads.collect(tmp_path)


def test_a_row_figure_not_printed_fails(tmp_path):
    runs = wire_loads.collect(sweep(tmp_path))
    del runs[("ring", "tt", 2.0)]["fmax_ghz"]
    with pytest.raises(MeasureError):
        wire_loads.row_table(runs, wire_loads.bounds(LIMITS))


def test_a_stopped_run_is_recorded_and_one_without_error_fails(tmp_path):
    sweep(tmp_path)
    write(tmp_path, "noise", "ff", "1.5e-16", "rj_ps = 2.1\n")
    write(tmp_path, "noise", "ff", "3e-16", "* kicks\nerror: the response is not linear\n")
    runs = wire_loads.collect(tmp_path)
    text = wire_loads.report(runs, LIMITS, "test")
    assert "* noise at ff, 2x: the response is not linear" in text
    assert "| noise | rj_ps | ff | 2.1 | not printed | |" in text
    write(tmp_path, "pre", "ff", "1.5e-16", "err_mv = 1\n")
    write(tmp_path, "pre", "ff", "3e-16", "* nothing\n")
    with pytest.raises(MeasureError):
        wire_loads.collect(tmp_path)
