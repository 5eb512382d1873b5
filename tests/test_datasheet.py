import importlib.util
import pathlib

import pytest

TOOL = pathlib.Path(__file__).parents[1] / "tools" / "datasheet.py"
spec = importlib.util.spec_from_file_location("datasheet", TOOL)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


# STATUS AND LIMITS

def test_status_against_min_and_max():
    assert datasheet.status({"min": 62}, 68.4) == "met"
    assert datasheet.status({"min": 62}, 55.5) == "missed"
    assert datasheet.status({"max": 0.02}, 0.0078) == "met"
    assert datasheet.status({"max": 0.02}, 0.03) == "missed"
    assert datasheet.status({}, 1.3) == "printed"


def test_limit_text():
    assert datasheet.limit_text({"min": 62}) == "at least 62"
    assert datasheet.limit_text({"max": 0.5, "stretch": True}) == "at most 0.5 (stretch)"


def test_source_of_each_figure():
    assert datasheet.source("sndr", "model", "schematic").startswith("model,")
    assert datasheet.source("model_agreement", "agreement", "schematic").startswith("model against")
    assert datasheet.source("phase_margin", "stability", "layout") == "extracted"
    assert datasheet.source("settling", "settling", "schematic").startswith("transistors")
    assert datasheet.source("hold_slack", "flow", "configured") == "RTL and routed flow"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source("noise", "noise", "nokit")


# MISSING RUN

def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "honedslew")
    assert datasheet.main(["--run", str(tmp_path), "--label", "no run", "--out", str(tmp_path)]) == 1


def test_garbled_values_fail(tmp_path):
    folder = tmp_path / "honedslew" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\nsndr,tt,high,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "honedslew")
