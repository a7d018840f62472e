import sys

import numpy as np

from heltock.waves import MeasureError, frequency, parse_window, read_wrdata, rising_crossings, run_post

# Windows of the ring bench, in the order of its input segments.
WINDOWS = ["100n:200n", "250n:350n", "400n:500n", "550n:650n"]
STAGES = 11
RINGS = {"p": [(f"tp{k}", f"tpb{k}") for k in range(STAGES)],
         "n": [(f"tn{k}", f"tnb{k}") for k in range(STAGES)]}


def measure(path, *windows):
    """Ring frequencies at +-full scale and with the pins at the rails."""
    windows = [parse_window(w) for w in (windows or WINDOWS)]
    if len(windows) != 4:
        raise ValueError("the ring bench has four segments")
    taps = [name for ring in RINGS.values() for pair in ring for name in pair]
    time, wave = read_wrdata(path, ["tap_p", "tap_n", *taps])
    # A window of 100 ns holds two rising edges of a 20 MHz ring.
    f = [(frequency(time, wave["tap_p"], *w, least=2) / 1e6,
          frequency(time, wave["tap_n"], *w, least=2) / 1e6) for w in windows[:2]]
    full_scale = [*f[0], *f[1]]

    # over range: the ring whose pin is at vdd, and a bound on the other
    fastest = [frequency(time, wave["tap_p"], *windows[2], least=2),
               frequency(time, wave["tap_n"], *windows[3], least=2),
               upper_bound(time, wave["tap_n"], *windows[2]), upper_bound(time, wave["tap_p"], *windows[3])]
    # crossing levels over both full-scale segments
    levels = {}
    for start, stop in windows[:2]:
        for ring, pairs in RINGS.items():
            levels[(ring, start)] = [crossing_levels(time, wave[a], wave[b], start, stop)
                                     for a, b in pairs]
    every = np.concatenate([np.concatenate(taps) for taps in levels.values()])
    spread = max(np.ptp([np.mean(tap) for tap in taps]) for taps in levels.values())
    return {
        "crossing_min_v": float(np.min(every)),
        "crossing_max_v": float(np.max(every)),
        "crossing_spread_v": float(spread),
        "fmin_mhz": min(full_scale),
        "fmax_mhz": max(full_scale),
        "overrange_mhz": max(fastest) / 1e6,
        "ring_p_plus_mhz": f[0][0],
        "ring_n_plus_mhz": f[0][1],
        "ring_p_minus_mhz": f[1][0],
        "ring_n_minus_mhz": f[1][1],
    }


def crossing_levels(time, plus, minus, start, stop):
    """Single-ended level of every crossing of plus and minus inside [start, stop]."""
    difference = plus - minus
    sign = difference >= 0
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    share = difference[index] / (difference[index] - difference[index + 1])
    stamps = time[index] + share * (time[index + 1] - time[index])
    levels = plus[index] + share * (plus[index + 1] - plus[index])
    levels = levels[(stamps >= start) & (stamps <= stop)]
    if len(levels) < 2:
        raise MeasureError(f"{len(levels)} tap crossings between {start:.3e} and {stop:.3e} s")
    return levels


def upper_bound(time, value, start, stop):
    """Frequency, or where too slow to count, the most it can be."""
    edges = rising_crossings(time, value)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) >= 3:
        return frequency(time, value, start, stop)
    return (len(edges) + 1) / (stop - start)


if __name__ == "__main__":
    sys.exit(run_post("ring", measure, None, sys.argv[1:]))
