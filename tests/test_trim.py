import pytest

from vicrep import trim

CASES = "tests/cases"

# at 1.8 V the window is 180 to 300 mV, at 1.62 V 162 to 300 mV
SPLIT = """vicrep split
.include spice/readpath.spice
.include benches/iadj.inc
viadj1 iadj1 0 {iadj1}
.end
"""


def test_the_window_follows_vdd():
    assert trim.window(1.8) == pytest.approx((180, 300))
    assert trim.window(1.62) == pytest.approx((162, 300))


def test_the_critical_corner_raises_both_edges_to_the_split_row(monkeypatch):
    monkeypatch.setattr(trim, "SPLIT_SIGMA_MV", 50.0)
    assert trim.window(1.62, critical=True) == pytest.approx((250, 388))
    monkeypatch.setattr(trim, "SPLIT_SIGMA_MV", 10.0)
    assert trim.window(1.62, critical=True) == pytest.approx((162, 300))


def test_a_split_that_holds_the_row_only_when_raised(monkeypatch):
    monkeypatch.setattr(trim, "SPLIT_SIGMA_MV", 56.0)
    splits = {0: 420, 1: 345, 3: 318, 7: 312, 15: 303}
    assert trim.choose(splits, 1.62)[1] < 0
    assert trim.choose(splits, 1.62, critical=True) == (3, pytest.approx(44))


def test_the_only_code_with_room_both_ways_is_chosen():
    splits = {0: 700, 1: 420, 3: 290, 7: 250, 15: 185}
    assert dict(trim.figures(splits, 1.8)) == {
        "trim_code": 7,
        "split_mv": 250,
        "split_fewer_mv": 290,
        "split_more_mv": 185,
        "window_room_mv": 5,
        "split_code0_mv": 700,
        "split_code1_mv": 420,
        "split_code3_mv": 290,
        "split_code7_mv": 250,
        "split_code15_mv": 185,
    }


@pytest.mark.parametrize("splits, code, margin", [
    ({0: 600, 1: 295, 3: 262, 7: 250, 15: 190}, 7, 10),
    ({0: 600, 1: 280, 3: 245, 7: 215, 15: 190}, 3, 20),
])
def test_the_code_nearest_the_middle_wins(splits, code, margin):
    assert trim.choose(splits, 1.8) == (code, pytest.approx(margin))


@pytest.mark.parametrize("splits, code, margin", [
    ({0: 800, 1: 500, 3: 380, 7: 320, 15: 290}, 7, -80),
    ({0: 310, 1: 250, 3: 170, 7: 120, 15: 100}, 1, -10),
])
def test_without_room_the_code_with_most_room_wins(splits, code, margin):
    assert trim.choose(splits, 1.62) == (code, pytest.approx(margin))


def test_an_end_code_is_never_chosen():
    assert trim.choose({0: 240, 1: 400, 3: 420, 7: 450, 15: 500}, 1.8)[0] == 1


def test_the_deck_sets_the_code_under_test():
    text = trim.deck(SPLIT, 3, "/run/header.spice", "/run/cells.spice", "/project")
    assert text.splitlines() == [
        "vicrep split, IADJ 0011",
        ".include /run/header.spice",
        ".include /run/cells.spice",
        ".include /project/spice/readpath.spice",
        ".param iadj1 = {vdd}",
        ".param iadj2 = {vdd}",
        ".param iadj3 = 0",
        ".param iadj4 = 0",
        "viadj1 iadj1 0 {iadj1}",
        ".end",
    ]


def test_a_split_deck_without_the_iadj_include_is_refused():
    with pytest.raises(trim.SimulationError):
        trim.deck(SPLIT.replace("benches/iadj.inc", "benches/other.inc"), 3, "h", "n", "/project")


def test_the_split_is_read_past_a_failed_measure_it_does_not_need():
    assert trim.read_split(f"{CASES}/trim_good.log") == pytest.approx(190.274)


@pytest.mark.parametrize("log", ["trim_failed.log", "trim_garbled.log", "trim_truncated.log", "trim_aborted.log", "trim_missing.log"])
def test_a_log_without_a_clean_split_fails(log):
    with pytest.raises(trim.SimulationError):
        trim.read_split(f"{CASES}/{log}")


def test_a_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(trim.SimulationError):
        trim.simulate(3, SPLIT, "h", "n", "/project", str(tmp_path), command=("false",))


IADJ = """.param iadj_code_low = 7
.param iadj_code_mid = 3
.param iadj_code_high = 15
"""


@pytest.mark.parametrize("vdd, code", [(1.62, 7), (1.7399, 7), (1.74, 3), (1.8, 3)])
def test_the_band_code_follows_vdd(vdd, code):
    assert trim.band_code(IADJ, vdd) == code


@pytest.mark.parametrize("text", [IADJ, IADJ.replace("low", "lo"), IADJ + ".param iadj_code_low = 3\n"])
def test_a_band_code_without_room_or_missing_or_twice_fails(text):
    with pytest.raises(trim.SimulationError):
        trim.band_code(text, 1.98 if text == IADJ else 1.62)


def test_the_band_code_room_is_printed_beside_the_best_code():
    splits = {0: 700, 1: 420, 3: 290, 7: 250, 15: 185}
    result = dict(trim.figures(splits, 1.8, band=3))
    assert (result["trim_code"], result["band_code"], result["band_room_mv"]) == (7, 3, -120)
