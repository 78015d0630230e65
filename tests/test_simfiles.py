import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "scripts"))
from simfiles import SimFileError, parse_summary, read_wrdata, spice_number  # noqa: E402

CASES = TESTS / "cases"


def write(folder, text, name="wave.txt"):
    path = Path(folder, name)
    path.write_text(text)
    return path


def rows(count, start=0):
    return "".join(f" {index + start}e-6 1.2\n" for index in range(count))


# wrdata files, known answers

def test_complex_file_known_answer():
    frequency, columns = read_wrdata(CASES / "rc_lowpass_ac.txt", ["vout", "vin"], complex_values=True)
    assert frequency == pytest.approx(10 ** (1 + np.arange(11) / 2), rel=1e-8)
    assert columns["vout"] == pytest.approx(1 / (1 + 1j * frequency / 1e3), rel=1e-7)
    assert columns["vin"] == pytest.approx(np.ones(11))

    # the pole at 1 kHz
    assert abs(columns["vout"][4]) == pytest.approx(2 ** -0.5, rel=1e-7)
    assert np.degrees(np.angle(columns["vout"][4])) == pytest.approx(-45, abs=1e-6)


def test_real_file_known_answer():
    time, columns = read_wrdata(CASES / "rc_step_tran.txt", ["vout"])
    assert time == pytest.approx(np.arange(21) * 0.5e-6, abs=1e-15)
    assert columns["vout"] == pytest.approx(1 - np.exp(-time / 1e-6), abs=1e-8)


def test_scale_name():
    read_wrdata(CASES / "rc_step_tran.txt", ["vout"], scale_name="time")
    with pytest.raises(SimFileError, match="not frequency"):
        read_wrdata(CASES / "rc_step_tran.txt", ["vout"], scale_name="frequency")


def test_time_may_repeat_a_point(tmp_path):
    path = write(tmp_path, " time vout\n" + rows(10) + rows(10, start=9))
    time, columns = read_wrdata(path, ["vout"])
    assert len(time) == len(columns["vout"]) == 20


def test_min_rows(tmp_path):
    path = write(tmp_path, " time vout\n" + rows(9))
    assert len(read_wrdata(path, ["vout"], min_rows=9)[0]) == 9
    with pytest.raises(SimFileError, match="short"):
        read_wrdata(path, ["vout"])


# wrdata files, failures

def test_missing_file(tmp_path):
    with pytest.raises(SimFileError, match="missing"):
        read_wrdata(tmp_path / "loop_voltage.txt", ["vdiv1"], complex_values=True)


def test_missing_column():
    with pytest.raises(SimFileError, match="vdd"):
        read_wrdata(CASES / "rc_lowpass_ac.txt", ["vout", "vdd"], complex_values=True)
    with pytest.raises(SimFileError, match="vdd"):
        read_wrdata(CASES / "rc_step_tran.txt", ["vdd"])


def test_complex_file_read_as_real():
    with pytest.raises(SimFileError, match="2 columns named vout"):
        read_wrdata(CASES / "rc_lowpass_ac.txt", ["vout"])


def test_complex_columns_must_be_neighbours(tmp_path):
    line = " 1 2 3 4 5\n"
    path = write(tmp_path, " frequency vout vin vout vin\n" + "".join(line.replace(" 1 ", f" {f} ", 1) for f in range(1, 21)))
    with pytest.raises(SimFileError, match="real and imaginary"):
        read_wrdata(path, ["vout"], complex_values=True)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n\n", "empty"),
    (rows(20), "header"),
    (" time vout\n" + rows(19) + " 1.9e-5 1.2x\n", "unreadable number"),
    (" time vout\n" + rows(19) + " 1.9e-5 1.2 7\n", "ragged"),
    (" time vout\n" + rows(19) + " 1.9e-5\n", "ragged"),
    (" time vout\n" + " 0 0\n" * 5, "short"),
    (" time vout\n" + rows(19) + " 1.9e-5 nan\n", "not finite"),
    (" time vout\n" + rows(19) + " 1.9e-5 inf\n", "not finite"),
    (" time vout\n" + "".join(f" {20 - index}e-6 1.2\n" for index in range(20)), "does not rise"),
    (" time vout\n" + " 1e-6 1.2\n" * 20, "does not rise"),
])
def test_garbled_real_file(tmp_path, text, reason):
    path = write(tmp_path, text)
    with pytest.raises(SimFileError, match=reason) as error:
        read_wrdata(path, ["vout"])
    assert str(path) in str(error.value)


def test_garbled_complex_file(tmp_path):
    text = (CASES / "rc_lowpass_ac.txt").read_text()
    write(tmp_path, text.replace("e+03", "e+0x", 1), "garbled.txt")
    with pytest.raises(SimFileError, match="unreadable number"):
        read_wrdata(tmp_path / "garbled.txt", ["vout"], complex_values=True)

    lines = text.splitlines()
    lines.insert(3, lines[2])
    write(tmp_path, "\n".join(lines) + "\n", "repeated.txt")
    with pytest.raises(SimFileError, match="does not rise strictly"):
        read_wrdata(tmp_path / "repeated.txt", ["vout"], complex_values=True)

    write(tmp_path, "\n".join(lines[:1] + lines[:0:-1]) + "\n", "falling.txt")
    with pytest.raises(SimFileError, match="does not rise strictly"):
        read_wrdata(tmp_path / "falling.txt", ["vout"], complex_values=True)


# signoff sim result lines

LOOP_OUTPUT = """\
loop tt iload=0: dc_sign=1, dc_gain_db=63.576, crossover_hz=5.2286e+05, pm_deg=55.153, gm_db=26.064
loop tt iload=1m: pass_vsd_v=0.60059, casc_v=0.52474, dc_sign=1, crossover_hz=3.1868e+06, pm_deg=73.139, gm_db=22.482
loop ss_hot iload=1m: dc_sign=1, crossover_hz=2.9e+06, pm_deg=70.2, gm_db=21.9
row phase_margin, met on the schematic: 55.1533 deg (at least 45) at tt iload=0; 4 values from 55.153 to 73.139
Not a sign-off. Schematic of ponar_ota, ponar_abl, ponar_nuller, ponar_divider; runs in /tmp/out/spec
"""

DC_OUTPUT = """\
dc tt vdd=1.6: vout_zero_v=1.2003, vout_full_v=1.1984, vout_v=1.1984
dc tt vdd=1.6 mismatch: vout_zero_v=1.1836..1.2167(sigma 0.00766), vout_v=1.1823..1.2167(sigma 0.00824)
"""


def test_good_line():
    figures = parse_summary(LOOP_OUTPUT, "loop", "tt", "iload=1m")
    assert figures == {
        "pass_vsd_v": 0.60059, "casc_v": 0.52474, "dc_sign": 1.0,
        "crossover_hz": 3.1868e6, "pm_deg": 73.139, "gm_db": 22.482,
    }
    assert parse_summary(LOOP_OUTPUT, "loop", "tt", {"iload": "0"})["pm_deg"] == 55.153
    assert parse_summary(LOOP_OUTPUT, "loop", "ss_hot")["gm_db"] == 21.9


def test_condition_read_as_number():
    output = LOOP_OUTPUT.replace("loop tt iload=0:", "loop tt iload=0.0:")
    assert parse_summary(output, "loop", "tt", {"iload": "0"})["pm_deg"] == 55.153
    assert parse_summary(output, "loop", "tt", {"iload": "1e-3"})["pm_deg"] == 73.139
    with pytest.raises(SimFileError, match="no result line"):
        parse_summary(output, "loop", "tt", {"iload": "10m"})


def test_line_with_conditions_but_no_at():
    output = "load_step ss_hot vdd=1.6: vout_min_v=1.0761, undershoot_mv=124.1, overshoot_mv=125.2\n"
    assert parse_summary(output, "load_step", "ss_hot") == {"vout_min_v": 1.0761, "undershoot_mv": 124.1, "overshoot_mv": 125.2}
    assert parse_summary(output, "load_step", "ss_hot", "vdd=1.6")["undershoot_mv"] == 124.1


def test_elided_line():
    output = "devices ss_cold: pfet_l0p15_vth=-1, pfet_l0p15_vgs_0p1u=0.51, pfet_l0p15_vgs_1u=0.52 and 41 more\n"
    figures = parse_summary(output, "devices", "ss_cold")
    assert figures == {"pfet_l0p15_vth": -1.0, "pfet_l0p15_vgs_0p1u": 0.51, "pfet_l0p15_vgs_1u": 0.52}


def test_mismatch_line_only_when_asked():
    assert parse_summary(DC_OUTPUT, "dc", "tt", "vdd=1.6")["vout_v"] == 1.1984
    with pytest.raises(SimFileError, match="unreadable item"):
        parse_summary(DC_OUTPUT, "dc", "tt", "vdd=1.6 mismatch")


@pytest.mark.parametrize("bench, corner, at", [
    ("loop", "ff_cold", None),
    ("loop", "tt", "iload=10m"),
    ("psr", "tt", None),
    ("row", "phase_margin,", None),
])
def test_no_line(bench, corner, at):
    with pytest.raises(SimFileError, match="no result line"):
        parse_summary(LOOP_OUTPUT, bench, corner, at)


def test_no_line_in_an_error():
    with pytest.raises(SimFileError, match="no result line"):
        parse_summary("SIGNOFF ERROR: the schematic of ponar_nuller has no .subckt nosuchmodel\n", "loop", "tt")
    with pytest.raises(SimFileError, match="no result line"):
        parse_summary("loop tt iload=1m pm_deg=102.29\n", "loop", "tt")


def test_two_lines():
    with pytest.raises(SimFileError, match="2 result lines"):
        parse_summary(LOOP_OUTPUT, "loop", "tt")
    output = ("quiescent tt iload=10m: vout_v=1.1984, iq_ua=275.41\n"
              "quiescent tt iload=0: vout_v=1.2003, iq_ua=25.828\n")
    with pytest.raises(SimFileError, match="2 result lines"):
        parse_summary(output, "quiescent", "tt")
    with pytest.raises(SimFileError, match="2 result lines"):
        parse_summary(output + output, "quiescent", "tt", "iload=0")


@pytest.mark.parametrize("items", [
    "pm_deg=fast",
    "pm_deg=102.29, gm_db",
    "pm_deg=102.29,gm_db=11.08",
    "pm_deg=none",
    "pm_deg=nan",
    "pm_deg=-inf",
    "pm_deg=1e999",
    "pm_deg=1_000",
    "pm_deg=102.29, pm_deg=102.29",
    "ngspice: Error: vector nothing is not available; see run.log",
    "and 3 more",
])
def test_bad_item(items):
    with pytest.raises(SimFileError, match="loop ff_cold iload=1m"):
        parse_summary(f"loop ff_cold iload=1m: {items}\n", "loop", "ff_cold", "iload=1m")



# SPICE numbers

@pytest.mark.parametrize("text, value", [("10m", 10e-3), ("100u", 100e-6), ("1", 1.0), ("2.5meg", 2.5e6),
                                         ("1e-3", 1e-3), ("1.6", 1.6), ("10mA", 10e-3), ("-2p", -2e-12)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "ten", "m", "1.2.3", "1 m"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(SimFileError):
        spice_number(text)
