# =============================================================================
# test_deck_start.py : operating-point start of the decks
# =============================================================================
import pytest

from bbf import deck_start

RAW = """Title: * run at tt
Plotname: Operating Point
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(xdut.mid)\tvoltage
\t2\tv(xdut.xhq.net_800_28_277_38)\tvoltage
\t3\tv(n.xdut.xdac.xmc0.nsg13_hv_nmos#bi)\tvoltage
\t4\ti(vload)\tcurrent
Values:
 0\t3.300000000000000e+00
\t1.650000000000000e+00
\t3.102000000000000e+00
\t2.000000000000000e-01
\t-8.530000000000000e-08
"""


def test_raw_file_is_read_by_name(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    values = deck_start.read_raw(path)
    assert values["v(xdut.mid)"] == 1.65
    assert values["i(vload)"] == -8.53e-08
    assert len(values) == 5


def test_short_raw_file_fails(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(deck_start.StartError, match="holds 3 of 5"):
        deck_start.read_raw(path)


def test_missing_raw_file_is_named(tmp_path):
    with pytest.raises(deck_start.sim.SimulationError, match="op.raw"):
        deck_start.read_raw(tmp_path / "op.raw")


@pytest.mark.parametrize("name, net", [("v(xdut.mid)", "xdut.mid"),
                                       ("v(xdut.xhq.net_800_28_277_38)", "xdut.xhq.net_800_28_277_38"),
                                       ("v(vdd)", None), ("v(n.xdut.xdac.xmc0.nsg13_hv_nmos#bi)", None),
                                       ("i(vload)", None)])
def test_only_channel_nets_take_a_start(name, net):
    match = deck_start.CHANNEL_NET.match(name)
    assert (match[1] if match else None) == net


def test_circuit_drops_the_old_start_and_resolves_includes(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    deck = tmp_path / "run.sp"
    deck.write_text("bbf ac\n.param vdd=3.3\n.include cells.spice\n.if (vdd == 3.3)\n.nodeset v(xdut.mid)=1.65\n"
                    ".endif\nVDD vdd 0 {vdd}\n.control\nac dec 50 10k 100meg\n.endc\n.end\n")
    title, body, vdd = deck_start.circuit(deck)
    assert title == "bbf ac"
    assert vdd == 3.3
    assert body == [".param vdd=3.3", f".include {tmp_path / 'cells.spice'}", "VDD vdd 0 {vdd}"]


def test_circuit_without_supply_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("bbf ac\nVDD vdd 0 3.3\n.end\n")
    with pytest.raises(deck_start.StartError, match="vdd"):
        deck_start.circuit(deck)


def test_missing_deck_include_is_named(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("bbf ac\n.param vdd=3.3\n.include cells.spice\n.end\n")
    with pytest.raises(deck_start.sim.SimulationError, match="cells.spice"):
        deck_start.circuit(deck)


START = """* start
.if (vdd == 3.0)
.nodeset v(xdut.mid)=1.50013
.nodeset v(xdut.xdac.nb2)=0.93904
.elseif (vdd == 3.6)
.nodeset v(xdut.mid)=1.80011
.endif
"""


def test_channel_start_takes_the_block_of_its_supply(tmp_path):
    path = tmp_path / "deck_start.inc"
    path.write_text(START)
    lines = deck_start.channel_start(path, 3.0)
    assert lines == [".nodeset v(xdut.mid)=1.50013", ".nodeset v(xdut.xdac.nb2)=0.93904"]
    assert deck_start.channel_start(path, 3.6) == [".nodeset v(xdut.mid)=1.80011"]


def test_channel_start_without_the_supply_fails(tmp_path):
    path = tmp_path / "deck_start.inc"
    path.write_text(START)
    with pytest.raises(deck_start.StartError, match="3.3 V"):
        deck_start.channel_start(path, 3.3)


def test_missing_channel_start_is_named(tmp_path):
    with pytest.raises(deck_start.sim.SimulationError, match="deck_start.inc"):
        deck_start.channel_start(tmp_path / "deck_start.inc", 3.0)


@pytest.mark.parametrize("name, net", [("v(xcore.d1a)", "xcore.d1a"), ("v(xdut.mid)", "xdut.mid"),
                                       ("v(vla)", "vla"), ("v(iouti)", "iouti"), ("v(vdd)", None),
                                       ("v(drive0)", None), ("v(tp)", None),
                                       ("v(n.xfoll.xfpo.nsg13_hv_pmos#bi)", None)])
def test_only_channel_and_tuner_nets_take_a_start(name, net):
    match = deck_start.TUNER_NET.match(name)
    assert (match[1] if match else None) == net


def test_nets_between_resistors_alone_are_left_out():
    assert deck_start.NO_DIAGONAL.search("xth.xcore.xa1.h")
    assert not deck_start.NO_DIAGONAL.search("xth.xcore.xa1.da")


@pytest.mark.parametrize("readings, line", [
    ([(3.0, 1.5), (3.6, 1.8)], ".nodeset v(n)={vdd/2+0.000}"),
    ([(3.0, 2.6), (3.6, 3.2)], ".nodeset v(n)={vdd-0.400}"),
    ([(3.0, 0.7), (3.6, 0.72)], ".nodeset v(n)=0.710"),
])
def test_start_line_follows_the_rail_in_either_order(readings, line):
    assert deck_start.start_line("n", readings) == line
    assert deck_start.start_line("n", readings[::-1]) == line


def test_with_state_sets_the_one_state_parameter():
    body = [".param vdd=3.3", ".param state = 1", ".param tp = {state == 1}"]
    assert deck_start.with_state(body, 4) == [".param vdd=3.3", ".param state = 4", ".param tp = {state == 1}"]


@pytest.mark.parametrize("body", [[".param vdd=3.3"], [".param state = 1", ".PARAM state=2"]])
def test_with_state_needs_exactly_one_state_parameter(body):
    with pytest.raises(deck_start.StartError, match="one .param state"):
        deck_start.with_state(body, 2)
