import sys

import numpy as np

from heltock.waves import MeasureError, parse_time, read_wrdata, run_post

RAMP_END = "1u"
SETTLED_SPAN = 20e-9  # s


def oscillating_since(time, value, swing, after, count=3):
    """Time of the count-th zero crossing after `after` that has the full swing on both sides.

    A crossing counts only when the differential tap has reached at least
    `swing` in magnitude since the crossing before it and reaches it again
    before the next one.
    """
    sign = value >= 0
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    stamps = time[index] - value[index] * (time[index + 1] - time[index]) / (
        value[index + 1] - value[index])
    bounds = np.concatenate(([0], index + 1, [len(value)]))
    peaks = [np.max(np.abs(value[a:b])) if b > a else 0.0 for a, b in zip(bounds[:-1], bounds[1:])]
    counted = 0
    for k, stamp in enumerate(stamps):
        if stamp < after:
            continue
        if peaks[k] >= swing and peaks[k + 1] >= swing:
            counted += 1
            if counted == count:
                return stamp
    raise MeasureError(f"only {counted} full-swing crossings after {after:.3e} s")


def ramp_seconds(text):
    """The ramp's end, '10n' or '1e-8', as seconds."""
    try:
        seconds = parse_time(text)
    except MeasureError as error:
        raise MeasureError(f"ramp end {text!r} is not a time") from error
    if not seconds > 0:
        raise MeasureError(f"ramp end {text!r} is not positive")
    return seconds


def settled_rail(time, rail, supply, span=SETTLED_SPAN):
    """The rings' rail as the run ends: its mean over the last `span` seconds."""
    last = time >= time[-1] - span
    level = float(np.mean(rail[last]))
    if not level > 0.5 * supply[-1]:
        raise MeasureError(f"the rings' rail ends at {level:.3f} V, under half the supply")
    return level


def measure(path, ramp_end=RAMP_END):
    """Start-up delay: the later ring's third full-swing crossing after the ramp's end.

    Full swing is 80% of the rings' own rail as it has settled, never of vdd,
    because the taps swing between ground and that rail.
    """
    ramp_end = ramp_seconds(ramp_end)
    time, wave = read_wrdata(path, ["tap_p", "tap_n", "supply", "rail"])
    if time[-1] <= ramp_end:
        raise MeasureError(f"the run ends before the ramp does at {ramp_end:.3e} s")
    vring = settled_rail(time, wave["rail"], wave["supply"])
    later = max(oscillating_since(time, wave[ring], 0.8 * vring, ramp_end)
                for ring in ("tap_p", "tap_n"))
    return {"delay_ns": (later - ramp_end) * 1e9, "vring_v": vring}


if __name__ == "__main__":
    sys.exit(run_post("startup", measure, None, sys.argv[1:]))
