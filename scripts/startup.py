"""Settling time and peak of the PONAR start-up from benches/startup.sp."""

import os
import sys
from pathlib import Path

import numpy as np

from simfiles import SimFileError, read_wrdata

NOMINAL = 1.2
BAND = 0.02
STARTED = 0.1


class WaveError(Exception):
    pass


def read_wave(path):
    """Time and vout of a start-up or enable record."""
    try:
        time, columns = read_wrdata(path, ["vout"], scale_name="time")
    except SimFileError as error:
        raise WaveError(str(error)) from None
    return time, columns["vout"]


def settle_time(time, vout, band=BAND):
    """Time at which vout enters band (relative) around its last value for good."""
    time, vout = np.asarray(time, float), np.asarray(vout, float)
    final = vout[-1]
    limit = band * abs(final)
    outside = np.nonzero(np.abs(vout - final) > limit)[0]
    if not len(outside):
        return time[0]

    # interpolate the re-entry between the last sample outside and the next
    last = outside[-1]
    edge = final + limit if vout[last] > final else final - limit
    fraction = (vout[last] - edge) / (vout[last] - vout[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def measure(time, vout):
    """(settle_s, peak_v, started) of one start-up record."""
    started = abs(vout[-1] - NOMINAL) <= STARTED * NOMINAL

    # a regulator that never started would read as settled at once
    settle = settle_time(time, vout) if started else time[-1]
    return settle, float(np.max(vout)), started


def report_settle(settle, started, vout):
    """Print settle_us, with a note where the output never reached 1.2 V."""
    if not started:
        print(f"note: the output ends at {vout[-1]:.4f} V, not regulating; settle_us is the whole record",
              file=sys.stderr)
    print(f"settle_us = {settle * 1e6:.4f}")


def run(main):
    """Entry point of a post script: main(folder) on the run folder, exit 1 on a bad record."""
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def main(folder):
    time, vout = read_wave(Path(folder, "startup_vout.txt"))
    settle, peak, started = measure(time, vout)
    report_settle(settle, started, vout)
    print(f"peak_v = {peak:.6f}")


if __name__ == "__main__":
    run(main)
