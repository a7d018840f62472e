import sys

import numpy as np

from heltock import cl_whole
from heltock.waves import MeasureError, read_wrdata, run_post

RAMP_END = 1e-6     # s


def measure(path, ramp_end=RAMP_END):
    """Lock after the supply ramp: the first clock from which the phase
    difference stays on the rising side to the end, and the mean count of
    the clocks that follow."""
    time, wave = read_wrdata(path, ["clk_logic", "supply", *cl_whole.REGISTERS])
    vdd = float(wave["supply"][-1])
    edges, taps_p, taps_n = cl_whole.registered(time, wave, vdd)
    running = edges >= ramp_end
    if np.count_nonzero(running) < cl_whole.LEAST_CLOCKS:
        raise MeasureError("too few clocks after the ramp")
    difference = cl_whole.differences(taps_p, taps_n)[running]
    locked_at = cl_whole.lock_time(edges[running], difference)
    tail = edges[running] >= locked_at
    count = cl_whole.counts(taps_p, taps_n)[running][tail]
    return {"lock_ns": (locked_at - ramp_end) * 1e9,
            "locked_clocks": int(count.size),
            "mean_count": float(np.mean(count))}


if __name__ == "__main__":
    sys.exit(run_post("startup_cl", measure, None, sys.argv[1:]))
