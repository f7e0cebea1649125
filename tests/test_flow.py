import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import flow  # noqa: E402

REPORT_MAX = "worst slack max 1503.18"
REPORT_MIN = "worst slack min 87.68"


def test_slacks_are_setup_then_hold():
    assert flow.parse_slacks(f"{REPORT_MAX}\n{REPORT_MIN}\n") == (1503.18, 87.68)


def test_slacks_in_either_order_and_negative():
    assert flow.parse_slacks("worst slack min -12.50\nStartpoint: x\nworst slack max 20.00\n") == (20.0, -12.5)


@pytest.mark.parametrize("text", [
    REPORT_MAX,
    REPORT_MIN,
    "",
    f"{REPORT_MAX}\n{REPORT_MAX}\n{REPORT_MIN}\n",
    f"{REPORT_MAX}\nworst slack min none\n",
    f"{REPORT_MAX}\n{REPORT_MIN}\nError: cannot read 6_final.spef\n",
])
def test_slacks_reject_garbled_or_missing_reports(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(text)


def test_violations_from_route_metrics():
    metrics = {"detailedroute__route__drc_errors__iter:0": 243, "detailedroute__route__drc_errors": 3}
    assert flow.parse_violations(json.dumps(metrics)) == 3
    assert flow.parse_violations(json.dumps({"detailedroute__route__drc_errors": 0})) == 0


@pytest.mark.parametrize("text", [
    "{}",
    '{"detailedroute__route__drc_errors__iter:3": 0}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": true}',
    '{"detailedroute__route__drc_errors": 0',
    "",
])
def test_violations_reject_garbled_or_missing_metrics(text):
    with pytest.raises(flow.FlowError):
        flow.parse_violations(text)


def path(start, end, slack, group):
    return (f"Startpoint: {start}\n            (rising edge-triggered flip-flop clocked by ref_clk)\n"
            f"Endpoint: {end}\n          (rising edge-triggered flip-flop clocked by ref_clk)\n"
            f"Path Group: {group}\nPath Type: max\n\n Delay   Time   Description\n"
            f"   0.0    0.0   clock ref_clk (rise edge)\n        {slack:.1f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n")


SETUP_REPORT = ("== setup path\n" + path("wdog_rst_sync[1]$_DFF_PN0_", "return_count[1]$_DFFE_PN0P_", 765.0, "asynchronous")
                + path("win", "timer[0]$_DFF_PN0_", 702.0, "ref_clk")
                + path("return_count[1]$_DFFE_PN0P_", "return_count[3]$_DFFE_PN0P_", 398.3, "wdog_clk"))
HOLD_REPORT = ("== hold path\n" + path("ref_rst_sync[1]$_DFF_PN0_", "lor_flag$_DFFE_PN0P_", 10.0, "asynchronous")
               + path("bracket[1]$_DFFE_PN0P_", "sel[2]$_DFFE_PN0P_", 13.4, "ref_clk"))


def test_paths_name_the_worst_setup_and_hold_path():
    setup, hold = flow.parse_paths(f"{REPORT_MAX}\n{REPORT_MIN}\n{SETUP_REPORT}{HOLD_REPORT}")
    assert setup == (398.3, "return_count[1]$_DFFE_PN0P_", "return_count[3]$_DFFE_PN0P_")
    assert hold == (10.0, "ref_rst_sync[1]$_DFF_PN0_", "lor_flag$_DFFE_PN0P_")


def test_worst_path_in_either_order_and_negative():
    early, late = path("a", "b", 20.0, "ref_clk"), path("c", "d", -3.5, "wdog_clk")
    assert flow.worst_path(early + late) == (-3.5, "c", "d")
    assert flow.worst_path(late + early) == (-3.5, "c", "d")


@pytest.mark.parametrize("text", [
    SETUP_REPORT,
    HOLD_REPORT,
    "",
    SETUP_REPORT + SETUP_REPORT + HOLD_REPORT,
    SETUP_REPORT.replace("Endpoint", "End point") + HOLD_REPORT,
    SETUP_REPORT + HOLD_REPORT.replace("13.4   slack (MET)", "13.4   slack"),
    SETUP_REPORT.replace("702.0   slack", "7o2.0   slack") + HOLD_REPORT,
    "== setup path\n== hold path\n" + HOLD_REPORT.split("\n", 1)[1],
])
def test_paths_reject_garbled_or_missing_reports(text):
    with pytest.raises(flow.FlowError):
        flow.parse_paths(text)


def test_area_from_final_metrics():
    metrics = ('{"finish__design__instance__area": 393.8, "finish__design__instance__area": 196.9, '
               '"finish__design__instance__area__stdcell": 196.888}')
    assert flow.parse_area(metrics) == 196.888


@pytest.mark.parametrize("text", [
    "{}",
    '{"finish__design__instance__area": 196.888}',
    '{"finish__design__instance__area__stdcell": "196.888"}',
    '{"finish__design__instance__area__stdcell": 0}',
    '{"finish__design__instance__area__stdcell": -3.0}',
    '{"finish__design__instance__area__stdcell": true}',
    '{"finish__design__instance__area__stdcell": 196.9, "finish__design__instance__area__stdcell": 393.8}',
    '{"finish__design__instance__area__stdcell": 196.888',
    "",
])
def test_area_rejects_garbled_or_missing_metrics(text):
    with pytest.raises(flow.FlowError):
        flow.parse_area(text)


import plot_layout  # noqa: E402


def test_layout_needs_the_final_database(tmp_path):
    with pytest.raises(plot_layout.LayoutError):
        plot_layout.find_database(tmp_path)
    database = tmp_path / plot_layout.DATABASE
    database.parent.mkdir(parents=True)
    database.write_bytes(b"")
    assert plot_layout.find_database(tmp_path) == database


def test_layout_fails_on_a_garbled_database(tmp_path):
    database = tmp_path / "6_final.odb"
    database.write_text("not a database\n")
    with pytest.raises(plot_layout.LayoutError):
        plot_layout.export(database, tmp_path / "full.png")
    assert not (tmp_path / "full.png").exists()


def test_layout_image_keeps_its_colours_and_note(tmp_path):
    from PIL import Image

    picture = Image.new("RGB", (120, 80), (0, 0, 0))
    picture.paste((200, 30, 40), (10, 10, 60, 40))
    picture.paste((40, 200, 30), (70, 20, 110, 70))
    picture.save(tmp_path / "full.png")
    size = plot_layout.reduce(tmp_path / "full.png", tmp_path / "small.png", "run flow8")
    assert 0 < size <= plot_layout.LIMIT_BYTES
    with Image.open(tmp_path / "small.png") as small:
        assert small.size == (120, 80)
        assert small.text["Description"] == "run flow8"
        rgb = small.convert("RGB")
        assert rgb.getpixel((30, 20)) == (200, 30, 40)
        assert rgb.getpixel((90, 50)) == (40, 200, 30)
        assert rgb.getpixel((5, 75)) == (0, 0, 0)


def test_layout_image_over_the_limit_fails(tmp_path):
    from PIL import Image

    Image.effect_noise((200, 200), 60).convert("RGB").save(tmp_path / "full.png")
    with pytest.raises(plot_layout.LayoutError):
        plot_layout.reduce(tmp_path / "full.png", tmp_path / "small.png", "noise", limit=1000)


@pytest.mark.parametrize("arguments", [[], ["run"], ["run", "image.png"], ["run", "image.png", "note", "more"]])
def test_layout_command_line_needs_three_arguments(arguments):
    with pytest.raises(plot_layout.LayoutError):
        plot_layout.main(arguments)
