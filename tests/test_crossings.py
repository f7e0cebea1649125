import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import crossings  # noqa: E402

CORNERS = {"tt": {"process": "tt", "vdd": 0.70, "temp": 25, "rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15},
           "ss": {"process": "ss", "vdd": 0.665, "temp": 125, "rscale": 1.2, "cscale": 1.2, "cwire": 0.15e-15},
           "ff": {"process": "ff", "vdd": 0.735, "temp": -40, "rscale": 0.8, "cscale": 0.8, "cwire": 0.15e-15}}

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Ring reaches down to 2.0 GHz | at most 2 | 0.7411 | GHz | ss temp=-40.0 | 0.7411 | 0.7411 | met on the schematic |
"""


def test_each_crossing_moves_its_corner_to_the_other_end_of_a_range():
    assert crossings.settings("ss_cold", CORNERS) == {**CORNERS["ss"], "temp": -40.0}
    assert crossings.settings("ff_hot_low", CORNERS) == {**CORNERS["ff"], "temp": 125.0, "vdd": 0.665}
    assert crossings.settings("ss_rc_low", CORNERS) == {**CORNERS["ss"], "rscale": 0.8, "cscale": 0.8}
    assert crossings.settings("ff_rc_high", CORNERS) == {**CORNERS["ff"], "rscale": 1.2, "cscale": 1.2}


def test_crossings_match_the_locked_corners():
    known = crossings.corners()
    for name in crossings.CROSSINGS:
        here = crossings.settings(name, known)
        assert here["temp"] in (-40, 125) and 0.665 <= here["vdd"] <= 0.735
        assert here["rscale"] in (0.8, 1.2) and here["cscale"] == here["rscale"]
    assert crossings.settings("ss_rc_low", known)["rscale"] != known["ss"]["rscale"]
    assert crossings.settings("ff_rc_high", known)["rscale"] != known["ff"]["rscale"]


def test_a_crossing_without_its_corner_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.settings("ss_cold", {"tt": CORNERS["tt"]})
    with pytest.raises(crossings.CrossingError):
        crossings.settings("nokit_hot", CORNERS)


def test_command_sets_each_moved_value():
    line = crossings.command("ff_hot_low", "ring", "out/x")
    assert line[:7] == ["signoff", "sim", "signoff/pll.toml", "ring", "--corner", "ff", "--out"]
    assert line[-4:] == ["--at", "temp=125", "--at", "vdd=0.665"]


def test_figures_reads_name_value_lines_only():
    text = "* band 0 at 0.2 V\nfmin_ghz = 0.7411\nerror: nothing\nspe_ps = -1.5e+01\nnot = a number\n"
    assert crossings.figures(text) == {"fmin_ghz": 0.7411, "spe_ps": -15.0}


def test_figures_refuses_a_name_printed_twice():
    with pytest.raises(crossings.CrossingError):
        crossings.figures("w_ps = 30\nw_ps = 31\n")


def test_rows_reads_signoff_table_and_fails_on_a_garbled_line():
    assert crossings.rows(TABLE) == [("Ring reaches down to 2.0 GHz", "0.7411", "GHz", "met on the schematic")]
    with pytest.raises(crossings.CrossingError):
        crossings.rows(TABLE + "| Ring | at most 2 | 0.74 |\n")
    assert crossings.rows(TABLE.split("\n", 2)[0] + "\n") == []


def test_merge_replaces_only_the_generated_part():
    generated = f"{crossings.BEGIN}\nnew\n{crossings.END}"
    document = f"# Title\n\nText.\n\n{crossings.BEGIN}\nold\n{crossings.END}\n\nAfter.\n"
    assert crossings.merge(document, generated) == f"# Title\n\nText.\n\n{generated}\n\nAfter.\n"
    assert crossings.merge("# Title\n", generated) == f"# Title\n\n{generated}\n"
    with pytest.raises(crossings.CrossingError):
        crossings.merge(document + crossings.BEGIN, generated)


def record(name, bench, value, errors=()):
    return {"crossing": name, "bench": bench, "command": "signoff sim", "exit": 1 if errors else 0, "cpu_s": 12.3,
            "figures": {"fmin_ghz": value}, "rows": [], "errors": list(errors), "commit": "abc1234"}


def test_markdown_tabulates_each_crossing_and_lists_what_did_not_run(monkeypatch):
    monkeypatch.setattr(crossings, "corners", lambda: CORNERS)
    records = {("ss_cold", "ring"): record("ss_cold", "ring", 0.7411),
               ("ff_hot_low", "ring"): record("ff_hot_low", "ring", 1.9, ["ring_b0: timestep too small"])}
    text = crossings.markdown(records, "def5678", "make crossings")
    assert "run on commit abc1234 and recorded on commit def5678" in text
    assert "| fmin_ghz | 0.7411 | 1.9 |" in text
    assert "* ff_hot_low: failed: ring_b0: timestep too small" in text
    assert "| ss_cold | ss | 0.665 | -40 | 1.2 | 1.2 |" in text
    assert "ring at ss_rc_low" in text and "obuf at ss_cold" in text
    assert "ring at ss_cold," not in text


def test_load_records_refuses_a_foreign_file(tmp_path):
    (tmp_path / "ss_cold").mkdir()
    (tmp_path / "ss_cold" / "ring.json").write_text(json.dumps(record("ss_cold", "ring", 1.0)))
    assert list(crossings.load_records(tmp_path)) == [("ss_cold", "ring")]
    (tmp_path / "ss_cold" / "other.json").write_text(json.dumps({"crossing": "ss_cold", "bench": "loop"}))
    with pytest.raises(crossings.CrossingError):
        crossings.load_records(tmp_path)


class Done:
    returncode = 0
    stdout = ""
    stderr = ""


def test_run_one_gives_the_preset_bench_its_seed_and_no_other_bench(monkeypatch, tmp_path):
    seen = {}

    def fake_run(line, **options):
        seen[line[3]] = options["env"]
        return Done()

    monkeypatch.delenv("PRESET_SEEDS", raising=False)
    monkeypatch.setattr(crossings.subprocess, "run", fake_run)
    monkeypatch.setattr(crossings, "commit", lambda: "abc1234")
    preset = crossings.run_one("ss_cold", "preset", tmp_path)
    ring = crossings.run_one("ss_cold", "ring", tmp_path)
    assert seen["preset"]["PRESET_SEEDS"] == "1" and "PRESET_SEEDS" not in seen["ring"]
    assert preset["command"].startswith("PRESET_SEEDS=1 signoff sim signoff/pll.toml preset --corner ss")
    assert ring["command"].startswith("signoff sim signoff/pll.toml ring")
    assert "0 command logs" in preset["errors"][0]


def test_markdown_names_the_preset_seed(monkeypatch):
    monkeypatch.setattr(crossings, "corners", lambda: CORNERS)
    text = crossings.markdown({("ss_cold", "preset"): record("ss_cold", "preset", 2.1)}, "def5678", "make crossings")
    assert "### preset\n\nRun with `PRESET_SEEDS=1`.\n\n| Figure | ss_cold |" in text
    assert "preset at ff_rc_high" in text
