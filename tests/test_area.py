import pytest

from vicrep import area

TOP = """
.subckt vicrep a b VDD VSS
xreg_a0 a b VDD VSS dff
xreg_a1 a b VDD VSS dff
xarray a VDD VSS array
xrcore a VDD VSS rcore
xseq a b VDD VSS sequencer
.ends vicrep
.subckt dff a b VDD VSS
XM1 a b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XM2 a b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends dff
.subckt dff a b VDD VSS
XM1 a b VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
.ends dff
.subckt array a VDD VSS
x0 a VDD VSS bitcell
x1 a VDD VSS bitcell
XM9 a a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends array
.subckt bitcell a VDD VSS
XM1 a a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XM2 a a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XM3 a a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XM4 a a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XM5 a a VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42
XM6 a a VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.42
.ends bitcell
.subckt sequencer a b VDD VSS
x1 a VSS VSS VDD VDD b sky130_fd_sc_hd__buf_4
x2 a VSS VSS VDD VDD b sky130_fd_sc_hd__buf_4
.ends sequencer
"""

CORE = """
.subckt rcore a VDD VSS
x0 a VDD VSS bitcell
XM1 a a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XM2 a a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends rcore
"""

LIBERTY = """
library (test) {
  cell ("sky130_fd_sc_hd__buf_4") {
    leakage_power () { value : 0.004; }
    area : 7.5072;
  }
  cell ("sky130_fd_sc_hd__inv_1") { area : 3.7536; }
}
"""


def test_counts_first_definition_only():
    subckts = area.read_subckts([TOP])
    assert area.count(subckts, "dff") == (2, 0, {})
    assert area.count(subckts, "array") == (13, 2, {})
    assert area.count(subckts, "sequencer") == (0, 0, {"sky130_fd_sc_hd__buf_4": 2})


def test_liberty_area_after_nested_groups():
    assert area.kit_areas(LIBERTY) == {"sky130_fd_sc_hd__buf_4": 7.5072, "sky130_fd_sc_hd__inv_1": 3.7536}


def test_estimate_by_block():
    core = area.read_subckts([CORE + TOP])
    rows, density = area.estimate(area.read_subckts([TOP, CORE]), core, (10.0, 10.0), area.kit_areas(LIBERTY))
    # the core's 100 um2 less one cell, over its two periphery devices
    assert density == pytest.approx((100 - area.CELL_UM2) / 2)
    table = {row[0]: row for row in rows}
    assert table["registers"][1:4] == (4, 0, 0)
    assert table["registers"][4] == pytest.approx(4 * density)
    assert table["array"][4] == pytest.approx(2 * area.CELL_UM2 + density)
    assert table["replica"][4] == pytest.approx(100)
    assert table["sequencer"][4] == pytest.approx(2 * 7.5072)
    assert table["macro"][4] == pytest.approx(sum(row[4] for row in rows[:-1]))


def test_missing_subckt_fails():
    with pytest.raises(area.AreaError, match="no .subckt rcore"):
        area.estimate(area.read_subckts([TOP]), area.read_subckts([TOP]), (10.0, 10.0), area.kit_areas(LIBERTY))


def test_missing_kit_area_fails():
    core = area.read_subckts([CORE + TOP])
    with pytest.raises(area.AreaError, match="buf_4"):
        area.estimate(area.read_subckts([TOP, CORE]), core, (10.0, 10.0), {"sky130_fd_sc_hd__inv_1": 3.7536})


def test_garbled_liberty_fails():
    with pytest.raises(area.AreaError):
        area.kit_areas("library (x) { }")
