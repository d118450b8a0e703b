import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import filter_margin  # noqa: E402
import model_bench  # noqa: E402


def test_committed_elements_give_the_committed_margin():
    fields, parameters = filter_margin.parameter_set("tt")
    committed = filter_margin.loop.pm_min(parameters)["pm_deg"]
    assert filter_margin.margin(fields, fields["filter"])["pm_deg"] == pytest.approx(committed)
    assert 50 < committed < 70


def test_half_zero_resistor_loses_margin():
    fields, _ = filter_margin.parameter_set("tt")
    whole = filter_margin.margin(fields, fields["filter"])["pm_deg"]
    halved = filter_margin.margin(fields, dict(fields["filter"], r1_ohm=fields["filter"]["r1_ohm"] / 2))["pm_deg"]
    assert halved < whole - 8


def test_double_zero_capacitor_moves_margin_the_other_way_from_half():
    fields, _ = filter_margin.parameter_set("tt")
    filters = fields["filter"]
    small = filter_margin.margin(fields, dict(filters, c1_f=filters["c1_f"] / 2))["pm_deg"]
    large = filter_margin.margin(fields, dict(filters, c1_f=filters["c1_f"] * 2))["pm_deg"]
    assert small < large


def test_unknown_corner_fails():
    with pytest.raises(model_bench.BenchError, match="no parameter set"):
        filter_margin.parameter_set("nocorner")


def test_garbled_parameter_set_fails(tmp_path, monkeypatch):
    (tmp_path / "tt.json").write_text("{\"source\": ")
    monkeypatch.setattr(filter_margin, "PARAMETER_SETS", tmp_path)
    with pytest.raises(model_bench.BenchError):
        filter_margin.parameter_set("tt")
    (tmp_path / "tt.json").write_text(json.dumps({"source": {}, "model": {}}))
    with pytest.raises(model_bench.BenchError):
        filter_margin.parameter_set("tt")


def test_missing_filter_element_fails():
    fields, _ = filter_margin.parameter_set("tt")
    filters = {key: value for key, value in fields["filter"].items() if key != "c3_f"}
    with pytest.raises(filter_margin.model_params.ParameterError):
        filter_margin.margin(fields, filters)
