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
