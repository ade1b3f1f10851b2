# ------------------------------------------------------------------------------
# test_spice.py    ngspice runs and raw files
# ------------------------------------------------------------------------------

import os

import pytest

from navolt.spice import SpiceError, read_raw, run_deck, worker_pool

DECK = """navolt raw test
v1 a 0 1
r1 a 0 1k
.control
set filetype=binary
set appendwrite
op
write out.raw
.endc
.end
"""


def test_a_rerun_does_not_append_to_an_earlier_raw(tmp_path):
    run_deck(DECK, tmp_path)
    run_deck(DECK, tmp_path)
    assert len(read_raw(tmp_path / "out.raw")) == 1


def test_a_failing_deck_fails(tmp_path):
    with pytest.raises(SpiceError):
        run_deck(DECK.replace("r1 a 0 1k", "x1 a 0 no_such_cell"), tmp_path)


def test_missing_or_cut_raw_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        read_raw(tmp_path / "absent.raw")
    run_deck(DECK, tmp_path)
    data = (tmp_path / "out.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-4])
    with pytest.raises(SpiceError):
        read_raw(tmp_path / "cut.raw")


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nPlotname: op\nFlags: real\nNo. Variables: two\nNo. Points: 1\n")
    with pytest.raises(SpiceError):
        read_raw(path)


def test_two_plots_are_read_with_their_own_values(tmp_path):
    deck = DECK.replace("op\nwrite out.raw", "op\nwrite out.raw\nalter v1 dc = 2.5\nop\nwrite out.raw")
    run_deck(deck, tmp_path)
    plots = read_raw(tmp_path / "out.raw")
    assert [float(plot["vectors"]["v(a)"][0]) for plot in plots] == [1.0, 2.5]
    assert [float(plot["vectors"]["i(v1)"][0]) for plot in plots] == pytest.approx([-1e-3, -2.5e-3], rel=1e-6, abs=0)


def test_an_ascii_raw_file_fails_by_name(tmp_path):
    run_deck(DECK.replace("filetype=binary", "filetype=ascii"), tmp_path)
    with pytest.raises(SpiceError, match="ascii"):
        read_raw(tmp_path / "out.raw")


# ==============================================================================
# Worker pool
# ==============================================================================

SEEN = {}


def note_worker(label):
    SEEN["label"] = label


def square(value):
    return value * value, SEEN.get("label")


def die(value):
    os._exit(3)


@pytest.mark.parametrize("workers", [1, 2])
def test_the_pool_keeps_the_order_of_its_jobs_and_runs_the_initializer(workers):
    SEEN.clear()
    with worker_pool(workers, note_worker, ("ready",)) as mapped:
        assert mapped(square, [3, 1, 2]) == [(9, "ready"), (1, "ready"), (4, "ready")]


def test_a_worker_that_dies_fails_the_map():
    with worker_pool(2) as mapped:
        with pytest.raises(SpiceError, match="an ngspice worker died"):
            mapped(die, [1, 2])
