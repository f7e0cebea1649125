import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import junctions  # noqa: E402


def test_fin_rule_of_a_two_fin_device():
    found = junctions.geometry(2)
    assert found["asej"] == pytest.approx(2 * 6.5e-9 * 33e-9)
    assert found["adej"] == pytest.approx(4.29e-16)
    assert found["psej"] == pytest.approx(2 * 2 * 33e-9 + 2 * 6.5e-9)
    assert found["pdej"] == pytest.approx(145e-9)


def test_geometry_grows_with_fins_exactly_in_proportion():
    one, four = junctions.geometry(1), junctions.geometry(4)
    for key in junctions.GEOMETRY:
        assert four[key] == pytest.approx(4 * one[key])


def test_footprint_rule_takes_the_fin_pitch_as_width():
    one, four = junctions.geometry(1, rule="footprint"), junctions.geometry(4, rule="footprint")
    assert one["adej"] == pytest.approx(27e-9 * 33e-9)
    assert four["adej"] == pytest.approx(4 * one["adej"])
    assert one["pdej"] == pytest.approx(2 * 33e-9 + 27e-9)
    assert four["pdej"] == pytest.approx(2 * 33e-9 + 4 * 27e-9)


def test_two_fingers_share_the_drain_and_put_the_source_outside():
    assert junctions.regions(1) == (1, 1, 1, 1)
    assert junctions.regions(2) == (1, 2, 0, 2)
    assert junctions.regions(3) == (2, 2, 1, 1)
    found = junctions.geometry(1, 2)
    assert found["adej"] == pytest.approx(6.5e-9 * 33e-9)
    assert found["asej"] == pytest.approx(2 * 6.5e-9 * 33e-9)
    assert found["pdej"] == pytest.approx(66e-9)
    assert found["psej"] == pytest.approx(2 * 66e-9 + 2 * 6.5e-9)


@pytest.mark.parametrize("fins, fingers", [(0, 1), (1.5, 1), (1, 0), (2, 1.5)])
def test_impossible_devices_fail(fins, fingers):
    with pytest.raises(junctions.JunctionError):
        junctions.geometry(fins, fingers)


def test_hand_value_matches_the_model_at_one_point():
    # CJDT that the kit's OSDI model gave for nmos_lvt, two fins, fin rule, drain at 0.35 V
    assert junctions.expected(4.29e-16, 145e-9, 0.35) == pytest.approx(6.58487e-17, rel=1e-4)


def test_hand_value_falls_with_reverse_bias_and_refuses_forward():
    assert junctions.expected(4.29e-16, 145e-9, 0.7) < junctions.expected(4.29e-16, 145e-9, 0.0)
    with pytest.raises(junctions.JunctionError):
        junctions.expected(4.29e-16, 145e-9, -0.1)


def test_annotate_adds_geometry_and_keeps_everything_else():
    text = "\n".join([
        ".subckt inv a y vdd vss",
        "Nn y a vss vss nmos_lvt l=21n nfin=2 $ pull-down",
        "Np y a vdd vdd pmos_slvt l=42n nfin=4 nf=2",
        "Cw y vss {cwire}",
        ".ends",
    ])
    lines = junctions.annotate(text).split("\n")
    assert lines[0] == ".subckt inv a y vdd vss"
    assert lines[1].startswith("Nn y a vss vss nmos_lvt l=21n nfin=2 asej=4.29e-16 adej=4.29e-16 psej=1.45e-07")
    assert lines[1].endswith(" $ pull-down")
    assert "asej=1.716e-15 adej=8.58e-16" in lines[2]
    assert lines[3:] == ["Cw y vss {cwire}", ".ends"]


def test_annotate_folds_continuations():
    text = "Nn y a vss vss nmos_lvt l=21n\n+ nfin=1"
    assert junctions.annotate(text) == "Nn y a vss vss nmos_lvt l=21n  nfin=1 asej=2.145e-16 adej=2.145e-16 " \
                                       "psej=7.25e-08 pdej=7.25e-08"


@pytest.mark.parametrize("line", [
    "Nn y a vss vss nmos_lvt l=21n nfin=2 asej=1e-16",
    "Nn y a vss vss nmos_lvt l=21n",
    "Nn y a vss vss nmos_lvt l=21n nfin=2 junk",
    "Nn y a vss vss nmos_lvt l=21n nfin=two",
])
def test_annotate_refuses_a_garbled_or_annotated_device(line):
    with pytest.raises((junctions.JunctionError, ValueError)):
        junctions.annotate(line)


def test_check_deck_holds_every_case_once():
    body, names = junctions.check_deck()
    assert len(names) == len(set(names)) == 2 * 3 * 3 * 3
    assert "Nn4_700_fin d_n4_700_fin 0 0 0 nmos_lvt l=21n nfin=4 asej=" in body
    assert "vd_p2_350_none d_p2_350_none 0 dc -0.350 ac 1" in body
    assert body.rstrip().endswith(".endc")


def test_printed_reads_values_and_fails_when_one_is_missing_or_doubled():
    log = "cjdt_n1_0_none = 0.000000e+00\ncdd_n1_0_none = 1.2e-17\n"
    assert junctions.printed(log, ["n1_0_none"]) == {"n1_0_none": (0.0, 1.2e-17)}
    with pytest.raises(junctions.JunctionError):
        junctions.printed(log, ["n1_0_none", "n2_0_none"])
    with pytest.raises(junctions.JunctionError):
        junctions.printed(log + "cdd_n1_0_none = 1.3e-17\n", ["n1_0_none"])


def case(cjdt_none=0.0, scale=1.0):
    fin, footprint = junctions.geometry(2), junctions.geometry(2, rule="footprint")
    hand_fin = junctions.expected(fin["adej"], fin["pdej"], 0.35)
    hand_foot = junctions.expected(footprint["adej"], footprint["pdej"], 0.35)
    return {"n2_350_none": (cjdt_none, 20e-18), "n2_350_fin": (hand_fin * scale, 20e-18 + hand_fin * scale),
            "n2_350_footprint": (hand_foot, 20e-18 + hand_foot)}


def test_verdicts_pass_a_model_that_follows_the_hand_values():
    rows = junctions.table(case())
    assert rows[0]["fins"] == 2 and rows[0]["bias"] == 0.35 and rows[0]["device"] == "nmos_lvt"
    assert junctions.verdicts(rows) == []


def test_verdicts_catch_a_factor_of_two_and_a_junction_without_geometry():
    assert len(junctions.verdicts(junctions.table(case(scale=2.0)))) == 1
    assert len(junctions.verdicts(junctions.table(case(scale=0.5)))) == 1
    assert len(junctions.verdicts(junctions.table(case(cjdt_none=5e-18)))) == 1


def test_stale_finds_missing_and_outdated_geometry():
    good = junctions.annotate("Nn y a vss vss nmos_lvt l=21n nfin=2 $ pull-down")
    assert junctions.stale(good) == []
    assert "asej missing" in junctions.stale("Nn y a vss vss nmos_lvt l=21n nfin=2")[0]
    resized = good.replace("nfin=2", "nfin=4")
    assert "asej=4.29e-16 against 8.58e-16" in junctions.stale(resized)[0]
    halved = good.replace("pdej=1.45e-07", "pdej=7.25e-08")
    assert "pdej" in junctions.stale(halved)[0]
    assert "nfin missing" in junctions.stale("Nn y a vss vss nmos_lvt l=21n")[0]
    with pytest.raises(junctions.JunctionError):
        junctions.stale("Nn y a vss vss nmos_lvt l=21n nfin=2 junk")


def test_every_device_of_the_cells_follows_the_fin_rule():
    cells = sorted((Path(__file__).resolve().parent.parent / "spice").glob("*.sp"))
    assert len(cells) > 10
    problems = [f"{cell.name}: {problem}" for cell in cells for problem in junctions.stale(cell.read_text())]
    assert problems == []
