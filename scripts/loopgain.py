"""Loop gain of the PONAR main loop from the two-injection probe runs of benches/loop.sp."""

import os
import sys
from pathlib import Path

import numpy as np

from simfiles import SimFileError, read_wrdata


class ProbeError(Exception):
    pass


def return_ratio(v_return, v_forward, i_forward):
    """Middlebrook's combination of the voltage and current injections.

    v_return and v_forward are fb_div and fb_amp with 1 V injected between them; i_forward is the
    probe source's current from fb_amp to fb_div with 1 A injected into fb_div.
    """
    t_voltage = -v_return / v_forward
    into_amp = -i_forward
    t_current = (1 - into_amp) / into_amp
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def margins(frequency, loop):
    """(dc_sign, dc_gain_db, crossover_hz, pm_deg, gm_db) of a return ratio sampled on rising frequency."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise ProbeError("the sweep must rise in frequency")
    magnitude = np.abs(loop)
    dc_sign = 1 if loop[0].real > 0 else -1
    phase = np.degrees(np.unwrap(np.angle(loop * dc_sign)))
    phase -= 360 * np.round(phase[0] / 360)
    dc_gain_db = 20 * np.log10(magnitude[0])

    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or not len(below):
        return dc_sign, dc_gain_db, float("nan"), float("nan"), float("nan")
    last = below[0]
    crossover = _cross(np.log10(frequency), np.log10(magnitude), last, 0.0)
    pm = 180 + np.interp(crossover, np.log10(frequency[last - 1:last + 1]), phase[last - 1:last + 1])

    # gain margin at the first -180 degree crossing above the crossover, or the loss at the sweep's end
    flipped = np.nonzero(phase[last:] <= -180)[0]
    if len(flipped):
        index = last + flipped[0]
        at = _cross(np.log10(frequency), phase, index, -180.0)
        gm = -np.interp(at, np.log10(frequency[index - 1:index + 1]), 20 * np.log10(magnitude[index - 1:index + 1]))
    else:
        gm = -20 * np.log10(magnitude[-1])
    return dc_sign, dc_gain_db, 10 ** crossover, float(pm), float(gm)


def _cross(x, y, index, level):
    """x where y passes level between samples index - 1 and index."""
    x0, x1, y0, y1 = x[index - 1], x[index], y[index - 1], y[index]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def read_run(path, names):
    try:
        return read_wrdata(path, names, complex_values=True, scale_name="frequency")
    except SimFileError as error:
        raise ProbeError(str(error)) from None


def read_loop(folder):
    """(frequency, return ratio) from the two injection runs that the loop probe left in folder."""
    frequency, voltages = read_run(Path(folder, "loop_voltage.txt"), ["vdiv1", "vamp1"])
    frequency_i, currents = read_run(Path(folder, "loop_current.txt"), ["iprobe2"])
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i):
        raise ProbeError(f"{folder}: the two injection runs have different sweeps")
    return frequency, return_ratio(voltages["vdiv1"], voltages["vamp1"], currents["iprobe2"])


def main(folder):
    frequency, loop = read_loop(folder)
    dc_sign, dc_gain_db, crossover, pm, gm = margins(frequency, loop)
    print(f"dc_sign = {dc_sign}")
    print(f"dc_gain_db = {dc_gain_db:.4f}")
    print(f"crossover_hz = {crossover:.6g}")
    print(f"pm_deg = {pm:.4f}")
    print(f"gm_db = {gm:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (ProbeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
