import math

import pytest

from vicrep import margin, margin_bench, trim

CASES = "tests/cases"

# A Novel Dummy Bitline Driver for Read Margin Improvement in an eSRAM, Table 1 and
# Table 2, first row (1.00 V, -40 C, proposed driver), rho 0.9 as in Section 5
PAPER = margin.Race.from_variability(mu_a=1919, v_a=0.090, mu_b=2303, v_b=0.098, rho=0.9)

# mean 1000 and 1100 ps, sample sigmas 10 and 20 ps, rho 0.6, so sigma_D = sqrt(260)
PATH_A = [1010, 990, 1010, 990, 1000]
PATH_B = [1128, 1104, 1096, 1072, 1100]
SIGMA_D = math.sqrt(260)


def test_the_paper_mean_margin():
    assert PAPER.mu_d == pytest.approx(384)


def test_the_paper_three_sigma_margin():
    assert PAPER.sigma_d == pytest.approx(103, abs=0.5)
    assert margin.margin_n_sigma(PAPER) == pytest.approx(309, abs=2)


def test_the_paper_criterion():
    assert margin.criterion(PAPER.mu_a, PAPER.mu_b) == pytest.approx(29.97, abs=0.005)
    assert round(margin.criterion(PAPER.mu_a, PAPER.mu_b), 1) == 30.0


def test_the_paper_required_margin_of_eq_3():
    assert margin.required_margin(PAPER) == pytest.approx(291, abs=1)


def test_the_required_margin_meets_three_sigma_once_sigma_b_scales_with_mu_b():
    mu_b = PAPER.mu_a + margin.required_margin(PAPER)
    scaled = margin.Race(PAPER.mu_a, mu_b, PAPER.sigma_a, PAPER.v_b * mu_b, PAPER.rho)
    assert scaled.mu_d - 3 * scaled.sigma_d == pytest.approx(0, abs=1e-6)


def test_the_paper_probability_is_above_three_sigma_yield():
    assert margin.probability(PAPER) == pytest.approx(0.99996, abs=1e-5)


def test_samples_with_a_known_answer():
    race = margin.Race.from_samples(PATH_A, PATH_B)
    assert (race.mu_a, race.mu_b) == (pytest.approx(1000), pytest.approx(1100))
    assert (race.sigma_a, race.sigma_b) == (pytest.approx(10), pytest.approx(20))
    assert race.rho == pytest.approx(0.6)
    assert race.mu_d == pytest.approx(100)
    assert race.sigma_d == pytest.approx(SIGMA_D)


def test_swapped_paths_lose_the_race():
    race = margin.Race.from_samples(PATH_B, PATH_A)
    assert race.mu_d == pytest.approx(-100)
    assert race.sigma_d == pytest.approx(SIGMA_D)
    with pytest.raises(margin.MarginError):
        margin.probability(race)


def test_the_figures_of_the_known_samples():
    race = margin.Race.from_samples(PATH_A, PATH_B)
    printed = dict(margin.figures(race))
    assert list(printed) == [
        "mu_a_ps", "mu_b_ps", "sigma_a_ps", "sigma_b_ps", "rho", "margin_mean_ps", "sigma_d_ps",
        "margin_3sigma_ps", "margin_yield_ps", "required_margin_ps", "probability", "criterion",
    ]
    assert printed["margin_3sigma_ps"] == pytest.approx(3 * SIGMA_D, abs=0.05)
    assert printed["margin_yield_ps"] == pytest.approx(100 - 3 * SIGMA_D, abs=0.05)
    assert printed["criterion"] == pytest.approx(110, abs=0.005)


def test_galton_follows_the_normal_distribution():
    one_sigma = margin.Race(mu_a=1000, mu_b=1100, sigma_a=100, sigma_b=0, rho=0)
    normal = 0.5 * (1 + math.erf(1 / math.sqrt(2)))
    assert margin.probability(one_sigma) == pytest.approx(0.8431, abs=1e-4)
    assert margin.probability(one_sigma) == pytest.approx(normal, abs=0.003)


def test_no_spread_in_the_difference_meets_the_race_surely():
    locked = margin.Race(mu_a=1000, mu_b=1050, sigma_a=20, sigma_b=20, rho=1)
    assert locked.sigma_d == 0
    assert margin.probability(locked) == 1


@pytest.mark.parametrize("mu_b", [1000, 950])
def test_no_mean_margin_has_no_probability(mu_b):
    with pytest.raises(margin.MarginError, match="mu_D > 0"):
        margin.probability(margin.Race(mu_a=1000, mu_b=mu_b, sigma_a=10, sigma_b=10, rho=0.5))


def test_eq_3_without_a_solution_fails():
    with pytest.raises(margin.MarginError, match="V_B"):
        margin.required_margin(margin.Race(mu_a=1000, mu_b=1100, sigma_a=10, sigma_b=400, rho=0.5))


# b has the smaller margin, c the larger criterion
POINTS = [("b", 1000, 1100, 110), ("c", 3000, 3250, 156)]


@pytest.mark.parametrize("order", [1, -1])
def test_the_critical_point_has_the_largest_criterion(order):
    points = [(name, mu_a, mu_b) for name, mu_a, mu_b, _ in POINTS[::order]]
    name, value = margin.critical_point(points)
    assert name == "c"
    assert value == pytest.approx(156)


@pytest.mark.parametrize("order", [1, -1])
def test_the_critical_point_of_three(order):
    points = [("tt", 1000, 1200), ("ss_cold", 1700, 1760), ("ff_hot", 700, 800)][::order]
    assert margin.critical_point(points) == ("ss_cold", pytest.approx(1700 * 1760 / 60 ** 2))


@pytest.mark.parametrize("points", [
    [],
    [("tt", 1000, 1200), ("ss_cold", 1700, 1700)],
    [("ss_cold", 1700, 1650), ("tt", 1000, 1200)],
])
def test_a_critical_point_without_a_won_race_fails(points):
    with pytest.raises(margin.MarginError):
        margin.critical_point(points)


def test_a_table_in_any_column_order_and_spacing():
    for case in ("margin_good.csv", "margin_reordered.txt"):
        with open(f"{CASES}/{case}") as stream:
            assert margin.read_table(stream.read()) == (PATH_A, PATH_B)


@pytest.mark.parametrize("case, message", [
    ("margin_empty.csv", "no header"),
    ("margin_no_column.csv", "no path_b_ps column"),
    ("margin_text.csv", "line 3: path_b_ps = 'failed'"),
    ("margin_short_row.csv", "line 3: 2 fields"),
])
def test_a_garbled_table_fails(case, message):
    with open(f"{CASES}/{case}") as stream:
        with pytest.raises(margin.MarginError, match=message):
            margin.read_table(stream.read(), case)


@pytest.mark.parametrize("path_a, path_b, message", [
    ([], [], "0 samples"),
    ([1000], [1100], "1 samples"),
    ([1000, 1010, 990], [1100, 1110], "3 path A delays against 2"),
    ([1000, "x", 990], [1100, 1110, 1090], "sample 2"),
    ([1000, math.nan, 990], [1100, 1110, 1090], "sample 2"),
    ([1000, 1000, 1000], [1100, 1110, 1090], "no spread"),
])
def test_too_few_or_garbled_samples_fail(path_a, path_b, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.Race.from_samples(path_a, path_b)


def test_the_command_prints_every_figure(capsys):
    assert margin.main([f"{CASES}/margin_good.csv"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 12
    assert "margin_mean_ps = 100.0" in lines
    assert "sigma_d_ps = 16.1" in lines


@pytest.mark.parametrize("case", ["margin_empty.csv", "margin_header_only.csv", "margin_one.csv", "margin_missing.csv"])
def test_the_command_fails_on_a_bad_table(case, capsys):
    assert margin.main([f"{CASES}/{case}"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("vicrep.margin: ")


def test_the_command_fails_on_a_lost_race_after_the_margins(capsys):
    assert margin.main([f"{CASES}/margin_swapped.csv"]) == 1
    captured = capsys.readouterr()
    assert "margin_mean_ps = -100.0" in captured.out
    assert "probability" not in captured.out
    assert "mu_D > 0" in captured.err


HEADER = """* ss_cold
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /pdk/continuous/models_fet.spice
.option seed=1 reltol=1e-3
.temp -20
"""

SPLIT = """vicrep split
.include spice/readpath.spice
.include benches/iadj.inc
.end
"""


def test_a_sample_switches_mismatch_on_at_its_seed():
    text = margin_bench.sample_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ".option seed=17 reltol=1e-3" in text.splitlines()
    assert "MC_MM_SWITCH=0" not in text and "seed=1 " not in text


@pytest.mark.parametrize("header", [
    HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
    HEADER.replace("seed=1 ", ""),
    HEADER + ".option seed=2\n",
])
def test_a_header_without_one_switch_and_one_seed_fails(header):
    with pytest.raises(trim.SimulationError):
        margin_bench.sample_header(header, 3)


def test_the_sample_deck_keeps_the_band_code():
    lines = margin_bench.sample_deck(SPLIT, HEADER, 4, "/run/cells.spice", "/project").splitlines()
    assert lines[0] == "vicrep split, mismatch sample 4"
    assert lines[-4:] == [
        ".include /run/cells.spice",
        ".include /project/spice/readpath.spice",
        ".include /project/benches/iadj.inc",
        ".end",
    ]


def test_both_paths_are_read_from_a_sample_log():
    figures = trim.read_figures(f"{CASES}/margin_sample_good.log", margin_bench.FIGURES)
    assert figures == {"path_a_ps": pytest.approx(1706.89), "path_b_ps": pytest.approx(1736.66)}


@pytest.mark.parametrize("log", ["margin_sample_no_split.log", "margin_sample_truncated.log"])
def test_a_sample_log_without_both_paths_fails(log):
    with pytest.raises(trim.SimulationError):
        trim.read_figures(f"{CASES}/{log}", margin_bench.FIGURES)


def test_a_failed_sample_run_fails(tmp_path):
    with pytest.raises(trim.SimulationError):
        margin_bench.simulate(5, SPLIT, HEADER, "n", "/project", str(tmp_path), command=("false",))


def bench_folder(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_SEED", "")


def test_the_bench_runs_fifty_seeds_and_prints_the_margins(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path, monkeypatch)
    seeds = []

    def simulate(seed, *arguments):
        seeds.append(seed)
        return PATH_A[seed % 5], PATH_B[seed % 5]

    monkeypatch.setattr(margin_bench, "simulate", simulate)
    assert margin_bench.main() == 0
    assert seeds == list(range(1, 51))
    printed = capsys.readouterr().out
    assert "margin_mean_ps = 100.0" in printed.splitlines()
    with open(tmp_path / margin_bench.TABLE) as stream:
        assert margin.read_table(stream.read()) == ([PATH_A[seed % 5] for seed in seeds], [PATH_B[seed % 5] for seed in seeds])


def test_one_failed_sample_fails_the_bench(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path, monkeypatch)

    def simulate(seed, *arguments):
        if seed == 37:
            raise trim.SimulationError("sample_37.log: 0 path_a_ps lines, not one")
        return PATH_A[seed % 5], PATH_B[seed % 5]

    monkeypatch.setattr(margin_bench, "simulate", simulate)
    assert margin_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sample_37" in captured.err


def test_a_sampled_run_of_the_bench_fails(tmp_path, monkeypatch):
    bench_folder(tmp_path, monkeypatch)
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setattr(margin_bench, "simulate", lambda seed, *arguments: (PATH_A[seed % 5], PATH_B[seed % 5]))
    assert margin_bench.main() == 1
