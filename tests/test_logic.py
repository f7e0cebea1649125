import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402

FINISH = "tb/pll_tb.sv:514: $finish called at 7559000000 (1fs)"


def case_text(name="retarget", fails=(), locks=((9, 1, 319.0),), checks=40):
    lines = [f"FAIL 100.000 ns {name}: {what}" for what in fails]
    lines += [f"LOCK {name} ratio={ratio} preset={preset} ns={ns:.1f}" for ratio, preset, ns in locks]
    lines += [f"NOTE {name} ring drift -7.08 %",
              f"RESULT {name} checks={checks} failures={len(fails)} lock_worst_ns=0.0", FINISH]
    return "\n".join(lines) + "\n"


def test_case_counts_failures_and_preset_locks():
    text = case_text(fails=["no lock at ratio 9", "gate opened at 3.750 GHz"],
                     locks=[(9, 1, 319.0), (10, 0, 900.0), (11, 1, 512.5)])
    result = logic.parse_case("retarget", text)
    assert result == {"checks": 40, "failures": 2, "locks": [319.0, 512.5], "missed": [], "stale": []}


def test_case_clean_run():
    assert logic.parse_case("lol", case_text("lol"))["failures"] == 0


@pytest.mark.parametrize("text", [
    case_text().replace("RESULT retarget checks=40 failures=0", "RESULT retarget checks=40 failures=1"),
    case_text(fails=["x"]).replace("failures=1", "failures=0"),
    case_text().replace("RESULT", "RESULTS"),
    "\n".join(line for line in case_text().splitlines() if not line.startswith("RESULT")),
    case_text() + "VVP ERROR: something\n",
    case_text(checks=0),
    case_text() + case_text().splitlines()[-2] + "\n",
    case_text("hole"),
    "",
])
def test_case_rejects_garbled_or_missing_output(text):
    with pytest.raises(logic.BenchError):
        logic.parse_case("retarget", text)


def test_listed_misses_are_kept_apart_from_failures():
    misses = ["ratio 12 stored in band 4,", "ratio 8 stored in band 4,"]
    text = case_text("replicas_slow", fails=["ratio 8 stored in band 4, where the main ring runs 2.050 to 2.960 GHz",
                                            "no lock at ratio 9",
                                            "ratio 12 stored in band 4, where the main ring runs 2.050 to 2.960 GHz"])
    result = logic.parse_case("replicas_slow", text, misses)
    assert result["failures"] == 1
    assert result["missed"] == sorted(misses)
    assert result["stale"] == []


def test_a_listed_miss_that_passes_counts_as_a_failure():
    text = case_text("replicas_slow", fails=["ratio 8 stored in band 4, where the main ring runs 2.050 to 2.960 GHz"])
    result = logic.parse_case("replicas_slow", text, ["ratio 12 stored in band 6,", "ratio 8 stored in band 4,"])
    assert result["failures"] == 1
    assert result["missed"] == ["ratio 8 stored in band 4,"]
    assert result["stale"] == ["ratio 12 stored in band 6,"]


def test_a_listed_miss_that_fails_twice_counts_as_a_failure():
    fails = ["ratio 8 stored in band 4, once", "ratio 8 stored in band 4, twice"]
    result = logic.parse_case("replicas_slow", case_text("replicas_slow", fails=fails), ["ratio 8 stored in band 4,"])
    assert result["failures"] == 1
    assert result["missed"] == []


def test_a_miss_listed_for_one_case_does_not_cover_another():
    text = case_text("retarget", fails=["ratio 8 stored in band 4, where the main ring runs 2.050 to 2.960 GHz"])
    assert logic.parse_case("retarget", text)["failures"] == 1


def test_failure_line_of_another_case_is_rejected():
    text = case_text("retarget").replace("NOTE retarget", "FAIL 1.000 ns hole: x\nNOTE retarget").replace(
        "failures=0", "failures=1")
    with pytest.raises(logic.BenchError):
        logic.parse_case("retarget", text)


def test_misses_and_variants_name_cases_of_the_bench():
    assert set(logic.MISSES) <= set(logic.CASES)
    assert set(logic.VARIANTS) <= set(logic.CASES)
    assert all(len(misses) == len(set(misses)) for misses in logic.MISSES.values())


def test_every_listed_miss_is_on_the_pending_list():
    rows = [line for line in (ROOT / "signoff/pending").read_text().splitlines() if line.startswith("logic_replicas_off ")]
    assert len(rows) == (1 if any(logic.MISSES.values()) else 0)
    for name, misses in logic.MISSES.items():
        for miss in misses:
            ratio = re.match(r"ratio (\d+) stored in band (\d+),$", miss)
            assert ratio and f"{name} ratio {ratio[1]} in band {ratio[2]}" in rows[0]


def test_worst_lock_in_either_order():
    early, late = {"locks": [310.0, 250.0]}, {"locks": [480.5]}
    assert logic.worst_lock([early, late]) == 480.5
    assert logic.worst_lock([late, early]) == 480.5


def test_worst_lock_needs_a_lock():
    with pytest.raises(logic.BenchError):
        logic.worst_lock([{"locks": []}])


def test_reset_counts_unknown_outputs():
    text = "UNKNOWN gate in reset before any clock\nUNKNOWN sel[2] after reset\nRESET unknown_outputs=2\n" + FINISH
    assert logic.parse_reset(text) == 2
    assert logic.parse_reset("RESET unknown_outputs=0\n") == 0


@pytest.mark.parametrize("text", [
    "UNKNOWN gate in reset\nRESET unknown_outputs=0\n",
    "RESET unknown_outputs=1\n",
    "",
    "RESET unknown_outputs=0\nRESET unknown_outputs=0\n",
    "RESET unknown_outputs=zero\n",
    "RESET unknown_outputs=0\nWARNING: port mismatch\n",
    "RESET FAIL no lock 400 cycles after reset\nRESET unknown_outputs=0\n",
])
def test_reset_rejects_garbled_or_missing_output(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def reset_run(folder, source):
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), str(source),
                            str(ROOT / "tb/reset_test.sv")], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(folder / "reset.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


def reset_unknowns(folder, source):
    return logic.parse_reset(reset_run(folder, source))


def planted(folder, line):
    """A copy of the design with one line of its reset branch removed."""
    lines = (ROOT / "rtl/pll_ctrl.sv").read_text().splitlines(keepends=True)
    assert lines.count(line) == 1
    lines.remove(line)
    copy = folder / "pll_ctrl.sv"
    copy.write_text("".join(lines))
    return copy


def test_reset_test_passes_the_design(tmp_path):
    assert reset_unknowns(tmp_path, ROOT / "rtl/pll_ctrl.sv") == 0


def test_reset_test_catches_a_register_without_reset(tmp_path):
    # Deliberate test bug: the tap select loses its reset value in a copy of the design.
    copy = planted(tmp_path, "      sel          <= TAP_MID;\n")
    assert reset_unknowns(tmp_path, copy) == 4


# Deliberate test bugs: flip-flops that no port shows before they are written, and cal_fail, which
# the CAL read shows during calibration.
@pytest.mark.parametrize("name, width, line", [
    ("lor_wdog", 1, "      lor_wdog     <= 1'b0;\n"),
    ("band_table", 24, "      band_table   <= '0;\n"),
    ("cal_fail", 8, "      cal_fail     <= '0;\n"),
    ("q_sample", 5, "      q_sample     <= '0;\n"),
    ("probe_dir", 2, "      probe_dir    <= DIR_NONE;\n"),
])
def test_reset_test_catches_an_internal_register_without_reset(tmp_path, name, width, line):
    text = reset_run(tmp_path, planted(tmp_path, line))
    found = set(re.findall(rf"^UNKNOWN {name}\[(\d+)\] ", text, re.M))
    assert found == {str(bit) for bit in range(width)}
    assert logic.parse_reset(text) >= width


# Deliberate test bugs: the boost flip-flop and the table's pump code, which reach boost and code.
@pytest.mark.parametrize("name, width, line, port, bits", [
    ("boost_reg", 1, "      boost_reg    <= 1'b0;\n", "boost", 1),
    ("code_base", 4, "      code_base    <= '0;\n", "code", 4),
])
def test_reset_test_catches_the_pump_code_without_reset(tmp_path, name, width, line, port, bits):
    text = reset_run(tmp_path, planted(tmp_path, line))
    assert set(re.findall(rf"^UNKNOWN {name}\[(\d+)\] ", text, re.M)) == {str(bit) for bit in range(width)}
    assert len(re.findall(rf"^UNKNOWN {port}\[\d+\] ", text, re.M)) >= bits


def test_cal_fail_without_reset_shows_on_the_register_port(tmp_path):
    text = reset_run(tmp_path, planted(tmp_path, "      cal_fail     <= '0;\n"))
    assert set(re.findall(r"^UNKNOWN reg_rdata\[(\d+)\] ", text, re.M)) == {str(bit) for bit in range(8)}


def test_reset_test_reads_every_flip_flop():
    design = (ROOT / "rtl/pll_ctrl.sv").read_text()
    test = (ROOT / "tb/reset_test.sv").read_text()
    assigned = set(re.findall(r"(\w+)(?:\[[^\]]*\])*\s*<=", design))
    assert {"band_table", "boost_reg", "clean_count", "code_base", "lor_early", "lor_sync", "lor_wdog", "probe_dir",
            "q_sample", "ref_half", "sel"} <= assigned
    missing = [name for name in sorted(assigned) if not re.search(rf"\blook\(\"{name}\"", test)]
    assert not missing


def test_bench_runs_every_case_of_the_testbench():
    text = (ROOT / "tb/pll_tb.sv").read_text()
    assert set(re.findall(r'name == "(\w+)"\) case_\1\(\)', text)) == set(logic.CASES)
    assert len(logic.CASES) == len(set(logic.CASES))
