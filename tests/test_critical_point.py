import os
import re

import pytest

from vicrep import critical_point as sweep

CASES = "tests/cases"
SS_COLD = sweep.Point("ss", 1.62, -20)


def case(name):
    with open(f"{CASES}/{name}") as stream:
        return stream.read()


def log_at(point, path_a, path_b, split=250.0):
    """The good log moved to another point with other figures."""
    text = case("critical_point_good.log")
    corner = f"{point.process}, {point.vdd:.2f} v, {point.temp} c"
    if point.filters:
        corner += f", res {point.filters[0]}, cap {point.filters[1]}"
    text = text.replace("ss, 1.62 v, -20 c, res high, cap high", corner)
    for name, value in (("path_a_ps", path_a), ("path_b_ps", path_b), ("split_mv", split)):
        text = re.sub(rf"^{name}\s*=.*$", f"{name} = {value:e}", text, flags=re.M)
    return text


def write_run(folder, point, text, status="0"):
    log = sweep.run_log(folder, point)
    os.makedirs(os.path.dirname(log))
    with open(log, "w") as stream:
        stream.write(text)
    if status is not None:
        with open(os.path.join(folder, f"{point.name}.rc"), "w") as stream:
            stream.write(f"{status}\n")


def result(process, vdd, temp, path_a, path_b, split=250.0):
    return sweep.Result(sweep.Point(process, vdd, temp), path_a, path_b, split)


def test_sixty_points_with_the_filters_of_the_sign_off_corners():
    points = sweep.points()
    assert len(points) == 60 == len({point.name for point in points})
    assert {point.filters for point in points if point.process == "ss"} == {("high", "high")}
    assert {point.filters for point in points if point.process == "ff"} == {("low", "low")}
    assert {point.filters for point in points if point.process in ("tt", "sf", "fs")} == {None}
    assert SS_COLD in points
    assert SS_COLD.name == "ss_1v62_m20c"
    assert sweep.Point("fs", 1.98, 85).name == "fs_1v98_85c"


def test_the_corner_file_names_every_point_once():
    text = sweep.corners_toml([SS_COLD, sweep.Point("tt", 1.86, 27)])
    assert 'include = "signoff/vicrep.toml"' in text.splitlines()
    assert text.count("[[corner]]") == 2
    assert '[[corner]]\nname = "ss_1v62_m20c"\nprocess = "ss"\nvdd = 1.62\ntemp = -20\nres = "high"\ncap = "high"\n' in text
    assert text.endswith('[[corner]]\nname = "tt_1v86_27c"\nprocess = "tt"\nvdd = 1.86\ntemp = 27\n')


def test_the_figures_of_a_good_log():
    figures = sweep.read_log(f"{CASES}/critical_point_good.log", SS_COLD)
    assert figures == {"path_a_ps": pytest.approx(1711.27), "path_b_ps": pytest.approx(1768.90), "split_mv": pytest.approx(353.786)}


@pytest.mark.parametrize("name, point, message", [
    ("critical_point_no_sae.log", SS_COLD, "measure split_v, t_sae, t_trip failed"),
    ("critical_point_garbled.log", SS_COLD, "path_a_ps = 1.71l27e"),
    ("critical_point_no_split.log", SS_COLD, "0 split_mv lines"),
    ("critical_point_twice.log", SS_COLD, "2 path_b_ps lines"),
    ("critical_point_truncated.log", SS_COLD, "did not finish"),
    ("critical_point_timestep.log", SS_COLD, "Timestep too small"),
    ("critical_point_other_corner.log", SS_COLD, "another corner"),
    ("critical_point_no_filter.log", SS_COLD, "another corner"),
    ("critical_point_good.log", sweep.Point("ss", 1.74, -20), "another corner"),
    ("critical_point_missing.log", SS_COLD, "no run log"),
])
def test_a_bad_log_fails(name, point, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read_log(f"{CASES}/{name}", point)


def test_a_table_with_a_known_answer():
    results = [result("tt", 1.8, 27, 1000, 1100), result("ss", 1.62, -20, 3000, 3250, 300)]
    assert [each.criterion for each in results] == [pytest.approx(110), pytest.approx(156)]
    lines = sweep.table(results).splitlines()
    assert lines[1].split() == ["Process", "VDD,", "V", "Temp,", "C", "Path", "A,", "ps", "Path", "B,", "ps", "B", "-", "A,", "ps", "Split,", "mV", "Criterion"]
    assert lines[3].split() == ["tt", "1.80", "27", "1000.0", "1100.0", "100.0", "250.0", "110"]
    assert lines[4].split() == ["ss", "1.62", "-20", "3000.0", "3250.0", "250.0", "300.0", "156"]
    assert lines[0] == lines[2] == lines[5]
    assert len(lines) == 6


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_criterion_overall_and_per_process(order):
    # the larger margin has the larger criterion at ff, so B - A alone would pick wrong
    results = [
        result("tt", 1.8, 27, 1000, 1100),
        result("ff", 1.98, 85, 700, 790),
        result("ff", 1.62, 85, 3000, 3250),
        result("ss", 1.62, -20, 1700, 1760),
    ][::order]
    assert sweep.critical(results).point == SS_COLD
    largest = sweep.per_process(results)
    assert list(largest) == ["tt", "ss", "ff"]
    assert largest["ff"].point == sweep.Point("ff", 1.62, 85)
    assert largest["ff"].criterion == pytest.approx(156)


@pytest.mark.parametrize("order", [1, -1])
def test_the_points_above_ss_cold(order):
    results = [
        result("ss", 1.62, -20, 1000, 1100),
        result("ff", 1.62, 85, 3000, 3250),
        result("tt", 1.98, 85, 900, 1000),
        result("sf", 1.62, 85, 1000, 1080),
    ][::order]
    reference, above = sweep.above_reference(results)
    assert reference.criterion == pytest.approx(110)
    assert [(each.point.process, each.criterion) for each in above] == [("sf", pytest.approx(168.75)), ("ff", pytest.approx(156))]


def test_no_ss_cold_criterion_fails_the_comparison():
    with pytest.raises(sweep.SweepError, match="reference point"):
        sweep.above_reference([result("tt", 1.8, 27, 1000, 1100)])


def test_failures_are_kept_in_the_table_and_out_of_the_choice(tmp_path):
    folder = str(tmp_path)
    lost = sweep.Point("ff", 1.62, 85)
    write_run(folder, SS_COLD, log_at(SS_COLD, 1000, 1100))
    write_run(folder, lost, log_at(lost, 1000, 990))
    never = sweep.Point("sf", 1.62, 85)
    write_run(folder, never, case("critical_point_no_sae.log").replace("ss, 1.62 v, -20 c, res high, cap high", "sf, 1.62 v, 85 c"), status="1")
    crashed = sweep.Point("tt", 1.62, 85)
    write_run(folder, crashed, log_at(crashed, 500, 600), status="-9")
    unrun = sweep.Point("fs", 1.62, -20)

    results = [sweep.read_point(folder, point) for point in (SS_COLD, lost, never, crashed, unrun)]
    assert [each.failure for each in results] == [
        None,
        "race lost in the mean",
        "measure split_v, t_sae, t_trip failed, signoff exit 1",
        "signoff exit -9",
        "no run log (No such file or directory), no exit status, the run did not take place",
    ]
    assert sweep.critical(results).point == SS_COLD

    lines = sweep.table(results).splitlines()
    assert lines[4].split()[3:] == ["1000.0", "990.0", "-10.0", "250.0", "failed:", "race", "lost", "in", "the", "mean"]
    assert lines[5].split()[:4] == ["sf", "1.62", "85", "failed:"]
    assert len(lines) == 9

    text = sweep.summary(results)
    assert text.startswith("4 of 5 points failed:\n")
    assert "- ff, 1.62 V, 85 C: race lost in the mean" in text
    assert "The criterion is largest at ss, 1.62 V, -20 C (criterion 110, B - A 100.0 ps)." in text
    assert "0 of the 1 points with a criterion lie above that of ss_cold (110)." in text


def test_the_command_names_the_critical_point(tmp_path, capsys):
    folder = str(tmp_path)
    for point in sweep.points():
        path_b = 1100 if point.key != ("sf", 1.62, 85) else 1050
        path_b = 1150 if point.key == sweep.REFERENCE else path_b
        write_run(folder, point, log_at(point, 1000, path_b))
    assert sweep.main(["table", "--folder", folder]) == 0

    printed = capsys.readouterr().out
    assert printed == (tmp_path / "summary.rst").read_text()
    assert "The criterion is largest at sf, 1.62 V, 85 C (criterion 420, B - A 50.0 ps)." in printed
    assert "59 of the 60 points with a criterion lie above that of ss_cold (51.1)." in printed
    rows = {line.split()[0]: line for line in printed.splitlines()[-8:-1]}
    assert rows["sf"].split() == ["sf", "1.62", "V,", "85", "C", "420", "50.0", "all", "12"]
    assert rows["ss"].endswith("  1.62 V (27 and 85 C), 1.74, 1.86 and 1.98 V (-20, 27 and 85 C)")
    table = (tmp_path / "table.rst").read_text().splitlines()
    assert len(table) == 60 + 4


def test_one_missing_run_fails_the_command(tmp_path, capsys):
    folder = str(tmp_path)
    for point in sweep.points()[1:]:
        write_run(folder, point, log_at(point, 1000, 1100))
    assert sweep.main(["table", "--folder", folder]) == 1

    captured = capsys.readouterr()
    assert "tt, 1.62 V, -20 C: no run log" in captured.err
    assert "1 of 60 points failed:" in captured.out
    row = (tmp_path / "table.rst").read_text().splitlines()[3]
    assert row.split()[:7] == ["tt", "1.62", "-20", "failed:", "no", "run", "log"]


def test_a_garbled_run_fails_the_command(tmp_path, capsys):
    folder = str(tmp_path)
    for point in sweep.points():
        write_run(folder, point, log_at(point, 1000, 1100))
    with open(sweep.run_log(folder, SS_COLD), "w") as stream:
        stream.write(case("critical_point_garbled.log"))
    assert sweep.main(["table", "--folder", folder]) == 1
    assert "ss, 1.62 V, -20 C: path_a_ps = 1.71l27e+03" in capsys.readouterr().err


def test_the_points_above_ss_cold_by_supply():
    results = [
        result("tt", 1.62, -20, 1000, 1010),
        result("tt", 1.62, 27, 1000, 1010),
        result("tt", 1.74, 27, 1000, 1010),
        result("tt", 1.86, 27, 1000, 1100),
        result("tt", 1.98, 27, 1000, 1010),
    ]
    assert sweep._above(results, 500) == "1.62 V (-20 and 27 C), 1.74 and 1.98 V (27 C)"
    assert sweep._above(results, 1e5) == "none"
    assert sweep._above(results, 100) == "all 5"
    results[3].failure = "signoff exit 1"
    assert sweep._above(results, 500) == "all 4 with a criterion"
