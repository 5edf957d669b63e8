import pytest

from vicrep import sequencer_bench
from vicrep.sequencer_bench import BenchError, read_figures

CASES = "tests/cases"


def read(name):
    with open(f"{CASES}/{name}") as handle:
        return handle.read()


def test_a_finished_run_gives_its_checks_and_failures():
    assert read_figures(read("sequencer_good.log")) == (2798, 1)


@pytest.mark.parametrize("name, message", [
    ("sequencer_missing.log", "no 'failures = N' line"),
    ("sequencer_garbled.log", "not a count"),
    ("sequencer_twice.log", "printed twice"),
])
def test_a_broken_log_is_refused(name, message):
    with pytest.raises(BenchError, match=message):
        read_figures(read(name))


@pytest.mark.parametrize("log", ["", "checks = 0\nfailures = 0\n", "checks = 3\nfailures = 4\n"])
def test_an_empty_or_impossible_count_is_refused(log):
    with pytest.raises(BenchError):
        read_figures(log)


def test_a_missing_simulator_fails_the_bench(monkeypatch, capsys):
    monkeypatch.setattr(sequencer_bench.shutil, "which", lambda tool: None)
    assert sequencer_bench.main() == 1
    captured = capsys.readouterr()
    assert "iverilog is not on PATH" in captured.err
    assert "failures =" not in captured.out
