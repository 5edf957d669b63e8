import re

import pytest

from vicrep import stimulus

CASES = "tests/cases"


def case_text(name="two_reads.seq"):
    with open(f"{CASES}/{name}") as stream:
        return stream.read()


def schedule(name="two_reads.seq"):
    return stimulus.parse(case_text(name))


def source_line(text, pin):
    return next(line for line in text.splitlines() if line.startswith(f"v{pin}_src "))


def test_cycles_start_after_the_wake_time():
    cycles = schedule().cycles
    assert [cycle.start for cycle in cycles] == [27.0, 37.0, 47.0]
    assert [(cycle.op, cycle.address, cycle.data) for cycle in cycles] == [("write", 3, 1), ("read", 3, 1), ("read", 3, 3)]


def test_inputs_change_half_a_period_before_their_edge():
    text = stimulus.render(schedule(), "case")
    assert "22n {vdd*0} 22.1n {vdd*1}" in source_line(text, "a0")
    assert "22n {vdd*0} 22.1n {vdd*1}" in source_line(text, "a1")
    assert "{vdd*1}" not in source_line(text, "a2")
    assert source_line(text, "clk").startswith("vclk_src clk_src 0 pwl(0n {vdd*0} 27n {vdd*0} 27.1n {vdd*1} 32n {vdd*1} 32.1n {vdd*0}")
    assert source_line(text, "pd") == "vpd_src pd_src 0 pwl(0n {vdd*1} 2n {vdd*1} 2.1n {vdd*0})"
    assert "32n {vdd*0} 32.1n {vdd*1}" in source_line(text, "wen")


def test_each_read_bit_is_compared_with_its_own_polarity():
    text = stimulus.render(schedule(), "case")
    assert ".meas tran q_0_0 find v(q0) at=46n" in text
    word = re.search(r"\.meas tran word_0 param='([^']*)'", text)[1].split(" + ")
    assert word[0] == "(q_0_0 > vdd/2)" and word[1] == "(q_0_1 < vdd/2)" and len(word) == 16
    assert ".meas tran correct_bits param='word_0 + word_1'" in text


def test_access_is_measured_only_where_the_schedule_asks():
    plain = stimulus.render(schedule(), "case")
    asked = stimulus.render(stimulus.parse("probe access\n" + case_text()), "case")
    assert "access_ns" not in plain
    assert ".meas tran access_ns param='1e9*access_1_1'" in asked


def test_access_is_timed_only_on_bits_that_change():
    lines = stimulus.access(schedule())
    assert [line.split()[2] for line in lines] == ["access_1_1", "access_ns"]
    assert "td=46.9n" in lines[0] and "targ v(q1)" in lines[0]


@pytest.mark.parametrize("values", [(1.0, 3.0, 2.0), (3.0, 2.0, 1.0), (1.0, 2.0, 3.0), (2.0, 1.0, 3.0, 0.5, 4.0)])
def test_largest_picks_the_greatest_in_any_order(values):
    names = [f"n{index}" for index in range(len(values))]
    expression = stimulus.largest(names)
    assert eval(expression, {"max": max}, dict(zip(names, values))) == max(values)


def test_extra_reads_are_measured_but_not_counted():
    text = stimulus.render(stimulus.parse("period 10\nwake 25\nread 1 ffff\nread 2 0000 extra\n"), "case")
    assert ".meas tran word_1 param=" in text
    assert ".meas tran correct_bits param='word_0'" in text


def test_unselected_wordlines_are_probed_in_every_access():
    lines = stimulus.wordline_peaks(stimulus.parse("period 10\nwake 25\nwrite 1 ffff\nidle\nread 2 0000\n"))
    names = [line.split()[2] for line in lines[:-1]]
    assert len(names) == 30 and "wl_peak_0_1" not in names and "wl_peak_1_2" not in names
    assert "from=47n to=57n" in lines[-2]


def test_sleep_holds_pd_high_and_names_its_window():
    text = stimulus.render(stimulus.parse("period 10\nwake 25\nwrite 0 0000\nsleep 100\nwake 25\nread 0 0000\n"), "case")
    assert ".param t_sleep0=37n t_quiet0=112n t_wake0=137n" in text
    assert source_line(text, "pd").endswith("37n {vdd*0} 37.1n {vdd*1} 137n {vdd*1} 137.1n {vdd*0})")


def test_pin_currents_are_averaged_over_the_end_of_the_last_sleep():
    text = stimulus.render(stimulus.parse("period 10\nwake 25\nwrite 0 0000\nsleep 40\nwake 25\nwrite 1 0000\nsleep 200\nwake 25\nread 0 0000\n"), "case")
    assert ".param t_sleep1=112n t_quiet1=262n t_wake1=312n" in text
    assert "xbuf_d7 d7_src 0 0 vbench vbench d7_drv sky130_fd_sc_hd__buf_2\nvi_d7 d7_drv d7 0" in text
    assert ".meas tran ipin_clk avg i(vi_clk) from=262n to=312n" in text
    total = re.search(r"\.meas tran pins_ua param='1e6\*\(([^)]*(?:\)[^)]*)*)\)'", text)[1].split(" + ")
    assert len(total) == 24 and "abs(ipin_pd)" in total and "abs(ipin_d15)" in total


def test_pin_currents_need_a_sleep():
    assert "pins_ua" not in stimulus.render(schedule(), "case")


def test_wake_bits_count_the_first_read_after_the_last_sleep():
    text = stimulus.render(stimulus.parse("period 10\nwake 25\nread 2 0000\nsleep 50\nwake 20\nwrite 1 0000\nread 1 0000\nread 2 0000\n"), "case")
    assert ".meas tran wake_bits param='word_1'" in text
    assert "wake_bits" not in stimulus.render(schedule(), "case")


@pytest.mark.parametrize("text", [
    "",
    "probe everything\nperiod 10\nwake 25\nread 1 0000\n",
    "write 0 0000\n",
    "period 10\nwrite 0 0000\n",
    "period 10\nwake 25\nwrite 16 0000\n",
    "period 10\nwake 25\nwrite 1 12345\n",
    "period 10\nwake 25\nwrite 1 00g0\n",
    "period 10\nwake 25\nread 1\n",
    "period 10\nwake 25\nwrite 1 0000 extra\n",
    "period 1\nwake 25\nread 1 0000\n",
    "period ten\nwake 25\nread 1 0000\n",
    "period 10\nwake 25\njump 3\n",
])
def test_garbled_schedules_are_refused(text):
    with pytest.raises(stimulus.ScheduleError):
        stimulus.parse(text)


def test_command_fails_on_a_missing_or_bad_file(tmp_path, capsys):
    assert stimulus.main([str(tmp_path / "none.seq"), "-o", str(tmp_path / "out.spice")]) == 1
    bad = tmp_path / "bad.seq"
    bad.write_text("period 10\nread 1 0000\n")
    assert stimulus.main([str(bad), "-o", str(tmp_path / "out.spice")]) == 1
    assert "wake" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_a_deselected_edge_drives_write_data_with_cen_high():
    text = stimulus.render(stimulus.parse("period 10\nwake 25\nwrite 9 0000\ndeselect 9 ffff\nread 9 0000\n"), "case")
    assert "32n {vdd*0} 32.1n {vdd*1}" in source_line(text, "cen")
    assert "42n {vdd*1} 42.1n {vdd*0}" in source_line(text, "cen")
    assert source_line(text, "wen") == "vwen_src wen_src 0 pwl(0n {vdd*1} 22n {vdd*1} 22.1n {vdd*0} 42n {vdd*0} 42.1n {vdd*1})"
    assert "32n {vdd*0} 32.1n {vdd*1}" in source_line(text, "d5")
    assert ".meas tran correct_bits param='word_0'" in text


def test_every_row_counts_as_unselected_on_a_deselected_edge():
    lines = stimulus.wordline_peaks(stimulus.parse("period 10\nwake 25\nwrite 1 ffff\ndeselect 1 0000\n"))
    names = [line.split()[2] for line in lines[:-1]]
    assert len(names) == 15 + 16 and "wl_peak_1_1" in names and "wl_peak_0_1" not in names


def test_pins_take_the_sleep_level_after_pd_and_return_at_release():
    text = stimulus.render(stimulus.parse("period 10\nwake 25\nwrite 0 0001\nsleep 40 high\nwake 25\nread 0 0001\n"), "case")
    assert "39n {vdd*0} 39.1n {vdd*1} 77n {vdd*1} 77.1n {vdd*0}" in source_line(text, "a3")
    assert source_line(text, "d0") == "vd0_src d0_src 0 pwl(0n {vdd*0} 22n {vdd*0} 22.1n {vdd*1})"
    assert source_line(text, "pd").endswith("37n {vdd*0} 37.1n {vdd*1} 77n {vdd*1} 77.1n {vdd*0})")
    low = stimulus.render(stimulus.parse("period 10\nwake 25\nwrite 0 0001\nsleep 40 low\nwake 25\nread 0 0001\n"), "case")
    assert "39n {vdd*1} 39.1n {vdd*0} 77n {vdd*0} 77.1n {vdd*1}" in source_line(low, "d0")
    assert "39n" not in source_line(low, "pd")


def test_a_cycle_after_ready_is_launched_by_rdy_inside_its_window():
    text = stimulus.render(stimulus.parse("period 10\nready 8\nwrite 0 0000\nsleep 40\nready 8\nread 0 0000\n"), "case")
    assert "vready_src ready_src 0 pwl(0n {vdd*0} 2.5n {vdd*0} 2.6n {vdd*1} 15n {vdd*1} 15.1n {vdd*0} 60.5n {vdd*0} 60.6n {vdd*1} 73n {vdd*1} 73.1n {vdd*0})" in text
    assert source_line(text, "clk") == "vclk_src clk_src 0 pwl(0n {vdd*0})"
    assert "xbuf_clk ready_src rdy_setup clk_src 0 0 vbench vbench clk_drv sky130_fd_sc_hd__a21o_2" in text
    assert ".meas tran rdy_to_clk trig v(rdy) val='vdd/2' rise=1 td=60n targ v(clk) val='vdd/2' rise=1 td=60n" in text
    assert "22n {vdd*1}" not in source_line(text, "wen")
    assert ".meas tran q_0_0 find v(q0) at=77n" in text


def test_ready_must_follow_pd_falling():
    with pytest.raises(stimulus.ScheduleError):
        stimulus.parse("period 10\nwake 25\nwrite 0 0000\nready 8\nread 0 0000\n")
    with pytest.raises(stimulus.ScheduleError):
        stimulus.parse("period 10\nready 8\n")


def test_row_timing_takes_the_smallest_gap_and_the_slowest_turn_off():
    lines = stimulus.row_timing(stimulus.parse("period 10\nwake 25\nwrite 6 0000\ndeselect 9 0000\nread 6 0000\n"))
    assert ".meas tran wl_down_0 when v(xdut.wl6)='0.1*vdd' fall=1 td=27n" in lines
    assert ".meas tran pre_on_1 when v(xdut.pre_n)='0.9*vdd' fall=1 td=47n" in lines
    assert lines[-2] == ".meas tran wl_to_precharge_ps param='1e12*min(gap_0, gap_1)'"
    assert lines[-1] == ".meas tran sae_raw_to_wl_off_ps param='1e12*turn_off_1'"
    assert not any("gap_2" in line for line in lines)


@pytest.mark.parametrize("values", [(1.0, 3.0, 2.0), (3.0, 2.0, 1.0), (2.0, -1.0, 3.0, 0.5, 4.0)])
def test_smallest_picks_the_least_in_any_order(values):
    names = [f"n{index}" for index in range(len(values))]
    assert eval(stimulus.smallest(names), {"min": min}, dict(zip(names, values))) == min(values)


@pytest.mark.parametrize("text", [
    "period 10\nwake 25\nwrite 0 0000\nsleep 40 medium\nwake 25\nread 0 0000\n",
    "period 10\nwake 25\nwrite 0 0000\nsleep 3 high\nwake 25\nread 0 0000\n",
    "period 10\nwake 25\nwrite 0 0000\nsleep 0.1\nwake 25\nread 0 0000\n",
    "period 10\nwake 25\ndeselect 0\n",
    "period 10\nready 0.2\nread 0 0000\n",
])
def test_garbled_new_steps_are_refused(text):
    with pytest.raises(stimulus.ScheduleError):
        stimulus.parse(text)


def test_a_wake_too_short_for_the_input_setup_is_refused():
    with pytest.raises(stimulus.ScheduleError):
        stimulus.render(stimulus.parse("period 10\nwake 25\nwrite 0 0000\nsleep 40 high\nwake 2\nread 0 0000\n"), "case")


def test_row_timing_leaves_out_a_cycle_launched_by_rdy():
    lines = stimulus.row_timing(stimulus.parse("period 10\nready 8\nread 6 0000\nread 9 0000\nwrite 6 ffff\n"))
    assert not any(line.split()[2].endswith("_0") for line in lines[:-2])
    assert lines[-2] == ".meas tran wl_to_precharge_ps param='1e12*min(gap_1, gap_2)'"
    assert lines[-1] == ".meas tran sae_raw_to_wl_off_ps param='1e12*turn_off_1'"


def test_a_plain_sleep_can_be_a_short_pd_pulse():
    text = stimulus.render(stimulus.parse("period 10\nready 10\nwrite 0 0000\nsleep 0.2\nready 20\nread 0 0000\n"), "case")
    assert source_line(text, "pd").endswith("22n {vdd*0} 22.1n {vdd*1} 22.2n {vdd*1} 22.3n {vdd*0})")
    assert ".param t_sleep0=22n t_quiet0=22.15n t_wake0=22.2n" in text
    assert "22.7n {vdd*0} 22.8n {vdd*1}" in text.split("vready_src")[1].splitlines()[0]


def test_powerup_holds_pd_high_from_the_start_and_ramps_the_bench_supply():
    text = stimulus.render(stimulus.parse("powerup 6.1\nperiod 5\nready 12\nwrite 5 a5a5\nread 5 a5a5\n"), "case")
    assert source_line(text, "pd") == "vpd_src pd_src 0 pwl(0n {vdd*1} 6.1n {vdd*1} 6.2n {vdd*0})"
    assert ".param tstop=29.1n t_release=6.1n" in text
    assert "\nvbench vbench vsup 0\n" in text and "vbench vbench 0 {vdd}" not in text
    assert "vready_src ready_src 0 pwl(0n {vdd*0} 6.6n {vdd*0} 6.7n {vdd*1} 20.6n {vdd*1} 20.7n {vdd*0})" in text
    assert ".meas tran q_0_0 find v(q0) at=27.6n" in text


def test_without_powerup_pd_falls_at_2_ns_on_a_steady_bench_supply():
    text = stimulus.render(schedule(), "case")
    assert ".param tstop=58n t_release=2n" in text
    assert "\nvbench vbench 0 {vdd}\n" in text and "vbench vsup" not in text


@pytest.mark.parametrize("text", [
    "period 5\npowerup 6\nready 12\nread 5 a5a5\n",
    "powerup 0.1\nperiod 5\nready 12\nread 5 a5a5\n",
    "powerup\nperiod 5\nready 12\nread 5 a5a5\n",
    "powerup soon\nperiod 5\nready 12\nread 5 a5a5\n",
    "powerup 6\nperiod 5\nread 5 a5a5\n",
])
def test_garbled_powerup_steps_are_refused(text):
    with pytest.raises(stimulus.ScheduleError):
        stimulus.parse(text)
