import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import oppoint  # noqa: E402

DECK = """* bias
.include models.pm
vsup vdd 0 {vdd}
xtime ref 0 rst start twin smp cmp ib vdd 0 ftime
.ic v(ib)=0.44411
.option chgtol=1e-16 klu rshunt=1e12
.save v(ib)
.control
tran 20p 1.5e-07 0 20p
wrdata wave.txt v(ib)
echo bench finished
.endc

.end
"""


def raw(values, points=1, names=None):
    names = names or [("v(vdd)", "voltage"), ("v(xtime.qm1)", "voltage"), ("i(vsup)", "current"),
                      ("n.xtime.nq1t#di", "voltage")]
    lines = ["Title: * oppoint_second", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def test_shunt_read_and_replaced():
    assert oppoint.bench_shunt(DECK) == 1e12
    text = oppoint.shunted(DECK, 1e11)
    assert "rshunt=1e+11" in text and "rshunt=1e12" not in text
    assert ".control" not in text and ".save" not in text and ".end\n" not in text


def test_shunt_added_when_missing():
    text = oppoint.shunted(DECK.replace(" rshunt=1e12", ""), 1e13)
    assert oppoint.bench_shunt(DECK.replace(" rshunt=1e12", "")) is None
    assert text.rstrip().endswith(".option rshunt=1e+13")


def test_two_shunts_in_one_deck_fail():
    with pytest.raises(oppoint.OppointError):
        oppoint.bench_shunt(DECK + ".option rshunt=1e10\n")


def test_ic_deck_runs_a_transient_and_plain_deck_an_op():
    assert oppoint.analysis(DECK) == "tran"
    assert oppoint.analysis(DECK.replace(".ic v(ib)=0.44411\n", "")) == "op"
    assert "tran 1e-15 1e-15" in oppoint.deck(DECK, 1e12, "x.raw")
    assert "\nop\n" in oppoint.deck(DECK.replace(".ic v(ib)=0.44411\n", ""), 1e12, "x.raw")


def test_deck_without_end_or_with_open_control_fails():
    with pytest.raises(oppoint.OppointError):
        oppoint.circuit(DECK.replace(".end\n", ""))
    with pytest.raises(oppoint.OppointError):
        oppoint.circuit(DECK.replace(".endc\n", ""))


def test_raw_reads_node_voltages_only():
    nodes = oppoint.parse_raw(raw(["7.35e-01", "2.2007e-02", "-2.6e-05", "2.2e-02"]))
    assert nodes == {"vdd": 0.735, "xtime.qm1": 0.022007}


def test_raw_first_point_of_a_transient():
    names = [("time", "time"), ("v(vdd)", "voltage")]
    text = raw(["0.0", "0.735", " 1\t1e-15", "\t0.734"], points=2, names=names)
    assert oppoint.parse_raw(text) == {"vdd": 0.735}


@pytest.mark.parametrize("text", [
    "",
    "ngspice log, no raw file\n",
    raw(["7.35e-01", "garbled", "0", "0"]),
    raw(["7.35e-01", "nan", "0", "0"]),
    raw(["7.35e-01"]),
    raw(["0", "0", "0", "0"]).replace("No. Variables: 4", "No. Variables: 5"),
    raw(["0", "0", "0", "0"], points=0),
])
def test_bad_raw_fails(text):
    with pytest.raises(oppoint.OppointError):
        oppoint.parse_raw(text)


def test_largest_move_first_in_either_order():
    first = {"a": 0.700, "b": 0.0220, "c": 0.3000}
    second = {"a": 0.700, "b": 0.0224, "c": 0.3010}
    for left, right in ((first, second), (second, first)):
        table = oppoint.moves(left, right)
        assert table[0][0] == "c"
        assert table[0][3] == pytest.approx(1.0e-3)
        assert table[1][0] == "b"
        assert table[1][3] == pytest.approx(0.4e-3)


def test_different_node_sets_fail():
    with pytest.raises(oppoint.OppointError):
        oppoint.moves({"a": 0.1, "b": 0.2}, {"a": 0.1})


NETLIST = """* two levels
.subckt inner a b vdd vss
Nn1 b a vss vss nmos_lvt l=21n nfin=1 $ gate on a
Nn2 mid b vss vss nmos_lvt l=21n nfin=1
Nn3 out a mid vss nmos_lvt l=21n nfin=1
cw mid vss {cwire}
.ends inner
.subckt outer p q vdd vss
Xa p q vdd vss inner
Xb q p vdd vss inner
Nload p q vdd vdd pmos_lvt
+ l=21n nfin=2
.ends outer
Xtop in out vdd 0 outer
Nfoot out in 0 0 nmos_lvt l=21n nfin=1
.end
"""


def test_gate_count_through_levels():
    cells = oppoint.netlist(NETLIST)
    assert oppoint.gate_count(cells, "xtop.xa.mid") == 0
    assert oppoint.gate_count(cells, "xtop.xa.b") == 1
    assert oppoint.gate_count(cells, "xtop.xa.a") == 2
    assert oppoint.gate_count(cells, "xtop.p") == 3
    assert oppoint.gate_count(cells, "xtop.q") == 4
    assert oppoint.gate_count(cells, "in") == 1 + 3
    assert oppoint.gate_count(cells, "out") == 4


def test_gate_count_of_a_missing_instance_fails():
    with pytest.raises(oppoint.OppointError):
        oppoint.gate_count(oppoint.netlist(NETLIST), "xnone.mid")
