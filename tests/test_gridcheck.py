# ------------------------------------------------------------------------------
# test_gridcheck.py    top load of a written library
# ------------------------------------------------------------------------------

import pytest

from navolt.cli import main
from navolt.library.refine import GridCheckError, check_top_loads, top_load_transition

TEMPLATE = """library ("test") {{
    cell ("cell_a") {{
        pin ("Y") {{
            direction : output;
            timing () {{
                related_pin : "A";
                rise_transition ("t") {{
                    index_1 ("0.005, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.01, {rise}", "0.02, 1.6");
                }}
                fall_transition ("t") {{
                    index_1 ("0.005, 1.5");
                    index_2 ("0.0005, 0.18");
                    values ("0.01, {fall}", "0.02, 1.7");
                }}
            }}
        }}
    }}
}}
"""


def write(tmp_path, rise, fall, name="cell.lib"):
    path = tmp_path / name
    path.write_text(TEMPLATE.format(rise=rise, fall=fall))
    return path


@pytest.mark.parametrize("worst, failures", [
    (1.6499, 0), (1.6501, 1), (1.3501, 0), (1.3499, 1), (1.5, 0),
])
def test_limit_of_ten_percent(tmp_path, worst, failures):
    assert check_top_loads([write(tmp_path, worst, 0.4)], log=lambda _: None) == failures


@pytest.mark.parametrize("rise, fall", [(1.7, 0.4), (0.4, 1.7)])
def test_worst_edge_is_taken_in_either_order(tmp_path, rise, fall):
    found = top_load_transition(write(tmp_path, rise, fall).read_text())
    assert found["cell_a"] == pytest.approx(1.7e-9, rel=1e-6, abs=0)
    assert check_top_loads([write(tmp_path, rise, fall)], log=lambda _: None) == 1


def test_corner_is_fastest_slew_and_top_load(tmp_path):
    # the slow-slew row holds 1.6 and 1.7 ns, which must not count
    found = top_load_transition(write(tmp_path, 1.45, 1.2).read_text())
    assert found["cell_a"] == pytest.approx(1.45e-9, rel=1e-6, abs=0)


def test_garbled_library_fails(tmp_path):
    with pytest.raises(GridCheckError):
        top_load_transition("library (x) { cell (y) { pin (Y) { timing (", "garbled")


def test_cell_without_transition_fails():
    with pytest.raises(GridCheckError, match="no transition table"):
        top_load_transition('library ("t") { cell ("c") { pin ("Y") { direction : output; } } }')


def test_missing_library_fails_on_the_command_line(tmp_path, capsys):
    assert main(["check-grid", str(tmp_path / "absent.lib")]) == 1
    assert "FAIL" in capsys.readouterr().out
