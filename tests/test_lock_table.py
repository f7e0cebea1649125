import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def lock_table():
    spec = importlib.util.spec_from_file_location("lock_table", ROOT / "bench" / "lock_table.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules.setdefault("lock_table", module)
    spec.loader.exec_module(module)
    return module


table = lock_table()
INF = math.inf
SEQUENCE = [8, 9, 10, 8, 10, 9, 8]


def run_text(times, preset=True, startup="STARTUP ns=900.000", abandon="ABANDON from=8 via=15 to=9 ns=330.000 band=1 "
             "tap=3 start=-0.07", extra=()):
    """lock_tb's output for SEQUENCE, times {(from, to): ns} with None for a retarget that never locks."""
    lines = [startup]
    failures = 0
    for pair in zip(SEQUENCE, SEQUENCE[1:]):
        value = times[pair]
        if value is None:
            lines.append(f"FAIL 5000.000 ns: no lock from {pair[0]} to {pair[1]}")
            lines.append(f"FAIL 5200.000 ns: ratio {pair[1]}: lock 0, lol 0, timeout 1 200 ns after lock")
            failures += 2
        else:
            lines.append(f"LOCK from={pair[0]} to={pair[1]} ns={value:.3f} band=2 tap=3 start=0.05")
    lines += list(extra)
    failures += len(extra)
    if preset:
        lines.append(abandon)
    lines.append(f"RESULT retargets={len(SEQUENCE) - 1 + preset} failures={failures}")
    lines.append("/x/tb/lock_tb.sv:189: $finish called at 31766000000 (1fs)")
    return "\n".join(lines) + "\n"


TIMES = {(8, 9): 300.0, (9, 10): 340.0, (10, 8): 280.0, (8, 10): 360.0, (10, 9): 310.0, (9, 8): 250.0}


# ---- parsing a sweep ----

def test_sweep_known_answer():
    run = table.parse_run(run_text(TIMES), SEQUENCE, preset=True)
    assert run["locks"] == TIMES
    assert run["startup"] == 900.0
    assert run["abandoned"] == ((8, 15, 9), 330.0)
    assert run["failures"] == []


def test_sweep_without_lock_is_a_figure_not_a_crash():
    times = {**TIMES, (10, 9): None}
    run = table.parse_run(run_text(times, preset=False), SEQUENCE, preset=False)
    assert run["locks"][(10, 9)] == INF
    assert run["abandoned"] is None
    assert run["failures"] == ["5200.000 ns: ratio 9: lock 0, lol 0, timeout 1 200 ns after lock"]
    assert table.figure_text(run["locks"][(10, 9)], 1000) == "not locked within 1000 cycles"
    assert table.figure_text(run["locks"][(8, 9)], 1000) == "300"


def test_sweep_keeps_other_failures():
    text = run_text(TIMES, extra=["FAIL 800.000 ns: ratio 10: ring at 2.4000 GHz"])
    assert table.parse_run(text, SEQUENCE, preset=True)["failures"] == ["800.000 ns: ratio 10: ring at 2.4000 GHz"]


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("RESULT retargets=7 failures=0", ""),
    lambda text: text.replace("STARTUP ns=900.000", ""),
    lambda text: text.replace("LOCK from=10 to=8", "LOCK from=10 to=9"),
    lambda text: text.replace("LOCK from=9 to=10 ns=340.000 band=2 tap=3 start=0.05\n", ""),
    lambda text: text.replace("failures=0", "failures=1"),
    lambda text: text.replace("ns=340.000", "ns=3x0.000"),
    lambda text: text + "something else\n",
    lambda text: text.split("ABANDON")[0],
    lambda text: "",
])
def test_garbled_sweep_fails(damage):
    with pytest.raises(table.TableError):
        table.parse_run(damage(run_text(TIMES)), SEQUENCE, preset=True)


# ---- the table ----

def test_worst_over_start_ratios_known_answer():
    first = {"locks": TIMES, "abandoned": ((8, 15, 9), 330.0)}
    second = {"locks": {**TIMES, (8, 9): 380.0, (8, 10): 200.0}, "abandoned": ((8, 15, 9), 320.0)}
    for runs in ([first, second], [second, first]):
        found = table.by_target(runs, ratios=(8, 9, 10))
        assert found == {8: (280.0, 10), 9: (380.0, 8), 10: (360.0, 8)}


def test_worst_target_in_both_orders():
    low = {"locks": {(9, 8): 200.0, (10, 8): 250.0}}
    high = {"locks": {(9, 8): 250.0, (10, 8): 200.0}}
    assert table.by_target([low], ratios=(8,))[8] == (250.0, 10)
    assert table.by_target([high], ratios=(8,))[8] == (250.0, 9)
    assert table.by_target([low, {"locks": {(9, 8): INF}}], ratios=(8,))[8] == (INF, 9)


def test_target_without_retarget_fails():
    with pytest.raises(table.TableError):
        table.by_target([{"locks": {(8, 9): 300.0}}], ratios=(8, 9))


def test_worst_pair_in_both_orders_with_the_abandoned_retarget():
    one = {"locks": {(8, 9): 300.0, (9, 8): 310.0}, "abandoned": ((8, 15, 9), 305.0)}
    two = {"locks": {(8, 9): 320.0, (9, 8): 290.0}, "abandoned": ((8, 15, 9), 315.0)}
    assert table.worst_pair([one, two], preset=True) == (8, 9, 320.0)
    assert table.worst_pair([two, one], preset=True) == (8, 9, 320.0)
    late = {"locks": {(8, 9): 300.0}, "abandoned": ((8, 15, 9), 400.0)}
    assert table.worst_pair([late], preset=True) == ("8, 15 abandoned", 9, 400.0)
    assert table.worst_pair([late], preset=False) == (8, 9, 300.0)
    assert table.worst_pair([one, {"locks": {(9, 8): INF}}], preset=False) == (9, 8, INF)


# ---- the fits ----

def write_fit(folder, digest, offsets=(0.08344, -0.0675), lock_ns="342.00", cells=None):
    cells = cells or table.bench_model.FIT_CELLS
    fit = f"# generated by bench/model.py\n# cells {' '.join(cells)} sha256 {digest}\nvdd 0.7\nfref 250000000\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.params").write_text(fit)
    for offset in offsets:
        name = f"lock_{'plus' if offset >= 0 else 'minus'}{abs(offset) * 100:.3f}.params"
        (folder / name).write_text(fit + f"fdc.offset {offset:.6f}\n")
    (folder / "scan_fast_minus3.000.params").write_text(fit + "fdc.offset -0.03\n")
    (folder / "command.log").write_text(f"* fit written\nw_ps = 46.0\nlock_ns = {lock_ns}\ncpu_s = 300.6\n")
    return fit


def test_corner_fit_known_answer(tmp_path):
    digest = "a" * 64
    fit = write_fit(tmp_path / "tt", digest)
    found = table.corner_fit(tmp_path / "tt", digest)
    assert found["fit"] == fit
    assert sorted(found["offsets"]) == pytest.approx([-0.0675, 0.08344])
    assert found["lock_ns"] == 342.0


def test_corner_fit_refuses_a_fit_of_other_cells(tmp_path):
    write_fit(tmp_path / "tt", "a" * 64)
    with pytest.raises(table.TableError, match="other cells"):
        table.corner_fit(tmp_path / "tt", "b" * 64)
    write_fit(tmp_path / "ss", "a" * 64, cells=["ring", "cp"])
    with pytest.raises(table.TableError, match="other cells"):
        table.corner_fit(tmp_path / "ss", "a" * 64)


@pytest.mark.parametrize("damage", ["no fit", "one sweep", "extra key", "other fit", "no row", "garbled fit"])
def test_corner_fit_missing_or_garbled_fails(tmp_path, damage):
    digest = "c" * 64
    folder = tmp_path / "ff"
    fit = write_fit(folder, digest)
    sweep = folder / "lock_plus8.344.params"
    if damage == "no fit":
        (folder / "fit.params").unlink()
    elif damage == "one sweep":
        sweep.unlink()
    elif damage == "extra key":
        sweep.write_text(sweep.read_text() + "lf.r 4000\n")
    elif damage == "other fit":
        sweep.write_text(fit.replace("vdd 0.7", "vdd 0.735") + "fdc.offset 0.08344\n")
    elif damage == "no row":
        (folder / "command.log").write_text("lock_ns =\n")
    elif damage == "garbled fit":
        (folder / "fit.params").write_text(fit + "vdd\n")
    with pytest.raises((table.TableError, table.rnloop.RnLoopError)):
        table.corner_fit(folder, digest)


# ---- the testbench, the limits and the document ----

def test_testbench_limit_from_lock_tb():
    assert table.testbench_limit((ROOT / "tb" / "lock_tb.sv").read_text()) == (1000, 4000.0)
    assert table.testbench_limit("localparam real TREF = 4.0;\nlocalparam real LIMIT_NS = 800.0;\n") == (200, 800.0)
    with pytest.raises(table.TableError):
        table.testbench_limit("localparam real TREF = 4.0;\n")


def test_row_limit():
    assert table.row_limit((ROOT / "signoff" / "pll.limits.toml").read_text(), "lock_time") == 600.0
    with pytest.raises(table.TableError):
        table.row_limit("[[spec]]\nname = 'lock_time'\nmin = 3\n", "lock_time")
    with pytest.raises(table.TableError):
        table.row_limit("", "lock_time")


def test_document_shows_each_target_and_misses(monkeypatch):
    monkeypatch.setattr(table.loop, "RATIOS", range(8, 11))
    preset = {"locks": TIMES, "abandoned": ((8, 15, 9), 330.0), "startup": 900.0, "failures": []}
    midrail = {"locks": {**TIMES, (10, 9): INF}, "abandoned": None, "startup": 900.0,
               "failures": ["5200.000 ns: ratio 9: lock 0"]}
    results = {"tt": {"preset": [preset], "midrail": [midrail]}}
    fits = {"tt": {"offsets": [0.0834, -0.0675], "lock_ns": 360.0}}
    logic = {"GATE_CYCLES": 2, "CONV_CYCLES": 7, "TIMEOUT_CYCLES": 500}
    text = table.document(results, fits, 1000, logic, "a test run", "python3 bench/lock_table.py x", ("abc1234", []),
                          12.0)
    assert "| 8 | 280 | 280 |" in text
    assert "| 9 | 310 | not locked within 1000 cycles |" in text
    assert "| 10 | 360 | 360 |" in text
    assert "| with preset | tt | 8 | 10 | 360 |" in text
    assert "| preset off, from mid-rail | tt | 10 | 9 | not locked within 1000 cycles |" in text
    assert "tt, mid-rail: 5200.000 ns: ratio 9: lock 0" in text
    assert "17 reference cycles (68 ns)" in text
    assert "commit abc1234 by" in text
