# ------------------------------------------------------------------------------
# test_kit.py    kit paths and Liberty header reading
# ------------------------------------------------------------------------------

import pytest

from navolt import kit
from navolt.kit import HEADER_KEYS, KitError, kit_path, read_header

# rise and fall thresholds differ, so a swapped key shows
HEADER_VALUES = {
    "nom_voltage":                   "1.8",
    "nom_temperature":               "85",
    "nom_process":                   "1",
    "slew_derate_from_library":      "0.5",
    "input_threshold_pct_rise":      "40",
    "input_threshold_pct_fall":      "60",
    "output_threshold_pct_rise":     "45",
    "output_threshold_pct_fall":     "55",
    "slew_lower_threshold_pct_rise": "10",
    "slew_lower_threshold_pct_fall": "30",
    "slew_upper_threshold_pct_rise": "90",
    "slew_upper_threshold_pct_fall": "70",
}


def liberty_text(values=HEADER_VALUES, skip=None):
    lines = ["library (test_lib) {", '  delay_model : "table_lookup" ;']
    lines += [f"  {key} : {value} ;" for key, value in values.items() if key != skip]
    lines += [
        "  cell (test_cell) {",
        "    area : 1.0 ;",
        "  }",
        "}",
    ]
    return "\n".join(lines) + "\n"


def write_liberty(tmp_path, text):
    path = tmp_path / "test.lib"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def kit_header():
    try:
        return read_header()
    except KitError as error:
        pytest.skip(f"kit Liberty not available: {error}")


# ==============================================================================
# Kit header
# ==============================================================================

def test_kit_header(kit_header):
    assert kit_header.source.endswith("sky130_fd_sc_hd__tt_025C_1v80.lib")
    assert kit_header.vdd == 1.8
    assert kit_header.temperature == 25.0
    assert kit_header.slew_derate_from_library == 1.0
    assert kit_header.slew_levels("rise") == (0.2, 0.8)
    assert kit_header.slew_levels("fall") == (0.8, 0.2)
    assert kit_header.delay_level("input", "rise") == 0.5
    assert kit_header.delay_level("output", "fall") == 0.5
    assert kit_header.ramp_time(5e-12, "rise") == pytest.approx(5e-12 / 0.6, rel=1e-12, abs=0)


# ==============================================================================
# Header of a small library
# ==============================================================================

def test_small_header(tmp_path):
    header = read_header(write_liberty(tmp_path, liberty_text()))
    assert header.vdd == 1.8
    assert header.temperature == 85.0
    assert header.delay_level("input", "rise") == 0.4
    assert header.delay_level("input", "fall") == 0.6
    assert header.delay_level("output", "rise") == 0.45
    assert header.delay_level("output", "fall") == 0.55


def test_slew_levels_run_in_the_edge_direction(tmp_path):
    header = read_header(write_liberty(tmp_path, liberty_text()))
    assert header.slew_levels("rise") == (0.1, 0.9)
    assert header.slew_levels("fall") == (0.7, 0.3)
    assert header.slew_span("rise") == pytest.approx(0.8, rel=1e-6, abs=0)
    assert header.slew_span("fall") == pytest.approx(0.4, rel=1e-6, abs=0)
    assert header.ramp_time(8e-12, "rise") == pytest.approx(8e-12 * 0.5 / 0.8, rel=1e-12, abs=0)
    assert header.ramp_time(8e-12, "fall") == pytest.approx(8e-12 * 0.5 / 0.4, rel=1e-12, abs=0)


def test_bad_edge_and_side(tmp_path):
    header = read_header(write_liberty(tmp_path, liberty_text()))
    with pytest.raises(ValueError):
        header.slew_levels("up")
    with pytest.raises(ValueError):
        header.delay_level("inout", "rise")


@pytest.mark.parametrize("key", HEADER_KEYS)
def test_header_missing_a_key(tmp_path, key):
    with pytest.raises(KitError, match=key):
        read_header(write_liberty(tmp_path, liberty_text(skip=key)))


@pytest.mark.parametrize("text", [
    "library (test_lib) {\n  nom_voltage : 1.8 ;\n",
    "this is no Liberty file\n",
    liberty_text().replace("nom_voltage : 1.8 ;", "nom_voltage 1.8 ;"),
    "",
])
def test_garbled_header(tmp_path, text):
    with pytest.raises(KitError):
        read_header(write_liberty(tmp_path, text))


@pytest.mark.parametrize("key, value", [
    ("nom_voltage",                   "high"),
    ("nom_voltage",                   "0"),
    ("slew_derate_from_library",      "0"),
    ("slew_upper_threshold_pct_rise", "5"),
    ("slew_lower_threshold_pct_fall", "0"),
    ("input_threshold_pct_fall",      "100"),
])
def test_header_with_a_bad_value(tmp_path, key, value):
    values = {**HEADER_VALUES, key: value}
    with pytest.raises(KitError):
        read_header(write_liberty(tmp_path, liberty_text(values)))


def test_missing_liberty(tmp_path):
    with pytest.raises(KitError, match="missing"):
        read_header(tmp_path / "absent.lib")


# ==============================================================================
# Kit paths
# ==============================================================================

def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kit_path("libs.ref", kit="nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError):
        kit.model_library()


def test_pdk_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError):
        kit.kit_liberty()
