# ------------------------------------------------------------------------------
# test_compare.py    two builds of a library, entry by entry
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from navolt import cli
from navolt.library.compare import CompareError, compare, read_tables, report

LIBRARY = """library (check) {{
    delay_model : table_lookup;
    cell (inv) {{
        pin (A) {{
            direction : input;
            capacitance : 0.0024;
        }}
        pin (Y) {{
            direction : output;
            function : "!A";
            timing () {{
                related_pin : "A";
                timing_sense : negative_unate;
{tables}
            }}
        }}
    }}
}}
"""

TABLE = """                {kind} (delay_template) {{
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("{a}, {b}", "{c}, {d}");
                }}"""

# corners that all differ; a large entry judged by its 0.5 %, a small one by 0.5 ps
BASE = {"cell_rise": (0.2, 0.3, 0.4, 0.5), "cell_fall": (0.01, 0.02, 0.03, 0.04),
        "rise_transition": (0.05, 0.06, 0.07, 0.08), "fall_transition": (0.09, 0.1, 0.11, 0.12)}


def write(path, changes=(), kinds=BASE):
    tables = []
    for kind, values in kinds.items():
        values = list(values)
        for changed_kind, index, value in changes:
            if changed_kind == kind:
                values[index] = value
        tables.append(TABLE.format(kind=kind, a=values[0], b=values[1], c=values[2], d=values[3]))
    path.write_text(LIBRARY.format(tables="\n".join(tables)))
    return path


def worst_of(tmp_path, changes):
    before = read_tables(write(tmp_path / "before.lib"))
    after = read_tables(write(tmp_path / "after.lib", changes))
    return {difference.key[-1]: difference for difference in compare(before, after)}


@pytest.mark.parametrize("value, passes", [
    (0.5 * 1.00499, True),     # 0.5 % of 500 ps is 2.5 ps
    (0.5 * 1.00501, False),
    (0.5 * (1.0 - 0.00501), False),
])
def test_a_large_entry_is_judged_by_its_share(tmp_path, value, passes):
    worst = worst_of(tmp_path, [("cell_rise", 3, value)])
    assert (worst["cell_rise"].share <= 1.0) == passes
    assert report(list(worst.values()), log=lambda line: None) == (0 if passes else 1)


@pytest.mark.parametrize("value, passes", [
    (0.01 + 0.000499, True),   # 0.5 ps on a 10 ps entry
    (0.01 + 0.000501, False),
    (0.01 - 0.000501, False),
])
def test_a_small_entry_is_judged_by_its_half_picosecond(tmp_path, value, passes):
    worst = worst_of(tmp_path, [("cell_fall", 0, value)])
    assert (worst["cell_fall"].share <= 1.0) == passes


@pytest.mark.parametrize("order", [(0, 3), (3, 0)])
def test_the_larger_of_two_changes_is_the_worst_in_either_order(tmp_path, order):
    small, large = order
    base = BASE["rise_transition"]
    worst = worst_of(tmp_path, [("rise_transition", small, base[small] * 1.001),
                                ("rise_transition", large, base[large] * 1.004)])
    assert worst["rise_transition"].index == np.unravel_index(large, (2, 2))
    assert worst["rise_transition"].percent == pytest.approx(0.4, rel=1e-6, abs=0)


def test_a_table_on_other_indices_fails(tmp_path):
    before = read_tables(write(tmp_path / "before.lib"))
    (tmp_path / "after.lib").write_text(write(tmp_path / "same.lib").read_text().replace(
        'index_1 ("0.01, 0.1");', 'index_1 ("0.02, 0.2");', 1))
    with pytest.raises(CompareError, match="other indices"):
        compare(before, read_tables(tmp_path / "after.lib"))


def test_a_table_in_one_library_only_fails(tmp_path):
    before = read_tables(write(tmp_path / "before.lib"))
    fewer = {kind: values for kind, values in BASE.items() if kind != "fall_transition"}
    after = read_tables(write(tmp_path / "after.lib", kinds=fewer))
    with pytest.raises(CompareError, match="fall_transition"):
        compare(before, after)


@pytest.mark.parametrize("text, match", [
    ("library (check) { cell (inv) { pin (Y) { timing ( { } } }", "does not parse"),
    (LIBRARY.format(tables=TABLE.format(kind="cell_rise", a="0.1", b="x", c="0.2", d="0.3")), "cell_rise"),
    (LIBRARY.format(tables=TABLE.format(kind="cell_rise", a="0.1", b="nan", c="0.2", d="0.3")), "not a number"),
    ("library (check) { }", "no table"),
])
def test_a_garbled_library_fails(tmp_path, text, match):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(CompareError, match=match):
        read_tables(path)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(CompareError, match="missing"):
        read_tables(tmp_path / "absent.lib")


def test_the_command_fails_on_a_timing_entry_out_of_bounds(tmp_path, capsys):
    write(tmp_path / "before.lib")
    write(tmp_path / "after.lib", [("cell_rise", 0, 0.2 * 1.006)])
    assert cli.main(["compare-libraries", str(tmp_path / "before.lib"), str(tmp_path / "after.lib")]) == 1
    assert "compare-libraries: FAIL, 1 timing tables" in capsys.readouterr().out
    write(tmp_path / "after.lib", [("cell_rise", 0, 0.2 * 1.004)])
    assert cli.main(["compare-libraries", str(tmp_path / "before.lib"), str(tmp_path / "after.lib")]) == 0
