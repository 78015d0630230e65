import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import slew_margin  # noqa: E402

CORE = """.subckt ponar_core vin vout vss vref ibias en fb_div fb_amp
xpass vin gate vout sense casc ponar_pass
xslew vin vss vout gate ibias en ref_half fb_amp ponar_slew
cw_tail tail vss 50f
.ends ponar_core
"""
LIMITS = {
    "kind": "models",
    "kit": "sky130",
    "models": {"no_liberty": "analog"},
    "corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}],
    "spec": [
        {"name": "phase_margin", "figure": "loop.pm_deg", "min": 45, "at": {"iload": ["0", "10m"]}},
        {"name": "dropout", "figure": "dropout.dropout_mv", "max": 300},
    ],
}
PROJECT = {
    "library": {"cells": ["ponar_pass", "ponar_slew"], "schematic": "ip/{cell}.spice"},
    "cell": [{"name": "ponar_pass", "layout": "build/gds/ponar_pass.gds", "parasitics": "c"}],
    "spice": {"options": "reltol=1e-4"},
    "bench": [{"name": "loop", "deck": "benches/loop.sp", "post": "python3 scripts/loopgain.py"},
              {"name": "dc", "deck": "benches/dc.sp"}],
}


def lines_for(values):
    return "\n".join(f"loop {corner} iload={load}: crossover_hz=1e7, pm_deg={pm}, gm_db=15"
                     for (corner, load), pm in values.items())


# copy without the block

def test_block_removed():
    text = slew_margin.without_block(CORE)
    assert "ponar_slew" not in text
    assert "xpass" in text and "cw_tail" in text


def test_missing_block_fails():
    with pytest.raises(slew_margin.MarginError):
        slew_margin.without_block(CORE.replace("ponar_slew", "ponar_other"))


def test_config():
    config = slew_margin.build_config(PROJECT, LIMITS, copy=Path("build/copy"))
    assert config["library"]["cells"] == ["ponar_pass"]
    assert config["library"]["schematic"] == "build/copy/ip/{cell}.spice"
    assert [bench["deck"] for bench in config["bench"]] == ["build/copy/benches/loop.sp"]
    assert [row["name"] for row in config["spec"]] == ["phase_margin"]
    assert tomllib.loads(slew_margin.to_toml(config)) == config


def test_config_without_block_cell_fails():
    project = dict(PROJECT, library={"cells": ["ponar_pass"], "schematic": "ip/{cell}.spice"})
    with pytest.raises(slew_margin.MarginError):
        slew_margin.build_config(project, LIMITS)


# runs and table

def test_margins_read(monkeypatch):
    monkeypatch.setattr(slew_margin, "CORNERS", ["tt", "ff_hot"])
    monkeypatch.setattr(slew_margin, "LOADS", ["0", "10m"])
    values = {("tt", "0"): 55.1, ("tt", "10m"): 60.2, ("ff_hot", "0"): 50.3, ("ff_hot", "10m"): 58.4}
    assert slew_margin.margins(lines_for(values)) == values


def test_margins_read_zero_as_printed(monkeypatch):
    monkeypatch.setattr(slew_margin, "CORNERS", ["tt"])
    monkeypatch.setattr(slew_margin, "LOADS", ["0", "10m"])
    text = lines_for({("tt", "0.0"): 54.2, ("tt", "10m"): 62.5})
    assert slew_margin.margins(text) == {("tt", "0"): 54.2, ("tt", "10m"): 62.5}


def test_margins_missing_point_fails(monkeypatch):
    monkeypatch.setattr(slew_margin, "CORNERS", ["tt"])
    monkeypatch.setattr(slew_margin, "LOADS", ["0", "10m"])
    with pytest.raises(slew_margin.MarginError):
        slew_margin.margins(lines_for({("tt", "0"): 55.1}))


@pytest.mark.parametrize("first, second", [(3.0, -0.5), (-0.5, 3.0)])
def test_table_largest_difference(first, second):
    with_path = {("tt", "0"): 50 + first, ("tt", "10m"): 60 + second}
    without_path = {("tt", "0"): 50.0, ("tt", "10m"): 60.0}
    lines, largest = slew_margin.table(with_path, without_path)
    assert largest == pytest.approx(3.0)
    assert len(lines) == 4
