from pathlib import Path

import pytest

from halbit.netlist import NetlistError, open_cell, probe_cell, read_subckt, storage_halves, subckt_ports

CASES = Path(__file__).parent / "cases"


def test_devices_and_sizes_from_the_netlist():
    cell = read_subckt(CASES / "cell_skewed.spice", "testcell")
    assert cell.ports == ["bl", "blb", "wl", "vdda", "vss"]
    assert [device.name for device in cell.devices] == [
        "xpullup_q", "xpullup_qb", "xpulldown_q", "xpulldown_qb", "xaccess_q", "xaccess_qb"]
    # the first pull-up is split over two lines and the second carries a comment
    assert cell.device("xpullup_q").size() == (0.15, 0.42)
    assert cell.device("xpullup_qb").size() == (0.15, 0.84)
    assert cell.device("xpullup_qb").is_pfet and cell.device("xaccess_q").is_nfet
    assert cell.device("xaccess_q").nodes == ["bl", "wl", "q", "vss"]


def test_half_cells_by_storage_node():
    cell = read_subckt(CASES / "cell_skewed.spice", "testcell")
    drives_q, drives_qb = storage_halves(cell)
    assert [d.name for d in drives_q] == ["xpullup_q", "xpulldown_q", "xaccess_q"]
    assert [d.name for d in drives_qb] == ["xpullup_qb", "xpulldown_qb", "xaccess_qb"]


def test_open_cell_drives_both_halves_from_one_input():
    cell = read_subckt(CASES / "cell_skewed.spice", "testcell")
    opened = read_subckt(open_cell(cell, name="opened"), "opened")
    assert opened.ports == ["bl", "blb", "wl", "vdda", "vss", "input", "out_q", "out_qb"]
    assert opened.device("xpullup_q").nodes == ["out_q", "input", "vdda", "vdda"]
    assert opened.device("xpullup_qb").nodes == ["out_qb", "input", "vdda", "vdda"]
    assert opened.device("xaccess_qb").nodes == ["blb", "wl", "out_qb", "vss"]
    assert opened.device("xpullup_qb").params["w"] == "0.84"


def test_probe_cell_brings_out_the_storage_nodes():
    cell = read_subckt(CASES / "cell_skewed.spice", "testcell")
    probe = read_subckt(probe_cell(cell), "testcell_probe")
    assert probe.ports[-2:] == ["q", "qb"]
    assert probe.device("xpulldown_qb").nodes == cell.device("xpulldown_qb").nodes


def test_header_ports_whatever_its_devices(tmp_path):
    netlist = tmp_path / "header.spice"
    netlist.write_text(".subckt header vdd vstress vdda op_on stress_on discharge_on vss\n"
                       "r1 vdd vdda 1k\n.ends header\n")
    assert subckt_ports(netlist, "header") == ["vdd", "vstress", "vdda", "op_on", "stress_on",
                                               "discharge_on", "vss"]
    with pytest.raises(NetlistError, match="no subckt"):
        subckt_ports(netlist, "bitcell")


@pytest.mark.parametrize("name, message", [
    ("nothing", "no subckt"),
    ("unfinished", "no .ends"),
])
def test_missing_or_unfinished_subckt_fails(name, message):
    with pytest.raises(NetlistError, match=message):
        read_subckt(CASES / "cell_skewed.spice", name)


def test_a_device_across_both_storage_nodes_fails():
    cell = read_subckt(CASES / "cell_skewed.spice", "bridged")
    with pytest.raises(NetlistError, match="exactly one"):
        storage_halves(cell)


def test_size_that_is_not_a_number_fails():
    cell = read_subckt(".subckt c a b\nx1 a b a b sky130_fd_pr__nfet_01v8 l={lmin} w=1\n.ends c\n", "c")
    with pytest.raises(NetlistError, match="not a plain number"):
        cell.devices[0].size()
    cell = read_subckt(".subckt c a b\nx1 a b a b sky130_fd_pr__nfet_01v8 w=1\n.ends c\n", "c")
    with pytest.raises(NetlistError, match="no l="):
        cell.devices[0].size()
