import math
import sys

import numpy as np

from heltock.waves import MeasureError, centred_mean, frequency, read_wrdata, run_post

# SEGMENTS
# In the order of the psr bench, each with its length in seconds: the base
# supply and the two stepped supplies at zero input, +50 mV and -50 mV
# differential input at the base supply, then base and stepped supplies again
# at +20 mV and at +0.36 V. benches/psr.sp holds the same lengths as its
# parameters, and every segment is read over its last WINDOW.
BASE_ZERO = 340e-9
STEPPED = 340e-9
KDIFF_PLUS = 350e-9
KDIFF_MINUS = 150e-9
BASE_OFFSET = 200e-9
BASE_FULL = 350e-9
SEGMENTS = [BASE_ZERO, STEPPED, STEPPED, KDIFF_PLUS, KDIFF_MINUS,
            BASE_OFFSET, STEPPED, STEPPED, BASE_FULL, STEPPED, STEPPED]
WINDOW = 100e-9

STEP = 0.09       # V
KDIFF_INPUT = 0.1  # V between the two Kdiff segments
CEILING_DB = 120.0

# A window is read once the rings' rail has settled within SETTLED of its
# mean over that window. The rail is first averaged over a centred
# SMOOTHING, which takes out the rings' own switching ripple and the
# sampling clock's.
SETTLED = 0.5e-3    # V
SMOOTHING = 20e-9   # s


def segment_edges(segments=SEGMENTS):
    """Start and end of every segment."""
    ends = np.cumsum(segments)
    return list(zip(np.concatenate(([0.0], ends[:-1])), ends))


def rejection(base, stepped, plus, minus):
    """Supply rejection from (fp, fn) pairs in Hz.

    base and each entry of stepped are at one input; plus and minus are at
    +-50 mV differential input at the base supply.
    """
    kdiff = ((plus[0] - plus[1]) - (minus[0] - minus[1])) / KDIFF_INPUT
    if kdiff <= 0:
        raise MeasureError(f"differential gain {kdiff / 1e6:.3g} MHz/V is not positive")
    worst = None
    for fp, fn in stepped:
        shift_p, shift_n = fp - base[0], fn - base[1]
        common = (shift_p + shift_n) / 2
        differential = abs(shift_p - shift_n)
        referred = differential / kdiff
        db = CEILING_DB if referred == 0 else min(CEILING_DB, 20 * math.log10(STEP / referred))
        ratio = differential / abs(common) if common else float("inf")
        if worst is None or db < worst["rejection_db"]:
            worst = {"rejection_db": db, "common_shift_mhz": abs(common) / 1e6,
                     "mismatch_pct": ratio * 100, "input_referred_mv": referred * 1e3,
                     "shift_ratio": ratio}
    worst["kdiff_mhz_per_v"] = kdiff / 1e6
    return worst


def settling(time, rail, start, stop, final, tolerance=SETTLED):
    """Last time in [start, stop] at which the smoothed rail is outside final +- tolerance.

    Returns start when the rail never leaves the band in the segment.
    """
    inside = (time >= start + SMOOTHING / 2) & (time <= stop - SMOOTHING / 2)
    if not np.any(inside):
        raise MeasureError(f"no rail samples between {start:.3e} and {stop:.3e} s")
    outside = np.nonzero(np.abs(rail[inside] - final) > tolerance)[0]
    return float(time[inside][outside[-1]]) if len(outside) else start


def rail_figures(time, rail, edges):
    """The rail's level in every window, its settling and the windows' margin."""
    smooth = centred_mean(time, rail, SMOOTHING)
    levels, settle, margin = [], [], []
    for start, stop in edges:
        window = (time >= stop - WINDOW) & (time <= stop)
        level = float(np.mean(rail[window]))
        settled = settling(time, smooth, start, stop, level)
        levels.append(level)
        settle.append(settled - start)
        margin.append(stop - WINDOW - settled)
    return levels, settle, margin


def measure(path):
    edges = segment_edges()
    time, wave = read_wrdata(path, ["tap_p", "tap_n", "rail"])
    if time[-1] < edges[-1][1] - 1e-12:
        raise MeasureError(f"{path} ends at {time[-1]:.3e} s, before the last segment")
    pairs = [tuple(frequency(time, wave[tap], stop - WINDOW, stop, least=2)
                   for tap in ("tap_p", "tap_n"))
             for _, stop in edges]

    zero = rejection(pairs[0], pairs[1:3], pairs[3], pairs[4])
    offset = rejection(pairs[5], pairs[6:8], pairs[3], pairs[4])
    full = rejection(pairs[8], pairs[9:11], pairs[3], pairs[4])
    worst = min(zero, offset, key=lambda figures: figures["rejection_db"])
    figures = {name: value for name, value in worst.items() if name != "shift_ratio"}

    levels, settle, margin = rail_figures(time, wave["rail"], edges)
    shifts = [levels[k] - levels[base] for base, steps in ((0, (1, 2)), (5, (6, 7)), (8, (9, 10)))
              for k in steps]

    figures.update({
        "rejection_zero_db": zero["rejection_db"],
        "rejection_offset_db": offset["rejection_db"],
        "rejection_fs_db": full["rejection_db"],
        "input_referred_fs_mv": full["input_referred_mv"],
        "common_shift_fs_mhz": full["common_shift_mhz"],
        "shift_ratio_zero": zero["shift_ratio"],
        "shift_ratio_offset": offset["shift_ratio"],
        "shift_ratio_fs": full["shift_ratio"],
        "vring_v": levels[0],
        "vring_shift_mv": max(abs(s) for s in shifts) * 1e3,
        "vring_settle_ns": max(settle) * 1e9,
        "window_margin_ns": min(margin) * 1e9,
    })
    return figures


if __name__ == "__main__":
    sys.exit(run_post("psr", measure, None, sys.argv[1:]))
