import sys

import numpy as np

from heltock.waves import MeasureError, frequency, read_wrdata, run_post

# Inputs of the deadband bench (V differential) and the end of each segment.
INPUTS = [-0.020, -0.010, -0.005, -0.002, 0.0, 0.002, 0.005, 0.010, 0.020]
ENDS = [200e-9 + 150e-9 * k for k in range(len(INPUTS))]
WINDOW = 100e-9   # after 50 ns of settling


def deviation(inputs, differences):
    """Worst distance of fp - fn from the line through the two outermost inputs.

    Rings that pull each other into lock read fp - fn near 0 over a band of
    small inputs, which this shows as a deviation of up to Kdiff times the band.
    """
    order = np.argsort(inputs)
    inputs, differences = np.asarray(inputs)[order], np.asarray(differences)[order]
    kdiff = (differences[-1] - differences[0]) / (inputs[-1] - inputs[0])
    if kdiff <= 0:
        raise MeasureError(f"differential gain {kdiff / 1e6:.3g} MHz/V is not positive")
    line = differences[0] + kdiff * (inputs - inputs[0])
    worst = float(np.max(np.abs(differences - line)))
    return {"error_khz": worst / 1e3, "error_mv": worst / kdiff * 1e3,
            "kdiff_mhz_per_v": kdiff / 1e6,
            "offset_khz": float(differences[0] - kdiff * inputs[0]) / 1e3}


def measure(path):
    time, wave = read_wrdata(path, ["tap_p", "tap_n"])
    differences = [frequency(time, wave["tap_p"], end - WINDOW, end)
                   - frequency(time, wave["tap_n"], end - WINDOW, end) for end in ENDS]
    return deviation(INPUTS, differences)


if __name__ == "__main__":
    sys.exit(run_post("deadband", measure, None, sys.argv[1:]))
