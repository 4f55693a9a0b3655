import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

MAX_ROW = {"name": "offset", "figure": "trim.offset_mv", "max": 2.0, "unit": "mV"}
MIN_ROW = {"name": "span", "figure": "trim_span.span_mv", "min": 12.0, "unit": "mV"}
BAND_ROW = {"name": "gain", "figure": "tones.passband_db", "min": -0.5, "max": 0.5}


@pytest.mark.parametrize("order", [(0.3, 1.7, 0.9), (1.7, 0.9, 0.3)])
def test_worst_of_a_max_row_is_the_largest(order):
    assert results.worst(MAX_ROW, [(v, "") for v in order]) == 1.7


@pytest.mark.parametrize("order", [(19.3, 13.1, 18.0), (13.1, 18.0, 19.3)])
def test_worst_of_a_min_row_is_the_smallest(order):
    assert results.worst(MIN_ROW, [(v, "") for v in order]) == 13.1


@pytest.mark.parametrize("order", [(0.1, -0.3, 0.2), (-0.3, 0.2, 0.1)])
def test_worst_of_a_band_row_is_furthest_from_its_centre(order):
    assert results.worst(BAND_ROW, [(v, "") for v in order]) == -0.3


def test_sigma_row_gives_the_sample_sigma():
    row = dict(MAX_ROW, statistic="sigma")
    assert results.worst(row, [(1.0, ""), (3.0, "")]) == pytest.approx(1.41421356, rel=1e-6)


def test_sources_follow_the_bench():
    assert results.source({"figure": "model.noise_uvrms"}) == "model"
    assert results.source({"figure": "stability.phase_margin_1_deg"}) == "schematic"
    assert results.source({"figure": "tones.f3db_khz"}) == "transistors, integrator 4 extracted"


def test_values_are_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,typ_1p20V_27C temp=105,114.0,uV rms,schematic\n"
                    "noise,fast_1p32V_105C temp=105,120.8,uV rms,schematic\n")
    values = results.read_values(path)
    assert values["noise"]["typ_1p20V_27C"] == [(114.0, "schematic")]
    assert values["noise"]["fast_1p32V_105C"] == [(120.8, "schematic")]


def test_sigma_rows_name_their_corner_before_a_comma(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\noffset_sigma_untrimmed,"typ_1p20V_27C, sigma of 10 samples",1.366,mV,configured\n')
    assert results.read_values(path)["offset_sigma_untrimmed"] == {"typ_1p20V_27C": [(1.366, "configured")]}


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,typ_1p20V_27C,abc,uV rms,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_empty_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_pending_row_without_reason_fails():
    with pytest.raises(results.ResultsError):
        results.pending_rst("routed_phase_generator\n")
