import sys

from heltock.waves import frequency, parse_window, read_wrdata, rising_crossings, run_post

# Windows of the ring bench, in the order of its input segments.
WINDOWS = ["100n:200n", "250n:350n", "400n:500n", "550n:650n"]


def measure(path, *windows):
    """Ring frequencies at +-full scale and with the pins at the rails."""
    windows = [parse_window(w) for w in (windows or WINDOWS)]
    if len(windows) != 4:
        raise ValueError("the ring bench has four segments")
    time, wave = read_wrdata(path, ["tap_p", "tap_n"])
    # A window of 100 ns holds two rising edges of a 20 MHz ring.
    f = [(frequency(time, wave["tap_p"], *w, least=2) / 1e6,
          frequency(time, wave["tap_n"], *w, least=2) / 1e6) for w in windows[:2]]
    full_scale = [*f[0], *f[1]]

    # over range: the ring whose pin is at vdd, and a bound on the other
    fastest = [frequency(time, wave["tap_p"], *windows[2], least=2),
               frequency(time, wave["tap_n"], *windows[3], least=2),
               upper_bound(time, wave["tap_n"], *windows[2]), upper_bound(time, wave["tap_p"], *windows[3])]
    return {
        "fmin_mhz": min(full_scale),
        "fmax_mhz": max(full_scale),
        "overrange_mhz": max(fastest) / 1e6,
        "ring_p_plus_mhz": f[0][0],
        "ring_n_plus_mhz": f[0][1],
        "ring_p_minus_mhz": f[1][0],
        "ring_n_minus_mhz": f[1][1],
    }


def upper_bound(time, value, start, stop):
    """Frequency, or where too slow to count, the most it can be."""
    edges = rising_crossings(time, value)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) >= 3:
        return frequency(time, value, start, stop)
    return (len(edges) + 1) / (stop - start)


if __name__ == "__main__":
    sys.exit(run_post("ring", measure, None, sys.argv[1:]))
