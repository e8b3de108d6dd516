"""Datasheet characteristics from a values.csv."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "doc"))

import results  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
LIMITS = [
    {"name": "substrate_shift", "figure": "substrate.shift_mv", "max": 0.2, "unit": "mV", "samples": 2},
    {"name": "substrate_shift_stretch", "figure": "substrate.shift_mv", "max": 0.05, "unit": "mV",
     "samples": 2, "stretch": True},
    {"name": "ota1_hold_step_overshoot", "figure": "hold_step.overshoot_pct", "max": 8.76, "unit": "%",
     "corners": ["ff_cold"]},
    {"name": "ota1_gain_over_swing", "figure": "ota1_loop.gain_min_db", "min": 60, "unit": "dB"},
]
FIGURES = [figure for figure in results.CHARACTERISTICS
           if figure[0] in ("substrate.shift_mv", "hold_step.overshoot_pct", "ota1_loop.gain_min_db")]


def write_csv(folder, lines):
    path = folder / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def line_of(lines, parameter):
    return next(line for line in lines if line[0].startswith(parameter))


# Reading values.csv
def test_values_are_read(tmp_path):
    path = write_csv(tmp_path, ["power,tt,0.4541698615,mW,schematic", 'offset_sigma,"tt, sigma of 40 samples",1.04,mV,schematic'])
    rows = results.read_values(path)
    assert [row["row"] for row in rows] == ["power", "offset_sigma"]
    assert rows[0]["value"] == pytest.approx(0.4541698615)
    assert rows[1]["where"] == "tt, sigma of 40 samples"


@pytest.mark.parametrize("text", [
    "row,where,value,unit\npower,tt,0.45,mW\n",
    HEADER + "power,tt,high,mW,schematic\n",
    HEADER + "power,tt,nan,mW,schematic\n",
    HEADER + "power,tt\n",
    HEADER,
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        results.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(OSError):
        results.read_values(tmp_path / "values.csv")


def test_where_gives_corner_and_sample():
    assert results.split_where("ss_hot sample 2") == ("ss_hot", 2)
    assert results.split_where("tt, sigma of 40 samples") == ("tt", None)
    assert results.split_where("ff_cold") == ("ff_cold", None)
    with pytest.raises(ValueError):
        results.split_where("tt sample two")
    with pytest.raises(ValueError):
        results.split_where(" ")


# Least, typical and greatest
@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_and_greatest(tmp_path, order):
    lines = ["substrate_shift,tt sample 1,0.10,mV,schematic", "substrate_shift,tt sample 2,0.30,mV,schematic",
             "substrate_shift,ss_hot sample 1,0.05,mV,schematic", "substrate_shift,ss_hot sample 2,0.40,mV,schematic",
             "substrate_shift_stretch,tt sample 1,0.10,mV,schematic"]
    values = results.read_values(write_csv(tmp_path, lines[:4][::order] + lines[4:]))
    substrate = line_of(results.characteristics(values, LIMITS, FIGURES), "Offset shift")
    assert substrate[1] == "2 corners, 2 mismatch samples each"
    assert substrate[2:5] == ["0.05", "0.2", "0.4"]
    assert substrate[6] == "at most 0.2, goal at most 0.05"
    assert substrate[7] == "extracted integrator1"


def test_single_corner_figure_goes_to_its_limit_column(tmp_path):
    values = results.read_values(write_csv(tmp_path, ["ota1_hold_step_overshoot,ff_cold,0.1504,%,schematic",
                                                      "ota1_gain_over_swing,ss_hot,69.2,dB,schematic"]))
    lines = results.characteristics(values, LIMITS, FIGURES)
    assert line_of(lines, "OTA1 hold-phase")[1:5] == ["ff_cold", "", "", "0.1504"]
    assert line_of(lines, "OTA1 hold-phase")[6] == "at most 8.76 at ff_cold"
    assert line_of(lines, "OTA1 DC gain")[1:5] == ["ss_hot", "69.2", "", ""]
    assert line_of(lines, "OTA1 DC gain")[7] == "schematic"


def test_figure_missing_from_the_run_is_not_measured(tmp_path):
    values = results.read_values(write_csv(tmp_path, ["ota1_gain_over_swing,tt,71.9,dB,schematic"]))
    assert line_of(results.characteristics(values, LIMITS, FIGURES), "Offset shift")[3] == "not measured"


def test_figure_missing_from_the_limits_fails(tmp_path):
    values = results.read_values(write_csv(tmp_path, ["ota1_gain_over_swing,tt,71.9,dB,schematic"]))
    with pytest.raises(ValueError):
        results.characteristics(values, LIMITS[:3], FIGURES)


# Datasheet region
def test_datasheet_region_is_rewritten(tmp_path):
    run = tmp_path / "cactra"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(HEADER + "dc_accuracy,tt,0.0244,%,schematic\n")
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text(f"Head\n\n{results.DATASHEET_BEGIN}\n\nstale table\n\n{results.DATASHEET_END}\n\nTail\n")
    count = results.write_datasheet("the run of a test", run, datasheet, Path(__file__).parent.parent)
    text = datasheet.read_text()
    assert count == len(results.CHARACTERISTICS)
    assert "stale table" not in text and text.startswith("Head") and text.endswith("Tail\n")
    assert "Figures of the run of a test (configuration cactra)" in text
    assert "     - 0.02440" not in text and "     - 0.0244" in text


def test_datasheet_without_markers_fails(tmp_path):
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text("no markers\n")
    with pytest.raises(ValueError):
        results.replace_region(datasheet, results.DATASHEET_BEGIN, results.DATASHEET_END, "body")


# Where a figure comes from
def test_sources_of_model_and_transistor_figures(tmp_path):
    limits = [
        {"name": "sndr", "figure": "model.sndr_db", "min": 80, "unit": "dB"},
        {"name": "model_agreement", "figure": "dc.agreement_pct_fs", "max": 0.2, "unit": "% of full scale"},
        {"name": "dc_accuracy", "figure": "dc.error_pct", "max": 2, "unit": "%"},
    ]
    figures = [("model.sndr_db", "SNDR"), ("dc.agreement_pct_fs", "Agreement"), ("dc.error_pct", "Error")]
    path = write_csv(tmp_path, ["sndr,tt,84.2,dB,schematic", "model_agreement,tt,0.012,% of full scale,schematic",
                                "dc_accuracy,tt,0.061,%,schematic"])
    lines = results.characteristics(results.read_values(path), limits, figures)
    assert line_of(lines, "SNDR")[-1] == "model"
    assert line_of(lines, "Agreement")[-1] == "model against extracted integrator1"
    assert line_of(lines, "Error")[-1] == "extracted integrator1"
