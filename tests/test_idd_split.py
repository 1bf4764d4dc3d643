"""Supply current split by block: the netlist rewrite and the shares on synthetic waveforms."""

import numpy as np
import pytest

import idd_split
from test_measure import held
from waveform import MeasureError

NETLIST = """* digota, extracted by Magic
.subckt digota inp inm out vdd vss
X0 vsp rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X1 vdd fp xrp_n1 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=2
X2 p xrp_n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.73 pd=6.08 as=0.73 ps=6.08 w=2.5 l=0.5
X3 xlut_pu1 p vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.35 pd=3.04 as=0.35 ps=3.04 w=1.2 l=0.5
X4 xout_up p vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5
X5 xout_pu xout_up vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.46 pd=3.78 as=0.46 ps=3.78 w=1.6 l=0.5
X6 out m xout_pu vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X7 fp inp vsp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.44 pd=3.58 as=0.44 ps=3.58 w=3 l=0.5
C0 fp vss 1f
.ends
"""


def test_each_vdd_device_moves_to_its_block():
    text, counts = idd_split.split_netlist(NETLIST)
    assert counts == {"restore": 2, "lut": 1, "tail": 1, "gates": 1, "pulses": 1}
    lines = text.splitlines()
    assert lines[1].split()[-5:] == [f"vdd_{share}" for share in idd_split.SHARES]
    assert lines[2].split()[:4] == ["X0", "vsp", "rail_b", "vdd_tail"]
    assert lines[3].split()[:4] == ["X1", "vdd_restore", "fp", "xrp_n1"]
    assert lines[6].split()[:4] == ["X4", "xout_up", "p", "vdd_gates"]
    assert lines[7].split()[:5] == ["X5", "xout_pu", "xout_up", "vdd_pulses", "vdd"]
    # devices off vdd, and every body, stay as they were
    assert lines[8] == NETLIST.splitlines()[8]
    assert lines[9] == NETLIST.splitlines()[9]


def test_device_of_no_block_fails():
    with pytest.raises(MeasureError):
        idd_split.split_netlist(NETLIST.replace("xlut_pu1 p vdd", "stray p vdd"))


def test_block_without_a_device_fails():
    with pytest.raises(MeasureError):
        idd_split.split_netlist(NETLIST.replace("X0 vsp rail_b vdd vdd", "X0 vsp rail_b vss vdd"))


def test_hierarchical_netlist_fails():
    with pytest.raises(MeasureError):
        idd_split.split_netlist(NETLIST.replace("X2 p xrp_n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt",
                                                "X2 p xrp_n2 vdd vss restore_inv"))


def test_netlist_without_digota_fails():
    with pytest.raises(MeasureError):
        idd_split.split_netlist(NETLIST.replace(".subckt digota", ".subckt other"))


def with_shares(currents):
    data = held(0.0, current=sum(currents.values()) + 1e-9)
    for share, current in currents.items():
        data[f"i(vam_{share})"] = np.full_like(data["time"], current)
    return data


@pytest.mark.parametrize("order", [1, -1])
def test_shares_and_remainder(order):
    values = [70e-9, 40e-9, 30e-9, 18e-9, 2e-9][::order]
    currents = dict(zip(idd_split.SHARES, values))
    figures = idd_split.shares(with_shares(currents))
    for share, current in currents.items():
        assert figures[f"idd_{share}_na"] == pytest.approx(1e9 * current, rel=1e-6)
    assert figures["idd_na"] == pytest.approx(161.0, rel=1e-6)
    assert figures["idd_other_na"] == pytest.approx(1.0, rel=1e-3)


def test_missing_share_fails():
    data = with_shares(dict(zip(idd_split.SHARES, [1e-9] * 5)))
    del data["i(vam_lut)"]
    with pytest.raises(MeasureError):
        idd_split.shares(data)
