import importlib.util
import tomllib
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

LIMITS = {
    "kind": "models",
    "kit": "sky130",
    "models": {"no_liberty": "analog"},
    "corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
               {"name": "ss_cold", "process": "ss", "vdd": 1.6, "temp": -40, "res": "high", "cap": "high"}],
    "spec": [
        {"name": "dropout", "figure": "dropout.dropout_mv", "max": 300, "unit": "mV", "at": {"iload": "10m"}},
        {"name": "quiet", "figure": "quiescent.iq_ua", "max": 90, "corners": ["tt"], "reason": "typical only"},
        {"name": "spread", "figure": "dc.vout_v", "min": 1.164, "max": 1.236, "samples": 30,
         "statistic": "3sigma", "corners": ["tt", "ss_cold"]},
        {"name": "model_agreement", "figure": "model.pm_error_deg", "max": 5},
    ],
}
PROJECT = {
    "include": "signoff/ponar.limits.toml",
    "library": {"cells": ["ponar_abl"], "schematic": "ip/{cell}.spice"},
    "spice": {"options": "reltol=1e-4"},
    "bench": [{"name": name, "deck": f"benches/{name}.sp"} for name in ("dropout", "quiescent", "dc", "enable")],
    "spec": [{"name": "enable_off", "figure": "enable.vout_off_mv", "max": 50, "stretch": False,
              "at": {"iload": ["100u", "10m"]}}],
}


# configuration

def test_config_rows_and_corners():
    config, left_out = crossings.build_config(PROJECT, LIMITS)
    assert "include" not in config
    assert [row["name"] for row in config["spec"]] == ["dropout", "spread", "enable_off"]
    assert dict(left_out).keys() == {"quiet", "model_agreement"}
    assert [c["name"] for c in config["corner"]] == [c["name"] for c in crossings.CROSSINGS]
    assert config["spec"][1]["corners"] == [c["name"] for c in crossings.CROSSINGS]
    assert "corners" not in config["spec"][0]


def test_config_round_trip():
    config, _ = crossings.build_config(PROJECT, LIMITS)
    assert tomllib.loads(crossings.to_toml(config)) == config


def test_config_unknown_value():
    with pytest.raises(crossings.CrossingError):
        crossings.toml_value(None)


def test_config_keeps_reason_without_corners():
    project = dict(PROJECT, spec=[{"name": "line", "figure": "enable.vout_off_mv", "max": 60,
                                   "reason": "own input steps"}])
    config, _ = crossings.build_config(project, LIMITS)
    line = [row for row in config["spec"] if row["name"] == "line"][0]
    spread = [row for row in config["spec"] if row["name"] == "spread"][0]
    assert line["reason"] == "own input steps"
    assert "reason" not in spread


def test_block_config_takes_each_crossing_with_its_params():
    block = {
        "kind": "analog",
        "kit": "sky130",
        "corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "params": {"vtail_low": 1.0}},
                   {"name": "ss_cold", "process": "ss", "vdd": 1.6, "temp": -40, "params": {"vtail_low": 1.2}}],
        "spec": [{"name": "d", "figure": "abl_ratio.abl_ratio", "samples": 30, "corners": ["tt", "ss_cold"]}],
        "fault": [{"patch": "tests/faults/x.patch"}],
    }
    params = {corner["name"]: {"vtail_low": 0.9} for corner in crossings.CROSSINGS}
    config = crossings.block_config(block, params)
    names = [corner["name"] for corner in config["corner"]]
    assert names == ["tt"] + [corner["name"] for corner in crossings.CROSSINGS]
    assert all(corner["params"] == {"vtail_low": 0.9} for corner in config["corner"][1:])
    assert config["spec"][0]["corners"] == names[1:]
    assert "fault" not in config and block["spec"][0]["corners"] == ["tt", "ss_cold"]


def test_block_config_needs_a_typical_corner():
    with pytest.raises(crossings.CrossingError):
        crossings.block_config({"corner": [], "spec": []}, {})
