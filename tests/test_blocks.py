import pytest

from vicrep import blocks

TOP = """.include column.spice
.subckt vicrep CLK VDD VSS
xclkbuf CLK clkl vvdd VSS clkbuf
xreg_a0 A0 clkl vvdd a0q a0qn vvdd VSS dff
xctrl CLK a0q sae
+ vvdd VSS ctrl
xdout0 out0 Q0 VDD VSS dout
xheader VDD vvdd sleep VSS header
.ends vicrep
"""


def test_each_block_gets_its_own_supply_nets_behind_a_sense_source():
    text, used = blocks.split_supplies(TOP, "spice", "build/blocks")
    assert "xclkbuf CLK clkl vvdd_clock VSS clkbuf" in text
    assert "xreg_a0 A0 clkl vvdd_registers a0q a0qn vvdd_registers VSS dff" in text
    assert "xctrl CLK a0q sae vvdd_ctrl VSS ctrl" in text
    assert "xdout0 out0 Q0 vdd_dout VSS dout" in text
    assert "xheader vdd_header vvdd sleep VSS header" in text
    assert "vsense_registers_vvdd vvdd vvdd_registers 0" in text and "vsense_dout_vdd VDD vdd_dout 0" in text
    assert ".include ../../spice/column.spice" in text
    assert used == {"clock": {"vvdd"}, "registers": {"vvdd"}, "ctrl": {"vvdd"}, "dout": {"vdd"}, "header": {"vdd"}}


def test_the_header_power_excludes_what_the_gated_blocks_draw():
    lines = blocks.measures({"ctrl": {"vvdd"}, "header": {"vdd"}, "registers": {"vvdd"}})
    assert ".meas tran ctrl_uw param='1e6*(p_ctrl_vvdd)'" in lines
    assert lines[-1] == ".meas tran header_own_uw param='header_uw - 1e6*(p_ctrl_vvdd + p_registers_vvdd)'"
    assert lines[0] == ".save i(v.xdut.vsense_ctrl_vvdd) i(v.xdut.vsense_header_vdd) i(v.xdut.vsense_registers_vvdd)"
    assert "i(v.xdut.vsense_header_vdd)" in lines[3]


def test_an_instance_of_no_block_is_refused():
    with pytest.raises(blocks.NetlistError):
        blocks.split_supplies(TOP.replace("xdout0", "xmystery"), "spice", "build/blocks")


def test_a_top_without_supplies_is_refused():
    with pytest.raises(blocks.NetlistError):
        blocks.split_supplies(".subckt vicrep A\nxreg_a0 A b dff\n.ends vicrep\n", "spice", "build")
