import importlib.util
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"


def load():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "bench" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules.setdefault("datasheet", module)
    spec.loader.exec_module(module)
    return module


sheet = load()
CONFIG = "tests/cases/datasheet/pll.toml"

# bench figures by bench and corner, as the benches print them
RING = "".join(f"kvco_b{band}_ghz_per_v = {4 + 0.5 * band}\n" for band in range(8)) + "swing_low_v = 0.01\nswing_high_v = 0.69\n"
LOGS = {
    "ring": {"tt": RING + "power_mw = 1.1363\ncpu_s = 75.9", "ss": RING + "power_mw = 0.7782\ncpu_s = 73.0",
             "ff": RING + "power_mw = 1.8698\ncpu_s = 88.1"},
    "div": {corner: f"top_ghz = 5.9\npower_uw = {power}\nwdog_power_uw = {wdog}\ncpu_s = 185.0"
            for corner, power, wdog in (("tt", 9.37, 8.31), ("ss", 8.13, 4.92), ("ff", 11.44, 14.58))},
    "model": {"tt": "iu_ua = 3.115\nw_ps = 46.0\nw2_ps = 102.1\nlock_ns = 342.00\ncpu_s = 300.6"},
    "obuf": {"tt": "duty_ck0_pct = 47.62\nduty_ck90_pct = 47.74\nduty_ck180_pct = 47.73\nduty_ck270_pct = 47.50\n"},
    "preset": {"tt": "swing_mv = 168.87\ndecision_err_pct = 0.983\nintegrator_err_pct = 0.983\ncomparator_err_pct = 0.117\n"},
    "pfdcp": {"ss": "spe_ps = 4.478\nleak_na = 1.975\n"},
    "pre": {corner: f"ladder_ua = {ladder}\ncpu_s = 80.0" for corner, ladder in (("tt", 20.0), ("ss", 16.0), ("ff", 26.0))},
    "loop": {corner: f"* a comment\nlock_run_power_mw = {total}\ncpu_s = 700.0"
             for corner, total in (("tt", 1.548), ("ss", 1.108), ("ff", 2.676))},
    "noise": {"tt": "rj_ring_ps = 0.8432\nrj_header_ps = 0.4945\nrj_control_ps = 1.2314\nrj_resistor_ps = 1.2871\n"
                    "rj_pump_ps = 0.6070\nrj_pfd_ps = 0.1505\nrj_div_ps = 0.1116\nrj_refbuf_ps = not built\n"
                    "rj_ps = 2.0706\ncpu_s = 350.1"},
}


def ring_record(corner, scale):
    return {"corner": corner, "vdd": 0.7, "vctl": [0.2, 0.25, 0.45, 0.5],
            "freq_hz": {str(band): [scale * (1.4e9 + 0.3e9 * band + 2e9 * (level - 0.2)) for level in
                                    (0.2, 0.25, 0.45, 0.5)] for band in range(8)}}


@pytest.fixture
def run_folder(tmp_path):
    """The fixture run with the benches' logs and band tables beside it."""
    folder = tmp_path / "pll"
    shutil.copytree(CASE / "run", folder)
    for bench, corners in LOGS.items():
        for corner, text in corners.items():
            (folder / "spec" / bench / corner).mkdir(parents=True, exist_ok=True)
            (folder / "spec" / bench / corner / "command.log").write_text(text + "\n")
    for corner, scale in (("tt", 1.0), ("ss", 0.8), ("ff", 1.15)):
        (folder / "spec" / "ring" / corner / "ring_bands.json").write_text(json.dumps(ring_record(corner, scale)))
    return folder


def loaded(folder):
    config = sheet.read_config(CONFIG)
    run = sheet.load_run(folder / "report.json")
    sheet.check_run(run, config)
    return config, run


# ---- rows ----

def test_known_table(run_folder):
    config, run = loaded(run_folder)
    text = sheet.performance(config, run)
    assert "| ring_high | at least 3.9 GHz | 5.6136 | 4.6143 | 6.4078 | 0.7143 GHz (18 %) | met | schematic, bench ring |" in text
    assert "| lock_time | at most 600 ns | 342 | 426 | 366 | 174 ns (29 %) | met | model, bench model |" in text
    assert "| jitter | at most 5 ps | 2.0706 |  |  | 2.929 ps (59 %) | met | estimate, bench noise |" in text
    assert "| logic_reset | at most 0 | 0 |  |  | 0 | met | logic, bench logic |" in text
    assert "| pre_time | at most 45 ns | 28.73 | 41.92 | 18.09 | 3.08 ns (7 %) | met | schematic, bench pre |" in text
    assert "| lock_time_stretch | at most 300 ns | 342 | 426 | 366 | -126 ns (-42 %) | missed (stretch) |" in text
    assert "closed-loop -3 dB bandwidth" not in text
    # the project's row goes in its own table, after the specification's
    assert text.index("| lock_time |") < text.index("project's own rows") < text.index("| pre_time |") \
        < text.index("Stretch rows") < text.index("| lock_time_stretch |")


def test_bandwidth_definition(run_folder):
    config, run = loaded(run_folder)
    row = next(row for row in config["rows"] if row["name"] == "ring_high")
    row["name"] = "bw_high"
    run["values"]["bw_high"] = run["values"].pop("ring_high")
    run["status"]["bw_high"] = run["status"].pop("ring_high")
    text = sheet.performance(config, run)
    assert text.index("| bw_high |") < text.index("closed-loop -3 dB bandwidth") < text.index("project's own rows")


def test_worst_in_both_orders():
    high = {"name": "x", "max": 10}
    low = {"name": "y", "min": 1}
    assert sheet.worst_value(high, [3.0, 7.0]) == sheet.worst_value(high, [7.0, 3.0]) == 7.0
    assert sheet.worst_value(low, [3.0, 2.0]) == sheet.worst_value(low, [2.0, 3.0]) == 2.0
    assert sheet.margin(high, 7.0) == 3.0
    assert sheet.margin(low, 2.0) == 1.0
    assert sheet.margin(high, 12.0) == -2.0
    assert sheet.margin(low, 0.5) == -0.5


def test_source_from_the_about_text():
    def source(about, netlist="schematic"):
        return sheet.source_of({"name": "r", "figure": "loop.x", "about": about}, netlist)

    assert source("Closed loop (transistors)") == "schematic, bench loop"
    assert source("Lock after a retarget (model)") == "model, bench loop"
    assert source("Steps, model against transistors (model and transistors)") == "model against schematic, bench loop"
    assert source("Jitter (estimate from the noise budget)") == "estimate, bench loop"
    assert source("Routing violations", "configured") == "logic, bench loop"
    with pytest.raises(sheet.DatasheetError):
        source("A figure of no stated kind")


@pytest.mark.parametrize("damage", ["row", "corner", "report figure", "item", "unknown row", "number", "columns"])
def test_missing_row_or_garbled_values_fail(run_folder, damage):
    values = run_folder / "spec" / "values.csv"
    text = values.read_text()
    report = json.loads((run_folder / "report.json").read_text())
    if damage == "row":
        text = "".join(line for line in text.splitlines(True) if not line.startswith("jitter,"))
    elif damage == "corner":
        text = text.replace("pre_time,ff,18.09,ns,schematic\n", "")
    elif damage == "report figure":
        report["figures"]["spec.lock_time"] = 366.0
    elif damage == "item":
        report["checks"]["spec"]["items"] = report["checks"]["spec"]["items"][1:]
    elif damage == "unknown row":
        text += "ring_low,tt,1.4,GHz,schematic\n"
    elif damage == "number":
        text = text.replace("342.0", "3x2")
    elif damage == "columns":
        text = text.replace("row,where,value,unit,netlist", "row,corner,value,unit,netlist")
    values.write_text(text)
    (run_folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(sheet.DatasheetError):
        loaded(run_folder)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"verdict": "PASS", "checks": {}}',
                                  '{"verdict": "PASS", "checks": {"spec": {"items": [{"name": "x"}]}}}'])
def test_garbled_report_fails(run_folder, text):
    (run_folder / "report.json").write_text(text)
    with pytest.raises(sheet.DatasheetError):
        sheet.load_run(run_folder / "report.json")


def test_missing_report_fails(tmp_path):
    with pytest.raises(sheet.DatasheetError):
        sheet.load_run(tmp_path / "report.json")


# ---- budgets ----

def test_power_by_block_known_answer(run_folder):
    config, run = loaded(run_folder)
    text = sheet.power_table(run, config["corners"])
    assert "| Ring at 3.75 GHz | 1.1363 | 0.7782 | 1.8698 |" in text
    assert "| Ladder | 0.0140 | 0.0106 | 0.0191 |" in text
    # tt: 1.548 - 1.1363 - 0.00937 - 0.00831 - 0.014
    assert "| Detector, pump and bias, filter, precharge (off) and output buffers | 0.3800 |" in text
    assert "| Whole loop locked at 3.75 GHz, converter off | 1.5480 | 1.1080 | 2.6760 |" in text


def test_power_needs_every_bench_figure(run_folder):
    (run_folder / "spec" / "loop" / "ss" / "command.log").write_text("cpu_s = 700.0\n")
    config, run = loaded(run_folder)
    with pytest.raises(sheet.DatasheetError, match="lock_run_power_mw at ss"):
        sheet.power_table(run, config["corners"])


def test_block_figures_known_answer(run_folder):
    config, run = loaded(run_folder)
    text = sheet.block_table(run, config["corners"])
    assert "| Ring gain, band 0 to band 7 (GHz/V) | 4 to 7.5 | 4 to 7.5 | 4 to 7.5 | schematic, bench ring |" in text
    assert "| Output duty cycle, worst phase (%) | 47.5 |  |  | schematic, bench obuf |" in text
    assert "| W and 2W of the lock detector, as the flags turn (ps) | 46, 102.1 |  |  |" in text
    assert "| Static phase error, worst seed and level (ps) |  | 4.478 |  |" in text
    (run_folder / "spec" / "obuf" / "tt" / "command.log").write_text("duty_ck0_pct = 47.62\n")
    with pytest.raises(sheet.DatasheetError, match="duty_ck90_pct"):
        sheet.block_table(sheet.load_run(run_folder / "report.json"), config["corners"])


def test_jitter_by_source(run_folder):
    _, run = loaded(run_folder)
    text = sheet.jitter_table(run)
    assert "| ring bias and control device | 1.23 |" in text
    assert "| reference buffer | not built |" in text
    assert "| total, integrated 100 kHz to 125 MHz | 2.07 |" in text
    log = run_folder / "spec" / "noise" / "tt" / "command.log"
    log.write_text(log.read_text() + "rj_other_ps = 0.3\n")
    with pytest.raises(sheet.DatasheetError, match="rj_other_ps"):
        sheet.jitter_table(sheet.load_run(run_folder / "report.json"))


# ---- documents ----

def test_readme_section_and_splice(run_folder):
    config, run = loaded(run_folder)
    section = sheet.readme_section(config, run, "abc1234")
    assert section.startswith(sheet.README_START) and section.endswith(sheet.README_END)
    assert f"commit abc1234 (report {run['id']}, written " in section
    assert "SIGNOFF PASS" in section
    assert "| ring | 76 | 73 | 88 |" in section
    assert "| pfdcp |  | no figure |  |" in section
    readme = f"# title\n\n## Results\n\n{sheet.README_START}\nstale table\n{sheet.README_END}\n\nlater text\n"
    spliced = sheet.splice(readme, section)
    assert "stale table" not in spliced and spliced.endswith("\n\nlater text\n") and "| lock_time |" in spliced
    for broken in ("# no markers\n", readme + sheet.README_END, readme.replace(sheet.README_START, "")):
        with pytest.raises(sheet.DatasheetError):
            sheet.splice(broken, section)


def test_datasheet_from_the_fixture(run_folder, tmp_path):
    config, run = loaded(run_folder)
    tuning = tmp_path / "tuning_curves.png"
    sheet.tuning_plot(run["rings"], tuning, "test")
    assert tuning.stat().st_size > 1000
    template = (ROOT / "doc" / "datasheet.template.md").read_text()
    text = sheet.datasheet(template, config, run, "abc1234", tuning, CASE / "lock_time.md")
    assert "{{" not in text
    assert f"from the `signoff run` of commit abc1234 (report {run['id']}" in text
    assert "generated by bench/datasheet.py" in text
    assert "| 5.6136 | 4.6143 | 6.4078 |" in text
    assert "on commit 1234abc" in text and "| 8 | 342 | 282 |" in text
    assert "| Pump code |" in text


def test_tuning_plot_needs_every_band(run_folder, tmp_path):
    _, run = loaded(run_folder)
    del run["rings"]["ss"]["freq_hz"]["7"]
    with pytest.raises(sheet.DatasheetError):
        sheet.tuning_plot(run["rings"], tmp_path / "x.png", "test")
    with pytest.raises(sheet.DatasheetError):
        sheet.tuning_plot({}, tmp_path / "x.png", "test")


def test_ports_checked_against_the_netlist():
    template = (ROOT / "doc" / "datasheet.template.md").read_text()
    sheet.check_ports(template)
    assert "code4" in sheet.port_names(template, "spice/pll.sp")
    with pytest.raises(sheet.DatasheetError):
        sheet.check_ports(template.replace("| boost | in |", "| boosted | in |"))
    with pytest.raises(sheet.DatasheetError):
        sheet.check_ports(template.replace("| wdog_clk | in |", "| wdog_clock | in |"))


def test_template_fields():
    assert sheet.fill("a {{x}} b {{y}}", {"x": "1", "y": "2"}) == "a 1 b 2"
    with pytest.raises(sheet.DatasheetError):
        sheet.fill("a {{x}} b {{y}}", {"x": "1"})
    with pytest.raises(sheet.DatasheetError):
        sheet.fill("a {{x}}", {"x": "1", "z": "3"})


def test_lock_time_section(tmp_path):
    assert "| 8 | 342 | 282 |" in sheet.lock_time_section(CASE / "lock_time.md")
    broken = tmp_path / "lock_time.md"
    broken.write_text("# Lock time\n\n| N | tt |\n|---|---|\n| 8 | 342 |\n")
    with pytest.raises(sheet.DatasheetError):
        sheet.lock_time_section(broken)
