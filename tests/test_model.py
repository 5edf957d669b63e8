import math
import os
import shutil

import pytest

from vicrep import model

CASES = "tests/cases"
ROOT = os.getcwd()


def test_the_figures_of_a_finished_log_are_read():
    assert model.read_log(f"{CASES}/model_core.log", model.CORE) == {
        "c_dbl_ff": pytest.approx(43.6411),
        "i_dbd_ua": pytest.approx(645.587),
        "v_gate_half_mv": pytest.approx(1134.85),
    }


@pytest.mark.parametrize("log", ["model_core_failed.log", "model_core_error.log", "model_core_truncated.log",
                                 "model_core_twice.log", "model_core_garbled.log", "model_core_aborted.log",
                                 "model_core_missing.log"])
def test_a_log_without_clean_figures_fails(log):
    with pytest.raises(model.SimulationError):
        model.read_log(f"{CASES}/{log}", model.CORE)


def test_a_figure_the_log_lacks_fails():
    with pytest.raises(model.SimulationError):
        model.read_log(f"{CASES}/model_core.log", model.CORE + ("q_header_fc",))


def test_a_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(model.SimulationError):
        model.simulate("core", "title\n.end\n", model.CORE, str(tmp_path), command=("false",))


def test_an_inner_node_becomes_the_last_port():
    with open(f"{CASES}/model_subckt.spice") as stream:
        text = model.expose(stream.read(), "core", ["dbl"])
    assert text.splitlines() == [
        ".subckt core_probe WLSUM PRE_N SAE_RAW VDD VSS dbl",
        "xpre dbl PRE_N VDD precharge",
        "xdrv dbl WLSUM VSS driver",
        "xtrip SAE_RAW dbl VDD VSS inverter",
        "cw dbl VSS 15.5f",
        ".ends",
    ]


@pytest.mark.parametrize("name, nodes", [("core", ["bl"]), ("core", ["VDD"]), ("missing", ["dbl"]), ("other", ["dbl"])])
def test_a_node_or_subcircuit_that_is_not_there_fails(name, nodes):
    with open(f"{CASES}/model_subckt.spice") as stream:
        text = stream.read()
    with pytest.raises(model.SimulationError):
        model.expose(text, name, nodes)


def test_a_subcircuit_defined_twice_or_left_open_fails():
    with open(f"{CASES}/model_subckt.spice") as stream:
        text = stream.read()
    with pytest.raises(model.SimulationError):
        model.expose(text + text, "core", ["dbl"])
    with pytest.raises(model.SimulationError):
        model.expose(text.split(".ends core")[0], "core", ["dbl"])


@pytest.mark.parametrize("text, gate", [
    ("X13 dbl xdbd_g2_0 xdbd_z VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", "xdbd_g2_0"),
    ("xdbd dbl WLSUM IADJ1 IADJ2 IADJ3 IADJ4 PRE_N SAE_RAW VVDD VSS dbd\n", "xdbd.g2_0"),
])
def test_the_driver_gate_is_found_flat_or_in_its_instance(text, gate):
    assert model.driver_gate(text) == gate


def test_a_core_without_the_driver_gate_fails():
    with pytest.raises(model.SimulationError):
        model.driver_gate("xcol dbl dblb PRE_N VVDD VDD VSS dummy_column\n")


def test_instances_are_counted_across_continuation_lines():
    with open(f"{CASES}/model_macro.spice") as stream:
        text = stream.read()
    assert model.count(text, "top", "dff") == 3
    assert model.count(text, "array", "column") == 2
    with pytest.raises(model.SimulationError):
        model.count(text, "top", "column")
    with pytest.raises(model.SimulationError):
        model.count(text, "missing", "dff")


def test_the_macro_has_21_registers_and_16_columns():
    assert model.count(model.source(ROOT, model.MACRO), "vicrep", "dff") == 21
    assert model.count(model.source(ROOT, model.ARRAY), "array", "column") == 16


BLOCK = """vicrep model block
.include benches/iadj.inc
.include /abs/other.inc
vsup vdd 0 {vdd}
.end
"""


def test_the_deck_takes_the_corner_parameters_and_probes():
    text = model.deck(BLOCK, "/project", "/run/header.spice", "/run/cells.spice", [("v_trip", 1.0347)],
                      ["/run/probes.spice"], ["bgate driver_gate 0 v=v(xb.xdbd_g2_0)"])
    assert text.splitlines() == [
        "vicrep model block",
        ".include /run/header.spice",
        ".include /run/cells.spice",
        ".include /run/probes.spice",
        ".param v_trip = 1.0347",
        ".include /project/benches/iadj.inc",
        ".include /abs/other.inc",
        "vsup vdd 0 {vdd}",
        "bgate driver_gate 0 v=v(xb.xdbd_g2_0)",
        ".end",
    ]


def test_a_deck_without_its_end_fails():
    with pytest.raises(model.SimulationError):
        model.deck(BLOCK.replace(".end\n", ""), "/project", "h", "n")


def blocks():
    return {
        "trip": {"v_trip_mv": 1000.0},
        "core": {"c_dbl_ff": 40.0, "i_dbd_ua": 600.0, "v_gate_half_mv": 1100.0},
        "column": {"c_bl_ff": 25.0, "i_cell_ua": 120.0, "v_wl_half_mv": 1300.0},
        "path_fall": {"clk_to_busy_ps": 250.0, "lead_ps": 450.0, "driver_ps": 150.0, "trip_ps": 90.0,
                      "sae_stage_ps": 100.0, "wordline_ps": 800.0, "sense_ps": 140.0, "dout_ps": 120.0},
        "path_rise": {"clk_to_busy_ps": 251.0, "lead_ps": 451.0, "driver_ps": 151.0, "trip_ps": 91.0,
                      "sae_stage_ps": 101.0, "wordline_ps": 801.0, "sense_ps": 160.0, "dout_ps": 180.0},
        "header_dc": {"i_header_ma": 50.0},
        "header_ac": {"q_header_fc": 4000.0},
        "rail": {"q_reg_fc": 20.0, "q_col_fc": 70.0, "q_rest_fc": 1200.0},
        "pgood": {"v_schmitt_mv": 1350.0},
        "wake": {"t_sleep_ps": 150.0, "t_weak_on_ps": 250.0, "t_main_on_ps": 1100.0, "weak_share": 0.125,
                 "tau_ps": 1100.0, "t_detect_ps": 330.0, "t_iso_rdy_ps": 1070.0},
    }


def test_the_parameters_are_the_block_figures_in_si_units():
    params = model.parameters(blocks(), 1.8, 21, 16)
    assert params == pytest.approx({
        "vdd": 1.8,
        "t_clk_to_busy": 250e-12, "t_lead": 450e-12, "t_driver": 150e-12, "t_trip": 90e-12,
        "t_sae_stage": 100e-12, "t_wordline": 800e-12,
        "t_sense_rise": 160e-12, "t_dout_rise": 180e-12, "t_sense_fall": 140e-12, "t_dout_fall": 120e-12,
        "i_cell": 120e-6, "c_bl": 25e-15, "m": 5.0, "c_dbl": 40e-15, "v_trip": 1.0,
        "t_sleep": 150e-12, "t_weak_on": 250e-12, "t_main_on": 1100e-12, "weak_share": 0.125,
        # (21 * 20 + 16 * 70 + 1200 + 4000) fC over 0.95 * 1.8 V
        "c_vvdd": 6740e-15 / 1.71,
        "i_header": 50e-3, "tau": 1100e-12, "v_schmitt": 1.35, "t_detect": 330e-12, "t_iso_rdy": 1070e-12,
    })


def test_the_macro_counts_only_with_both_words_read_back():
    macro = {"access_ns": 1.52, "correct_bits": 32.0, "wake_ns": 3.93}
    assert model.checked_macro(macro) == macro
    with pytest.raises(model.SimulationError):
        model.checked_macro(dict(macro, correct_bits=31.0))


@pytest.mark.parametrize("model_ns, macro_ns", [(1.44, 1.52), (1.60, 1.52)])
def test_the_access_error_is_a_magnitude_either_way(model_ns, macro_ns):
    assert model.access_error(model_ns, macro_ns) == pytest.approx(100 * 0.08 / 1.52)


@pytest.mark.parametrize("macro_ns", [0.0, -1.5])
def test_an_access_error_against_no_macro_time_fails(macro_ns):
    with pytest.raises(model.SimulationError):
        model.access_error(1.5, macro_ns)


# typed-in parameters in SI units
PARAMS = {
    "vdd": 1.8,
    "t_clk_to_busy": 250e-12, "t_lead": 450e-12, "t_driver": 150e-12, "t_trip": 90e-12, "t_sae_stage": 100e-12,
    "t_wordline": 800e-12,
    "t_sense_rise": 150e-12, "t_dout_rise": 180e-12, "t_sense_fall": 150e-12, "t_dout_fall": 120e-12,
    "i_cell": 100e-6, "c_bl": 25e-15, "m": 5.0, "c_dbl": 40e-15, "v_trip": 1.0,
    "t_sleep": 150e-12, "t_weak_on": 250e-12, "t_main_on": 1100e-12, "weak_share": 0.125, "c_vvdd": 4e-12,
    "i_header": 50e-3, "tau": 1.1e-9, "v_schmitt": 1.35, "t_detect": 330e-12, "t_iso_rdy": 1070e-12,
}


@pytest.fixture
def icarus():
    # a missing simulator fails the test, it never skips it
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"


def test_the_model_answers_its_equations(icarus, tmp_path):
    result = model.run_model(PARAMS, ROOT, str(tmp_path))

    # t_dbl = 40 fF * (1.8 - 1.0) V / (5 * 100 uA) = 64 ps
    assert result["dbl_ps"] == pytest.approx(64.0, abs=0.01)
    # path B = 250 + 450 + 150 + 64 + 90 + 100 = 1104 ps
    assert result["path_b_ps"] == pytest.approx(1104.0, abs=0.01)
    # the rising Q is slower: 1104 + 150 + 180 = 1434 ps
    assert result["access_ns"] == pytest.approx(1.434, abs=1e-5)
    # wordline at 250 + 800 = 1050 ps; split = 100 uA * 54 ps / 25 fF = 216 mV
    assert result["wordline_ps"] == pytest.approx(1050.0, abs=0.01)
    assert result["split_mv"] == pytest.approx(216.0, abs=0.01)
    # path A = 1050 ps + 25 fF * 0.18 V / 100 uA = 1095 ps
    assert result["path_a_ps"] == pytest.approx(1095.0, abs=0.01)

    # charge 4 pF * 1.71 V = 6.84 pC; the weak stage's 6.25 mA for 850 ps gives 5.3125 pC,
    # and both stages' 50 mA the other 1.5275 pC in 30.55 ps: the rail at 1130.55 ps
    assert result["rail_ps"] == pytest.approx(1130.55, abs=0.01)
    # ramp of 880.55 ps at 1.94197 V/ns; the filter then stands at
    # 1.94197 * (0.88055 - 1.1 * (1 - exp(-0.80050))) = 1.94197 * (0.88055 - 1.1 * 0.550896) = 0.53320 V,
    # and crosses 1.35 V after 1.1 ns * ln((1.8 - 0.53320) / (1.8 - 1.35)) = 1.1 ns * ln(2.81511) = 1138.5 ps
    assert result["filter_ps"] == pytest.approx(1138.5, abs=0.2)
    # wake = 150 + 1130.55 + 1138.5 + 330 + 1070 ps
    assert result["wake_ns"] == pytest.approx(3.81905, abs=2e-4)


def test_a_rail_on_the_weak_stage_alone_and_a_crossing_within_its_ramp(icarus, tmp_path):
    result = model.run_model(dict(PARAMS, c_vvdd=3e-12, v_schmitt=0.3), ROOT, str(tmp_path))

    # 3 pF * 1.71 V = 5.13 pC, under the weak stage's 5.3125 pC: 250 ps + 5.13 pC / 6.25 mA
    assert result["rail_ps"] == pytest.approx(1070.8, abs=0.01)

    # the filter reaches 0.3 V before the end of the 820.8 ps ramp at 2.08333 V/ns
    crossing = 820.8e-12 + 1e-12 * result["filter_ps"]
    assert 0 < crossing < 820.8e-12
    slope, tau = 1.71 / 820.8e-12, 1.1e-9
    assert slope * (crossing - tau * (1 - math.exp(-crossing / tau))) == pytest.approx(0.3, abs=1e-4)


def test_a_missing_model_parameter_fails(icarus, tmp_path):
    params = dict(PARAMS)
    del params["tau"]
    with pytest.raises(model.SimulationError):
        model.run_model(params, ROOT, str(tmp_path))


def test_a_model_that_does_not_compile_fails(tmp_path):
    with pytest.raises(model.SimulationError):
        model.run_model(PARAMS, ROOT, str(tmp_path), compile_command=("false",))


def test_the_bench_fails_without_its_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 1


def test_the_bench_fails_on_a_netlist_without_the_replica_core(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bitcell BL BLB WL VDD VSS\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert model.main() == 1
