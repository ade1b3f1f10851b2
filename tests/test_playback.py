# ------------------------------------------------------------------------------
# test_playback.py    ECSM playback bench, hand check and one ngspice case
# ------------------------------------------------------------------------------

import json
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from navolt.cli import cell_list
from navolt.library import playback
from navolt.library.playback import Figure, Outcome, PlaybackError
from navolt.pending import read_rows
from navolt.spice import SpiceError
from navolt.stage import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "playback"
HAND = CASES / "hand.lib"
INVERTER = CASES / "inv_1.lib"

RECEIVER = '[inv_1]\ncell = "inv_1"\npin  = "A"\nside = {}\nload = 5.0\n'


def figure(playback_ps, reference_ps, kind="downstream delay"):
    return Figure("case", "inv_1", "A->Y", "rise", kind, reference_ps * 1e-12, playback_ps * 1e-12)


def hand_cases(tmp_path, header, library=HAND, edit=None):
    """Both cases of inv_1 from a library, with inv_1 A as its own receiver."""
    folder = tmp_path / "lib"
    folder.mkdir(exist_ok=True)
    text = library.read_text()
    (folder / "inv_1.lib").write_text(edit(text) if edit else text)
    receivers = tmp_path / "receivers.toml"
    receivers.write_text(RECEIVER)
    found = playback.read_receivers(["inv_1"], folder, receivers)
    return playback.sample_cases(["inv_1"], header, found, folder), found


# ==============================================================================
# Bound and worst case
# ==============================================================================

@pytest.mark.parametrize("playback_ps, passed", [(105.01, False), (104.99, True), (94.99, False), (95.01, True)])
def test_five_percent_bound(playback_ps, passed):
    assert figure(playback_ps, 100.0).passed is passed


@pytest.mark.parametrize("playback_ps, passed", [(22.01, False), (21.99, True), (17.99, False), (18.01, True)])
def test_two_picosecond_floor(playback_ps, passed):
    assert figure(playback_ps, 20.0).passed is passed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figure_whatever_the_order(tmp_path, header, order):
    cases, _ = hand_cases(tmp_path, header)
    outcomes = [Outcome(cases[0], [figure(101.0, 100.0), figure(12.9, 10.0, "receiver slew")][::order]),
                Outcome(cases[1], [figure(96.0, 100.0), figure(63.0, 60.0, "driver delay")][::order])][::order]
    summary, = playback.summarise(outcomes)
    assert summary.worst.reference == pytest.approx(10e-12, rel=1e-9, abs=0)
    assert not summary.passed
    lines = playback.worst_lines(outcomes)
    assert "reference 10.00 ps" in lines[1] and "reference 60.00 ps" in lines[2]
    failing = playback.report(playback.summarise(outcomes), log=lambda line: None)
    assert len(failing) == 1 and "receiver slew: reference 10.00 ps" in failing[0]


# ==============================================================================
# Sample and receivers
# ==============================================================================

def test_sample_rule_starts_light_and_covers_the_grid():
    assert playback.sample_point(0, 2, 12, 8) == (0, 0)
    assert playback.sample_point(1, 2, 12, 8) == (6, 4)
    points = [playback.sample_point(number, 42, 15, 10) for number in range(42)]
    assert points[0] == (0, 0)
    assert {slew for slew, _ in points} == set(range(15))
    assert {load for _, load in points} == set(range(10))


def test_every_characterised_cell_has_a_receiver():
    data = tomllib.loads(playback.RECEIVERS.read_text())
    assert sorted(data) == sorted(cell_list("characterised"))
    assert (data["buf_8"]["cell"], data["buf_8"]["pin"]) == ("a221oi_1", "C1")


def test_receiver_that_is_not_an_arc_fails(tmp_path):
    shutil.copy(HAND, tmp_path / "inv_1.lib")
    path = tmp_path / "receivers.toml"
    path.write_text(RECEIVER.replace("side = {}", "side = { B = 1 }"))
    with pytest.raises(PlaybackError, match="not one sensitised arc"):
        playback.read_receivers(["inv_1"], tmp_path, path)


# ==============================================================================
# Hand check of the played waveform
# ==============================================================================

def member_values(text, source, number):
    found = re.findall(rf"^alter @{source}\[pwl\] = \[ ([^\]]*) \]$", text, re.MULTILINE)
    values = np.array([float(word) for word in found[number].split()])
    return values[0::2], values[1::2]


# Ramps start at LEAD (20 ps). Input fall at 10 ps: 16.67 ps from rail to rail, 50 % after
# 8.33 ps. Input rise at 100 ps: 166.67 ps, 50 % after 83.33 ps.
RISE_INPUT = 20e-12 + 10e-12 / 0.6 / 2
FALL_INPUT = 20e-12 + 100e-12 / 0.6 / 2

# ecsm_waveform (0) of rise_transition. 1 % to 5 % in 2 ps reaches 0 V 0.5 ps before 1 %; 95 %
# to 99 % in 18 ps reaches 1.8 V 4.5 ps after 99 %.
RISE_TIMES = [39.5, 40, 42, 44, 47, 50, 52, 54, 56, 59, 62, 66, 75, 93, 97.5]
RISE_VOLTS = [0, 0.018, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71, 1.782, 1.8]

# ecsm_waveform (3) of fall_transition. 99 % to 95 % in 4 ps reaches 1.8 V 1 ps before 99 %;
# 5 % to 1 % in 40 ps reaches 0 V 10 ps after 1 %.
FALL_TIMES = [99, 100, 104, 108, 116, 122, 128, 134, 140, 147, 156, 170, 185, 225, 235]
FALL_VOLTS = RISE_VOLTS[::-1]


def test_played_waveform_against_the_liberty_values(tmp_path, header):
    cases, receivers = hand_cases(tmp_path, header)
    assert [(case.edge, case.point) for case in cases] == [("rise", (0, 0)), ("fall", (1, 1))]
    bench = playback.bench_of(cases[0].cell, receivers[cases[0].cell])
    text = playback.deck_text(bench, cases, header)

    for number, input_time, times, volts in ((0, RISE_INPUT, RISE_TIMES, RISE_VOLTS),
                                             (1, FALL_INPUT, FALL_TIMES, FALL_VOLTS)):
        played_times, played_volts = member_values(text, "vplay", number)
        assert played_times == pytest.approx(input_time + np.array(times) * 1e-12, rel=0, abs=1e-16)
        assert played_volts == pytest.approx(volts, rel=0, abs=1e-9)

    ramp_times, ramp_volts = member_values(text, "vin_a", 0)
    assert ramp_times == pytest.approx([20e-12, 20e-12 + 10e-12 / 0.6], rel=0, abs=1e-16)
    assert ramp_volts == pytest.approx([1.8, 0.0], rel=0, abs=0)
    ramp_times, ramp_volts = member_values(text, "vin_a", 1)
    assert ramp_times == pytest.approx([20e-12, 20e-12 + 100e-12 / 0.6], rel=0, abs=1e-16)
    assert ramp_volts == pytest.approx([0.0, 1.8], rel=0, abs=0)
    assert re.findall(r"^alter cload_y (\S+)$", text, re.MULTILINE) == ["1.000000e-15", "1.000000e-14"]


def test_playback_deck_keeps_the_kit_corner(tmp_path, header):
    cases, receivers = hand_cases(tmp_path, header)
    text = playback.deck_text(playback.bench_of(cases[0].cell, receivers[cases[0].cell]), cases, header)
    assert text.splitlines()[0] == "navolt ECSM playback transient"
    assert re.findall(r"^\.temp\s+(\S+)$", text, re.MULTILINE) == [f"{header.temperature:g}"]
    control = text[text.index(".control"):text.index(".endc")]
    assert "set num_threads=1" in control and len(re.findall(r"^tran ", control, re.MULTILINE)) == 2
    assert "ecopy_y ref_y_a 0 drv_y 0 1" in text


# ==============================================================================
# Figures from hand-made waves
# ==============================================================================

def waves_of(case, shift=0.0, downstream=35e-12, fall=50e-12):
    """Both halves as ngspice would give them if the reference driver followed the written
    waveform and the receiver output fell over `fall`, centred `downstream` after its input."""
    times, volts = case.played
    start, end = volts[0], volts[-1]
    driver = (np.concatenate([[0.0], times, [2e-9]]), np.concatenate([[start], volts, [end]]))
    played = (driver[0] + np.array([0.0] + [shift] * len(times) + [0.0]), driver[1])

    def receiver(wave):
        middle = measure.crossing(*wave, 0.9, case.edge) + downstream
        return np.array([0.0, middle - fall / 2, middle + fall / 2, 2e-9]), np.array([1.8, 1.8, 0.0, 0.0])

    return {"driver Y": driver, "reference in Y": driver, "reference out Y": receiver(driver),
            "played": played, "playback out": receiver(played)}


def test_figures_against_hand_values(tmp_path, header):
    cases, _ = hand_cases(tmp_path, header)
    outcome = playback.compare_case(cases[0], waves_of(cases[0]), header)
    assert outcome.passed and not outcome.failure
    found = {item.kind: (item.reference, item.playback) for item in outcome.figures}

    # the waveform passes 50 % at 54 ps; the receiver falls from 80 % to 20 % in 0.6 of 50 ps
    assert found["driver delay"] == pytest.approx((54e-12, 54e-12), rel=0, abs=1e-16)
    assert found["downstream delay"] == pytest.approx((35e-12, 35e-12), rel=0, abs=1e-16)
    assert found["receiver slew"] == pytest.approx((30e-12, 30e-12), rel=0, abs=1e-16)

    # hand.lib passes 20 % at 47 ps and 80 % at 62 ps
    assert found["driver slew"] == pytest.approx((15e-12, 15e-12), rel=0, abs=1e-16)


def squeezed(case, factor):
    """The played waveform with every time scaled by factor about its 50 % crossing."""
    times, volts = case.played
    middle = measure.crossing(times, volts, 0.9, case.edge)
    return middle + (times - middle) * factor, volts


@pytest.mark.parametrize("factor, passed", [(0.86, False), (0.87, True), (1.14, False), (1.13, True)])
def test_waveform_squeezed_in_time_fails_on_the_driver_slew(tmp_path, header, factor, passed):
    # a 15 ps slew has the 2 ps floor, so a squeeze or stretch by more than 13.3 % fails
    cases, _ = hand_cases(tmp_path, header)
    waves = waves_of(cases[0])
    waves["played"] = squeezed(cases[0], factor)
    outcome = playback.compare_case(cases[0], waves, header)
    shares = {item.kind: item.share for item in outcome.figures}
    assert shares["driver slew"] == pytest.approx(15e-12 * (factor - 1.0) / 2e-12, rel=1e-6, abs=0)
    assert shares["driver delay"] == pytest.approx(0.0, rel=0, abs=1e-6)
    assert outcome.passed is passed


@pytest.mark.parametrize("shift, passed", [(2.75e-12, False), (2.65e-12, True), (-2.75e-12, False)])
def test_waveform_shifted_in_time_fails_on_the_driver_delay(tmp_path, header, shift, passed):
    # the bound on a 54 ps driver delay is 2.7 ps; the downstream delay cannot see a shift
    cases, _ = hand_cases(tmp_path, header)
    outcome = playback.compare_case(cases[0], waves_of(cases[0], shift=shift), header)
    assert outcome.passed is passed
    shares = {item.kind: item.share for item in outcome.figures}
    assert shares["driver delay"] == pytest.approx(shift / 2.7e-12, rel=1e-6, abs=0)
    assert shares["downstream delay"] == pytest.approx(0.0, rel=0, abs=1e-6)


def test_receiver_output_that_never_switches_fails(tmp_path, header):
    cases, _ = hand_cases(tmp_path, header)
    waves = waves_of(cases[0])
    waves["playback out"] = (np.array([0.0, 2e-9]), np.array([1.8, 1.8]))
    outcome = playback.compare_case(cases[0], waves, header)
    assert not outcome.passed and "playback receiver output passes" in outcome.failure


# ==============================================================================
# Missing and garbled inputs
# ==============================================================================

def drop_level(text):
    """ecsm_waveform (0) of rise_transition without its 10 % level."""
    levels = "0.018, 0.09, 0.18, 0.36"
    text = text.replace(levels, "0.018, 0.09, 0.36", 1)
    return text.replace("0.040, 0.042, 0.044, 0.047", "0.040, 0.042, 0.047", 1)


def test_missing_level_fails(tmp_path, header):
    with pytest.raises(PlaybackError, match=r"are not the 13 levels of a rise"):
        hand_cases(tmp_path, header, edit=drop_level)


def test_garbled_waveform_group_fails(tmp_path, header):
    with pytest.raises(PlaybackError, match="not a number"):
        hand_cases(tmp_path, header, edit=lambda text: text.replace("0.047, 0.050", "0.047, 0.0x50", 1))


def test_missing_waveform_group_fails(tmp_path, header):
    edit = lambda text: text.replace("ecsm_waveform (3)", "ecsm_waveform_x (3)", 1)
    with pytest.raises(PlaybackError, match="no ecsm_waveform"):
        hand_cases(tmp_path, header, edit=edit)


def test_missing_ngspice_output_fails(tmp_path, header, monkeypatch):
    cases, receivers = hand_cases(tmp_path, header)
    monkeypatch.setattr(playback, "run_deck", lambda text, folder, name="run": "")
    bench = playback.bench_of(cases[0].cell, receivers[cases[0].cell])
    waves = playback.run_set(bench, cases, header, tmp_path / "run", "empty")
    outcomes = [playback.compare_case(case, wave, header) for case, wave in zip(cases, waves)]
    assert [outcome.passed for outcome in outcomes] == [False, False]
    assert "member 1 wrote no transient" in outcomes[1].failure
    failing = playback.report(playback.summarise(outcomes), log=lambda line: None)
    assert len(failing) == 1 and "wrote no transient" in failing[0]


def test_ngspice_failure_fails_every_case_of_the_set(tmp_path, header, monkeypatch):
    cases, receivers = hand_cases(tmp_path, header)

    def failed(text, folder, name="run"):
        raise SpiceError("ngspice failed on empty.sp (exit 1)")

    monkeypatch.setattr(playback, "run_deck", failed)
    bench = playback.bench_of(cases[0].cell, receivers[cases[0].cell])
    waves = playback.run_set(bench, cases, header, tmp_path / "run", "empty")
    assert all(isinstance(wave, str) and "exit 1" in wave for wave in waves)


# ==============================================================================
# Listed arcs and the written report
# ==============================================================================

def test_listed_arc_is_reported_and_a_stale_row_fails(tmp_path, header):
    cases, _ = hand_cases(tmp_path, header)
    pending = tmp_path / "pending"
    pending.write_text("arc:sky130_fd_sc_hd__inv_1:A->Y    playback downstream delay 6.1 %\n"
                       "arc:sky130_fd_sc_hd__inv_1:A->Y[B=1]    stage-bench 5.2 %\n")
    listed = playback.listed_arcs(read_rows(pending))
    assert listed == {("sky130_fd_sc_hd__inv_1", "A->Y")}

    missing = [Outcome(case, [figure(106.0, 100.0)]) for case in cases]
    assert playback.report(playback.summarise(missing, listed), log=lambda line: None) == []
    passing = [Outcome(case, [figure(101.0, 100.0)]) for case in cases]
    failing = playback.report(playback.summarise(passing, listed), log=lambda line: None)
    assert failing == ["inv_1 A->Y passes but stands in signoff/pending (stale row)"]


def test_written_report_holds_every_case(tmp_path, header):
    cases, _ = hand_cases(tmp_path, header)
    outcomes = [Outcome(cases[0], [figure(101.0, 100.0), figure(10.5, 10.0)]), Outcome(cases[1], failure="ngspice: x")]
    path = tmp_path / "report.json"
    playback.write_report(path, "FAIL", playback.report_rows(outcomes))
    data = json.loads(path.read_text())
    assert data["verdict"] == "FAIL"
    rows = [(row["cell"], row["arc"], row["edge"], row["worst_share"], row["passed"]) for row in data["results"]]
    assert rows == [("inv_1", "A->Y", "rise", 0.25, True), ("inv_1", "A->Y", "fall", None, False)]


# ==============================================================================
# One case in ngspice
# ==============================================================================

def test_inverter_waveform_played_back_in_ngspice(tmp_path, header):
    cases, receivers = hand_cases(tmp_path, header, library=INVERTER)
    case = cases[0]
    assert (case.edge, case.slew, case.load) == ("rise", pytest.approx(5e-12, rel=1e-9, abs=0),
                                                 pytest.approx(0.5e-15, rel=1e-9, abs=0))
    bench = playback.bench_of(case.cell, receivers[case.cell])
    waves = playback.run_set(bench, [case], header, tmp_path / "run", "one")
    outcome = playback.compare_case(case, waves[0], header)
    assert not outcome.failure, outcome.failure
    assert outcome.passed, [playback.figure_text(item) for item in outcome.figures]

    # the played wave crosses 50 % where the library's cell_rise puts it (23.3214 ps)
    driver = next(item for item in outcome.figures if item.kind == "driver delay")
    assert driver.playback == pytest.approx(23.3214e-12, rel=0, abs=0.01e-12)


def test_slow_full_adder_edge_runs_past_its_late_corner(tmp_path, header):
    # With a 1 ps maximum step ngspice stopped at 4.46733 ns, the 1.71 V corner of this
    # waveform, with "Timestep too small"
    receivers = tmp_path / "receivers.toml"
    receivers.write_text('[fa_1]\ncell = "nor3_4"\npin  = "A"\nside = { B = 0, C = 0 }\nload = 10.0\n')
    found = playback.read_receivers(["fa_1"], CASES, receivers)
    groups = playback.timing_groups(CASES / "fa_1.lib")
    group = next(item for item in groups if item.arc.label == "CIN->SUM[A=1,B=1]")
    waveforms = playback.read_waveforms(CASES / "fa_1.lib")
    key = (group.cell, "SUM", "CIN", group.arc.when, "rise", 1, 1)
    case = playback.place(playback.Case("fa_1-slow", group.cell, group.arc, "rise", float(group.slews[1]),
                                        float(group.loads[1]), (1, 1), waveforms[key], found[group.cell]), header)
    assert case.played[0][-3] == pytest.approx(4.46733e-9, rel=1e-9, abs=0)

    bench = playback.bench_of(case.cell, case.receiver)
    waves = playback.run_set(bench, [case], header, tmp_path / "run", "slow")
    outcome = playback.compare_case(case, waves[0], header)
    assert not outcome.failure, outcome.failure
    assert outcome.passed, [playback.figure_text(item) for item in outcome.figures]
