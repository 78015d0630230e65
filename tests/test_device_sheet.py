import importlib.util
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
SCRIPT = SCRIPTS / "device_sheet.py"
sys.path.insert(0, str(SCRIPTS))
spec = importlib.util.spec_from_file_location("device_sheet", SCRIPT)
sheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sheet)


def synthetic_log():
    lines = ["Doing analysis at TEMP = -40.000000 and TNOM = 27.000000", "No. of Data Rows : 1801"]
    for index, name in enumerate(sheet.FIGURES):
        lines.append(f"{name} = {0.5 + index / 100:.10e}")
    lines[2] = "pfet_l0p15_vth = -1.000000000e+00"
    return "\n".join(lines)


SUMMARY = (
    "devices ss_cold: pfet_l0p15_vth=-1, pfet_l0p15_vgs_0p1u=0.51, pfet_l0p15_vgs_1u=0.52 and 41 more\n"
    "Not a sign-off. Configured netlists; runs in /tmp/out/spec\n"
)


def test_combined_figures():
    figures = sheet.combine(sheet.parse_summary(SUMMARY, "devices", "ss_cold"), sheet.parse_log(synthetic_log(), "ss_cold"), "ss_cold")
    assert len(figures) == len(sheet.FIGURES) == 65
    assert figures["pfet_l0p15_vth"] == sheet.ABSENT
    assert figures["pfet_l0p15_vgs_1u"] == pytest.approx(0.52)
    assert figures["pass_vdsat"] == pytest.approx(0.5 + sheet.FIGURES.index("pass_vdsat") / 100)
    assert sheet.cell(figures["pfet_l0p15_vth"], 3) == "not reached"


def test_bad_log():
    log = synthetic_log()
    with pytest.raises(sheet.SheetError):
        sheet.parse_log(log.replace("pass_vgs = ", "pass_vgs = garbled"), "tt")
    missing = "\n".join(line for line in log.splitlines() if not line.startswith("nfet_l1_gmid_10u"))
    with pytest.raises(sheet.SheetError, match="nfet_l1_gmid_10u"):
        sheet.combine({}, sheet.parse_log(missing, "tt"), "tt")
    with pytest.raises(sheet.SheetError):
        sheet.combine({"pass_vgs": 0.1}, sheet.parse_log(log, "tt"), "tt")
