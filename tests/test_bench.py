# ------------------------------------------------------------------------------
# test_bench.py    figures of make bench
# ------------------------------------------------------------------------------

import resource
import time

import pytest

from navolt.bench import BenchError, account_figure, positive
from navolt.spice import run_deck

DECK = """navolt bench account test
v1 a 0 pulse(0 1 0 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 10f
.control
tran 1p %s
rusage trantime tranpoints
.endc
.end
"""
ACCOUNT = "Transient analysis time = 0.0587\n\nTransient timepoints = 8058\n"


def test_the_account_of_an_ngspice_run_gives_positive_figures(tmp_path):
    stdout = run_deck(DECK % "20n", tmp_path)
    assert account_figure(stdout, "Transient analysis time") > 0.0
    assert account_figure(stdout, "Transient timepoints") >= 20e-9 / 1e-12 / 2


def test_the_analysis_time_lies_between_the_process_and_wall_times(tmp_path):
    # a second measure of the same run, to catch a unit or field mix-up
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.perf_counter()
    stdout = run_deck(DECK % "100n", tmp_path)
    wall = time.perf_counter() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    process = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    seconds = account_figure(stdout, "Transient analysis time")
    assert 0.5 * process <= seconds <= wall, (process, seconds, wall)


def test_a_figure_is_read_from_its_own_line():
    assert account_figure(ACCOUNT, "Transient analysis time") == pytest.approx(0.0587, rel=1e-6, abs=0)
    assert account_figure(ACCOUNT, "Transient timepoints") == 8058


@pytest.mark.parametrize("text, match", [
    ("Transient timepoints = 8058\n", "0 lines"),
    (ACCOUNT + ACCOUNT, "2 lines"),
    ("Transient analysis time = fast\n", "not a number"),
    ("Transient analysis time = 0\n", "cannot be"),
    ("Transient analysis time = -0.2782\n", "cannot be"),
    ("Transient analysis time = nan\n", "cannot be"),
])
def test_a_missing_garbled_or_impossible_account_fails(text, match):
    with pytest.raises(BenchError, match=match):
        account_figure(text, "Transient analysis time")


@pytest.mark.parametrize("value", [0.0, -1e-6, float("nan"), float("inf")])
def test_a_navolt_time_that_cannot_be_fails_by_name(value):
    with pytest.raises(BenchError, match="navolt solve time"):
        positive("navolt solve time", value)
    assert positive("navolt solve time", 1e-6) == 1e-6
